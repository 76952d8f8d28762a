# scaledlib

scaledlib reads, edits and writes Liberty, and characterises sky130_fd_sc_hd cells with ngspice, fresh and aged by NBTI. It is a Rust crate and command-line program built on nom, clap and rayon. Its products are Liberty libraries, one file per corner, that OpenSTA and Yosys read and that `signoff` simulates again.

This part characterises the six cells of the set, sky130_fd_sc_hd__einvn_1, einvp_2, ebufn_1, ebufn_8, nor3_1 and mux2i_1, at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, with their combinational, three_state_enable and three_state_disable arcs and `when` groups per side state, and ages every one of them by NBTI at four corners: tt_025C_1v80_nbti10y_sp50, tt_025C_1v80_nbti3y_sp50, ss_100C_1v60_nbti10y_sp50 and ss_100C_1v60_nbti10y_dc. The pin rename and merge edits and the merged fresh-and-aged sets are listed as open items in signoff/pending.

## Set-up

Commands run from the repository root, where the defaults of the Makefile and of `scaledlib` find config/, templates/, tests/cases/ and build/. A fresh machine needs a Rust toolchain (cargo, with RUSTUP_HOME set where rustup keeps it), ngspice, OpenSTA (`sta`), Yosys, `signoff`, make, and the sky130A kit under `$PDK_ROOT`. Two commands take it from a fresh clone to a library and to the tests:

| command | what it does | wall time, 2 cores | wall time, 8 cores |
|---|---|---|---|
| `make main` | builds the program and runs the main job on one cell at one corner (nor3_1 at tt_025C_1v80, tests/cases/run/nor3_1.toml) into build/main/lib/ | 242 s (85 s of it the build) | 95 s (33 s of it the build) |
| `bash .ci/run` | installs make and rsync where missing, checks that every tool and the kit are there, and runs `make check`, the test command | 2358 s (39 min) | 1558 s (26 min) |

The times are from a clean clone with an empty HOME, the two-core figures under `taskset -c 0,1`. `make main` was timed at commit 12aa5eb, `.ci/run` at the commits named under Sign-off and CI.

## Use

| command | what it does |
|---|---|
| `make main` | the main job on one cell at one corner into build/main/, as above |
| `make run` | the main job on every cell and corner of config/sky130hd.toml, into build/lib/ (LIB and RESULTS move it) |
| `make libs` | the product build, and the only target that writes lib/ and doc/results/: `make run` into build/stage/, then over every library the own re-simulations (three-state testbenches, disable second simulation, capacitance by RC at every pin, every table between its written points) and the timed path, at every aged corner the ageing direction of einvn_1 and einvp_2, the kit medians and `scaledlib check reports`, then the CI sample from nothing, then the merged sets of the staged libraries with their merged-set and mixed-path checks; only when all of it passes is each library and report copied beside its place in lib/, lib/merged/, lib/sample/ and doc/results/ and renamed over it |
| `make check` | the tests: cargo test, the round trip of every kit corner, `make main`, the CI sample rebuilt from nothing, the aged subcircuits, the own checks (`make own-checks`) and `signoff run` on signoff/fresh.toml and signoff/aged.toml, each step printed with its wall and CPU time |
| `make own-checks` | the own re-simulations of the CI sample and of einvp_2 in the committed ss_100C_1v60_nbti10y_dc library (`make lib-sample.three-state`, `.disable`, `.capacitance`, `.midpoints`), the aged reference, aged netlists and ageing direction, the sample's fixed points, the timed paths and Yosys mapping of lib/ whole, and every committed report and every library's ageing attributes held to lib/ by `scaledlib check reports` |
| `make sample` | the CI sample (einvn_1 at ss_100C_1v60 and ss_100C_1v60_nbti10y_sp50, ebufn_8 at tt_025C_1v80) from nothing into build/sample/ |
| `make sample-checks` | the own re-simulations of the CI sample and their reports, in build/sample/own/ |
| `make sample-ebufn8` | the three-state, fixed-point and disable checks of the CI sample's ebufn_8 at tt_025C_1v80, the own test that the planted swap fault must fail |
| `make aged-reference` | the aged reference of the CI sample's einvn_1 and of the netlist writer's, the own test that the planted ageing faults must fail |
| `make netlists` | the aged subcircuits of every aged corner into build/netlist/ |
| `make merged` | the merged fresh-and-aged sets of lib/ into build/merged/ (`scaledlib merge`) |
| `make merged-checks` | `scaledlib check merged` and `scaledlib check mixed-path` on each merged set of lib/merged/ (MERGED_LIB and MERGED_REPORTS move them), reports into build/own-merged/ |
| `make study` | the NBTI gate study into doc/results/nbti_gates.md, after its aged subcircuits meet the hand shifts; it gates nothing |
| `make map` | every library in lib/ mapped by Yosys (`scaledlib check map`) |
| `make roundtrip` | every shipped sky130_fd_sc_hd corner through `scaledlib roundtrip` and `scaledlib check roundtrip-arrivals` |
| `make histograms` | `signoff run signoff/fresh.toml`, then the histograms of the error against the kit per arc class and corner into build/results/ (RESULTS=doc/results for the committed ones) |
| `make bench` | the parse benchmark against OpenSTA's read_liberty; it reports and gates nothing |

The Makefile takes JOBS (ngspice processes at once, each on one thread; the number of cores by default, at most 64), CONFIG, BUILD (results and run folders, build/ by default), LIB and RESULTS (the libraries and reports of `make run`, build/lib/ and build/results/ by default) and RUN (the run name written into results and library headers, `local` by default, `make-libs` for the product).

A run checks before its first simulation that every kit file it reads is there, that ngspice is on the PATH, that the ageing table has a row for every aged corner's stress, and that every output folder can be written, and names the path that fails. A simulation that fails at any corner ends the run with an error that names the cell, the corner and the deck, and no library is written. Results of the cells that did simulate stay in build/results/ and are reused. A cell whose tables miss their fixed points is left out of its library, and the run's last line names each such cell with its worst error and its row for signoff/pending. `make libs` installs such a library without the cell, and signoff's present item of the cell fails until signoff/pending lists it with that error. Libraries, results, reports and aged subcircuits are written to a temporary file in the same folder and renamed, so a killed run leaves no truncated file.

| input | refused when |
|---|---|
| `--jobs N` | N is 0 or above 64 |
| `kit-median --corner NAME --lib LIB` | LIB's nominal voltage or temperature is not the corner's |
| `--k TEMP,VDD=MILLIVOLTS` and the rows of config/ageing.toml | dVt_ref is not above 0 or is above 200 mV, four times the largest shift of the default table |
| an aged corner | its signal probability is outside 0 to 1 (1.01 and -0.01 are refused, 0 and 1 taken), or its stress temperature and supply have no row in the ageing table |
| a cell's subcircuit in the kit | it holds a device that the netlist reader does not know (a resistor, a diode, an unknown model), named with the cell, the kit file and its line, before any simulation |
| a corner of the configuration | its name disagrees with its process, temperature or supply (tt_025C_1v80 is tt, 25 C, 1.80 V; ff_n40C_1v95 is -40 C), or an aged corner's suffix with its ageing, or its name is configured twice |

The program needs ngspice, OpenSTA (`sta`), Yosys, `signoff` and the sky130A kit under `$PDK_ROOT`.

| subcommand | reads | writes |
|---|---|---|
| `scaledlib run [CONFIG]` | config, kit files | every configured corner into `--lib` (BUILD/lib/ by default), results and reports into BUILD (build/ by default) |
| `scaledlib characterise --corner NAME` | config, kit files | build/results/NAME/CELL.json, build/lib/, and for an aged corner build/netlist/NAME/ and build/report/ageing.NAME.md |
| `scaledlib netlist --corner NAME` | config, config/ageing.toml, kit SPICE | build/netlist/NAME/CELL.sp, the aged subcircuits, and a table of the shifts on stdout |
| `scaledlib netlist --corner NAME --merged-names` | config, config/ageing.toml, kit SPICE | build/netlist/NAME/merged/CELL_SUFFIX.sp, each aged subcircuit under the cell's name in a merged set (sky130_fd_sc_hd__einvn_1_nbti10y_sp50), in place of build/netlist/NAME/CELL.sp |
| `scaledlib write --corner NAME` | build/results/NAME/ | a Liberty file, from measured results only, labelled with the run of its results |
| `scaledlib subset LIB --cells A,B -o OUT` | Liberty | the library with only the named cells, in their original order (default: the cell set) |
| `scaledlib rename-pin LIB --cell C --from P --to Q -o OUT` | Liberty | the library with pin P of cell C renamed Q and every reference to it in that cell rewritten |
| `scaledlib merge LIB[:SUFFIX]... -o OUT` | Liberty | the cells of every input under the first input's header, a suffixed input's cells renamed CELL_SUFFIX and marked dont_use |
| `scaledlib parse LIB [--repeat N]` | Liberty | the median parse time of N parses and the peak memory (VmHWM) of the process |
| `scaledlib kit-median --corner NAME --lib LIB` | Liberty, the kit's Liberty | the median error against the kit per arc class, as markdown |
| `scaledlib histograms --run NAME` | build/signoff/fresh/ (reference.CORNER.csv, report.json) | doc/results/histogram.CORNER.svg and .md |
| `scaledlib study disable --corner NAME --cells A,B` | kit files, tests/cases/disable/ | the disable convention study and its second simulation, as markdown |
| `scaledlib study nbti-gates [--config config/nbti_gates.toml]` | study configuration, config/ageing.toml, kit files | the delay increase of five simple gates at the study's aged corners, beside the reference slides, into `--out` (BUILD/study/nbti_gates.md by default) and its run folders under BUILD/study/nbti_gates/ |
| `scaledlib roundtrip LIB... [--keep DIR]` | Liberty | each file parsed, subset to the cell set, written and parsed again, and the two trees compared item by item; `--keep` keeps the written subsets |
| `scaledlib check fixed-points\|three-state\|disable\|capacitance\|midpoints\|path\|mixed-path\|merged\|map\|aged-netlists\|aged-reference\|ageing-direction\|roundtrip-arrivals\|reports\|pending` | results, libraries, aged subcircuits, kit Liberty | the project's own checks, non-zero exit on a miss |

