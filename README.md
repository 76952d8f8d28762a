# scaledlib

scaledlib reads, edits and writes Liberty, and characterises sky130_fd_sc_hd cells with ngspice, fresh and, in a later part, aged by NBTI. It is a Rust crate and command-line program built on nom, clap and rayon. Its products are Liberty libraries, one file per corner, that OpenSTA and Yosys read and that `signoff` simulates again.

This part characterises sky130_fd_sc_hd__einvn_1 and sky130_fd_sc_hd__nor3_1 at tt_025C_1v80 and ss_100C_1v60. The other cells of the set, the ff corner, the aged corners, the disable arcs and the Liberty edits are listed as open items in signoff/pending.

## Use

| command | what it does |
|---|---|
| `make run` | the main job: characterises every cell and corner of config/sky130hd.toml and writes lib/scaledlib_hd__CORNER.lib (same as `make libs`) |
| `make check` | the tests: cargo test, the main job on one cell, the CI sample rebuilt from nothing, the project's own checks and `signoff run signoff/fresh.toml` |

`make run` takes CONFIG, BUILD (results and run folders), LIB (the libraries) and RESULTS (the fixed-point reports, doc/results by default). `make check` runs it on tests/cases/run/nor3_1.toml into build/main, so the committed lib/ and doc/ are left alone.

The program needs ngspice, OpenSTA (`sta`), Yosys, `signoff` and the sky130A kit under `$PDK_ROOT`. `--jobs N` sets how many ngspice processes run at once, each on one thread.

| subcommand | reads | writes |
|---|---|---|
| `scaledlib run [CONFIG]` | config, kit files | every configured corner into lib/, results and reports into build/ |
| `scaledlib characterise --corner NAME` | config, kit files | build/results/NAME/CELL.json, build/lib/ |
| `scaledlib write --corner NAME` | build/results/NAME/ | a Liberty file, from measured results only |
| `scaledlib check fixed-points\|three-state\|path\|capacitance\|pending` | results, libraries | the project's own checks, non-zero exit on a miss |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. CI runs `signoff run signoff/fresh.toml` whole on what it has just built, and the last line that it prints decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one list of unmet figures, and no release is made while that list holds a row. The specification part of the configuration (signoff/fresh.limits.toml) is locked and included unchanged.

signoff simulates the delay and slew tables at grid points and between them, compares the tables with the kit's, and reads every library in OpenSTA and Yosys. The project's own checks cover what signoff does not judge, and each is listed below with its bound.

| check | compared with | bound |
|---|---|---|
| fixed-points | every table of the written Liberty, read by its name and timing group, at its four fixed points against the sweep's simulated values | 5% or 2 ps |
| three-state | each delay and slew table of a three-state output at one grid point and one point between grid points, against a testbench written for the cell in tests/cases/threestate/ (not made from templates/) | 5% or 2 ps |
| path | OpenSTA's arrival through einvn_1, nor3_1 and einvn_1 (tests/cases/paths/) against ngspice at transistor level | 10% |
| capacitance | an input pin, and a three-state output with its driver off, charged through a known resistor at every given input state, the largest per edge | 10% |
| pending | signoff/pending holds no accuracy check | none |

## Method

Each cell's function, three-state condition, arcs and side states come from a switch-level model of the kit's SPICE subcircuit. Each sweep is one cell, corner, related pin, output and output edge with all its side states, run as one ngspice process with one model load (`.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" <process>`). Decks are filled from templates/ and run in build/runs/CORNER/CELL/SWEEP/ with `set num_threads=1`. A stored sweep result is reused only when the hash of its deck, the included subcircuit, the whole model folder and the ngspice version is unchanged.

A sweep simulates a lattice on the kit's 7 by 7 index grid, with every inner interval halved and the first and last intervals quartered (17 by 17 points), and four fixed points, one third of the way into the first and the last interval of each axis. Only the kit's index values are read, never a table value. The written table starts from the kit's grid and gains lattice points, one at a time on the axis where it helps most, until interpolation meets every lattice point within 2.5% or 1 ps. The fixed points are never used for that selection, and each must then be met within 5% or 2 ps. A cell with a table that misses is left out of the library and listed with its measured error. Each point takes the slowest side state, and the slew of that same state. No `when` is written on these arcs.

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

