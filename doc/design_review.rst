Design review
=============

The architecture was reviewed before any design work, by reviewers who were given only the requirements and the plan. A fault was reported only when a concrete failing case showed it.

Twelve faults were found, and the architecture carries a fix for each of them. No requirement was eased. Where the code as built differs from the planned fix, the table gives what was built. A check whose part is not built yet stands in signoff/pending until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - With one series device removed, OAI22xp5 has three input states in which Y reaches neither rail or both. Logic with only 0 and 1 stops with an error there, so the planted fault can never show as a function mismatch.
     - high
     - Switch-level evaluation with four values (0, 1, X, Z). ``acsent compare`` reports an X or Z state as a function mismatch. Characterisation still refuses any cell with an X or Z state.
     - The ``[[fault]]`` ``oai22xp5_series_device`` in signoff/acsent.toml, and tests/test_compare.py::test_dropped_series_device_is_a_function_mismatch, which names the three floating states.
   * - DR2
     - ABC cannot map a full adder onto the six specified cells alone. It finds no inverter or two-input gate among them, ``&nf`` crashes and ``map`` fails.
     - high
     - Every library also holds INVx1 and NAND2xp5 of its flavour, and both are in the locked cell list.
     - Every written library holds INVx1 and NAND2xp5, and ``python -m acsent.mapping`` fails with a message naming either cell when a library lacks it (tests/test_mapping.py::test_library_without_nand2_fails_with_its_name).
   * - DR3
     - A DC reference probed at an internal net finds no crossing where that net stays at a rail (XNOR2xp5 A when !B, FAx1 A to SN when B and CI are equal). This affects 14 arc-states per flavour.
     - high
     - The switching net of a state is the gate net of the output stage whose change alone flips that stage. The DC probe and the folded prediction use the same net.
     - tests/test_switching.py (switching nets of XNOR2xp5 A when !B and when B, FAx1 A to SN when B equals CI, BUFx8), and ``make vm`` over all arc-states of the 24 cells, which puts XNOR2xp5 and FAx1 within 4.7 mV.
   * - DR4
     - Folding a series stack as W/N puts VM of AOI211xp5 B (A1=1, A2=0, C=0) 21 mV below the DC sweep even with ideal fits, and arc C of the same state 25.5 mV off. SL OAI22xp5 A1 is 18 mV off.
     - high
     - The fold factor for stacks of two and three is measured per flavour and device type from DC sweeps of stacked devices.
     - The measured fold factors of acsent/devices.py, and ``make vm`` over the 24 cells, which puts AOI211xp5_ASAP7_75t_R B (A1=1, A2=0, C=0) at +0.5 mV and SL OAI22xp5 A1 at -1.7 mV.
   * - DR5
     - A step cap of slew/10 reads OAI22xp5 A1 at 320 ps and 0.36 fF 3 ps (8 %) fast. A 0.5 ps cap over the whole run costs FAx1 17,500 timepoints at 5 ps and 46.08 fF.
     - high
     - Breakpoints at the ramp corners, truncation-error control (reltol=1e-4, trtol=0.2) and one step cap per run at 1/5 of the shorter measured output transition, with Gear integration. This differs from the plan, as described below.
     - tests/test_simulation.py::test_step_convergence
   * - DR6
     - The 7 by 7 grids of the three flavours need about 62 core-minutes at a slew/10 cap, 82 % of it FAx1, and refinement doubles that. The budget is 30 minutes on two cores. The installed ngspice also runs two OpenMP threads per simulation.
     - high
     - The step control of DR5, ``set num_threads=1`` and a per-cell budget from counted timepoints. The cell list is not cut to fit.
     - reports/bench_tt.md (made by ``acsent bench --workers 2``), and ``set num_threads=1`` in every session.
   * - DR7
     - A key over the rendered circuit alone is shared by every point of one arc-state, because the points are set by ``alter``. OAI22xp5 A1 at (5 ps, 0.36 fF) and at (320 ps, 23.04 fF) had one key, so a rerun could return one point's figures for the other.
     - medium
     - The key also covers every value the point sets, the session options, the model, OSDI and libngspice files, and a hash of the acsent source that renders, runs and measures.
     - tests/test_cache.py::test_points_get_different_keys and tests/test_cache.py::test_source_change_changes_every_key
   * - DR8
     - Yosys keeps ABC's form of a Liberty under ``$TMPDIR``, keyed by path and time, so a rewritten library can map onto cells it no longer holds.
     - medium
     - Each Yosys run gets its own TMPDIR under build/.
     - tests/test_mapping.py::test_rewritten_library_does_not_map_onto_the_removed_cell, which rewrites the library without MAJIxp5 at the same path and modification time, and ``make mapping``.
   * - DR9
     - A session holding FAx1 grows by about 10 MB per transient and ``destroy all`` returns little. Two workers on FAx1 grids would pass 24 GiB.
     - medium
     - Only the input pin, the output and the pin source current are saved, and each plot is destroyed once its figures are read.
     - tests/test_simulation.py::test_session_memory_flat
   * - DR10
     - Swapping the n and p parameter sets moves VM by under 5 mV on R cells, so the planted swap cannot break the 15 mV bound through R arcs. On L and SL it moves VM by 22 mV to 35 mV.
     - medium
     - The VM check always runs all three flavours, Vth keeps its sign, and the fault entry names the L and SL arcs as the ones that catch it.
     - The ``[[fault]]`` ``swapped_np`` in signoff/acsent.toml. It moves VM by 4 mV on R, 25 mV on L and 36 mV to 38 mV on SL, so all 116 L and SL arc-states miss and no R arc-state does.
   * - DR11
     - The kit's XNOR2xp5 has no default timing group, while acsent writes a non_unate one as the specification asks. Comparing whole arcs would hide that difference or fail without a reason on three cell-flavour pairs.
     - medium
     - ``acsent compare`` judges the ``when`` groups and the default group as separate items, and prints the XNOR2xp5 default group as a finding with its reason.
     - tests/test_compare.py::test_xnor2_has_no_default_group_as_the_kit and ::test_full_adder_findings_have_their_reasons, and ``acsent compare`` over the 24 cells in ``make check``. The fix as built follows the later review (DR15): a non_unate arc gets no default group, so XNOR2xp5 matches the kit and the finding falls on FAx1's non_unate SN defaults instead.
   * - DR12
     - FAx1's operating point fails gmin and source stepping, and the transient operating point stalls. The extracted netlists hold resistors of 1e-5 ohm (251 in the R file), and nodesets on CON and SN do not help.
     - medium
     - The simulation copy raises every resistor under 0.05 ohm to 0.05 ohm, the floor ``signoff`` uses for the same netlist, so both simulate one circuit. Decks also carry ``.nodeset`` values from the switch-level state.
     - tests/test_netlist.py::test_simulation_copy_raises_small_resistors_only. FAx1 characterisation is not built yet.
   * - DR13
     - ABC leaves multi-output cells out of mapping, so no timed path of a mapped design meets FAx1, and FAx1's SN tables hold only for equal loads on CON and SN.
     - high
     - A hand-instantiated FAx1 carry chain (tests/cases/fax1_chain.v: each CON into the next CI, each SN into an INVx1) is a timed path, with and without a SPEF. The first fix left the SN arcs out of the Liberty while SN kept its function, which OpenSTA then took as a startpoint (DR16). It was replaced by the whole-cell rule of DR16 and DR17: a cell whose delays another output's load moves past 5 % or 2 ps is left out whole, and the carry chain is timed on two scratch libraries that are never released.
     - ``acsent paths --study`` on the scratch libraries of all three flavours (reports/fax1_chain_sn_tt.md at 4df4999, made again with the same rows at 9b11b32). With the equal-load SN tables the chain times -20.81 % (R), -17.11 % (L) and -14.78 % (SL) against ngspice without the SPEF. In the kit's form, with acsent's own CON to SN tables and A, B and CI to SN only where CON holds, it times within -3.83 % to +5.07 % with and without the SPEF, and draws Warning 1212 for each of the seven groups from CON. FAx1 stands in signoff/pending as not present in every flavour.
   * - DR14
     - The 60 CPU-minute budget for cold characterisation of the 24 pairs cannot close as planned; the bare FAx1 grids of three flavours alone cost about 57 CPU-minutes.
     - high
     - The budget is built from measured counts. At 322eeeb, under a step cap of 1/40 of the output transition, the CI run on two cores (taskset -c 0,1) characterised the seven cells of R in 9.8 minutes, of L in 9.7 and of SL in 11.3, about 3200 points a flavour before refinement (1666 grid and 1400 to 1590 check points); of the 13641 points in that run's cache (characterisation, unseen points and sensitivity runs) 16 % took a second pass, for 27 % of the timepoints, counted by a scan of that cache (which is not kept) equal to ``python scripts/cache_passes.py``. Since 4ce121b the step follows truncation-error control (trtol=0.2, reltol=1e-4) under a cap of 1/5 of the transition, within 0.18 % on delay and 0.37 % on transition of a run at a tenth of the old cap (reports/step_control_tt.md at 559b716), and 2.1 % of the 13880 points of the CI run at 3724b79 took a second pass, for 4.0 % of its timepoints (``python scripts/cache_passes.py build/cache``). The CI run at 892f1a6 characterised R in 9.0 minutes, L in 8.7 and SL in 8.6, and ``.ci/run`` took 45 minutes; its timed paths, which did not change, took 5.5 minutes against 2.5 at 322eeeb, so whole runs on this machine differ by minutes. ``acsent bench`` on R, run before and after side by side on two cores each, went from 31.0 to 17.4 CPU-minutes and from 1144 to 443 timepoints a point (reports/bench_tt.md as made at 86611e5; at 70ac4de the same cells take 11.9 CPU-minutes and 312 timepoints a point); the CI's characterisation fell less, from 30.7 to 26.2 minutes. A FAx1 point now costs 0.61 CPU-s (reports/fax1_cost_tt.md at 50c7792), so FAx1's 12 to 18 stimuli of about 120 points each cost 15 to 22 CPU-minutes a flavour, 7 to 11 minutes on two cores, 22 to 33 minutes for three flavours on top of a CI of about 45. The budget did not close with those counts.
     - reports/bench_tt.md and reports/fax1_cost_tt.md, with CF2 below, and since DR16 reports/bench_R_tt.md, bench_L_tt.md and bench_SL_tt.md. Since 945933a a stimulus is run once for every output it switches (FAx1 12 decks of primary inputs instead of 18), the CON to SN arc runs on the kit's grid only, the pin charge comes from the grid run through an integrator in the deck instead of a run of its own, and an output edge is measured from its last crossing of the near threshold, which removed a 45 % interpolation miss of FAx1 CI to SN that a glitch had caused and the refinement it drove. FAx1_ASAP7_75t_R then took 1464 runs, 520677 timepoints and 17.7 CPU-minutes cold on two workers (reports/bench_tt.md at 70ac4de, run beside a CI run). The seven other cells of R fell from 17.4 to 11.9 CPU-minutes and from 1.91 to 1.34 million timepoints with the capacitance runs gone; all eight took 29.6 CPU-minutes, so the 24 pairs would have taken about 89 against the target of 60. Since DR16 a cell left out whole runs on the kit's grid alone, so FAx1 takes 900 runs a flavour. ``acsent bench --workers 2 --cold`` at 7cbe9eb took 16.5 (R), 20.3 (L) and 19.6 (SL) CPU-minutes for the eight cells of each flavour, 56.4 for the 24 pairs, with FAx1 at 7.3, 8.6 and 8.7, and 508, 628 and 609 s of wall time on two workers, 29.1 minutes in all (reports/bench_R_tt.md, bench_L_tt.md and bench_SL_tt.md). The budget closes, and the figures of L and SL, run side by side with each other and a CI run, sit above R's by a fifth with 4 % more timepoints.
   * - DR15
     - OpenSTA writes a default timing group into SDF as an unconditional IOPATH; two defaults of opposite sense look alike after the round trip.
     - medium
     - A non_unate arc gets no default group, as the kit's XNOR2xp5, and the SDF round trip compares min and max arrivals.
     - ``acsent paths`` (SDF written, read back and both the min and max arrivals compared on each mapped design) and tests/test_compare.py::test_xnor2_has_no_default_group_as_the_kit.

