.. ======================================================================
.. design_review.rst  findings against the plan and where each stands
.. ======================================================================

=====================================
sorrel-sync design review, findings
=====================================

1. Findings of the first review
===============================

The first review of the library plan found eleven cases, each shown by a run or by the
kit's own files. Each row below gives the case, its severity, the fix that the project
carries, and the test or run that covers it. Where the part that a finding concerns is not
built yet, the row names the line of signoff/pending that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - no.
     - severity
     - failing case
     - fix
     - test, run or pending row
   * - DR-1
     - serious
     - The KLayout deck holds no number for licon.5a, licon.5c or licon.7; Magic's
       sky130A.tech does. A 1.0 um tap corner with 3 x 3 cuts at 0.075 um breaks licon.7.
     - sorrel/rules.py reads every default from the file that holds its number, and a tap
       array takes 0.12 um along the axis with room (2 x 3 cuts in a 1.0 um corner).
       licon.7 is the only rule for tap around a tap cut. The 0.06 um along the other axis
       is held to licon.5b, the space from a tap cut to a butting diffusion.
     - tests/test_rules.py finds every named rule with its number and fails on a renamed
       one, and stops a contact plan or a tap ring on a copy of the rule files with one
       rule set just past its default (licon.2, licon.5b, licon.7, li.5, ct.1_b, ct.2,
       nsd.5b, psd.5b, diff/tap.10). tests/test_ring.py runs Magic's DRC on the rings of
       the reference example (3.4 um emitter, 1.0 um rings) and finds no error, and on a
       lone 3 x 3 corner, which Magic flags under licon.7. In the reference's own ring
       layout Magic reports licon.2 rather than licon.7: its side arrays end 0.065 um from
       their box, so cuts across each joint are 0.14 um apart. The ring command keeps
       0.18 um there. The collector's 9.9 um sides hold 28 cuts at 0.275 um, where the
       reference's single lowering of the count leaves 29 at 0.105 um.
   * - DR-2
     - serious
     - ngspice's $& substitution keeps six digits, so a data edge at 3 ns moves in 10 fs
       steps and tau came out 30% off.
     - Times and offsets go to ngspice as full doubles. The plan fits k = 12 to 15 from a
       balance offset found to 1e-16 s. On the extracted netlists the points at 1e-12 and
       1e-13 s lie off the line, so sorrel tau fits 1e-14 to 1e-16 s from a balance offset
       found to 1e-18 s, and the local slopes must still agree within 5%.
     - sorrel char and sorrel tau write every pwl time with Python's repr.
       tests/test_char.py builds the setup bench at t0, t0 + 1e-15 s and t0 + 1e-16 s and
       finds three different data vectors, and tests/test_tau.py does the same for the
       bisection bench (test_offsets_a_tenth_of_a_femtosecond_apart_give_different_decks).
       In make tau-kit's run at tt on the netlists of commit d0143d7, extracted with wire
       resistance, dfxtp_1 resolves 172 ps later at t0 + 1e-16 s than at t0 + 1e-15 s
       (test_resolution_moves_about_100_ps_from_one_to_a_tenth_of_a_femtosecond).
       test_fit_fails_past_five_percent holds the 5% bound from both sides. The offset
       range was chosen from bisection runs at tt while sorrel tau was written (rising D,
       1 ps largest step, reltol 1e-6, extracted netlists of 6bee68b): the local slopes
       from 1e-12 to 1e-15 s were 30.8, 36.3 and 38.6 ps on sosy_dfxmh_1 and 62.3, 69.6
       and 70.3 ps on dfxtp_1, and from 1e-14 to 1e-17 s they lay from 37.8 to 39.1 ps and
       from 70.3 to 71.6 ps.
   * - DR-3
     - serious
     - Latch decay started from the tied DC voltage, where both signs resolved the same way.
     - Equilibrium by .op from a .nodeset; two runs at plus and minus 0.5 mV must resolve
       apart.
     - In make tau-kit's run at tt on the netlists of commit d0143d7, dfxtp_1's master ties
       at 0.786 V and balances at 0.779 and 0.790 V, 11 mV apart. Both latches resolve the
       two runs apart, and the master's decay tau of 73.9 ps is within 0.2% of the
       bisection's
       (test_reference_decay_within_10_percent_of_its_bisection). The start from the tied
       voltage stays as the listed miss test_decay_from_the_tied_voltage, in which both runs
       end at 1.800 V.
   * - DR-4
     - serious
     - Tw from the capture side only is 3.6 times too small, and MTBF 3.6 times optimistic.
     - Tw is the sum of both sides' windows, averaged over both data edges.
     - sorrel tau sums exp(b / tau) over the capture and the miss side of each data edge and
       averages the edges. The window refuses one side alone
       (test_one_sided_window_is_refused). In make tau-kit's run at tt on the netlists of
       commit d0143d7, dfxtp_1's two-sided Tw for a rising D is 397.6 ps against 110.4 ps
       from the capture side, 3.60 times
       (test_two_sided_window_against_one_side_on_the_reference), and
       test_window_against_offsets_that_resolve_at_one_time holds Tw to a second
       simulation (section 4).
   * - DR-5
     - serious
     - Stock sky130hd taps are staggered by 13.8 um, so a double-height cell of 31 sites
       fails detailed placement.
     - Double-height cells are at most 29 sites, refused wider by the generator.
     - Not built yet: plan:cell:sosy_sync3r_1 and plan:site:sosy_dbl. The row-cell writer
       (sorrel/layout.py) draws single-height cells only so far.
   * - DR-6
     - serious
     - OpenROAD's access-point type is a bare SWIG pointer, and openroad -python cannot
       import the project's environment.
     - A standard-library and odb script writes JSON; on-grid is judged from the block's
       li1 columns and met1 tracks.
     - ``sorrel access`` (sorrel/access.py with sorrel/access_dump.py under ``openroad
       -python``). tests/test_access.py: test_on_grid_points_are_counted,
       test_a_point_on_the_half_grid_is_not_counted,
       test_a_point_under_another_nets_wire_is_not_counted,
       test_d_of_the_flip_flop_counts_as_worked_by_hand (D of sosy_dfxmh_1 counts 2 from
       the LEF and the track grid) and test_two_variants_in_one_run_fail. The router keeps
       each placement variant's points in its own placed frame and does not say which
       variant a point belongs to, so the points come from four fixture runs of one
       orientation each, and the block's own points must equal them. The moved-pin case
       counts 0 in the pin_off_grid fault. The access bench gives access_min_points = 2
       on the routed block (doc/block.rst, section 4).
   * - DR-7
     - serious
     - With the master feedback cut the decay fit fails and the bench exits non-zero, which
       the faults check does not count as a catch.
     - The bench always prints regen_db, and a locked row asks at least 40 dB.
     - sorrel tau runs the decay of every latch and prints regen_db whatever the fits give.
       A figure that the waveforms do not give is left out with its reason, and the command
       still exits 0. In the signoff run of commit d0143d7 (wire resistance) the fault
       master_loop_cut (tests/faults/master_loop_cut.patch, the master's feedback data
       gates on ma in the schematic and the layout) was caught by spec:dfxmh_1_regen at
       -18.1 dB at tt and -16.5 dB at ss, and the cell as drawn gives 70.8 and 69.9 dB.
   * - DR-8
     - serious
     - The CI table had no row for tau and priced a three-stage job at a one-flop transient.
     - Jobs by arc group, kit tau once per corner, pin fault on a placed fixture; CI prints
       each step's time.
     - sorrel char runs one job a group (delay, constraint, pulse, static, energy) and
       corner, merging the groups of a corner into one session when workers are fewer, and
       prints each job's transients and seconds. Delay runs use a 10 ps largest step.
       make test prints the time of every step. The characterisation of sosy_dfxmh_1 was
       timed on 8 and on 2 cores (README, section 3). make tau-kit measures dfxtp_1 once per
       corner into build/tau/kit, and each tau bench reads it. Both print their transients
       and seconds. In .ci/run on clean clones of commit 311bb5f, make tau-kit took 167 s on
       8 cores and 335 s on 2, and the spec check with tau_dfxmh_1 at both corners 126 s and
       357 s (README, section 3.2). The pin fault runs on the placed access fixture, four
       openroad runs that took 7 s on 8 cores and 11 s on two, and never on the block
       flow (doc/block.rst, section 5).
   * - DR-9
     - minor
     - Judged at Q of a synchroniser, the 10% push-out never trips, so setup collapses to
       the balance point.
     - Constraints are judged on the labelled first-stage net in a one-edge window.
     - sorrel char judges setup and hold on the first stage's output within one clock
       edge: Q in sosy_dfxmh_1, and the labelled net sb1 in sosy_sync2_1.
       tests/test_sync2.py: test_setup_agrees_with_the_flip_flop holds each data edge at
       the middle slews to within 5 ps of sosy_dfxmh_1 at tt. In the Liberty of commit
       f59cba4 for sosy_sync2_1 and of commit 0561818 for sosy_dfxmh_1, D falling sets up
       in 182.7 against 181.7 ps and D rising in 117.7 against 120.7 ps.
       test_setup_judged_at_q_collapses_to_the_balance_point shows the case itself: with
       the 10% rule applied at Q after the next edge, the bisection ends within 1 ps of
       the least offset at which stage 1 captures at all, more than 10 ps short of the
       written setup. signoff's arcs check notes the setup and hold of sosy_sync2_1 as not
       simulated, so test_first_stage_is_disturbed_30_percent_short and
       test_cell_works_at_its_constraint_and_fails_30_percent_short check them (the second
       judged at Q, where hold of D falling is a listed miss).
   * - DR-10
     - minor
     - Two one-cell Liberty files with one library name make OpenSTA print Warning 1140.
     - Every file has its own library name (CELL__CORNER).
     - lib/tt and lib/ss hold sosy_dfxmh_1__tt_025C_1v80 and sosy_dfxmh_1__ss_100C_1v60.
       tests/test_liberty.py refuses two files of one library name. signoff's liberty check
       reads both corners in OpenSTA with no warning.
   * - DR-11
     - minor
     - A pin that covers two li1 columns still covers one after a 0.23 um move, so the pin
       fault could be missed.
     - The fault moves a pin whose shape covers a single li1 column.
     - tests/faults/pin_off_grid.patch moves D of sosy_dfxmh_1, whose strip covers the
       single li1 column x = 2.07 um, 0.23 um to the left. signoff's faults check runs
       ``sorrel access --fixture --check`` on the patched copy, which prints "pin D has 0
       access points" for all four orientations and exits 1, and passes on a clean copy
       (doc/block.rst, section 4).