`run`, `characterise` and `netlist` take `--ageing FILE` (config/ageing.toml by default) and `--k TEMP,VDD=MILLIVOLTS`, which are described under Ageing model. `check three-state`, `check disable` and `check capacitance` judge every cell of their kind in the library given with `--lib` (or the cells given with `--cells`), and write one markdown report per corner with `--report` that names the library and its sha256 and ends on its result, also when the check misses. `check path --report` writes the same kind of report for the timed path. Every check that judges a library first holds its nbti_ attributes to the corner: at an aged corner every cell must carry each attribute, equal to the corner's configured years, signal probability (or dc) and stress, dVt_ref from the ageing table (`--ageing`) or a recorded override of that row, and K from dVt_ref, within the writer's tenth digit; a fresh library may hold no nbti_ name. So a library renamed to another corner is refused before any simulation.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. CI runs `signoff run` whole on signoff/fresh.toml and signoff/aged.toml after building, and the last line that each prints decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one list of unmet figures, and no release is made while that list holds a row. The specification part of each configuration (signoff/fresh.limits.toml, signoff/aged.limits.toml) is locked and included unchanged.

signoff/aged.toml judges the six cells at the four aged corners. It simulates the aged libraries on the netlist writer's subcircuits in build/netlist/, except einvn_1, which it simulates on the aged subcircuits in tests/cases/aged/. Those four files were typed from the kit's subcircuit and the hand calculation written out in each, so the aged einvn_1 is judged against netlists that the netlist writer did not make. The configuration also holds the three planted ageing faults and the merged-fresh-tables fault (below). Each is a patch in tests/faults/ whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, rebuilds the binary and the aged subcircuits there (`make build netlists`), and requires `make aged-reference` to fail on the named arc.

| fault | patch | caught by | worst of the named table in the fault copy |
|---|---|---|---|
| nmos-shift | the shifts go on the NMOS gates | aged reference, einvn_1 A to Z cell_fall of the netlist writer's subcircuit | -361% (21.6 ps fresh, at 2.85 ns and 2.3 fF) |
| dvt-sign | each source holds the PMOS gate below its net | aged reference, einvn_1 A to Z cell_rise | -28.5% |
| exponent-half | the shift grows as t^(1/2) | aged reference, einvn_1 A to Z cell_rise | -4.18% |
| merged-fresh-tables | the merge gives every aged einvn_1 the pins, and so the tables, of the fresh one | mixed timed path at tt_025C_1v80, the change that ageing makes | change error 58.59% on the fall input edge (OpenSTA 6.04 ps against ngspice 14.60 ps) and 55.60% on the rise input edge |

The figures of the first three faults come from `signoff run signoff/aged.toml` on the six-cell aged libraries (commit 8bcbe83, eight cores), whose fault item passed all three in 187 s with the same figures as before the other cells were aged. Each miss is against the 0.5% bound of the aged reference. The merged-fresh-tables copy merges the sets again from lib/ (`make build merged`), and `make mixed-path.tt_025C_1v80 MERGED_LIB=build/merged` must miss the change that ageing makes, against a quarter of ngspice's change. `signoff run signoff/aged.toml` at commit dc310ea (eight cores) passed all four faults in 167 s, the copy of this one printing `miss: mixed path change at tt_025C_1v80`. The change figures in the table are from the same patch applied to a copy of commit efdec80 with the same build and command.

signoff/fresh.toml holds the planted fault ebufn8-enable-disable-swap. Its patch writes each enable delay table in place of the disable table of the same pin and edge, and the other way round. signoff's items of ebufn_8 stand under tool rows, so the fault is declared against the project's own checks. The copy writes ebufn_8 at tt_025C_1v80 again from the CI sample's results (`make build sample-write`), and `make sample-ebufn8` must fail on TE_B to Z three_state_enable cell_fall at the largest load, where enable and disable differ most. In `signoff run signoff/fresh.toml` at commit 8bcbe83 the fault item passed in 377 s, and the copy's three-state check found that table 85.11% below ngspice at 0.122 ns and 0.393 pF, and its worst table TE_B to Z three_state_enable cell_rise 89.41% (738 ps) below.

signoff simulates the delay and slew tables at grid points and between them, compares the tables with the kit's, and reads every library in OpenSTA and Yosys. The project's own checks cover what signoff does not judge, and each is listed below with its bound. The own re-simulations of the libraries (three-state, disable and capacitance) run over every cell and corner in `make libs`, which installs no library while one of them misses and commits each report in doc/results/ with the sha256 of the library it judged. `make check` runs them on the CI sample, and `scaledlib check reports` holds every committed report to the committed library. The timed paths and the Yosys mapping run on lib/ whole in `make check`.