Step control as built
---------------------

The plan kept the step cap tight while the input ramps and let it follow the output transition afterwards. ngspice has no step cap per time interval, so each run of a point uses one cap over the whole transient. The PWL input source places breakpoints at the ramp corners. Up to 559b716 the cap was 1/40 of the shorter measured output transition under ngspice's default truncation tolerances, found in passes; 16 % of the points took a second pass. Since then the step follows truncation-error control with reltol=1e-4 and trtol=0.2 under a cap of 1/5 of the transition, and a run is repeated with the measured transition only when its cap was over 1/2 of it (reports/step_control_tt.md). Pin capacitance comes from a run of its own whose cap also resolves the input ramp. A guide source with dense breakpoints gave wrong figures at some points and is not used.

The deck sets Gear integration and chgtol=1e-16, because trapezoidal integration stalled NAND2xp5 at 7.5 ps and 23.04 fF with "timestep too small". A run that still stalls is repeated with half the cap. Each repeat counts against a limit of 8 runs per point, and a point that never completes raises an error and is not cached.

Second review
-------------

A second review read the plan and the specification and reported three cases, with no simulation. Each was then run or worked through on the kit. All three hold for the plan. The rules that fix them are given in doc/manual.rst under "Arcs and sensitising states" and "Not built yet". The figures come from reports/review_cases.md, made by ``python scripts/review_cases.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - SR1
     - FAx1 A to SN with B=1 and CI=0 runs through CON, which is also an output port. At 20 ps and 2.88 fF on SN, the delay is 47.4 ps with no load on CON and 152.7 ps with 11.52 fF on CON. A table indexed by slew and SN load alone ships an optimistic SN delay.
     - high
     - The arcs that pass through CON are characterised against the CON load as a third axis (``related_out_total_output_net_capacitance``), or are left out of the Liberty and listed when OpenSTA cannot read that axis. A timed path with CON loaded is added.
     - OpenSTA 3.1.0 evaluates that axis at zero related load, so the SN tables hold for equal loads on CON and SN, and the per-cell JSON gives each SN arc's delay change per fF of extra CON load: 9.3 to 12.0 ps/fF in FAx1_ASAP7_75t_R where the input also switches CON, near zero elsewhere, in ``.ci/run`` at 70ac4de (tests/test_simulation.py::test_extra_load_against_a_second_simulation). The carry chain (DR13) missed by 20.81 %, and FAx1 is now left out of the Liberty whole by the rule of DR16, with these figures in its ``acsent:liberty:FAx1_ASAP7_75t_R/tt/present`` row.
   * - SR2
     - XNOR2xp5 A to Y falls in 28.0 ps with B=0 (A rising) and in 39.3 ps with B=1 (A falling). The non_unate default group takes 39.3 ps for both input edges, so A rising is timed 40 % slow.
     - medium
     - A non_unate arc gets no default group, as the kit's XNOR2xp5. The first fix proposed here, one default group for each sense, was dropped, because OpenSTA writes both into SDF as alike unconditional IOPATH entries and ``read_sdf`` annotates the later one onto both edges. The JSON and the findings keep the arc's non_unate sense.
     - The rule is built in acsent/arcs.py (``timing_groups``) and held by ``acsent compare``. XNOR2xp5's ``when`` groups pass ``signoff``'s arcs check in every flavour. FAx1 is left out of every library whole (DR16), so no FAx1 ``when`` group is judged by ``signoff``.
   * - SR3
     - With A=B=1 and CI=0, the CON stage sets CON=0, but the planned rule drives CON away from that value (rising) and times SN falling. In use CON can only fall in that state, and SN then discharges through a different device path.
     - medium
     - The CON to SN edge in each state is the one that moves CON to the value its own stage sets in that state. One CON to SN delay is checked against a run in which a primary input switches CON.
     - The edge rule is built in acsent/arcs.py (``output_port_arc``), and tests/test_compare.py::test_full_adder_findings_have_their_reasons holds A=0, B=0, CI=1 as SN falling. The CON to SN arc is characterised on the kit's grid into the per-cell JSON, driven by a source on CON. Its first state, (!A * !B * CI), is checked against the run in which A falls with B=0 and CI=1: the SN delay less the CON delay of that run against the arc's table at CON's measured transition, within 5 % or 2 ps or the arc is listed; FAx1_ASAP7_75t_R gave 73.80 ps against 75.58 ps (-2.35 %) at 10 ps and 5.76 fF (``primary_input_check`` in the JSON of ``.ci/run`` at 70ac4de), and tests/test_simulation.py::test_port_delay_against_the_waveforms_by_hand holds the run's figure to the waveforms.