2. Cases of the second review
=============================

A second review of the plan and the specification gave five more findings, DR-12 to
DR-16, found by reading and not by simulation. Each one below held for the plan as written
and stands as a rule for its part. A finding whose part is not built yet is a row of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - no.
     - what fails
     - rule for the part
     - test, run or pending row
   * - DR-12
     - Both tau methods hold CLK in the master's latching phase. The slave of the first
       stage, which must finish resolving after the falling edge, and the second stage of
       sosy_sync3r_1 are never measured, so a slow slave passes every row and the datasheet
       MTBF is too high.
     - Latch decay tau is measured for both latches of every stage that must resolve, each
       in its own holding phase. tau_ratio is the worst of them, and MTBF is computed from
       each latch's tau over its own clock phase.
     - sorrel tau measures the decay of the master with CLK high and of the slave with CLK
       low, in every stage (four latches in sosy_sync2_1). tau_ratio is the worst latch
       against the latch of the same kind of dfxtp_1, and mtbf_s sums each latch's half
       period over its own tau (doc/metastability.rst, section 3).
       test_chain_tau_ratio_is_the_worst_latch_over_the_same_kind puts the worst tau on
       each of the four latches in turn. In
       test_weaker_slave_raises_tau_ratio, 4 fF more on the slave's true node raises the
       slave's decay tau from 41.6 to 55.0 ps and tau_ratio from 0.585 to 0.774 at tt (a
       run of that test's code on the netlists of commit d0143d7).
       test_master_tau_over_the_whole_period_overstates_mtbf finds the 1.7e7 of a 60 ps
       slave behind a 30 ps master at 500 MHz, and test_mtbf_worked_by_hand checks the
       formula at one point.
   * - DR-13
     - Internal energy comes only from transients in which Q changes, so a synchroniser with
       D steady and CLK running shows leakage alone.
     - Energy is also simulated for CLK rising and falling with Q unchanged, for D toggling at
       each CLK level, and for earlier stages changing, and written as internal_power on CLK
       and D by state.
     - sorrel char's energy group writes CLK energy when D&Q and !D&!Q, and D energy when
       CLK and !CLK. signoff's arcs check compares each pin's energy with ngspice at both
       corners. tests/test_char.py compares the CLK energy when D&Q at a 122.5 ps slew with
       a plain ngspice deck over ten cycles at 500 MHz. In sosy_sync2_1 the energy group
       also writes CLK energy when D&!Q and !D&Q, in which stage 1 changes on the rising
       edge and stage 2's master on the falling one while Q holds.
       test_first_stage_energy_against_a_plain_deck holds the rise plus fall of D&!Q at a
       122.5 ps slew to a plain ngspice deck within 5%, and finds it more than 1.1 times
       the quiet clock's.
   * - DR-14
     - A minimum pulse width judged at the first stage can clear stage 1 while the last stage
       of sosy_sync2r_4 keeps its 1.
     - A pulse width is the least at which every stage reaches and keeps its correct state,
       for RESET_B and SET_B at both CLK levels, and the worst is taken.
     - CLK pulse widths of sosy_dfxmh_1 are judged on Q and both latch nodes, for either
       stored value, and the wider is written (tests/test_char.py checks the choice in both
       orders). In sosy_sync2_1 the stages are preset so that one pulse must flip the
       slave (high pulse) or master (low pulse) of every stage, and all four latches and Q
       are judged. test_written_pulse_width_holds_every_latch finds every latch holding at
       the written high and low widths at a 10 ps CLK slew, and at least one failing 10%
       shorter. RESET_B and SET_B wait in plan:review2:pulse_all_stages.
   * - DR-15
     - tcq_ratio names no edge, input slew or load, so a light load and one edge let a slow
       output stage pass.
     - tcq_ratio is the worst ratio over rising and falling Q, at a stated clock slew, at a
       light load and at a high load scaled to the reference cell's drive.
     - tcq_ratio is the worst of Q rise and Q fall at the reference's third and sixth load
       points, read from the kit's Liberty (3.43 and 61.8 fF for dfxtp_1), with a CLK slew
       of 122.5 ps and both cells in one deck. In test_halved_output_stage_fails_the_heavy_load
       a copy with the output pfet at half width gives 1.64 for Q rise at 61.8 fF and 1.14
       at 3.43 fF at tt (a run of that test's code on the netlists of commit d0143d7), so
       the row fails at the heavy load. The load points and the reference's delays are
       held to the kit's Liberty (section 4, heavy load). sosy_sync2_1 is held to dfxtp_1
       in the same way, with each cell's D moved as many edges ahead as its stages
       (test_pair_clock_to_q_matches_the_liberty holds that bench's CLK to Q of
       sosy_sync2_1 to its Liberty within 2 ps).
   * - DR-16
     - Four Release 2 cells add characterisation, tau benches and three kit references, about
       75 minutes on 2 cores against 60, and the named levers act on characterisation alone.
     - Constraint and balance-offset bisections start from a narrow bracket around the
       committed value and widen when its ends do not bracket the result; all eight cells are
       budgeted with the final tolerances.
     - sorrel char starts each constraint and pulse-width bisection two tolerances wide
       around the committed Liberty's value and widens it fourfold. sorrel tau's
       balance-offset bisection starts from a bracket of plus and minus 0.5 ns, which
       costs about ten loose transients a data edge. It and the Release 2 cells wait in
       plan:review2:release2_budget.

3. Findings of the third review
===============================

A third review worked the plan for sosy_sync2_1, sosy_sync2r_1 and sosy_sync3r_1 against
sosy_dfxmh_1 as built, with timing runs on chained extracted netlists. Each finding below
binds its cells, and a cell that is not drawn yet is held open by its row of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - no.
     - what fails
     - rule for the part
     - test, run or pending row
   * - DR-17
     - The CI table priced a three-stage cell at one-flop rates, and the reset arcs add
       about 180 transients a corner, so Release 1 prices at 68 minutes on 2 cores.
     - Each cell is priced from measured rates scaled by its stages, and the levers are
       taken in order until the 2-core run fits in 60 minutes.
     - .ci/run prints every step's time. With sosy_sync2_1, ``.ci/run`` on clean clones of
       commit d237f1f took 1573 s on 8 cores and 3102 s (51.7 minutes) pinned to two, so
       no lever was needed (README, section 2). sorrel char prices a chained cell's
       groups 1.75 times a stage more when it plans its jobs. The other synchronisers
       wait in plan:cell:sosy_sync2r_1 and plan:cell:sosy_sync3r_1, and will need the
       levers.
   * - DR-18
     - Clock drivers sized for one stage slow CLK to Q by about 49 ps a further stage, and
       sosy_sync2_1 at the flip-flop's pitch is 33 sites against a 32-site goal.
     - Shared clock drivers are sized for the stage count, and each floorplan is sketched
       and compared with its area goal before it is drawn.
     - sosy_sync2_1's clock inverter and buffer have two fingers each (DR-21 below), and
       tcq_ratio is 1.076 at worst at tt and 1.072 at ss in the tau runs of commit 418e0c0.
       The floorplan sketch gave 30 sites, the first drawing 31 and the two-finger drivers
       32 sites, 40.038 um2 against the 40.04 um2 goal (doc/comparison.rst, section 7.1).
       The other synchronisers' area goals stay in signoff/pending.
   * - DR-19
     - Summing the last stage's latches into the MTBF overstates it by about exp(52) at
       500 MHz.
     - The MTBF sums the latches of every stage but the last.
     - ``sorrel tau`` sums the latches of every stage but the last (mtbf_latches), and
       sosy_dfxmh_1's mtbf_s is that of the cell followed by a second flip-flop that only
       samples (README, section 3.2). tests/test_tau.py:
       test_two_stage_cell_and_two_flip_flops_give_one_mtbf (equal at made-up taus and
       worked by hand), test_last_stage_taus_do_not_move_mtbf, and
       test_three_stages_differ_by_the_middle_stage_term (exp(1000/40 + 1000/50) for a
       middle stage of 40 and 50 ps).
   * - DR-20
     - Removal had no pass rule, so a bisection on the final value ends at the balance
       point.
     - Recovery is judged by capture within 10% push-out, and removal by the first stage
       staying within 10% of its reset rail through the edge.
     - plan:cell:sosy_sync2r_1.

4. Review of the metastability code
===================================

A review of ``sorrel tau`` and ``sorrel char`` ran the unit tests against one-line changes
of sorrel/tau.py and probed both commands with bad input. The four cases below passed every
test before the repair. Each now has a test that fails on the change named, and each
change was tried once on a scratch copy of the tree.

.. list-table::
   :header-rows: 1
   :widths: 10 34 30 26

   * - case
     - what passed every test
     - repair
     - test
   * - ratios
     - The cell and the reference swapped in the tcq_ratio call, which printed 0.957 in
       place of 1.045 and would pass a cell twice as slow as dfxtp_1. A NaN among the
       cell's values could vanish from the worst ratio.
     - ``worst_ratio`` refuses a value of either side that is not a positive finite
       number.
     - tests/test_tau.py runs ``summary`` and ``ratios`` on made-up runs with the cell
       slower and faster than its reference: test_tcq_ratio_is_the_cell_over_the_reference,
       test_tau_ratio_is_the_worst_latch_over_the_same_latch,
       test_energy_ratio_is_over_the_reference_times_its_count (counts 1 and 2),
       test_regen_is_the_masters, test_agreement_is_over_the_bisection_tau and
       test_worst_ratio_refuses_a_bad_value_of_the_cell.
   * - window
     - Tw from the capture side alone (MTBF 3.6 times optimistic), and resolution counted
       from the start of the CLK ramp (Tw 4 times too large on dfxtp_1).
     - A second simulation holds Tw and tau to offsets found on their own.
     - test_window_against_offsets_that_resolve_at_one_time finds by bisection, on
       dfxtp_1 at tt with D rising, the offset on each side of the balance offset that
       resolves at one time t, measured from CLK's 50% point by the test's own code, and
       holds their sum to Tw exp(-t / tau) within 20%. On the netlists of commit d0143d7, at t = 901.8 ps, the offsets were 0.62 and 1.61 fs, and
       their sum was 1.001 times Tw exp(-t / tau), where the capture side alone gives Tw 3.6
       times too small.
   * - heavy load
     - The heavy load point moved from 61.8 fF to 23.6 fF.
     - None in the product. The load points and the reference's clock to Q are held to
       the kit's Liberty.
     - test_loads_are_the_third_and_sixth_of_the_reference_index reads both points from
       dfxtp_1's index at tt and ss. test_reference_clock_to_q_against_the_kit_liberty
       holds each edge at each load to its own table entry within 15%, and at 61.8 fF,
       where the tables put Q rise and Q fall 35% apart, each edge must lie nearer its own
       table than the other edge's.
   * - probed nets
     - A netlist with ma and mb renamed ran on floating nodes and exited 0 with regen_db
       = 0.
     - ``sorrel tau`` and ``sorrel char`` find every latch node that their benches probe
       in the netlist before any simulation, and fail in one line on the first missing.
     - test_nets_missing_from_the_netlist_fail_before_any_simulation runs ``sorrel tau``
       on the extracted netlist with ma and mb renamed, and
       test_command_refuses_a_netlist_before_any_simulation does the same for ``sorrel
       char``.

5. Cases found while building the block
=======================================

Building the CDC block and ``sorrel access`` showed the three cases below. Each was found
by a run named in its row, and each is now held by the test or check named.

.. list-table::
   :header-rows: 1
   :widths: 12 34 28 26

   * - case
     - what was found
     - repair
     - test or check
   * - D access
     - The first fixture run found one access point on D of sosy_dfxmh_1 in all four
       orientations, so each of the 16 synchroniser inputs of the routed block was a miss
       and access_min_points read 1. clkn's met1 closed the 1.19 um track on both sides of
       the D strip and covered the 1.53 um one.
     - clkn runs on the feedback row over D and drops to its middle row after it (doc/block.rst,
       section 4). D has 2 points in every orientation and in the block.
     - test_d_of_the_flip_flop_counts_as_worked_by_hand, and ``make access-fixture``,
       which fails on any pin below two.
   * - placement variants
     - The router keeps each variant's access points in that variant's placed frame and
       does not say which variant a point belongs to. With D's points at 0.85, 1.02 and
       1.19 um, the N and FS copies together lie on the pin in five places, and no rule on
       the geometry alone picks the three of one variant.
     - Each fixture run places one orientation, and a run that holds two variants of a
       master fails. On the routed block the router's own points must equal the fixture's
       points placed in each variant of the block.
     - test_two_variants_in_one_run_fail, test_the_block_must_hold_the_fixtures_points.
   * - access bench
     - signoff refused a command bench without a cell, and one that never reads
       $SIGNOFF_NETLIST.
     - The bench names sosy_dfxmh_1 and passes its netlist to ``sorrel access
       --netlist``, which requires the netlist's signal ports to be the pins that it
       counts for that cell.
     - test_the_netlists_signal_ports_are_the_pins_counted.

6. Findings of the fourth review
================================

The fourth review measured sosy_sync2_1 and the block on its own extraction, benches and a
denser block, and drew 40 one-line changes of the newest code. A reading of the amended plan
added DR-27 to DR-31. Each row below gives the repair and the test or run that holds it, or
the row of signoff/pending that holds the finding open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - no.
     - what fails
     - repair
     - test, run or pending row
   * - DR-21
     - sosy_sync2_1's shared drivers, widened for the rising edges only, made clkp rise
       25 ps and fall 122 ps later at the first master than in sosy_dfxmh_1. Tw was 1.67
       times and the least CLK low width 388 against 246 ps.
     - Each driver of sosy_sync2_1 has two fingers with its output between them. The
       inverter's fingers are 0.425 um nfets and 0.66 um pfets with 0.17 um gates, the
       buffer's 0.42 um and 0.64 um with 0.16 um gates. The cell is 32 sites. ``sorrel
       tau`` prints the delay and slew of clkn and clkp at every latch's clocked gates
       beside sosy_dfxmh_1's, and clock_rule_pct, the worst departure.
     - In ``signoff run`` of ``.ci/run`` on a clean clone of commit 8946997, clock_rule_pct
       is 3.08 at tt and 2.42 at ss, and Tw is 13640.9 against 13689.0 ps (tt) and 51865.4
       against 51022.8 ps (ss). signoff's spec row sync2_1_clock_rule (at most 5) and
       tests/after_signoff/signoff_clock_rule.py, which ``make signoff`` runs on signoff's
       own figures, hold both at tt and ss, and both passed in that run. tests/test_clock_rule.py holds the
       committed CLK widths within 5% at every slew point. The arrangements tried and their
       figures are in doc/comparison.rst, section 7.1.
   * - DR-22
     - The block report took the first path group that OpenSTA returned, a reset pin's
       recovery, and gave 1.003 ns of hold margin where the worst register path had
       0.560 ns.
     - block/report_timing.tcl takes, for each clock, the worst setup and hold over every
       path group, with recovery and removal on lines of their own, and each crossing
       against its bound, with the start and end point of each path.
     - tests/test_report.py runs the timing part on two cases of kit cells whose first
       path returned is not the worst (test_the_first_path_returned_is_not_the_worst), with
       setup below and above recovery (test_register_paths_below_the_reset_checks,
       test_reset_recovery_below_the_register_paths), and with missing or unreadable inputs.
       The routed block's figures are in doc/block.rst.
   * - DR-23
     - The proof block, two clocks and ten sorrel cells at 45%, shows nothing about density.
     - None yet.
     - plan:review4:dense_block.
   * - DR-24
     - The Liberty's setup of D falling at the middle slews was 12.6 ps (tt) and 24.1 ps
       (ss) above a separate bench.
     - None in the characteriser. A plain ngspice deck on the same extracted netlist, with
       sorrel char's own rule, gave 167.89 ps against the Liberty's 167.79 ps on the
       netlist of commit 1ae940d, and the first stage's balance point lay between 158.5 and
       159.0 ps, so the separate bench's 155.2 ps cannot be a capture by any rule judged at
       the first stage. Its extraction or stimulus differs. Removing the wiring
       capacitance moved the figure above 190 ps, removing the wire resistance 0.3 ps.
       In the Liberty of commit df8fa10, on the redrawn cell, D falling sets up in 181.5 ps
       at tt against sosy_dfxmh_1's 181.7 ps.
     - tests/test_setup_fall.py runs tests/cases/char/setup_fall.sp, a plain deck with
       sorrel char's rule, on the build's extracted netlist, and holds the committed
       D-falling setup at the middle slews within 2 ps, with stage 2 holding a 1 through
       the edge: D 2 ps short of it is disturbed and D 2 ps past it is not. Until the cut
       in the simulation cost (DR-26 below) the deck found the figure by its own bisection
       to 0.5 ps.
   * - DR-25
     - 13 of 40 one-line changes passed the unit tests. A point on a pin's top edge, a blank
       or comment line inside a .subckt, a routed dump without wires and the miss count at
       the limit were untested, and a null pin shape, ``SIZE nan`` and a negative SIZE gave
       tracebacks or were taken.
     - ``sorrel access`` refuses a block dump without li1 or met1 wires, or with a sorrel
       pin that no wire of its own net reaches, and a pin shape that is not a layer and four
       numbers. lef.size refuses a width or height that is not finite and positive. The
       miss count is one function. Row.check_stages names the suffix that is shared.
     - Each change was tried once on a scratch copy, and the test named failed on it:
       test_a_point_on_each_edge_of_a_pin_lies_on_it and
       test_a_wire_that_ends_on_the_point_covers_it (each edge),
       test_a_blank_or_comment_line_inside_the_subcircuit_is_passed_over,
       test_a_block_dump_without_wires_fails and
       test_command_refuses_a_block_dump_without_wires,
       test_one_point_below_the_least_is_a_miss_and_the_least_is_not and
       test_check_fails_a_pin_one_point_below_the_least,
       test_a_pin_shape_that_is_not_a_layer_and_four_numbers_fails,
       test_a_size_that_is_not_finite_and_positive_fails and
       test_the_shared_suffix_is_the_one_named.
   * - DR-26
     - The project's own simulations are about 85% of a 2-core CI run.
     - Every transient of ``sorrel char`` starts from a state preset by switches, keeps
       the CLK edges before its measured edge that the floating feedback stack nodes need,
       and ends once its measurement is taken: a delay run four of Q's transitions past its
       50% point, sized from the neighbouring table point; a constraint run four settled
       delays past its last input. A bisection starts one tolerance below the committed
       value. ``sorrel tau`` centres its offset bisection on the balance offsets committed
       in lib/CORNER/balance_offsets.txt, ends each bisection run once the master has
       resolved, and ends each decay run 15 hand taus after release. Both print their
       transients, simulated time and seconds by group (README sections 3.1 and 3.2).
     - Clean-clone runs of ``.ci/run`` pinned to cores 0 and 1 of one machine, back to
       back, of commit 0a4f6a5 (after) and 1ae940d (before): lib 728 and 1139 s, tau-kit
       89 and 260 s, unit 469 and 330 s, signoff's spec check (the tau benches) 305 and
       1033 s, the whole run 2120 and 2991 s. The four together took 1591 s against
       2762 s, 58% as long and not a third, so plan:review4:simulation_cost stays open.
       Every tau figure is the same to six digits. ``sorrel libdiff`` found no delay,
       transition, constraint or pulse width of the rewritten Liberty more than 0.7 ps
       from the one before; the entries past 0.5 ps or 0.5% are listed in README section
       3.1 with their reason.
       tests/test_ended.py holds one delay, setup and decay point of each cell to the same
       runs at full length.
   * - DR-27
     - A driver pair for each stage puts sosy_sync2_1 at about 35 sites against its locked
       40.04 um2, and sosy_sync3r_1's goal is the 29-site cap itself.
     - sosy_sync2_1 meets its goal and the clock rule together at 32 sites. The plan's
       estimates for a pair a stage (35 sites) and for 3 and 1.5 times wider shared devices
       (33 to 34 sites) were not drawn.
     - The goals check (sosy_sync2_1.area_um2 = 40.038). sosy_sync3r_1 waits in
       plan:cell:sosy_sync3r_1.
   * - DR-28
     - The clock rule measured at the first master alone would pass stage 2's drivers or a
       split stage unseen.
     - The rule is measured at all four latches on both CLK edges, against the same latch of
       sosy_dfxmh_1, with the CLK widths.
     - tests/test_clock_edges.py finds the clocked gates of every latch of both cells from
       the nets (test_gate_pieces_are_the_clocked_devices_on_each_storage_net), fails in one
       line without one, holds the worst over every latch
       (test_clock_rule_over_every_latch_against_the_same_kind) and compares the bench's
       master clkp delay and slew of sosy_dfxmh_1 with a plain deck within 1 ps
       (test_master_clkp_against_a_plain_deck).
   * - DR-29
     - The block's MTBF needs values that exist only after ``signoff run``, and exp()
       overflows past e^709.
     - None yet.
     - plan:review4:block_mtbf.
   * - DR-30, DR-31
     - Two levers save nothing on two cores, and halving the cost does not reach 60
       minutes on the slower machine.
     - The balance offsets are committed, and a stale one costs steps: the bracket widens
       fourfold up to 1 fs and then starts wide. The jobs go to the workers by their
       measured seconds, longest first (sorrel/char.py MEASURED, sorrel/tau.py JOB_COST).
     - In the 2-core run of 0a4f6a5 each bisection took two runs a data edge (34 before),
       a tau bench 25 or 29 transients (92 or 96 before), and the heavier of the two
       characterisation workers carried 727 s of 1402 s. ``make signoff`` gathers the
       offsets found again and holds them to the committed ones; the worst difference in
       that run was 0 s.
       tests/test_tau.py runs dfxtp_1 from an offset 10 ps off
       (test_stale_committed_offset_gives_the_same_tau_in_more_steps) and
       tests/test_char.py gives unequal job costs in both orders
       (test_the_two_heaviest_jobs_go_to_different_workers_in_both_orders). The simulation
       cost fell to 58%, not a third, so the Release 1 budget of the plan's section 11 is
       still open in plan:review4:simulation_cost.

7. Cases filed after the reviews
================================

The cases below were filed after the fourth review. Each row gives the repair and the
test that holds it.

.. list-table::
   :header-rows: 1
   :widths: 12 34 28 26

   * - case
     - what was found
     - repair
     - test
   * - stage 2 state
     - Setup of sosy_sync2_1 was run with stage 2 in one state only, and was short at slow
       CLK edges where stage 2 held a 1.
     - Each constraint point takes the larger of both states.
     - test_setup_holds_with_stage_2_holding_or_changing.
   * - resolution corners
     - The documents gave tau, Tw and MTBF without their corners. ss at 100 C is not the
       slow corner for resolution.
     - Metastability section 1 and README section 3.2 name tt and ss only.
     - None, documents only.