Every transient uses `method=gear` and a maximum time step of 1 ps. Leakage and internal power are not characterised, so the libraries hold no power tables.

## Results

The libraries in lib/ were written by `make libs` (run make-libs, 6 jobs on an 8-core machine that other work shared at the time), and the figures below come from that run, from `make own-checks` and from `signoff run signoff/fresh.toml` on the committed libraries.

| figure | tt_025C_1v80 | ss_100C_1v60 | bound |
|---|---|---|---|
| worst fixed point of the written einvn_1 tables | +1.49% (A to Z rise_transition) | +1.93% (A to Z rise_transition) | 5% or 2 ps |
| worst fixed point of the written nor3_1 tables | -2.39% (C to Y cell_fall) | -1.93% (A to Y fall_transition) | 5% or 2 ps |
| einvn_1 tables against the hand-written testbench, worst of 16 points | -1.87%, -2.76 ps (A to Z cell_fall, between grid points) | -1.56%, -12.28 ps (A to Z cell_rise, between grid points) | 5% or 2 ps |
| timed path einvn_1, nor3_1, einvn_1 (0.1 ns input, 10 fF), worst edge | 0.35% (fall) | 1.52% (rise) | 10% |
| einvn_1 A capacitance against RC charging, worst edge | 0.21% (fall) | 0.24% (fall) | 10% |
| einvn_1 Z capacitance, driver off, against RC charging, worst edge | 3.46% (fall) | 3.83% (fall) | 10% |
| kit median of delays and slews (signoff reference, plain netlists) | 8.46% | 19.46% | 25% |
| signoff arcs items of nor3_1 | all pass | all pass | 5% or 2 ps |
| signoff arcs items of einvn_1 | delay and slew open under tool rows, capacitance passes | the same | 5% or 2 ps |
| CPU time of `make libs` (ngspice and scaledlib) | 790 s (217 s wall) | 1283 s (325 s wall) | |

The CPU times are higher than the 357 s and 552 s of the first run of the same sweeps because three other builds and test runs shared the machine. The fixed points of every table are listed in doc/results/, generated by `make libs`. signoff's last line on the committed libraries is SIGNOFF OPEN: what fails is the cells and the corner not built yet, and einvn_1's delay and slew items, which signoff simulates with Z loaded by the bare index (see Measurement conventions). The timed path shows what that convention costs in OpenSTA: with tables indexed by the bare capacitor, the same path at tt came out 19.7% slow. `.ci/run` on a clean clone with an empty HOME took 498 s for `make check` on this 8-core machine (cargo test 140 s, the main job on nor3_1 80 s, the CI sample 137 s, own checks 133 s, signoff 8 s). At the grid points the hand-written testbench agrees with the tables within 0.01 ps, which shows that deck, reader and load rule agree. Only its points between grid points test the interpolation.

## Layout

| path | holds |
|---|---|
| src/liberty/ | Liberty tree, nom parser, writer, units, tables |
| src/cell/ | netlist reader, switch-level model, arcs |
| src/sim/ | deck filling, ngspice runner |
| src/characterise/ | sweeps, grids, capacitance, library writing |
| src/ageing.rs | stress probability, threshold shift, ageing table, aged subcircuit (not yet used by a command) |
| src/checks/ | the project's own checks |
| templates/ | SPICE deck templates |
| config/ | sky130hd.toml, ageing.toml |
| lib/ | the written libraries, lib/sample/ for CI |
| signoff/ | signoff configuration, locked limits and the list of open items |
| sta/ | Tcl for OpenSTA |
| tests/ | Rust tests; tests/cases/ for inputs written here (testbenches, cases, configurations) |
| doc/ | design_review.rst, doc/results/ with the reports of `make libs` |