Findings of the checks after the second slice
---------------------------------------------

The checks added after the second slice (timed paths of the mapped designs, the CI budget with all three flavours) showed two faults of the design. They were not found by a review, and they changed the architecture, so they are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - CF1
     - The mapped control design, ten stages with one pin of load on most nets, was timed by OpenSTA 10.6 % (R), 12.3 % (L) and 13.4 % (SL) slower than ngspice on the same netlist, on 20 of its 30 path edges. Pin capacitance taken as the charge over the whole edge counts the Miller charge that a receiving pin draws after its own ramp (NAND2xp5 B at 20 ps, 0.515 fF against 0.395 fF over the ramp).
     - high
     - The pin capacitance is the charge drawn while the input ramps, over the swing, at the grid's second slew (10 ps). Taken at the third slew (20 ps), the control design was still 10.6 % slow in SL. ``signoff`` compares the figure roughly with the charge over the whole edge. BUFx8_ASAP7_75t_R A falling fell 0.2 % outside its factor of 1.35 while the charge was taken under the transition-based cap (0.6195 fF); the capacitance run, whose cap resolves the ramp, gives 0.6334 fF (liberty/acsent_R_tt.lib) and passes.
     - ``acsent paths`` on the three libraries in ``make check``, and tests/test_measure.py::test_edge_figures_by_hand, which leaves the charge after the ramp out.
   * - CF2
     - The seven cells of each flavour take about 9 minutes of CI on two cores, and ``.ci/run`` took 45 of CI's 60 minutes on two cores at 892f1a6 (49 at e961f5a, 42 at 322eeeb). FAx1 costs 0.61 CPU-s a point under the present step control (reports/fax1_cost_tt.md at 50c7792), 7 to 11 more minutes a flavour, and the budget of DR14 does not close with it.
     - high
     - Partly. The step control changed to truncation-error control with trtol=0.2 and a cap of 1/5 (trtol=1 with a cap of 1/10 had missed the transition of a run at a tenth of the old cap by up to 1.03 %, five times the step-convergence bound of 0.2 %), and second passes fell from 16 % to 2 % of the points. With the changes listed under DR14, FAx1 costs about 8 minutes of CI a flavour on two cores (``.ci/run`` at e0326a4, 39 minutes: R 13.0 minutes with FAx1, L and SL 5.0 each without it), and CI characterised it in R only, because with L and SL ``.ci/run`` would have taken about 58 of its 60 minutes on two cores. Since DR16 FAx1 is left out of the Liberty whole and runs on the kit's grid alone in every flavour, and ``.ci/run`` on a clean clone at c8e28f5, on two cores (taskset -c 0,1) while two benches ran on four other cores, took 41 minutes (2461 s) with FAx1 in all three flavours and the carry-chain study of ``make reports`` (249 s of it), against 39 minutes at 1850e36 with FAx1 refined in R alone.
     - reports/bench_tt.md and the CI run's wall time.