| check | compared with | bound |
|---|---|---|
| fixed-points | every table of the written Liberty, read by its name and timing group, at its four fixed points against the sweep's simulated values; each disable delay table at its two fixed slews at the first and the last load, which must be flat, with scalar 0 transitions | 5% or 2 ps |
| midpoints | every delay and transition table of every cell, simulated directly with the sweep's deck at the middle of each interval of its written load index, at the middle of its last and of its middle slew interval: the slowest side state for a group without `when`, the group's own state for one with `when`, a three-state output loaded by the index less its own capacitance of that edge; each disable delay table with the disable deck at the same two slews; `make libs` writes doc/results/midpoints.CORNER.md | 5% or 2 ps |
| three-state | each delay and slew table of a three-state output at one grid point, one point between grid points and the grid slew at the largest load, against a testbench written for the cell in tests/cases/threestate/ (not made from templates/) | 5% or 2 ps |
| disable | the disable delay of each edge at the smallest and the largest slew, from the sweep and from the library's cell_rise and cell_fall of every three_state_disable group at those slews (which must be flat in load), against a testbench for each cell in tests/cases/disable/ whose on-resistance comes from the operating point of an enabled copy held 10% of VDD off its rail, whose settled level comes from the start of the transient and whose delay is read from the written waveform; with `--library-only` no results are read, the arcs, the disabling edge (from timing_sense) and the two slews come from the library's three_state_disable groups, and only the library's delay is compared, as CI does for einvp_2 at ss_100C_1v60_nbti10y_dc | 5% or 2 ps |
| path | OpenSTA's arrival through einvn_1, nor3_1, einvn_1, mux2i_1 and ebufn_8 into 20 fF (tests/cases/paths/), against ngspice at transistor level, at every corner; `make libs` writes each corner's figures into doc/results/timed_path.CORNER.md | 10% |
| capacitance | every pin of every cell, a three-state output with its driver off, charged through a known resistor at every side state that characterisation measures, the largest per edge; at an aged corner on the aged subcircuit; and each pin's `capacitance` must be the mean of its rise and fall within the rounding of 10 significant digits | 10% |
| map | Yosys reads each library, maps tests/cases/map/bus.v (a few gates and one two-driver bus per three-state cell in the library) and proves the mapped netlist equal to the design; no Yosys error or library warning, no unmapped cell | no error |
| aged-netlists | every PMOS of every written aged subcircuit has its own series source and no NMOS has one, read apart from the netlist writer, against the shifts in tests/cases/aged/shifts.toml; with `--study`, the five gates of the NBTI gate study at each of its aged corners | 0.1 mV |
| aged-reference | the sweep's simulated values of aged einvn_1 at its fixed points, and runs of the netlist writer's einvn_1 at the same points, against runs of the aged subcircuit in tests/cases/aged/, all with the three-state testbench | 0.5% |
| ageing-direction | on einvn_1 and einvp_2 A to Z, the rising delay grows with ageing, and grows more than the falling delay, at every kit grid point; `make libs` checks both cells at every aged corner and writes doc/results/ageing_direction.CORNER.md, CI checks the sample's einvn_1 | every point |
| three-state, aged | the three-state check at each aged corner with the aged subcircuit of tests/cases/aged/ in place of the kit's, or the netlist writer's where none is typed | 5% or 2 ps |
| path, aged | the same five-stage path at each aged corner, simulated on the aged subcircuit of every stage (einvn_1 typed, the others the netlist writer's) | 10% |
| reports | every library in lib/ has its capacitance report, its three-state and disable reports where it holds a three-state cell, and its timed path report where it holds every cell of the path; each names the library's present sha256, says pass and names every cell of its kind, its title and generating command match its kind and corner, and it holds one section per judged cell, no miss line, no cell not judged and no result column that does not read pass; and every library's nbti_ attributes match its corner (below); with `--merged`, each merged set of lib/merged/ has its merged_set and mixed_path reports, naming its present sha256 and passing | every report |
| merged | every cell of each merged set in lib/merged/ against its cell in the libraries of lib/ it was merged from, read again from their files, item by item; a renamed cell differs only in its name and one `dont_use : true` after its area, and a cell of an aged source carries every nbti_ attribute of its source with the same value; the header holds the first source's attributes and groups, every source's defines and the templates its cells use; OpenSTA (`read_liberty`) and Yosys (`read_liberty -lib`) print nothing but the cell count | identical, no warning |
| mixed-path | a path of fresh and aged cells of a merged set (tests/cases/paths/path_mixed_tt.v and path_mixed_ss.v: four einvn_1 of the larger ageing of the base, nor3_1 and mux2i_1 of its other aged corner, a fresh einvn_1 and a fresh ebufn_8, into 20 fF), timed in OpenSTA on the merged library and in ngspice with the kit's subcircuit in each fresh stage and the netlist writer's aged subcircuit under its merged name in each aged stage, and the same path with the fresh cell in every stage; per input edge, each arrival against ngspice, and the change that ageing makes (mixed less all-fresh) in OpenSTA against ngspice's change | 10% on each path; a quarter of ngspice's change |
| pending | signoff/pending holds no accuracy check | none |

The stress probability of every PMOS of the six cells is compared with a hand calculation in tests/suite/ageing.rs, at signal probability 0.5 and at unequal probabilities per input (einvn_1 X0 is 0.375 at 0.5), and the working of each is written out in tests/cases/aged/shifts.toml.

## Liberty round trip

`scaledlib roundtrip` reads each shipped sky130_fd_sc_hd corner in place with the nom parser, keeps the six cells of the set, writes the subset, parses it again and compares the two trees item by item: group kind and arguments, attribute names, and every value as the text it was read from, quoted or bare. The first difference is reported with its path in the tree, for example `library("three_cells")/cell("beta")/pin("Y")/timing()/cell_rise("del_2_2") item 3`. A file that does not parse is reported with its file, line, column, what was expected and the text of that line, and nothing is written for it.

`scaledlib check roundtrip-arrivals` then reads each kit file as shipped and its written subset in OpenSTA (sta/roundtrip.tcl), with the netlist tests/cases/roundtrip/roundtrip.v and its constraints. The netlist chains einvn_1, einvp_2, ebufn_1, nor3_1, mux2i_1 and ebufn_8, and 20 paths cover the combinational arcs of all six cells, both senses of mux2i_1 S, and the enable and disable arcs of einvp_2 and ebufn_1. Each arrival is printed with 9 decimals, finer than OpenSTA's single-precision step at these arrivals, and the two reports must be equal to the last digit. Any OpenSTA warning fails the check.

| figure | run | result |
|---|---|---|
| tree comparison, 18 corners (16 plain, 2 ccsnoise) | `make roundtrip` | identical at every corner, 3 s for all 18 |
| OpenSTA arrivals before and after, 20 paths per corner | `make roundtrip` | 360 of 360 equal, 23 s |

Every item of an `index_N` or `values` list must be a finite number when the file is parsed, so a garbled table stops the parse instead of reaching a library. The garbled inputs in tests/cases/garbled/ are each a small valid library (valid.lib) with one fault, and tests/suite/garbled.rs runs each through the parser and through `scaledlib roundtrip`, `subset` and `parse`. Each must exit non-zero with the position below, and leave nothing written.

| case | reported at | expected |
|---|---|---|
| a group with no closing brace | 1:21 | '}' closing library ("garbled") before the end of the file |
| an attribute with no value | 15:25 | a value after ':' |
| an unterminated string | 20:24 | '"' closing the string on the same line |
| a bad number in values | 28:33 | a number in the values list, not "0.058x" |
| a stray character between groups | 34:5 | an attribute, a group or '}' |
| a truncated file | 24:41 | '}' closing cell_rise ("del_1_3_2") before the end of the file |
| a line continuation at the end of the file | 45:2 | the end of the file after the library group |
| an empty file | 1:1 | a library group |
| a file that is not Liberty (Verilog) | 1:8 | ':' or '(' after module |

A lost closing brace is reported where the file ends inside the outermost group that it leaves open, which is the library group, not at the group that lost it.

### Parse speed

`make bench` (scripts/bench) parses the typical corner and a ccsnoise corner five times each with `scaledlib parse`, and times OpenSTA's read_liberty of the same files in the same run, each read in a fresh `sta` process and timed around read_liberty alone. The speed requirement is a ratio of at least 3 on the tt_025C_1v80 file. The figures below are from one `make bench` on this 8-core machine while it was otherwise idle (load 1.2).

| file | size (MB) | scaledlib median (s) | OpenSTA median (s) | ratio | peak memory of the parse (MB) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.8 | 0.099 | 0.688 | 7.0 | 49.0 |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 71.3 | 0.396 | 2.772 | 7.0 | 246.1 |

## Edits

Both edits read and write the Liberty tree, never the text, write their output whole or not at all, and are refused with nothing written.

### Rename pin

`scaledlib rename-pin` renames one pin of one cell and rewrites every reference to it within that cell. Nothing outside the cell changes. Boolean expressions are parsed and written back from their tree with their operators and spacing kept, so a name that is a prefix of another (A and A_N) is left alone. The first line of the output is a comment naming the input file, the cell and both names, and the command prints the number of rewritten lines of each kind.

| where | what is rewritten |
|---|---|
| pin group, also inside a bundle or test_cell | its name |
| bundle | members |
| related_pin, related_bus_pins, related_output_pin, input_map, internal_node | each listed name equal to the old one |
| function, three_state, x_function, state_function, when, when_start, when_end, power_down_function, switch_function, pg_function | the expression |
| ff and latch: next_state, clocked_on, clocked_on_also, clear, preset, data_in, enable, enable_also | the expression (clear_preset_var1 and clear_preset_var2 are values and stay) |
| ff and latch group arguments | the internal node name, only when it equals the old one |
| statetable group arguments | input and internal node names, word by word |
| sdf_cond, sdf_cond_start, sdf_cond_end | the condition, in Verilog operators |

The rename is refused when the cell or the pin is missing, when the pin is a bus, a bus bit or a pg_pin, when the new name is already a pin, bus, bundle, pg_pin or internal node of the cell or is named by one of its attributes, when an expression of the cell cannot be parsed, and when any value of the cell still names the old pin after the rewrite.

`cargo test --release --test suite rename` renames Q of dfxtp_1 (1 pin, 1 related_output_pin and 8 `when` lines rewritten) and CLK of dlclkp_1 (1 pin, 5 related_pin, 1 state_function, 1 statetable and 6 `when` lines) in a subset of the kit's tt corner that the test makes. OpenSTA reads both results with no warning, no old name remains, and the written file equals the expected tree item by item. The same tests rename every one of the 1771 pins of the 428 cells of that corner, one at a time, each against its expected tree (113 related_output_pin lines in all), and write back 7461 expressions of the corner and the 93 distinct sdf_cond of the kit's I/O libraries unchanged and logically equal after each rename.

### Merge

`scaledlib merge LIB[:SUFFIX]... -o OUT` puts the cells of every input, in input order, under the first input's header, with the library named after OUT's file stem. A cell of an input given with a suffix is renamed CELL_SUFFIX and gains `dont_use : true` after its area, and differs from its source in nothing else. The templates that kept cells use are carried, identical ones once, and the `define` statements of every input are carried, identical ones once. The header comment names each input with its suffix and its sha256. The other header items of later inputs (operating_conditions, wire loads and the like) are not carried, so the first input's stand for all. The exception is a voltage_map entry, bus type, input_voltage or output_voltage that a later cell names and the first header lacks: it is taken from that cell's own header (a kit cell on KAPWR merged into the tt set carries voltage_map KAPWR). One such name standing for two different items is refused, and so is a cell naming one that its own header lacks.

A merge is refused when any of the following differs between two inputs, and the error names the attribute, both values and both files: the six units (compared as written, without quotes, so `1ns` against `1ps` and `1ns` against `1.0ns` differ), nom_process, nom_voltage, nom_temperature, the eight threshold attributes and slew_derate_from_library (compared as numbers). An attribute missing from one input counts as a difference. tests/suite/merge.rs holds one case per row, each differing from its base in that one attribute just past equal, in both input orders, each leaving nothing written.

| case | message |
|---|---|
| time_unit 1ns against 1ps | `cannot merge: time_unit is "1ns" in a.lib and "1ps" in b.lib` |
| capacitive_load_unit | `cannot merge: capacitive_load_unit is 1.0, "pf" in a.lib and 1.0, "ff" in b.lib` |
| nominal voltage | `cannot merge: nom_voltage is 1.8 in a.lib and 1.81 in b.lib` |
| threshold, each of eight | `cannot merge: input_threshold_pct_rise is 50.0 in a.lib and 50.5 in b.lib` |
| slew derate | `cannot merge: slew_derate_from_library is 1.0 in a.lib and 1.01 in b.lib` |
| attribute absent in one input | `cannot merge: time_unit is "1ns" in a.lib and absent in b.lib` |
| tt with ss | `cannot merge: nom_voltage is 1.8000000000 in lib/scaledlib_hd__tt_025C_1v80.lib and 1.6000000000 in lib/scaledlib_hd__ss_100C_1v60_nbti10y_sp50.lib; nom_temperature is 25.000000000 in ... and 100.00000000 in ...` |
| repeated cell | `cell inv_1 is in both a.lib and b.lib; give one of them a suffix (LIB:SUFFIX)` |
| one suffix for two inputs | `suffix aged is given to both b.lib and c.lib, so their cells would share names` |
| clashing template | `template del_2_2 differs between a.lib (lu_table_template) and b.lib (lu_table_template), and one name can't hold both` |
| clashing define | `define drive_class for cell is (drive_class, cell, string) in a.lib and (drive_class, cell, float) in b.lib` |
| a voltage a later cell names, at another value in the first header | `voltage_map KAPWR differs between first.lib and kapwr.lib, and cell sky130_fd_sc_hd__einvn_1 of kapwr.lib names it` |
| a voltage a cell names and its own header lacks | `cell sky130_fd_sc_hd__einvn_1 of kapwr.lib names voltage_name KAPWR, and the header of kapwr.lib has no voltage_map KAPWR` |
| garbled input | `g.lib:4:20: expected '}' closing cell ("inv_1") before the end of the file` |

The same refusal is given for each of the other units, nom_process and nom_temperature, a cell repeated after suffixing, a cell twice in one input, fewer than two inputs, a suffix that is not a plain identifier and a missing input.

## Method

Each cell's function, three-state condition, arcs and side states come from a switch-level model of the kit's SPICE subcircuit. Each sweep is one cell, corner, related pin, output and output edge with all its side states, run as one ngspice process with one model load (`.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" <process>`). Decks are filled from templates/ and run in build/runs/CORNER/CELL/SWEEP/ with `set num_threads=1`. Every run simulates the kit's schematic subcircuit of the cell (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice), or its aged copy, which gives no drain and source areas and holds no wiring. The tables, pin capacitances and timed-path figures therefore leave out the layout's parasitic capacitance, and a laid-out cell is slower than its table. A stored sweep result is reused only when the hash of its deck, the included subcircuit, the whole model folder and the ngspice version is unchanged.

A sweep simulates a lattice on the kit's 7 by 7 index grid, with every inner interval halved and the first and last intervals quartered (17 by 17 points), and four fixed points, one third of the way into the first and the last interval of each axis. Only the kit's index values are read, never a table value. The lattice is then split where it bends. For each interval of either axis, on every row or column of every side state's delay and transition, the middle is estimated by the cubic through the interval's ends and both neighbours and by the two parabolas through the ends and one neighbour, and where any of them lies off the straight line by more than half of 2.5% or 1 ps, the middle of that interval becomes a new lattice row or column. Its points are simulated in one more process per sweep (or per 3000 device points), and the split is repeated once on the new lattice. At large input slews a falling output starts to move while the input still ramps, and the delay bends sharply with load, so the split adds most points there. The written table starts from the kit's grid and gains lattice points, one at a time on the axis where it helps most, until interpolation meets every lattice point within 2.5% or 1 ps. The fixed points are never used for that selection, and each must then be met within 5% or 2 ps. A cell with a table that misses is left out of the library and listed with its measured error. Each point of the default timing group takes the slowest side state, and the slew of that same state, so that a tool that ignores conditions gets the slowest state. An arc with more than one side state at an output edge (mux2i_1 A0 and A1 to Y) also gets one timing group per side state, with that state's own tables and its `when` and `sdf_cond` (for example `A1&!S` and `A1 == 1'b1 && S == 1'b0`), each selected and judged at its fixed points like the default.

## Measurement conventions

Thresholds, slew derate, units and operating conditions are read from the kit's Liberty of the same corner and written unchanged into the library header. For the kit's corners they are 50% for delay, 20% and 80% for slew, and a slew derate of 1.0. A header with another derate is refused.

| quantity | stimulus | measured |
|---|---|---|
| delay | a linear ramp on the related pin, 0 to 100% in slew / 0.6, into the load capacitor | input at 50% to output at 50% |
| transition | the same run | output between 20% and 80% |
| three_state_enable | the output is held at the other rail by `.ic` while disabled, then the enable pin ramps | as delay and transition |
| pin capacitance | a ramp of 53 ps (20% to 80%) on the pin, every other input at each of its states, no output load | charge drawn from the pin's source over VDD, rise and fall apart, the largest over states; `capacitance` is their mean |
| three-state output capacitance | the driver is disabled (TE_B=1) and the ramp is applied to the output pin | as pin capacitance |

The load index is the total capacitance of the output net, as OpenSTA computes it and as in the kit's tables. OpenSTA adds an output pin's own `capacitance` to that total, and a three-state output (einvn_1 Z) must carry its capacitance with the driver off. Such an output is loaded with an external capacitor, and its index is that capacitor plus its own measured capacitance of that edge. The external loads are the kit's index less the kit's first index plus 0.5 fF, so the smallest is 0.5 fF, as in the kit, and no load goes negative where the measured capacitance exceeds the kit's first index (ebufn_8 at tt: 12.73 fF against 10.25 fF). The lattice is built on the external loads. Outputs without a capacitance are loaded with the index itself. signoff loads Z with the bare index, which is why its einvn_1 delay and slew items stand in signoff/pending as tool rows, with the three-state, fixed-point and timed-path checks standing in.

Every transient uses `method=gear` and a maximum time step of 1 ps. The sweep decks set `autostop`, so each transient ends once its delay and transition are measured, and the settle window after the ramp (1 ns plus 80 ns per pF) only bounds a run that never gets there. The values are the same as with the whole window, because the step does not depend on the stop time, and `make libs` with autostop wrote every earlier table of lib/ unchanged. Leakage and internal power are not characterised, so the libraries hold no power tables.

### Disable arcs

A three_state_disable arc is measured toward a resistive load, and the same convention is used in every run. The output is driven to its level through a resistor to the other rail, with no load capacitor, and settles. The enable pin then ramps as in the delay decks. The delay runs from the enable pin at 50% to the output having moved 10% of VDD from its settled level. The resistor is twenty times the cell's own on-resistance at that corner and level. The on-resistance is the chord over the whole move that a settled level may make: a DC run steps a source on the enabled output 10% of VDD from the rail, and divides that step by the change of its current. A run whose settled level lies more than 10% of VDD from its rail is refused with the cell, corner, level and settled voltage, and the cell is left out. cell_rise is the output going from 0 to Z and cell_fall from 1 to Z, and with no capacitor one run per slew serves every load index.

The convention was fixed by a study on einvn_1 and ebufn_8 at tt_025C_1v80 (doc/results/disable_study.tt_025C_1v80.md, `scaledlib study disable`). The error at each kit point is |ours - kit| / max(|kit|, 40 ps), because the kit's disable delays pass through zero at the largest slews, and 40 ps is where 5% and 2 ps meet. The variant with the smallest class median whose settled level stays within 10% of the rail was taken.

| resistor | threshold | class median error | furthest settled level from the rail | taken |
|---|---|---|---|---|
| 5 R_on | 10% | 56.8% | 17.96% (refused) | |
| 5 R_on | 20% | 45.0% | 17.96% (refused) | |
| 10 R_on | 10% | 42.4% | 9.01% | |
| 10 R_on | 20% | 40.5% | 9.01% | |
| 20 R_on | 10% | 38.6% | 4.52% | yes |
| 20 R_on | 20% | 46.2% | 4.52% | |

An earlier convention took the on-resistance as the slope 1% of VDD from the rail, where the driver is strongest, and its study took ten times that and 20% of VDD. Ten times the slope settled einvn_1's driven 1 at 10.01% of VDD from its rail at ss_100C_1v60_nbti10y_sp50, which the rule refuses, so the on-resistance became the chord and the study was run again. The same study at ss_100C_1v60 (doc/results/disable_study.ss_100C_1v60.md) would take 20 R_on and 20% (40.1% against 50.3%). No variant comes near the kit's disable tables, whose convention is not stated in the kit, so the disable delays are the project's own definition and the class median is reported, not gated.

`make libs` writes a three_state_disable group for each three-state output at every corner, aged ones included, with related_pin, the sense opposite to the enable arc's (positive_unate for TE_B, negative_unate for einvp_2's TE), cell_rise and cell_fall, and both transitions as a scalar 0, as in the kit. The run's slews are split where its delay bends, by the rule of the sweeps' lattices, and the slews of each delay table are selected from them as for the other tables, and the delay is repeated along the load index, which is the three-state index of the kit's grid with the output's own capacitance of that edge. The resistor of every cell and corner, from the runs of `make libs` (run make-libs):

