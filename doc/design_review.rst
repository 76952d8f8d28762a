Design review
=============

Before design work the architecture was given, with the requirements, to reviewers that had no part in it, and each worked concrete cases through it with ngspice on this machine. A second set of cases came from reading the architecture and the specification. After the first cells were built, the two parts of the architecture that had changed were given again, with the specification, to a reviewer that had no part in them. Each row below is a case that broke the architecture, with the fix taken and the test or run that covers it. A row whose part is not built yet names that part and its row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - Planted NMOS-shift and sign faults on einvn_1 at a 25 C aged corner pass, because the fault build also writes the netlist that signoff simulates, and 14 to 16 mV move A to Z by under 4%.
     - high
     - einvn_1 is judged against hand-written aged subcircuits, an aged reference check compares tables and netlist writer with them within 0.5%, an aged netlists check holds every source to the hand calculation within 0.1 mV, and aged corners are stressed at 100 C and 1.80 V.
     - [[fault]] nmos-shift and dvt-sign of signoff/aged.toml, each caught by `make aged-reference` on einvn_1 A to Z at ss_100C_1v60_nbti10y_sp50; `scaledlib check aged-netlists` and tests/suite/aged.rs (shift_on_nmos_instead_of_pmos_fails, flipped_sign_fails); signoff/aged.toml simulates tests/cases/aged/ for einvn_1
   * - 2
     - The exponent fault with K in V s^-1/6 gives shifts of 6 to 9 V, every measure fails and the crash is no catch.
     - high
     - The shift is stated as dVt_ref (alpha t / t_ref)^(1/6) with t_ref of ten years, so the fault gives 30.6 and 35.4 mV and the cell still switches.
     - [[fault]] exponent-half of signoff/aged.toml, caught by `make aged-reference` on einvn_1 A to Z rise; tests/suite/ageing.rs (einvn_1_x0_shift_at_ten_years, einvn_1_shifts_at_three_years, shift_exponent_is_one_sixth); tests/suite/aged.rs (exponent_one_half_fails)
   * - 3
     - The NMOS-shift fault still meets "rise slows more than fall" at every point.
     - high
     - The direction check stays as the specification's property check, and the fault is caught by the aged reference and aged netlists checks.
     - `scaledlib check ageing-direction` on the CI sample's einvn_1 A to Z (tests/suite/aged.rs for its limits); [[fault]] nmos-shift of signoff/aged.toml
   * - 4
     - einvn_1 disable arcs toward a fixed 10 kOhm settle at 0.59 V and 0.50 V, delays follow R times C, and the class median error is 84%.
     - high
     - No load capacitor, a resistor of a multiple of the cell's own on-resistance from a DC run, a refusal when the settled level is more than 10% of VDD from its rail, and a study of 5, 10 and 20 times and thresholds of 10% and 20% before the convention is fixed (20 times the chord over 10% of VDD, 10% threshold, row 17).
     - tests/suite/disable.rs (the settled level at 9.9% accepted and 10.1% refused; the study's pick in both orders); `scaledlib study disable` at tt_025C_1v80 on einvn_1 and ebufn_8; the disable groups of einvn_1 and ebufn_8 written by `make libs` at tt_025C_1v80 and ss_100C_1v60, judged at their fixed points (`scaledlib check fixed-points`, tests/suite/fixed_points.rs) and by the second simulation on tests/cases/disable/ (`scaledlib check disable`, doc/results/disable_second.CORNER.md); at the aged corners since row 17
   * - 5
     - The "two arcs when both occur" rule writes a positive and a negative enable arc on einvn_1's TE_B.
     - medium
     - The sense of a three-state arc comes from the negated three_state condition, one timing group each for enable and disable.
     - tests/suite/cell.rs (einvn_1, einvp_2, ebufn_1, ebufn_8 arcs); signoff liberty senses item at tt_025C_1v80 and ss_100C_1v60
   * - 6
     - A part left out after a miss is not on the locked list, and the architecture both failed the run and left the part out.
     - medium
     - The locked list holds wildcard present rows, narrowed by the project to the cells and corners missing by name. A miss while making a library leaves the part out, and a miss of a written part fails CI.
     - signoff lock and present items in `make check`; `scaledlib check fixed-points` on the CI sample
   * - 7
     - einvn_1's X0 on a bus sees stress while another driver holds Z at 1, so counting Z as unstressed is not an upper bound.
     - medium
     - While disabled the output is driven by the bus at its own signal probability (default 0.5).
     - tests/suite/ageing.rs (einvn_1_stress_at_half: X0 0.375, einvn_1_stress_follows_bus_and_signals, pull_up_cut_off_from_the_bus_is_not_stressed); `scaledlib check aged-netlists` against tests/cases/aged/shifts.toml
   * - 8
     - The ebufn_8 swap fault would simulate ebufn_8's TE_B sweep in the fault copy, and the CI budget left out copies and model loads.
     - medium
     - ebufn_8 at tt_025C_1v80 joins the CI sample, so the fault copy only writes Liberty again. Each fault is budgeted as copy, build and check.
     - ebufn_8 at tt_025C_1v80 in the CI sample (`make sample`, [[rebuilt]] of signoff/fresh.toml) since row 16 was repaired; [[fault]] ebufn8-enable-disable-swap of signoff/fresh.toml, whose build is `make build sample-write`; wall and CPU time of every step printed by `make check`
   * - 9
     - Refinement by passes needs 3 or 4 ngspice processes per sweep, and 45% of the CPU went on loading models.
     - medium
     - Each sweep simulates the 13 by 13 lattice and the fixed points in one process, and the written grid is selected from those values with no further run.
     - tests/suite/sweep.rs (one deck and one log per sweep folder); transient counts in build/results
   * - 10
     - Measured per-run costs make the architecture's 3.5 minutes per corner on 8 cores impossible.
     - medium
     - The budget is restated from measured costs, with ss apart.
     - `make libs` prints wall and CPU time per corner; figures in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A run with another K reuses results stored under the old shift, because the deck hash does not change when only an included subcircuit does.
     - high
     - The hash covers the deck, the text of the included subcircuit, every file of the model folder and the ngspice version.
     - sim::deck::tests::included_file_changes_hash
   * - 2
     - A wildcard present row excuses any cell that vanishes from a library after a miss or a crash.
     - high
     - The present rows are narrowed to the cells and corners that are not built, by name. A cell that is written and then left out fails its present item.
     - signoff present items in `make check`
   * - 3
     - A merge keeps only the first header, so a renamed aged cell refers to an undefined template, and different slew thresholds are accepted.
     - medium
     - Not built yet. The rule (carry every template that merged cells use, renaming conflicts, refuse differing thresholds or derate) stands in the row of the merge.
     - scaledlib:edit:merge-units
   * - 4
     - No `when` is written, so mux2i_1's faster side state is lost and the specification's when strings are missing.
     - medium
     - An arc with more than one side state at an output edge keeps the slowest-state group without `when` as the default and gains one group per side state with its `when` and `sdf_cond`, from the switch-level model's side levels.
     - tests/suite/library_writer.rs and tests/suite/fixed_points.rs (states whose delays cross, both orders; a `when` with no state, two groups of one state, pins outside the arc); `scaledlib check fixed-points` on mux2i_1 in `make libs`
   * - 5
     - Renaming a flip-flop's clock pin leaves clocked_on on the old name.
     - medium
     - Not built yet. The rule (rewrite ff, latch and statetable groups and sdf_cond, refuse an old name left anywhere or a new name that exists) stands in the row of the edit.
     - scaledlib:edit:rename-pin

Changes after the first two rounds
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - einvn_1's Z carries its own capacitance (1.6 fF at tt), which OpenSTA adds to the load of the net that Z drives. With tables indexed by the bare load capacitor, the timed path einvn_1, nor3_1, einvn_1 at tt came out 19.7% slow (falling input) against ngspice, and 0.7% with that capacitance set to zero.
     - high
     - The load index of a three-state output is the total net capacitance, as in the kit's tables, so Z's own capacitance of that edge is part of the index and not of the load capacitor (how the loads are placed was changed again by row 11 of the next table). signoff loads Z with the bare index, so its einvn_1 delay and slew items stand in signoff/pending as tool rows, with the three-state, fixed-point and timed-path checks standing in.
     - tests/suite/sweep.rs (load offset); `scaledlib check path` at tt_025C_1v80 and ss_100C_1v60; `scaledlib check fixed-points` on the CI sample
   * - 2
     - nor3_1 C to Y fall at ss_100C_1v60 misses its fixed point at 2.85 ns and 0.74 fF by 7.9%, because the delay bends hard between the last two slew indices (72 ps at 1.77 ns, 5 ps at 3.39 ns, -84 ps at 5 ns) and a halved interval cannot follow it.
     - medium
     - The first and last intervals of each axis are quartered in the lattice, the inner ones halved (17 by 17 points on a 7 by 7 grid). The fixed points stay unseen between lattice points.
     - characterise::grid::tests; doc/results/fixed_points.ss_100C_1v60.md

Review of the changed parts
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 11
     - Subtracting the measured Z capacitance from the kit's index asks for negative capacitors where that capacitance exceeds the kit's first index: ebufn_8 at tt needs -2.48 fF (12.73 fF against 10.25 fF), and einvp_2 at tt -0.24 fF, so their sweeps would be refused.
     - high
     - The external loads are the kit's index less the kit's first index plus 0.5 fF, the lattice is built on them, and each table's index is the external load plus the written capacitance of its edge. einvn_1's libraries and the CI sample were written again with this rule.
     - tests/suite/sweep.rs (three_state_loads_start_at_half_a_femtofarad_above_a_large_own_capacitance); `make libs`, which wrote ebufn_8 at tt_025C_1v80 and ss_100C_1v60 with this rule; einvp_2 not built yet
   * - 12
     - The ebufn_8 swap fault against signoff's enable items, which already stand under tool rows, turns no passing item into a failing one, and an own disable check at the first load can miss it (72.8 against 70.5 ps).
     - high
     - The fault is declared against the project's own disable and three-state table checks of ebufn_8 at tt, on TE_B to Z fall at the largest load.
     - [[fault]] ebufn8-enable-disable-swap of signoff/fresh.toml, caught by `make sample-ebufn8` at the largest-load point of TE_B to Z three_state_enable cell_fall
   * - 13
     - Three-state delay and slew tables have no independent check, because the fixed points share the deck, reader and load rule with the tables and signoff's items stand under tool rows. Exchanged cell_rise and cell_fall of an enable arc would pass.
     - high
     - A testbench per three-state cell, written in tests/cases/threestate/ and not made from the templates, simulates one grid point, one point between grid points and the grid slew at the largest load of each delay and slew table at each corner, loaded by the same rule, within 5% or 2 ps.
     - `scaledlib check three-state` on einvn_1 at tt_025C_1v80 and ss_100C_1v60, and on ebufn_8 at ss_100C_1v60 on lib/ and at tt_025C_1v80 on the CI sample, in `make check`; the other three-state cells when built
   * - 14
     - Nothing checks the three-state output capacitance. A factor-2 error cancels in the cell's own tables but not on a bus, where seven disabled ebufn_8 load the active driver.
     - medium
     - Z with the driver off is charged through a known resistor at every disabled input state, and the largest charge per edge must meet the written value within 10%.
     - `scaledlib check capacitance --pin Z` on einvn_1 and ebufn_8 at tt_025C_1v80 and ss_100C_1v60 in `make check`
   * - 15
     - An aged reference of 0.5% on interpolated tables fails on fresh ss tables already (worst +1.91% at a fixed point), and widening it would lose the exponent fault (-2.2% on A to Z rise).
     - medium
     - The aged reference compares the sweep's simulated values at the fixed points with runs of the hand-written aged subcircuits within 0.5%, and the tables stay held to 5% or 2 ps by the fixed-point check.
     - `scaledlib check aged-reference` (`make aged-reference` on the CI sample at ss_100C_1v60_nbti10y_sp50); [[fault]] exponent-half of signoff/aged.toml

Findings while building
-----------------------

These cases broke a figure of the architecture while a part was built. The architecture itself is not changed here, and each row says what was done instead.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 16
     - ebufn_8 costs about 3.9 s of CPU per transient at tt_025C_1v80 and 7.2 s at ss_100C_1v60, not 0.495 s. Its largest load indices reach 0.39 to 0.45 pF, and the settle window after each ramp (1 ns plus 80 ns per pF, at a 1 ps step) grows to 32 to 37 ns. ebufn_8 at tt alone took 80 CPU minutes, so the CI sample of finding 8 would pass the 60-minute bound on 2 cores.
     - high
     - The sweep decks set ngspice's `autostop`, so each transient ends once its delay and transition are measured, and the settle window only bounds a run that never gets there. The step is fixed at 1 ps, so the values do not change. ebufn_8 at tt_025C_1v80 joins the CI sample.
     - `make libs` (run make-libs) wrote every earlier table of lib/ unchanged and took 988 s of CPU at tt_025C_1v80 and 2397 s at ss_100C_1v60 for all three cells, against 4796 s and 8638 s before for ebufn_8 alone; tests/suite/split.rs
   * - 17
     - At ss_100C_1v60_nbti10y_sp50 a resistor of ten times einvn_1's on-resistance settles its driven 1 at 1.4398 V, 10.01% of VDD from its rail, so the refusal rule would leave einvn_1 out of the aged library. The on-resistance is taken 1% of VDD from the rail, where the aged pull-up is strongest, and at ss_100C_1v60 the margin is already only 0.06% (9.94%).
     - medium
     - The on-resistance is the chord over the whole 10% step, so that any multiple of ten or more settles within 10% by construction. The study was run again with it and took 20 times the on-resistance and 10% of VDD, which settles every cell within 4.54% of VDD of its rail at every corner, and the aged corners now have disable groups.
     - tests/suite/disable.rs (the 10% step of the on-resistance deck, the convention taken); `scaledlib study disable` at tt_025C_1v80 and ss_100C_1v60; `make libs` and the CI sample at ss_100C_1v60_nbti10y_sp50 with disable runs (furthest settled level 4.49%)
   * - 18
     - The architecture maps each written library with abc and a three-state map. abc refuses every written library ("Library with only 2 cell classes cannot be used"), because the six cells give two logic cell classes and abc needs three, and some kit cuts of three classes crash abc instead.
     - medium
     - `scaledlib check map` tries abc first and, where it refuses, maps abc's simple gates onto nor3_1 and mux2i_1 with tests/cases/map/gates.v; the mapped netlist is proved equal to the design, and an abc crash fails the check.
     - tests/suite/map.rs (refused, garbled and unmapped libraries, a failed proof, the abc way on a kit cut of three classes); `make map` on every library in lib/
   * - 19
     - The three-state check gave the output 5 ns after the ramp. At the largest load of ebufn_8 at ss_100C_1v60 (0.85 pF) the output had reached only 1.436 V of 1.6 V by then, and the run failed.
     - low
     - The window is 5 ns plus 80 ns per pF, cut to 5 ns plus three times the library's own delay and slew at that point where that is shorter. An output that has not reached its rail fails the run, so a low guess cannot pass.
     - tests/suite/threestate.rs (settle_window_follows_the_load_and_the_expected_edge); `make lib-checks`
   * - 20
     - The kit median paired our timing groups with the kit's by related pin and timing type alone, so mux2i_1's positive_unate S group was compared with the kit's negative_unate one, and `when` groups were counted as extra copies of the default.
     - low
     - Groups are paired by timing sense too, only default groups are compared, and two matching kit groups fail.
     - tests/suite/kit_median.rs


Third review
------------

When every cell was to be aged and the merged sets, edits and gate study were planned, the architecture was given again, with the specification, to a reviewer that had no part in it, who worked these parts through with short ngspice and OpenSTA runs on the committed libraries. Rows 22 to 25 belong to parts that are not built yet, and each names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 21
     - CI was budgeted on 8 cores while a later machine may have 2. Scaling the measured two-core steps (own checks 878 s, signoff 766 s) by the growth of every cell aged gives 74 to 83 minutes, and `.ci/run` already took 3131 s on two cores.
     - high
     - CI is budgeted on 2 cores within 50 minutes. The own re-simulations of lib/ (three-state testbenches, disable second simulation, capacitance by RC at every pin) run over every cell and corner in `make libs`, which stages the libraries, refuses to install any while a check misses, and commits each report with the sha256 of the library it judged. CI runs them on the fixed sample and `scaledlib check reports` holds every committed report to the committed library. The test suite is one binary, and the crates off the simulation and parse paths are built unoptimised.
     - `.ci/run` on a clean clone under `taskset -c 0,1`, with each step's time in the README; tests/suite/reports.rs (a stale, garbled, failing or missing report, a cell left out); `make libs` (run make-libs)
   * - 22
     - The merged set cannot be made or checked: one suffix names both aged einvn_1 of the tt set alike, dont_use is in no source library, and the ageing stands only in a header comment, which a merge drops.
     - high
     - Each input takes its own suffix, a suffixed cell gains dont_use and differs from its source in exactly its name and dont_use, and the ageing is written as defined cell attributes. The attributes are built (every aged cell of lib/ carries them, and subset keeps them); the merge is not built yet.
     - tests/suite/ageing_attributes.rs; scaledlib:library:merged-fresh-aged, scaledlib:edit:merge-units
   * - 23
     - The mixed timed path cannot fail: ageing every stage moves OpenSTA's arrival by only 3.1% and 5.8% at tt, and an aged subcircuit under the kit's name is silently replaced by ngspice with the first definition.
     - medium
     - Aged subcircuits take the merged cell's name, the runner fails on a redefinition warning, and the change that ageing makes must match ngspice's within a quarter of that change. Not built yet.
     - scaledlib:library:merged-fresh-aged
   * - 24
     - Renaming Q of dfxtp_1 leaves related_output_pin on the old name (113 such lines in the kit's tt corner), and CLK stays in state_function of dlclkp_1.
     - medium
     - Both are in the rewrite list. Not built yet.
     - scaledlib:edit:rename-pin
   * - 25
     - A planned extracted view misses at ff as well as ss, because the plain ff tables already sit above the kit's.
     - low
     - The architecture states that only tt_025C_1v80 could hold in an extracted view, and the ff ratio is measured before the view is built.
     - none yet; no extracted view is planned in this release

Fourth review
-------------

When every cell had been aged at the four aged corners, the changed parts (the ageing attributes, the aged report per arc class, the disable check without sweep results, the five-stage aged path, the ageing direction over two cells, and the own checks of make libs and CI) were given, with the specification, to a reviewer that had no part in them, who ran each case on copies of the new libraries and results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 26
     - The disable check simulated only the smallest slew, where ageing moves a disable delay by at most 4.61%, so the fresh ss_100C_1v60 library renamed to ss_100C_1v60_nbti10y_dc passed for einvp_2 (-4.25%). signoff simulates no disable arc.
     - high
     - Both forms of the check simulate every disable edge at the smallest and the largest slew, where ageing moves the delay by 40 to 210 ps.
     - tests/suite/disable.rs library_only_form_refuses_a_disable_table_that_was_never_aged; `make libs` (run make-libs)
   * - 27
     - Any library named for an aged corner was taken: the ten-year tt library renamed to the three-year corner passed the timed path (2.05%) and the three-state check of einvp_2 (2.81%), and a fresh library renamed to an aged corner passed the timed path.
     - high
     - Every check that judges a library reads the nbti attributes of every cell and compares them with the corner's configured ageing and the ageing table; a fresh library may hold none. `check reports` applies it to every library in lib/.
     - tests/suite/aged_corners.rs aged_path_refuses_a_library_aged_for_another_corner; tests/suite/checks.rs
   * - 28
     - `characterise` and `run` wrote the libraries before the aged report, so a report that could not be made (a fresh disable run missing) failed the command after a library was written.
     - high
     - Every aged report is composed before any library is written, and its error names the two results folders.
     - read in src/characterise/flow.rs; no test, because the case needs saved sweep runs
   * - 29
     - A `--k` override of a row at which no corner of the command is stressed was taken and written nowhere.
     - medium
     - Refused before any folder is made, naming the override and the corners.
     - tests/suite/run.rs k_override_that_no_corner_uses_is_refused
   * - 30
     - The aged report named a sweep by pin, output and class, so the two senses of mux2i_1's S stood as rows of one name.
     - low
     - The sense is part of the arc's name.
     - tests/suite/ageing_report.rs sweeps_of_one_pin_and_edge_are_told_apart_by_their_sense
   * - 31
     - The timed path reports carried no title, generator or library hash, and `check reports` did not hold them to lib/.
     - low
     - `check path --report` writes a stamped report, and `check reports` requires one per library.
     - tests/suite/reports.rs
   * - 32
     - The library-only disable report said the sweep was compared in a committed report for any library given.
     - low
     - It says what its own run did, and where the sweep's comparison belongs.
     - tests/suite/disable.rs
   * - 33
     - The two-core budget of the architecture sums to 3040 s, over the 3000 s limit.
     - low
     - CI is measured under `taskset -c 0,1` on a clean clone and its steps are written in the README.
     - `.ci/run` on two cores (README, Sign-off and CI)

Fifth review
------------

When the NBTI gate study, rename-pin, merge, the merged sets, the merged-set check and the mixed timed path had been built, they were given, with the specification, to a reviewer that had no part in them, who ran each case on copies in its own worktree. Rows 39 to 41 were found while the parts were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - 34
     - A merge of the tt library with a kit cell whose pg_pin names voltage KAPWR wrote a library without voltage_map KAPWR, and `check merged` passed it. A cell with a bus_type lost its `type` group the same way (OpenSTA and Yosys caught that one).
     - medium
     - A voltage_map entry, bus type, input_voltage or output_voltage that a later cell names and the first header lacks is carried from that cell's header; one name for two different items, or a cell naming one its own header lacks, is refused with the cell, the item and the files named. `check merged` allows exactly such carried items and fails on any name that the merged header does not declare.
     - tests/suite/merge.rs a_voltage_map_that_a_later_cell_names_is_carried, a_voltage_that_a_later_cell_names_is_refused_when_it_clashes_or_is_declared_nowhere, a_bus_type_that_a_later_cell_names_is_carried_or_refused_when_it_clashes; tests/suite/merged.rs a_voltage_carried_from_the_source_that_names_it_passes_and_no_other, a_cell_naming_a_voltage_the_header_lacks_fails; the KAPWR case of the review run again by hand (merge, then check merged: pass)
   * - 35
     - A merged-set or mixed-path report of lib/merged/ that was missing or named another sha256 passed `check reports`, which knew only the report kinds of lib/.
     - medium
     - `check reports --merged lib/merged` requires both reports per merged set, naming the set's present sha256 and passing; make check runs it.
     - tests/suite/reports.rs missing_stale_or_missed_merged_reports_fail, committed_merged_reports_name_the_committed_sets_and_pass
   * - 36
     - `make study` wrote doc/results/nbti_gates.md before the study's aged subcircuits were held to the hand shifts.
     - low
     - The study writes into the build folder, and the file is copied into doc/results/ only after the netlist check passes.
     - read in the Makefile; `make study` was not run again after the change
   * - 37
     - `make libs` installed lib/ before the merged sets were checked, so a failed merged check left lib/merged/ stale beside a new lib/.
     - low
     - The staged libraries are merged and both merged checks run before anything is installed. Merge headers name their inputs by file name, so a merge of the staged files equals a merge of lib/.
     - signoff/aged.toml [[rebuilt]] items of lib/merged/ in CI; `make libs` was not run again after the change
   * - 38
     - The second simulation of the gate study measures the capacitance of A by charge, the method of the study itself, so a fault in that method would be shared.
     - low
     - None. The RC method is the library capacitance check's; the study's second simulation is a deck written apart from the templates.
     - tests/suite/nbti_gates.rs second_simulation_against_the_committed_results
   * - 39
     - The mixed timed path does not tell the two ageings of one base apart: an einvn_1 of the larger ageing carrying the smaller ageing's tables passes its change at 9.45% (tt) and 5.90% (ss) against 25%.
     - medium
     - None in the path check, whose bound is the specification's. The merged-set check compares every renamed cell with its own source and fails on such a copy.
     - tests/suite/mixed_path.rs, two ignored tests; tests/suite/merged.rs aged_cell_with_the_tables_of_the_other_ageing_fails
   * - 40
     - The mixed path's misses were given only in one result line, so a planted fault could not be named by its check.
     - low
     - One `miss:` line per missed bound, naming the corner, the path and the input edge.
     - tests/suite/mixed_path.rs each_missed_bound_is_named_with_its_edge; the merged-fresh-tables fault in signoff/aged.toml
   * - 41
     - The merge compares header numbers as numbers (50 equals 50.0), while `check merged` compares them as written, so a merge of such inputs is refused by its own check.
     - low
     - `check merged` compares the units, nominal conditions, thresholds and derate of the sources as the merge does, numbers as numbers and words without their quotes.
     - tests/suite/merged.rs source_numbers_compare_as_numbers

Later findings
--------------

Rows found after the fifth review, each while working on one part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 42
     - The README did not say that the schematic subcircuits lack drain and source areas and wiring, so a reader could take the tables for laid-out cells.
     - medium
     - The README's Method states it; plain netlists stay.
     - read in the README
   * - 43
     - Judged only at lattice points, tables sagged between adjacent lattice loads at large slews (einvp_2 TE to Z cell_fall, ff_n40C_1v95, -3.36 ps).
     - high
     - Lattice split where it bends; tables simulated between written points.
     - `check midpoints`, make libs