Third review
------------

A read of the code as built, with probes, found that the fix of DR13 left FAx1's SN output with a function and no timing group. A review of the changed parts then worked cases through them. The two faults that the whole-cell rule fixes are kept here, with DR18, the load range of the linear line, and DR19 to DR21, the load budget, whose fixes are built. The rule is described in doc/manual.rst under "Whole cells".

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR16
     - DR13's fix left FAx1's A, B and CI to SN groups out of liberty/acsent_R_tt.lib while SN kept its function. OpenSTA 3.1.0 made u3/SN of the carry chain a startpoint and timed ci to s[3] at 14.16 ps against 176.2 ps in ngspice. The path check reported paths from the input ports only (``-from [all_inputs]``), so it never saw this.
     - high
     - A cell is written whole or not at all. Every input arc of a cell with two or more outputs is also run with each other output at the two ends of that output's own index range. Where that load, so moved, changes a delay by more than 5 % or 2 ps, the cell is characterised on the kit's grid alone into its per-cell JSON and left out of the Liberty, and ``acsent lib`` fails unless signoff/pending holds its ``present`` row. The timed-path check scans the startpoint of every endpoint with ``get_fanin -startpoints_only`` and fails on a cell pin. The kit's form times the carry chain within 5.1 % but draws Warning 1212, so it is a scratch study only.
     - tests/test_characterise.py::test_other_output_load_just_past_the_bound_leaves_the_cell_out and ::test_the_larger_of_two_outputs_decides_in_either_order, tests/test_paths.py::test_path_from_a_cell_pin_fails_naming_it, and ``acsent lib`` in ``make check``, which leaves FAx1 out in every flavour (CI to SN cell_fall, 492.9 ps on 139.1 ps in R, 355.5 on 103.9 in L and 286.9 on 85.0 in SL, with ``acsent lib`` at 9b11b32; the first form of the rule carried one sensitivity from a doubled load over the range and gave 542.7 ps in R at ffb84be), and tests/test_simulation.py::test_extra_load_against_a_second_simulation, which holds the run at the top of CON's range to a circuit carrying the load as a capacitor of its own.
   * - DR17
     - The whole-cell rule covered only an output with no group. A cell missing one arc or one ``when`` state would still be written. XNOR2xp5 A to Y without its (B) state is timed 28.0 ps by (!B) against 39.3 ps in ngspice, 29 % optimistic, and no path starts at a cell pin.
     - high
     - The Liberty writer derives the cell's arcs and states from its logic and writes the cell only when every arc from a primary input and every sensitising state is written, and it refuses the cell otherwise, naming what is missing and the measured error of an arc that missed its bound.
     - tests/test_liberty.py::test_a_cell_with_a_state_dropped_is_refused, ::test_a_cell_with_an_arc_dropped_is_refused, ::test_an_arc_past_its_bound_keeps_the_cell_out_with_its_error and ::test_an_output_with_no_timing_group_is_never_written.
   * - DR18
     - One line fitted over a whole slew row and then judged for its range is dragged by the smallest loads. On the kit's INVx1 tables the 80, 160 and 320 ps rows would keep 2, 1 and 0 loads, so 6 of 14 rows would be listed for the fit alone.
     - high
     - The range grows down from the largest load one grid load at a time, with the line refitted by least squares over the range's grid loads each time, and stops before the first range in which a grid or check point misses 5 % or 2 ps. A row whose range holds fewer than 3 grid loads stands in signoff/pending by name. ``acsent unseen`` plays the line back at its random points, d0 and zeta linear in slew between two rows, as an accuracy gate. With ``acsent lib`` at 9edee00 no row of the 24 pairs is listed: INVx1_ASAP7_75t_R keeps 4 grid loads at 320 ps (8.64 to 46.08 fF) and 10 at 5 ps, and 483 of 846 rows in R, 465 of 862 in L and 489 of 842 in SL reach down to the smallest load (reports/linear_tt.md).
     - tests/test_linear.py::test_range_stops_before_a_curved_low_end_and_keeps_a_point_just_inside, ::test_a_check_point_that_misses_ends_the_range_where_every_grid_point_holds, ::test_the_percent_side_of_the_bound, ::test_the_summary_picks_the_larger_worst_error_in_either_order, ::test_playback_between_slew_rows_by_hand and ::test_line_of_three_points_against_a_hand_least_squares_fit; tests/test_release.py::test_a_row_without_its_range_or_with_a_garbled_one_fails_the_schema; the range per row in the per-cell JSON; and the line's worst unseen point in ``acsent unseen``, which ``make check`` runs for every flavour.

   * - DR19
     - Per-device sensitivity of all 24 pairs is about 580 runs a flavour (FAx1 288 of them at 0.73 CPU-s), about 8.5 minutes of CI on two cores, with a Monte Carlo of 500 samples on top, against about 2 minutes of headroom.
     - high
     - CI runs sensitivity, budget and Monte Carlo on INVx1, NAND2xp5, XNOR2xp5 and AOI211xp5 of each flavour (``make sensitivity``, 3.7 minutes of ``.ci/run`` at 3b20a8a on two cores); ``make release`` runs every cell. The Monte Carlo runs its 500 samples once a flavour, at one point, and takes both edges' sigma and the yield from them. A first design ran the samples at a load found by secant steps, which the planted faults move, so each fault ran 500 fresh samples and the two took 5 minutes of that CI run (3847 s in all, past 60 minutes); the point now depends on neither edge nor sign, and the carry-chain study left ``make check`` for ``make reports``.
     - ``make sensitivity`` in ``.ci/run`` and the CI time on two cores in the closing note of the run that landed it.
   * - DR20
     - Sigma alone cannot catch a swapped edge (INVx1 SL rise and fall sigma differ by 8.7 %, while 500 samples leave 3.2 % standard error) nor a flipped sign (a Gaussian is symmetric). The 99.87 % quantile from 500 samples rests on 0.65 samples in the tail.
     - high
     - The Monte Carlo point has rise and fall sigma apart by more than 1.5 times, both edges are judged, and the share of samples within the target is compared with the 97.72 % yield and its 99 % binomial interval, the target being the delay there at the n = 2 most probable failing shift, so that the point's load is the played-back largest load of that target. With per-device sigma no state of the CI sample passes 1.5 at the reference load in SL (NAND2xp5 A to Y (B), 1.44), and the ratio grows with load, so the three states of largest ratio are also tried at each larger kit load and the smallest load past 1.5 is taken (SL: NAND2xp5 A to Y (B) at 11.52 fF, 1.60; R and L pass at the reference load with 1.51 and 1.52; reports/sensitivity_tt.md at c2651e4, where both edges' sigma lie within -7.6 % to +3.8 % of the root sum of squares and 490 to 491 of 500 samples within the target).
     - The Monte Carlo check in ``make sensitivity`` on the fixed sample, the ``[[fault]]`` entries swapped_sensitivity_edges and flipped_failing_shift of signoff/acsent.toml, and tests/test_sensitivity.py (sigma check just past 10 % either way, the binomial interval against a sum of the distribution, the two patches applied to a copy).
   * - DR21
     - FAx1's SN budgets would use a zeta measured with equal loads on SN and CON, about twice the zeta with CON held fixed, so its budgets would be about half the true figure.
     - medium
     - Budgets are played back and released only for cells in the written Liberty. A cell left out keeps its sensitivities and linear budget, marked as holding for equal loads on every output.
     - tests/test_sensitivity.py::test_budget_rows_released_listed_or_left_out and the budget files of ``make release``.