| cell | corner | R_on driven 0 (ohm) | R_on driven 1 (ohm) | resistor 0 to Z (ohm) | resistor 1 to Z (ohm) | settled level furthest from its rail |
|---|---|---|---|---|---|---|
| einvn_1 | tt_025C_1v80 | 3092 | 9182 | 61837 | 183635 | 4.52% of VDD |
| einvp_2 | tt_025C_1v80 | 1546 | 4742 | 30925 | 94842 | 4.52% of VDD |
| ebufn_1 | tt_025C_1v80 | 3090 | 9182 | 61806 | 183635 | 4.52% of VDD |
| ebufn_8 | tt_025C_1v80 | 387 | 1186 | 7731 | 23711 | 4.52% of VDD |
| einvn_1 | ss_100C_1v60 | 5100 | 12587 | 101992 | 251741 | 4.49% of VDD |
| einvp_2 | ss_100C_1v60 | 2550 | 6507 | 50997 | 130135 | 4.49% of VDD |
| ebufn_1 | ss_100C_1v60 | 5098 | 12587 | 101956 | 251741 | 4.50% of VDD |
| ebufn_8 | ss_100C_1v60 | 637 | 1627 | 12749 | 32534 | 4.49% of VDD |
| einvn_1 | ff_n40C_1v95 | 2019 | 7859 | 40384 | 157189 | 4.54% of VDD |
| einvp_2 | ff_n40C_1v95 | 1010 | 4037 | 20192 | 80739 | 4.54% of VDD |
| ebufn_1 | ff_n40C_1v95 | 2019 | 7859 | 40384 | 157189 | 4.54% of VDD |
| ebufn_8 | ff_n40C_1v95 | 252 | 1009 | 5048 | 20185 | 4.54% of VDD |
| einvn_1 | tt_025C_1v80_nbti10y_sp50 | 3092 | 9514 | 61846 | 190273 | 4.52% of VDD |
| einvn_1 | ss_100C_1v60_nbti10y_sp50 | 5100 | 13261 | 101994 | 265215 | 4.49% of VDD |

A second simulation checks each cell and corner at the smallest and the largest slew (`scaledlib check disable`, doc/results/disable_second.CORNER.md). It uses a testbench for each cell in tests/cases/disable/, not made from templates/, whose on-resistance comes from the operating point of an enabled copy held 10% of VDD off its rail, whose settled level comes from the start of the transient and whose delay is read from the written waveform. The library's disable delay at those slews, read from its cell_rise and cell_fall and required to be flat in load, is compared with it too, so a table that does not carry the runs' value fails. It agrees with the disable runs within 0.02 ps at every corner, because both simulate the same circuit. The bound is 5% or 2 ps, and the two edges differ by two to three times, so a swapped edge or a resistor off by a factor of 2 would not pass. The largest slew is there for the aged corners: at the smallest slew ageing moves a disable delay by under 5%, and at the largest by 40 to 210 ps, so a disable table that was never aged misses there (einvp_2 1 to Z at ss_100C_1v60_nbti10y_dc, fresh 920.83 ps against the aged second simulation's 1098.63 ps at 5 ns, tests/suite/disable.rs).

## Ageing model

An aged corner is characterised in the same way as its base corner, on a subcircuit in which each PMOS carries the threshold shift caused by NBTI. The shift of PMOS i after a stress time t is

    dVt_i = dVt_ref(T, VDD) * (alpha_i * t / t_ref)^(1/6)
    t_ref = 10 years = 3.156e8 s

where alpha_i is the stress probability of the device and dVt_ref is the shift after ten years of DC stress at the stress temperature T and supply VDD.

### Derivation

The form follows from the reaction-diffusion model of "NBTI Induced Performance Degradation in Logic and Memory Circuits" (section "Reaction Diffusion Based Model"). Interface traps are generated from the N_0 Si-H bonds at the rate k_F and annealed by the hydrogen at the interface, of density N_H^(0), at the rate k_R:

    dN_IT/dt = k_F (N_0 - N_IT) - k_R N_IT N_H^(0)

The reaction is fast compared with the diffusion that follows it, so it is taken in quasi-equilibrium (dN_IT/dt ≈ 0). With N_IT much smaller than N_0 this gives the hydrogen density at the interface:

    N_H^(0) = k_F N_0 / (k_R N_IT)

The hydrogen leaves as H2, at an interface density of N_H2^(0) = k_H (N_H^(0))^2, and diffuses into the oxide with its front at sqrt(D_H2 t). The reference ties the traps to the hydrogen behind that front:

    N_IT = 1/2 N_H2^(0) sqrt(D_H2 t)

Substituting the first two expressions into the third gives the growth as (D_H2 t)^(1/6):

    N_IT^3 = (k_H / 2) (k_F N_0 / k_R)^2 (D_H2 t)^(1/2)
    N_IT   = (k_F N_0 / k_R)^(2/3) (k_H^2 D_H2 t / 4)^(1/6)

The reference prints the constant under the sixth root as 2 k_H^2 instead of k_H^2 / 4. Only the exponent of t is used here, because the whole prefactor is set from dVt_ref. The traps raise the threshold as in the same reference (section "NBTI in Random Logic Circuits", "RD Model"), where m (m_μ in the reference) accounts for the mobility loss that comes with the traps:

    dVt = (m + 1) q N_IT / Cox = K t^(1/6)
    K   = (m + 1) (q / Cox) (k_F N_0 / k_R)^(2/3) (k_H^2 D_H2 / 4)^(1/6)

None of these constants is known for sky130. K is therefore fixed by the shift after the reference time under DC stress:

    dVt_ref = K t_ref^(1/6)
    K       = dVt_ref / t_ref^(1/6)

A gate that is stressed for a share alpha of the time generates traps only while it is stressed, because the diffusion front advances only under stress. With recovery between stress intervals neglected, N_IT and dVt depend on the accumulated stress time alpha * t alone. Putting alpha * t for t in dVt = K t^(1/6) and dVt_ref / t_ref^(1/6) for K gives the form above. Traps partly anneal while the stress is removed, and neglecting that recovery overstates the shift. The aged tables are therefore an upper bound with respect to recovery, and in no other respect.

### Stress probability

The stress probability of each PMOS is taken from the switch-level model of the cell (see Method). The inputs are taken as independent, each at 1 with its signal probability. A PMOS is stressed in an input vector when its gate is 0 and a channel terminal is 1, so that it sees Vgs = -VDD, and alpha is the summed probability of those vectors. While a three-state output is disabled, it is driven by the bus, which is at 1 with the output pin's own signal probability (0.5 by default). The bus level also reaches the inner nets joined to the output through conducting devices. Any other inner net that floats counts as not stressed. The `dc` setting takes alpha = 1 for every PMOS, whatever the logic allows, as the worst case.

At a signal probability of 0.5 and the default stress condition (dVt_ref = 50 mV), the shifts after ten years are:

| cell | device | gate | alpha | dVt |
|---|---|---|---|---|
| einvn_1 | X0 | A | 0.375 | 42.46 mV |
| einvn_1 | X1 | TE_B | 0.5 | 44.54 mV |
| einvn_1 | X3 | TE_B | 0.5 | 44.54 mV |
| nor3_1 | X2 | A | 0.5 | 44.54 mV |
| nor3_1 | X5 | B | 0.25 | 39.69 mV |
| nor3_1 | X4 | C | 0.125 | 35.36 mV |

In einvn_1, X0 is stressed when enabled with A at 0 (0.25), and when disabled with A at 0 and the bus at 1, which reaches a_204_297# through X0 (0.125). In the nor3_1 stack, X5 is stressed only when A and B are 0, and X4 only when all three inputs are 0. With `dc` each of these devices shifts by the full 50 mV. tests/cases/aged/shifts.toml lists the shifts of the aged corners, calculated apart from scaledlib.

### Ageing table

The kit has no ageing model, so dVt_ref is an input. config/ageing.toml holds one row per stress temperature and VDD. Its rows are assumptions, not measurements. They assume 50 mV after ten years of DC stress at 100 °C and 1.80 V, scaled to other temperatures with an activation energy of 0.13 eV and to other supplies as VDD^4. K is computed from dVt_ref, and the table does not hold it.

| stress temperature | stress VDD | dVt_ref | K (V s^-1/6) |
|---|---|---|---|
| 100 °C | 1.95 V | 68.9 mV | 2.641e-3 |
| 100 °C | 1.80 V | 50.0 mV | 1.916e-3 |
| 100 °C | 1.60 V | 31.2 mV | 1.196e-3 |
| 25 °C | 1.80 V | 18.1 mV | 6.937e-4 |

A stress condition with no row in the table is refused. `--k TEMP,VDD=MILLIVOLTS` replaces dVt_ref of one row for one run (for example `--k 100,1.80=60`), and the override is written into the library header, the ageing attributes of every aged cell and the report of each corner stressed at that row. An override is refused when its condition has no row, to avoid a mistyped condition adding a row that is never used. It also goes into the comment lines of every aged subcircuit, and the shifts of those subcircuits scale with the overridden dVt_ref.

Run k-override characterised einvn_1 at tt_025C_1v80_nbti10y_sp50 with `--k 100,1.80=60` (93 s wall with 3 jobs). Its report is doc/results/ageing_k60.tt_025C_1v80_nbti10y_sp50.md, written by that run. The shifts of its subcircuit equal the hand calculation in tests/cases/aged/k_override.toml, which `cargo test --release --test suite k_override` repeats on a subcircuit written with the override, and the library header, the ageing attributes (nbti_dvt_ref_mv 60, nbti_k 0.002299473548, nbti_k_override "100,1.80=60") and the report carry the override.

| einvn_1, tt_025C_1v80_nbti10y_sp50 | table (50 mV) | `--k 100,1.80=60` | hand calculation |
|---|---|---|---|
| K (V s^-1/6) | 1.9162e-3 | 2.2995e-3 | 0.06 V / (3.156e8 s)^(1/6) = 2.2995e-3 |
| shift of X0, gate A, alpha 0.375 (mV) | 42.46 | 50.95 | 60 × 0.375^(1/6) = 50.95 |
| shift of X1 and X3, gate TE_B, alpha 0.5 (mV) | 44.54 | 53.45 | 60 × 0.5^(1/6) = 53.45 |
| median change of A to Z cell_rise (%) | +7.07 | +8.58 | |
| median change of TE_B to Z three_state_enable cell_rise (%) | +7.19 | +8.73 | |

The 50 mV column is from the committed report of run make-libs.

### Stress condition and corner names

Ageing happens at the operating temperature over the product's life, while timing is checked at each corner. Every aged corner is therefore stressed at 100 °C and 1.80 V by default and simulated at its base corner's process, voltage and temperature. An aged corner in config/sky130hd.toml carries an `ageing` table with these keys:

| key | value | default |
|---|---|---|
| years | stress time in years | none, required |
| signal_probability | probability of 1 at each input and at the bus of a disabled output | none |
| dc | true for alpha = 1 at every PMOS, given instead of signal_probability | false |
| stress_temp | stress temperature in °C | 100 |
| stress_vdd | stress supply in V | 1.8 |

A corner that is to age under another condition names its row, for example:

    [[corner]]
    name = "tt_025C_1v80_nbti10y_dc"
    process = "tt"
    vdd = 1.8
    temp = 25
    ageing = { years = 10, dc = true, stress_temp = 100, stress_vdd = 1.95 }

An aged corner is named after its base corner, its stress time and its signal probability in percent, or `dc` (tt_025C_1v80_nbti10y_sp50, ss_100C_1v60_nbti10y_dc). A fraction is written with p (nbti2p5y). A corner whose name differs from the one its `ageing` table gives is refused.

### Aged subcircuit

The aged subcircuit keeps every device of the kit's subcircuit. Each PMOS gate is moved to a new net, which is joined to the original gate net by a source

    Vnbti<k> <gate>_nbti<k> <gate> DC <dVt_k>

where k counts the PMOS devices from 0 in netlist order. The gate of the device sits dVt_k above the net, so the PMOS is weaker. NMOS lines are copied unchanged. A comment above each source gives the device, its gate and its shift in millivolts. `scaledlib netlist --corner NAME` writes build/netlist/NAME/CELL.sp. For einvn_1 at tt_025C_1v80_nbti10y_sp50 the PMOS lines and sources are:

    X0 a_204_297# A_nbti0 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
    X1 a_27_47# TE_B_nbti1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
    X3 VPWR TE_B_nbti2 a_204_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
    * X0 pfet gate A: 42.46 mV
    Vnbti0 A_nbti0 A DC 0.042460
    * X1 pfet gate TE_B: 44.54 mV
    Vnbti1 TE_B_nbti1 TE_B DC 0.044545
    * X3 pfet gate TE_B: 44.54 mV
    Vnbti2 TE_B_nbti2 TE_B DC 0.044545

### Ageing attributes

An aged library states its ageing in its header comment and again as cell attributes, so that an edited library keeps it. The library group opens with a `define` for each attribute, in the form the kit uses for its own (`define(nbti_years,cell,float);`), and every cell carries the values of the ageing record in its results. The records of all cells of a library must agree. A cell whose results hold no ageing record, or a record that differs from another cell's, stops the write with no library written. A fresh library holds no define and no such attribute.

| attribute | type | value |
|---|---|---|
| nbti_years | float | stress time in years |
| nbti_signal_probability | string | the signal probability of the corner ("0.5"), or "dc" |
| nbti_stress_temperature | float | stress temperature in °C |
| nbti_stress_voltage | float | stress supply in V |
| nbti_dvt_ref_mv | float | dVt_ref in mV |
| nbti_k | float | K in V s^-1/6 |
| nbti_k_override | string | the `--k` override as given ("100,1.80=60"), present only when one was given and it replaced the row of the corner's stress |

The signal probability is a string because a dc corner has none, and a library that joins sp and dc cells needs one type for both. `scaledlib subset` keeps the defines and the attributes of every kept cell. tests/suite/ageing_attributes.rs reads aged libraries with these attributes in OpenSTA and Yosys and fails on any warning line.

### Merged sets

`make libs` merges each fresh corner with its aged corners, from the libraries it writes to lib/ and with `scaledlib merge` alone, into lib/merged/. Each aged cell keeps its tables and ageing attributes under the name CELL_SUFFIX and is marked `dont_use`, so that synthesis maps to fresh cells and an instance is moved to an aged cell afterwards, by its own stress. signoff/aged.toml compares both files with a merge made again from lib/ in CI.

| merged set | inputs | cells | renamed, with dont_use and ageing attributes |
|---|---|---|---|
| lib/merged/scaledlib_hd__tt_025C_1v80_nbti.lib | tt_025C_1v80, tt_025C_1v80_nbti3y_sp50:nbti3y_sp50, tt_025C_1v80_nbti10y_sp50:nbti10y_sp50 | 18 | 12 |
| lib/merged/scaledlib_hd__ss_100C_1v60_nbti.lib | ss_100C_1v60, ss_100C_1v60_nbti10y_sp50:nbti10y_sp50, ss_100C_1v60_nbti10y_dc:nbti10y_dc | 18 | 12 |

The aged subcircuit of a merged cell is written under its merged name, so that one deck can hold the kit's cell and its aged copies. ngspice 45 keeps the first of two subcircuits of one name and only prints `Warning: redefinition of .subckt NAME, ignored`, so every ngspice run of the program fails on a log line that holds `redefinition`.

`scaledlib check mixed-path` first holds each part of the merged library to its corner: a cell named CELL_SUFFIX to the aged corner of that suffix, every other cell to the base corner with no nbti_ attribute. A library that records a `--k` override is refused, because the check writes the aged subcircuits it simulates from the ageing table. In ngspice ageing moves these paths by 2.5% at tt_025C_1v80 and 4.0% at ss_100C_1v60, well inside the 10% path bound, so the change that ageing makes is held to ngspice's within a quarter of that change. `make libs` merges the staged libraries, runs both checks on the merged sets (`make merged-checks`) and writes lib/, lib/merged/ and the reports only when they pass. The figures below are from the reports doc/results/merged_set.BASE.md and mixed_path.BASE.md, which `make libs` (run make-libs) wrote at commit 45724a0 together with the committed lib/merged/. `check reports --merged lib/merged` holds both reports of each set to its present sha256 in CI.

| figure | tt_025C_1v80 | ss_100C_1v60 | bound |
|---|---|---|---|
| merged set against its sources, OpenSTA and Yosys reading | pass, no warning | pass, no warning | identical, no warning |
| mixed path error, rise and fall input | 2.23%, 1.34% | 1.13%, 0.44% | 10% |
| all-fresh path error, rise and fall input | 2.09%, 1.14% | 0.87%, 0.04% | 10% |
| change, OpenSTA against ngspice, rise input (ps) | 15.93 against 14.75 | 38.52 against 35.76 | |
| change, OpenSTA against ngspice, fall input (ps) | 15.92 against 14.60 | 38.51 against 34.22 | |
| change error, rise and fall input | 8.02%, 9.09% | 7.69%, 12.53% | 25% of ngspice's change |

An aged einvn_1 carrying the fresh tables misses the change by 80.6% at tt and 74.9% at ss in `cargo test --release --test suite mixed_path`. An einvn_1 of the larger ageing carrying the tables of the smaller ageing of its base passes the change (9.45% at tt, 5.90% at ss), because the two ageings move the path by amounts less than a quarter apart. Those two cases stand as ignored tests, and the merged-set check, which compares each renamed cell with its own source, fails on such a copy.

## Results

The libraries in lib/ were written by `make libs` (run make-libs) at commit 45724a0, which simulated the sweeps itself with 8 jobs on this 8-core machine. It reused by deck hash the first lattices of tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and part of those of tt_025C_1v80_nbti10y_sp50, from an interrupted `make run` of the same decks. A first `make libs` stopped before it wrote anything, and the sweeps it had simulated were reused as well. The run then ran the own re-simulations over every cell and corner and built the CI sample from nothing. The three-state, disable, capacitance and midpoint figures come from that run's reports in doc/results/ (three_state, disable_second, capacitance and midpoints.CORNER.md), each of which names the sha256 of the library it judged, and the fixed points and class medians from its fixed_points and kit_median reports. The timed path figures come from that run's timed_path reports, the Yosys figures from `make check`, and the signoff figures and the kit median from `signoff run signoff/fresh.toml` in `make histograms` (run make-libs) on the committed libraries.

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | bound |
|---|---|---|---|---|
| kit median of delays and slews (signoff reference, plain netlists, six cells) | 10.95% of 5514 | 24.58% of 8317 | 13.80% of 6382 | 25% |
| signoff arcs items of nor3_1 and mux2i_1, `when` groups included | all pass | all pass | all pass | 5% or 2 ps |
| signoff arcs items of einvn_1, einvp_2, ebufn_1 and ebufn_8 | delay and slew open under tool rows, capacitance passes | the same | the same | 5% or 2 ps |
| fixed points, worst of the six cells | -2.53%, -14.36 ps (einvn_1 A cell_fall) | -2.57%, -18.10 ps (mux2i_1 S positive_unate cell_fall) | -2.19%, -7.11 ps (nor3_1 A fall_transition) | 5% or 2 ps |
| tables between written points (check midpoints), worst of the six cells | -17.88%, -1.06 ps, 0.53 of the allowed error (nor3_1 C to Y cell_fall) | -2.62%, -10.89 ps, 0.52 of the allowed error (einvp_2 A to Z cell_rise) | -6.71%, -1.09 ps, 0.54 of the allowed error (mux2i_1 A0 to Y cell_fall) | 5% or 2 ps |
| three-state testbench, worst of 24 points per cell, einvn_1 | +1.63%, +2.00 ps | +2.04%, +10.04 ps | -1.94%, -1.87 ps | 5% or 2 ps |
| the same, einvp_2 | -2.03%, -5.89 ps | +1.38%, +5.90 ps | -1.57%, -1.41 ps | 5% or 2 ps |
| the same, ebufn_1 | -1.37%, -2.73 ps | +1.19%, +5.95 ps | -1.40%, -2.24 ps | 5% or 2 ps |
| the same, ebufn_8 | -2.00%, -5.34 ps (CI sample) | +1.56%, +3.48 ps | +2.38%, +0.99 ps | 5% or 2 ps |
| disable fixed points, worst of the four three-state cells | -1.99%, -0.74 ps (ebufn_1 cell_rise) | -2.47%, -17.5 ps (einvp_2 cell_fall at 2.85 ns) | -2.07%, -1.17 ps (ebufn_8 cell_rise) | 5% or 2 ps |
| disable second simulation, worst of 16 rows (4 cells, 2 edges, smallest and largest slew) | -0.02 ps, -0.31% (ebufn_1 0 to Z at 1.5 ns) | -0.02 ps, -0.02% (ebufn_1 0 to Z at 0.01 ns) | below 0.01 ps | 5% or 2 ps |
| capacitance against RC charging, every pin at every side state that characterisation measures, worst pin and edge: einvn_1, einvp_2, ebufn_1, ebufn_8, nor3_1, mux2i_1 | 3.46% (Z), 2.27% (Z), 3.43% (Z), 2.09% (TE_B), 0.79% (A), 0.55% (S) | 3.83%, 2.35%, 3.81%, 2.39%, 1.03%, 0.69% (the same pins) | 3.05%, 2.12%, 3.02%, 2.04%, 0.67%, 0.46% (the same pins) | 10% |
| timed path einvn_1, nor3_1, einvn_1, mux2i_1, ebufn_8 (0.1 ns input, 20 fF), worst input edge | 1.21% (rise) | 1.37% (fall) | 1.58% (rise) | 10% |
| Yosys mapping (`make map`) | techmap, proven equal | techmap, proven equal | techmap, proven equal | no error |
| CPU time of the sweeps of all six cells (ngspice and scaledlib), first lattices by `make run` and split rounds by the first `make libs` | 3698 s (636 s wall) and 420 s (79 s wall) | 8332 s (1435 s wall) and 3009 s (680 s wall) | 3470 s (603 s wall) and 641 s (126 s wall) | |

The CPU times are those that the runs printed while other jobs shared the machine.

The median error against the kit is also split by arc class (doc/results/kit_median.CORNER.md, written by `make libs` with `scaledlib kit-median`). Each error is |ours - kit| / |kit| at a grid point of the kit's table, with the written table interpolated there at the same load index, and for a disable delay |ours - kit| / max(|kit|, 40 ps), as in the convention study. Only the default groups are compared, since the kit writes no `when` on its timing groups. signoff's reference median is the gate, and these class figures are reported beside it. signoff leaves the disable tables out of its median.

| arc class | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| combinational delay | 11.23% | 25.10% | 12.41% |
| combinational slew | 11.43% | 22.81% | 13.66% |
| three_state_enable delay | 17.18% | 29.01% | 13.55% |
| three_state_enable slew | 13.99% | 25.98% | 15.85% |
| three_state_disable delay | 34.34% | 40.37% | 46.51% |

At ss_100C_1v60 the classes lie near or above 25%, while the median over all of signoff's entries is 24.58%. The disable class follows the project's own convention, which no variant of the study brought near the kit's tables.

### Histograms

`make histograms` draws the error (ours - kit) / kit of every entry of signoff's reference table, per arc class and corner, and checks that the median of its absolute value over all entries equals signoff's reference median within 0.01 percentage points. The figures below were drawn from `signoff run signoff/fresh.toml` on the committed libraries (run make-libs), and each doc/results/histogram.CORNER.md holds the counts outside the drawn range.

![tt_025C_1v80](doc/results/histogram.tt_025C_1v80.svg)
![ss_100C_1v60](doc/results/histogram.ss_100C_1v60.svg)
![ff_n40C_1v95](doc/results/histogram.ff_n40C_1v95.svg)

| arc class | tt_025C_1v80 median of abs. error (signed) | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| combinational delay | 11.56% (-11.20%) | 27.42% (-27.42%) | 14.60% (+7.00%) |
| combinational slew | 9.00% (-8.12%) | 17.72% (-17.72%) | 11.91% (-5.86%) |
| three_state_enable delay | 17.55% (-17.24%) | 31.79% (-31.79%) | 17.17% (-8.41%) |
| three_state_enable slew | 12.99% (-12.99%) | 24.59% (-24.59%) | 15.55% (-8.42%) |

At ss_100C_1v60 the signed median of every class equals minus its absolute median, so more than half of the entries lie below the kit's, by more than a quarter for the delays.

### Yosys mapping

`scaledlib check map` reads each library in Yosys, maps tests/cases/map/bus.v and proves the mapped netlist equal to the design. The design holds a few gates and one two-driver bus for each three-state cell in the library, and the three-state map (tests/cases/map/three_state.v) puts each bus's drivers on that cell. abc refuses every written library, because the six cells give only two logic cell classes (nor3_1 and mux2i_1), and abc needs three. Each library is therefore mapped by tests/cases/map/gates.v, which puts abc's simple gates on nor3_1 and mux2i_1. At tt_025C_1v80 the mapped design holds 2 each of ebufn_1, ebufn_8, einvn_1 and einvp_2, 1 mux2i_1 and 18 nor3_1. The aged libraries hold the same six cells and map the same design with four buses (tests/suite/map.rs, every committed library).

### Sign-off and CI

signoff's last line on the committed libraries is SIGNOFF OPEN for both configurations. What fails is only the delay and slew items of the four three-state cells, which signoff simulates with Z loaded by the bare index (see Measurement conventions), and each stands under its tool row in signoff/pending, narrowed by cell and corner. At the aged corners (commit 8bcbe83) 496 of 664 arcs items passed: every item of nor3_1 and mux2i_1 and every capacitance item, while the 168 that failed are all delay and slew items of einvn_1, einvp_2, ebufn_1 and ebufn_8, under the 32 aged tool rows. The liberty items (88) and logic items (24) all passed. The timed path shows what that convention costs in OpenSTA: with tables indexed by the bare capacitor, the three-stage path at tt came out 19.7% slow. At the grid points the hand-written testbench agrees with the tables within 0.01 ps, which shows that deck, reader and load rule agree. Only its points between grid points test the interpolation. Both configurations end SIGNOFF OPEN, with every failure on signoff/pending.

CI is budgeted on two cores and must end within 50 minutes there. `.ci/run` was run on a clean clone of main with an empty HOME, held to two cores with `taskset -c 0,1` (commit 8da7e05), while other work ran on the other six cores.

| step | 2 cores, wall (s) | 2 cores, user CPU (s) |
|---|---|---|
| cargo test (build and one test binary) | 461 | 822 |
| round trip of the kit corners | 20 | 17 |
| `make main` (nor3_1 at tt_025C_1v80) | 132 | 228 |
| CI sample from nothing | 705 | 1313 |
| aged subcircuits of the four aged corners | 0 | 0 |
| merged sets merged again from lib/ | 0 | 0 |
| own checks (re-simulations of the sample and of einvp_2 at ss_100C_1v60_nbti10y_dc, paths at seven corners, merged-set checks and mixed paths, mapping, reports) | 316 | 611 |
| signoff on both configurations, 42 cell-corners, with the five fault copies | 721 | 1044 |
| `make check` | 2358 | |

The same command took 2199 s at commit e03b27c and 2358 s at fa3b51d, before the edits and merged sets. The step times move by up to 180 s between runs with what else runs on the machine (the sample took 620, 797 and 705 s in the last three runs).

Before the own re-simulations of lib/ moved into `make libs`, the same command took 3131 s on two cores, 878 s of it in the own checks. A fault copy lies at another path, so cargo rebuilds the crate there whole (67 s for the swap fault's copy on two cores).

### Aged corners

The aged libraries were written by the same `make libs` (run make-libs) at commit 45724a0. Their sweeps were simulated with 8 jobs by the first `make libs`, which stopped before it wrote anything, and were reused by deck hash. Most of the first lattices of tt_025C_1v80_nbti10y_sp50 came from the interrupted `make run`. Every figure below comes from that run's reports in doc/results/, each naming the library or results it judged. Every cell met its fixed points at every aged corner, so no cell was left out.

| figure | tt_025C_1v80_nbti10y_sp50 | tt_025C_1v80_nbti3y_sp50 | ss_100C_1v60_nbti10y_sp50 | ss_100C_1v60_nbti10y_dc | bound |
|---|---|---|---|---|---|
| worst fixed point of the six cells | -2.42%, -13.33 ps (mux2i_1 A0 when A1&!S cell_fall) | -2.42%, -13.32 ps (the same table) | -2.57%, -20.76 ps (mux2i_1 S positive_unate cell_fall) | -2.57%, -21.10 ps (the same table) | 5% or 2 ps |
| tables between written points (check midpoints), worst of the six cells | -2.47%, -11.61 ps, 0.49 of the allowed error (nor3_1 C to Y cell_fall) | +2.50%, +16.94 ps, 0.50 of the allowed error (nor3_1 C to Y rise_transition) | -2.60%, -7.80 ps, 0.52 of the allowed error (einvp_2 TE to Z enable cell_fall) | -2.60%, -7.80 ps, 0.52 of the allowed error (the same table) | 5% or 2 ps |
| three-state testbench on the aged subcircuit, worst point, einvn_1 | -1.38%, -1.44 ps | +1.43%, +3.40 ps | +0.96%, +5.14 ps | +0.92%, +4.98 ps | 5% or 2 ps |
| the same, einvp_2 | +1.90%, +3.62 ps | -1.80%, -1.97 ps | -0.90%, -2.37 ps | +1.43%, +6.62 ps | 5% or 2 ps |
| the same, ebufn_1 | -1.28%, -2.65 ps | -1.30%, -2.66 ps | +0.94%, +5.07 ps | +0.90%, +4.92 ps | 5% or 2 ps |
| the same, ebufn_8 | +1.84%, +1.95 ps | -1.82%, -5.23 ps | -1.03%, -5.54 ps | -0.98%, -3.31 ps | 5% or 2 ps |
| disable second simulation, worst of 16 rows (4 cells, 2 edges, 2 slews) | -0.01 ps (ebufn_1 0 to Z at 1.5 ns) | -0.01 ps (ebufn_1 0 to Z at 1.5 ns) | -0.02 ps, -0.02% (ebufn_1 0 to Z at 5 ns) | -0.02 ps, -0.02% (ebufn_1 0 to Z at 5 ns, sweep) | 5% or 2 ps |
| capacitance against RC charging, worst pin | 3.55% (einvn_1 Z fall) | 3.53% (the same) | 3.94% (the same) | 3.96% (the same) | 10% |
| timed path einvn_1, nor3_1, einvn_1, mux2i_1, ebufn_8 on the aged subcircuits, worst edge | 1.36% (rise) | 1.33% (rise) | 1.22% (fall) | 1.15% (fall) | 10% |
| signoff arcs items of nor3_1 and mux2i_1, on the netlist writer's subcircuits | all pass | all pass | all pass | all pass | 5% or 2 ps |
| signoff arcs items of the four three-state cells | delay and slew open under tool rows, capacitance passes | the same | the same | the same | 5% or 2 ps |
| CPU time of the sweeps of all six cells, first lattices and split rounds together (ngspice and scaledlib) | 517 s (159 s wall, most first lattices reused) | 3847 s (598 s wall) | 10272 s (1650 s wall) | 12259 s (2251 s wall) | |

The CPU times are those that the first `make libs` printed while other jobs shared the machine.

The ageing direction holds on both inverting three-state cells at every aged corner, at all 49 kit grid points of A to Z (doc/results/ageing_direction.CORNER.md).

| cell | corner | smallest rise change | median rise change | median fall change |
|---|---|---|---|---|
| einvn_1 | tt_025C_1v80_nbti10y_sp50 | +5.02% | +7.06% | -0.22% |
| einvp_2 | tt_025C_1v80_nbti10y_sp50 | +5.23% | +7.06% | -0.29% |
| einvn_1 | tt_025C_1v80_nbti3y_sp50 | +4.06% | +5.71% | -0.18% |
| einvp_2 | tt_025C_1v80_nbti3y_sp50 | +4.24% | +5.73% | -0.25% |
| einvn_1 | ss_100C_1v60_nbti10y_sp50 | +6.20% | +9.32% | -0.17% |
| einvp_2 | ss_100C_1v60_nbti10y_sp50 | +6.07% | +9.32% | -0.19% |
| einvn_1 | ss_100C_1v60_nbti10y_dc | +7.33% | +10.96% | -0.20% |
| einvp_2 | ss_100C_1v60_nbti10y_dc | +7.11% | +10.95% | -0.23% |

doc/results/ageing.CORNER.md holds the aged report of each corner: the shift of every PMOS, the change of every sweep against fresh at the lattice points that the fresh and aged sweep share, and per cell and arc class the median and largest change of delay and transition over those points in % and ps, rise and fall apart. The median change of the combinational delay is below, in %.

| cell | tt 10 years, rise / fall | tt 3 years | ss 10 years | ss 10 years dc |
|---|---|---|---|---|
| einvn_1 | +7.05 / -0.25 | +5.70 / -0.21 | +9.22 / -0.22 | +10.83 / -0.26 |
| einvp_2 | +7.06 / -0.31 | +5.72 / -0.26 | +9.22 / -0.28 | +10.84 / -0.33 |
| ebufn_1 | +5.14 / +3.60 | +4.13 / +2.91 | +6.48 / +4.61 | +7.63 / +5.18 |
| ebufn_8 | +3.05 / +4.19 | +2.47 / +3.39 | +4.08 / +5.48 | +4.83 / +6.14 |
| nor3_1 | +6.71 / -0.41 | +5.42 / -0.33 | +8.64 / -0.36 | +11.40 / -0.50 |
| mux2i_1 | +6.95 / -0.40 | +5.62 / -0.33 | +9.04 / -0.35 | +10.59 / -0.41 |

The inverting cells slow on their rising output only, where an aged PMOS pulls up. The buffers slow on both edges, because a falling output follows a rising inner node, which the inner inverter's aged PMOS pulls up. The falling delay of an inverting cell shortens by up to 72 ps at the largest input slews (einvp_2 at ss_100C_1v60_nbti10y_dc), because the weaker pull-up fights the pull-down less while the input ramps.

## NBTI on logic gates

`make study` ages inv_1, nand2_1, nand3_1, nor2_1 and nor3_1 with the netlist writer of the libraries and writes their delay increase into doc/results/nbti_gates.md, beside the gate table of "NBTI Induced Performance Degradation in Logic and Memory Circuits" (section on NBTI in logic circuits). Each gate drives four times the fresh capacitance of its pin A from an input ramp equal to its own fresh output transition, and its delay is the mean of cell_rise and cell_fall of its slowest input. The gates are studied only and go into no library, and the study gates nothing in CI. The figures below come from run make-study, which took 351 s wall with 6 jobs while test builds shared the machine.

| gate | slides, three years (%) | tt_025C_1v80_nbti3y_sp50 (%) | ss_100C_1v60_nbti10y_dc (%) | ss_100C_1v60_nbti10y_sp50 (%) | ss_100C_1v60_nbti10y_sp50, stressed at 1.60 V (%) |
|---|---|---|---|---|---|
| inv_1 | 21.81 | 2.88 | 5.01 | 4.43 | 2.69 |
| nand2_1 | 17.93 | 2.64 | 4.40 | 3.89 | 2.37 |
| nand3_1 | 14.75 | 2.45 | 3.95 | 3.49 | 2.13 |
| nor2_1 | 26.79 | 3.77 | 6.83 | 5.67 | 3.45 |
| nor3_1 | 26.87 | 4.06 | 7.67 | 5.99 | 3.66 |

The five gates fall in the slides' order at every aged corner (nor3_1, nor2_1, inv_1, nand2_1, nand3_1, most degraded first), while the increases are six to eight times smaller than the slides' at three years.

On sky130 the NOR gates degrade more than the NAND gates, at tt_025C_1v80_nbti3y_sp50 by 1.37 points (3.92% against 2.55% mean delay increase, 1.54 times as much), where the slides give 10.49 points (26.83% against 16.34%), and more at the other aged corners too, by 1.31 to 3.07 points.

NBTI shifts only the PMOS, so at tt_025C_1v80_nbti3y_sp50 it slows the rising output and moves cell_fall by at most 0.33%, and a NOR gate pulls up through its PMOS in series, shifted by 28.93 to 36.45 mV, where its cell_rise grows by 5.38% on average and makes up 74.1% of its fresh delay, while a NAND gate pulls up through one of its parallel PMOS, shifted by 36.45 mV, and has its NMOS in series, where its cell_rise grows by 4.53% and makes up 56.7%, so both the larger increase of cell_rise and its larger share raise the mean increase of the NOR gates.

The stress probability and shift of every PMOS of the five gates are worked out by hand in tests/cases/aged/shifts.toml, beside those of the library cells. The variant stressed at 1.60 V shares its corner name with the corner stressed at 1.80 V, so it is given there as a `[[variant]]` under its own name. `make study` writes the results into the build folder, holds every aged subcircuit that the study wrote to that file with `scaledlib check aged-netlists --study config/nbti_gates.toml`, and only then copies the results into doc/results/. The tests do the same check on subcircuits written by the same writer.

A hand-written testbench (tests/cases/nbti_gates/) simulates nand2_1 at tt_025C_1v80_nbti3y_sp50 a second time, fresh on the kit's subcircuit and aged on a subcircuit typed from the hand shifts, at the ramp and load of the committed file. It also measures the capacitance of A, with B low and high, from the charge its source delivers. In `cargo test --release --test suite nbti_gates`, its fresh and aged cell_rise, cell_fall and mean delay, the fresh output transition, the capacitance of A and the load agreed with the file within 0.02%, against a bound of 2%.

## Layout

| path | holds |
|---|---|
| src/liberty/ | Liberty tree, nom parser, writer, units, tables, expressions, rename-pin and merge |
| src/cell/ | netlist reader, switch-level model, arcs, `when` and `sdf_cond` of a side state |
| src/sim/ | deck filling, ngspice runner |
| src/characterise/ | sweeps, grids, capacitance, library writing, and the corner flow of run, characterise, write and netlist (flow.rs) |
| src/ageing.rs | stress probability, threshold shift, ageing table, aged subcircuit |
| src/report.rs | the aged report, the median error per arc class, the round trip and parse tables |
| src/histogram.rs | histograms of signoff's reference table |
| src/output.rs | whole-or-nothing file writes and the writable-folder check |
| src/checks/ | the project's own checks, each with its command-line options, Yosys mapping and the stamped reports among them |
| src/study/ | the NBTI gate study, `scaledlib study nbti-gates` |
| templates/ | SPICE deck templates |
| config/ | sky130hd.toml, ageing.toml, nbti_gates.toml (gates and aged corners of the study) |
| lib/ | the written libraries, lib/merged/ with the merged fresh-and-aged sets, lib/sample/ for CI |
| signoff/ | signoff configuration, locked limits and the list of open items |
| sta/ | Tcl for OpenSTA |
| tests/ | Rust tests in one binary, tests/suite/; tests/cases/ for inputs written here (testbenches, cases, configurations, aged subcircuits), tests/faults/ for the planted faults |
| doc/ | design_review.rst, doc/results/ with the reports of `make libs` |