Findings of the corner sample
-----------------------------

The SS and FF corners follow the plan's order under "Later" in the architecture, and the sample that CI runs at them was not put to a review of its own. Its first runs showed two faults, kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - CF3
     - A library of INVx1, NAND2xp5 and XNOR2xp5 alone does not map: ABC's ``&nf`` stops with "ABC failed with status B" (Yosys 0.69), which names no cell. With INVx1 and NAND2xp5 alone ABC refuses "a library with only 2 cell classes". With AOI211xp5, MAJIxp5 or OAI22xp5 in place of XNOR2xp5 Yosys fails to map too; with BUFx8 added, INVx1 and NAND2xp5 map both designs, with or without XNOR2xp5 (probes of TT libraries written by ``acsent lib --out``).
     - medium
     - ``python -m acsent.mapping`` asks for a buffer beside the inverter and the two-input NAND, found by its function, and names what is missing before Yosys runs. The corner sample holds BUFx8.
     - tests/test_mapping.py::test_library_without_a_buffer_fails_before_abc, and ``make corners``, which maps both designs onto the SS and FF libraries.
   * - CF4
     - At SS the pin capacitance read at the grid's second slew (10 ps) left more of the Miller charge outside the ramp: BUFx8_ASAP7_75t_R A falling read 0.5774 fF against 0.7839 fF over the whole edge in ``signoff``, outside its factor of 1.35 (``signoff run signoff/acsent_corners.toml`` before c540c49), and OpenSTA timed the mapped control design up to 8.52 % fast on the SS sample. A lightly loaded net is slower at SS (INVx1_ASAP7_75t_R makes 12.5 ps there against 8.4 ps at TT).
     - high
     - The charge is read at the slew of a self-loaded net, the mean of the state's own rise and fall transitions at the second slew and the first load, interpolated between the index slews. BUFx8 A falling at SS reads 0.6014 fF and passes; the SS control design is within 7.35 %, and the FF adder4 with its SPEF, which the smaller FF pin brings down from 9.95 % to 9.03 %, stays the closest path to the 10 % bound. At TT the timed paths moved by under 1.5 points (worst 5.42 % in reports/paths_tt.md at e024e8f, against 5.38 % at 70ac4de).
     - tests/test_characterise.py::test_capacitance_at_the_self_loaded_slew (a hand interpolation in both intervals and past either end), ``signoff`` on every library, and ``acsent paths`` on TT and the corner sample.

Review of the CI-time changes
-----------------------------

To bring CI under 45 minutes on two cores, the check points in the last interval of each axis, which the plan runs whatever the curvature predicts, now follow the prediction as every other interval does (doc/manual.rst, "Grids"). The plan's Grids section still says that the last interval is always checked. One reviewer with no part in the change, given the specification, the plan and the change, worked it through at TT on the seven written R cells and on the SS and FF sample, with ``acsent lib`` and ``acsent unseen --skipped``, and worked the single-triple estimate by hand. The estimate under-predicts a slope change inside an interval by a factor of 3 in the last interval as in an interior one, so a last-interval point is no weaker than any other. No skipped point in a last interval came near the split threshold. The one fault shown was in the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - CT1
     - The manual still described the old rule ("Every check point in the last interval of either axis is always run") and gave the skipped-point figures of the old rule (2223 points at d23cc17), and no review row recorded the change.
     - low
     - The manual gives the rule as built and the figures of ``acsent unseen --skipped`` at bfe503b (2608 skipped points in R, worst -3.63 %; worst in a last interval 0.26 of the bound at TT, 0.19 at SS, 0.18 at FF). L and SL on refined grids, the new-cell cases and FAx1 were not part of the review.
     - reports/check_points_tt.md (every candidate check point of the kit's grids, all three flavours), reports/skipped_checks_tt.md, and the unseen points of ``make check``.

Fourth review
-------------

One reviewer worked cases through the plan's sections on the kit's cells, power and sequential cells, and how they meet the whole-cell rule, the SDF check and the CI budget, with probes in OpenSTA 3.1.0 and ngspice on the kit (the platform group's design review, "Fourth review"). The three rows that the kit's cells touch are kept here with what was built, DR22 since power was built, and DR26 since the registers were built. The review's text of DR26 said that with INVx1's A to Y group removed there is no cell-pin startpoint at all; OpenSTA 3.1.0 still names u1/Y as r2/D's startpoint through ``get_fanin`` and makes u1/A an unconstrained endpoint, each of which fails too.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR22
     - OpenSTA 3.1.0 adds a pin's VDD and VSS ``internal_power`` groups. With energy integrated on each supply and the load's C × VDD² taken from the VDD rise only, INVx1_ASAP7_75t_R at 20 ps and 0.72 fF would be written as 0.210 fJ (VDD rise), -0.081 fJ (VDD fall), -0.091 fJ (VSS rise) and 0.574 fJ (VSS fall, holding the load's 0.353 fJ discharge): 1.000 fJ a cycle in OpenSTA against 0.518 fJ of supply energy in ngspice, 93 % high.
     - high
     - Each edge's energy is written once, on ``related_pg_pin`` VDD, from the charge that VDD delivers less its leakage and less the charge it puts on the load of a rising output, and the VSS groups are scalar zeros (doc/manual.rst, "Power").
     - ``python -m acsent.design_power`` in ``make power``: INVx1 of each flavour at its smallest and largest load at a stated activity, within 5 % of ngspice's supply power, and the mapped adder4 with the activity of its own run read from a VCD, within 10 %. The ``[[fault]]`` entries load_discharge_in_vss (the discharge left in the VSS ``fall_power``) and load_energy_both_edges (the load's charge taken from both edges) of signoff/acsent.toml, which miss the cell check by about +68 % and -68 % at 0.72 fF (``make fault-power`` on patched copies at 3f15f38), and tests/test_power.py::test_inverter_energy_at_its_largest_load_by_hand.
   * - DR23
     - The plan compared a shipped sum-of-products group only as a superset of acsent's states. The kit groups differently on pins of the R file where any merge rule would not (OAI31xp33 B to Y: the kit ships ``(A1 * A2 * !A3) + (A1 * !A2 * A3)`` and ``(!A1 * A2 * A3)``), which would be findings without a known reason in every flavour.
     - high
     - ``acsent compare`` reads a shipped ``when`` as the set of full side states that it allows and compares each arc state by state, sense and edge; a difference only in grouping is a finding with its reason, and a state on one side only is a finding with no reason. acsent writes one group per state, so every kit sum is a grouping finding (the merge rule is not built). The kit writes a ``when`` group only for a state that shares its output edge with another state of the arc, and carries a state alone on its edge in the default group, as it does the one state of an arc, so such a state is a finding with that reason when the kit's default holds both edges with its sense. HAxp5 CON to SN in (A * B) is the one case in the kit beyond arcs of one state: its edge is only in the default group's ``cell_fall`` and ``fall_transition``, which ngspice with CON driven in (A * B) meets within 2.3 % in every flavour, against 12 % to 39 % above in (A * !B) and (!A * B).
     - tests/test_kit.py: two products against two states and OAI31xp33 B of the kit (grouping findings with the reason), a shipped sum with one state removed (a finding with no reason), each in both orders of the groups; tests/test_compare.py::test_state_alone_on_its_edge_stands_in_the_kit_default: HAxp5 (A * B) with the reason, and the kit's (A * !B) group or its default removed, each a finding with no reason; reports/kit_logic_tt.md over the 208 subcircuits of each flavour.
   * - DR24
     - TIEHIx1: from H = 0 the nFET is off and its drain floats, so switch level keeps both starts and refuses both tie cells; ngspice from ``.nodeset`` H = 0 and the other net at VDD converges to H = 0.700 V.
     - medium
     - A loop of stages with no input in its fan-in is settled by an ngspice operating point from two starts (acsent/constants.py, decks/loop_op.sp); the level that both reach within 10 % of one rail is the constant, written as the output's function with no timing group, and two starts that end apart or away from a rail refuse the cell.
     - tests/test_kit.py: TIEHIx1 and TIELOx1 of R, L and SL derive 1 and 0; two cross-coupled inverters with no input (tests/cases/cross_coupled.sp) are refused; the rail test just inside and just past 10 %.
   * - DR25
     - OpenSTA writes ``sdf_cond`` into SDF as it stands and, reading back, misses a bracketed or summed condition with blanks (Warning 191 on ``(~A1 & A2 & ~A3) | (~A1 & ~A2 & A3)``); the present single-product form (``~A2 & B1 & B2``) reads back with no warning.
     - medium
     - ``arcs.sdf_sum`` writes a group of several states with each product bracketed, no blank, terms joined by ``|``; a single state keeps the unbracketed form. The writer does not merge groups yet, so the form waits for the merge rule.
     - tests/test_kit.py::test_sdf_cond_forms, and the SDF round trip in OpenSTA of a design holding OAI22xp5 and MAJIxp5 on the committed sample, on a copy with MAJIxp5's A groups merged in the ``|`` form (no Warning 191), and on a copy in the form with blanks, which draws Warning 191.
   * - DR26
     - Two DFFHQNx1 with an INVx1 between them: OpenSTA's startpoints are r1/QN and r2/QN, so the startpoint scan failed every register-launched path. With INVx1's A to Y group removed, no path reaches r2/D, which is an unconstrained endpoint, and ``get_fanin`` still names u1/Y as its startpoint.
     - medium
     - With a clock, sta/startpoints.tcl prints each start on a register (``all_registers -cells``) with the output it launches and the startpoint clock that ``find_timing_paths`` gives it, and marks an endpoint that no constrained path reaches as unconstrained. A startpoint is accepted at an input port or at a register output with a startpoint clock. Any other cell pin and any unconstrained endpoint fail, in ``acsent paths`` and in ``python -m acsent.registered``.
     - tests/test_registered.py::test_registered_design_passes_the_scan (tests/cases/registers.v on tests/cases/registers.lib), ::test_inverter_without_its_arc_fails_on_the_capturing_data_pin (the same library without INVx1's A to Y group fails with r2/D unconstrained, u1/A unconstrained and u1/Y as a cell-pin start), ::test_unclocked_register_output_is_a_cell_pin_start, and the scan of ``python -m acsent.registered`` on the mapped pipeline.
   * - DR27
     - Fanout chains 18.8 % fast at four receivers; no pin capacitance holds sixteen (-15.8 %) with one from 320 ps (+14.5 %).
     - high
     - Mean charge holds the gate; the class past it is judged at 20 %.
     - ``make fanout-paths``, ``make capacitance-sweep``
   * - DR28
     - DFFHQNx1 setup and hold ``fall_constraint`` 3.1 and 2.2 ps optimistic: the operating point leaves a node between off pull-ups at leakage equilibrium.
     - high
     - Searched also after a capture cycle; the larger written.
     - Fixed points of ``python -m acsent.clocked --unseen``

Review of the kit's cells as built
----------------------------------

One reviewer with no part in the change read the code of the kit's cells at b282299 (acsent/stages.py, constants.py, compare.py, kit.py, netlist.py, logic.py and their callers) with the manual, and worked probes through it on netlists of its own; it did not check the stop path, ``sdf_sum`` in OpenSTA, the L and SL sweeps or CDL beyond INVx1 and FAx1, and it did not read the sequential code, which came later. It reported eleven faults; each was mended in the commits after b282299 and is held by the test named.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 28 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - KC1
     - The comparison of a default group no longer compared ``timing_type`` (X to Y of one state, the kit's group for the other edge, gave no finding).
     - medium
     - Sense and edge are compared by one helper for a default group and for a state.
     - tests/test_kit.py::test_the_timing_type_of_a_default_group_is_compared (tests/cases/port_aoi.sp and .lib)
   * - KC2
     - A NAND2 with a pFET from Y to the series node of its nFET stack passed the complementary check and derived a function; an operating point put Y at 0.554 V.
     - medium
     - A net inside a stage that pFETs join to VDD and nFETs to VSS, and that is not a stage output, refuses the cell.
     - tests/test_kit.py::test_a_series_node_that_pfets_also_reach_is_refused
   * - KC3
     - Two outputs of one channel-connected group (a shared pull-up) were refused as pass-transistor logic.
     - medium
     - The pass-transistor rule is per device: a channel directly between two signal nets.
     - tests/test_kit.py::test_two_outputs_of_one_channel_connected_group_derive
   * - KC4
     - A five-input table with a cyclic core stopped at the cover bound, where the search over every combination found a cover in 39 CPU-seconds.
     - low
     - The cover search branches on the hardest uncovered minterm; the same cover in 0.2 s.
     - tests/test_kit.py::test_a_cyclic_cover_of_five_inputs_is_the_exhaustive_searchs
   * - KC5
     - ``acsent compare`` stopped at a physical cell and compared none after it.
     - low
     - The physical cell is printed and written as such, and the rest are compared.
     - tests/test_kit.py::test_compare_goes_on_past_a_physical_cell
   * - KC6
     - ``acsent arcs --all`` stopped at the first sequential cell.
     - low
     - Every cell is printed, a refused one with its reason, and the status is 1 when any was refused.
     - tests/test_kit.py::test_arcs_of_every_subcircuit_of_a_file
   * - KC7
     - One bad device line refused every cell of its file.
     - low
     - The check is kept on the line and raised when the cell that holds it is read.
     - tests/test_kit.py::test_a_bad_device_refuses_only_its_own_cell
   * - KC8
     - An arc of one state, which acsent writes with no when, against a kit group with a when for that state gave two findings with no reason.
     - low
     - Such a group stands for its state where the kit gives the arc when groups. The older case nand2_wrong_sense.lib, whose B to Y group for A was a finding until then, now matches, and nand2_extra_state.lib holds the group of a state that does not sensitise B.
     - tests/test_kit.py::test_an_arc_of_one_state_against_a_kit_when_group_for_it, tests/test_compare.py::test_wrong_sense_and_missing_group_have_no_reason
   * - KC9
     - A pFET with drain and source on VDD (a capacitor between the rails) was refused as joining the supplies.
     - low
     - Set aside as a decap group.
     - tests/test_kit.py::test_a_capacitor_between_the_rails_is_set_aside
   * - KC10
     - The manual gave 27 findings for the locked list, where the run gives 39.
     - low
     - The manual gives 39, thirteen a flavour.
     - ``acsent compare`` in ``make check``
   * - KC11
     - A transmission-gate mux was named as joining "A and B and Y, two signal nets"; ``acsent arcs`` and ``acsent compare`` had no ``--build`` for the tie cells' operating points.
     - low
     - The message names the device and its two nets; both commands take ``--build``.
     - tests/test_kit.py::test_a_transmission_gate_cell_is_refused_as_pass_transistor_logic

Refusals of cells that store a value
------------------------------------

Each refusal that the reading of a cell with a loop can give, with the test that holds it (doc/manual.rst, "Stages and logic" and "Sequential cells").

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Refusal
     - Test
   * - A loop that no input opens on an edge or a level
     - tests/test_sequential.py::test_a_loop_that_no_input_opens_is_refused_with_its_reason (tests/cases/latch_nand.sp, a set-reset latch of two NAND2)
   * - A loop with no input in its fan-in that does not settle to one rail
     - tests/test_kit.py::test_cross_coupled_inverters_with_no_input_are_refused
   * - Pass-transistor logic
     - tests/test_kit.py::test_a_transmission_gate_cell_is_refused_as_pass_transistor_logic
   * - A stored value that a data state does not reach (a missing device)
     - tests/test_sequential.py::test_a_missing_device_is_a_mismatch_in_acsent_compare (tests/cases/dff_missing_device.sp)
   * - An output that is neither IQ nor IQN
     - tests/test_sequential.py::test_an_output_that_is_neither_the_stored_value_nor_its_complement_is_refused (tests/cases/dff_constant_output.sp)
   * - Set and reset inputs that leave no state in which the cell stores, refused as a loop with no clock, because each set or reset input is taken at one level and its other level leaves states in which no input opens the loop (a separate refusal for this case could not be reached and was removed)
     - tests/test_sequential.py::test_an_input_that_forces_the_outputs_at_both_levels_is_refused_as_a_loop_with_no_clock (tests/cases/latch_always_forced.sp, the set-reset latch with its reset an inverter of its set)
   * - Two clocks
     - tests/test_sequential.py::test_two_latches_on_two_enables_are_refused_as_two_clocks (tests/cases/two_latches.sp)
