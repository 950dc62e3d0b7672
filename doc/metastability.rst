.. ======================================================================
.. metastability.rst  sosy_dfxmh_1 and sosy_sync2_1 resolution beside dfxtp_1
.. ======================================================================

=============================================================================
sosy_dfxmh_1 and sosy_sync2_1 metastability beside sky130_fd_sc_hd__dfxtp_1
=============================================================================

1. Resolution
=============

sosy_dfxmh_1, like each stage of sosy_sync2_1 (section 6), is built to resolve a
metastable master faster than the kit's sky130_fd_sc_hd__dfxtp_1, with the devices of both
latch loops on nfet_01v8 and pfet_01v8. Its figures below were printed by signoff's bench
tau_dfxmh_1 (``sorrel tau`` on signoff's netlist of the layout of commit e51e034,
extracted with wire resistance), in the ``signoff run signoff/sorrel.toml`` of ``.ci/run``
on a clean clone of commit 311bb5f pinned to two cores. The dfxtp_1 figures come from
``make tau-kit`` in the same run, on the kit's layout extracted the same way through
signoff/kit.toml. Both cells are therefore compared with their wiring resistance, wiring
capacitance and junction capacitance. The methods are those of README section 3.2.
These figures, and the MTBF of sections 3 and 6.4, hold at tt and ss (1.60 V, 100 C) only.
ss at 100 C is not the slow corner for resolution. The latches resolve more slowly at low
temperature and 1.60 V, where the library is not characterised, so these figures bound no
MTBF there.

The resolution figures at tt and ss are given in the next table, in ps.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - figure
     - sosy_dfxmh_1, tt
     - dfxtp_1, tt
     - sosy_dfxmh_1, ss
     - dfxtp_1, ss
   * - tau by offset bisection, first master
     - 41.1
     - 74.0
     - 61.9
     - 170.5
   * - decay tau, master (CLK high)
     - 40.7
     - 73.9
     - 62.1
     - 169.7
   * - decay tau, slave (CLK low)
     - 41.6
     - 71.0
     - 67.6
     - 188.4
   * - hand check C / gm, master
     - 37.4
     - 56.8
     - 64.5
     - 151.5
   * - hand check C / gm, slave
     - 29.9
     - 49.1
     - 51.2
     - 129.4
   * - Tw, both sides, mean of both data edges
     - 13322
     - 640
     - 49669
     - 413

The bench's figures against the locked rows are given in the next table. Every row is
met at both corners.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 20 20

   * - figure
     - tt
     - ss
     - limit
     - row
   * - agree_pct
     - 0.89
     - 0.28
     - at most 10
     - dfxmh_1_tau_agree
   * - regen_db
     - 70.8
     - 69.9
     - at least 40
     - dfxmh_1_regen
   * - tau_ratio (the slave at tt, the master at ss)
     - 0.585
     - 0.366
     - at most 0.7 (0.4 stretch)
     - dfxmh_1_tau_ratio
   * - tcq_ratio (Q rise at the heavy load at both corners)
     - 1.076
     - 1.073
     - at most 1.2
     - dfxmh_1_tcq_ratio
   * - energy_ratio (D = 1 at both corners)
     - 1.091
     - 1.092
     - at most 1.2
     - dfxmh_1_energy_ratio

The stretch row (tau_ratio at most 0.4) is met at ss and missed at tt, where the slave,
at 41.6 ps, is 0.59 of dfxtp_1's.

Tw of sosy_dfxmh_1 is large because resolution time is counted from CLK's 50% point.
On the fitted line at tt an offset of 1 ps from the balance point still takes about
390 ps to reach 1.2 V, so Tw comes to about 1 ps times exp(390 / 41). A faster latch
therefore shows a larger Tw, and only Tw and tau together give the failure rate.
tests/test_tau.py holds Tw to a second simulation on dfxtp_1 at tt: at one resolution
time t on each side of the balance offset, a bisection of its own finds the offset that
resolves at t, and the two offsets must sum to Tw exp(-t / tau) within 20%. At
t = 901.8 ps the offsets were 0.62 and 1.61 fs, 1.001 times Tw exp(-t / tau) together (a
run of that test's code on the netlists of commit d0143d7).

2. Clock to Q and energy
========================

The clock-to-Q delays of both cells in one deck, at a CLK slew of 122.5 ps and the
reference's third and sixth load points, are given in the next table, in ps. The kit's
ss library indexes dfxtp_1's loads otherwise than its tt library, so the points are
4.42 fF and 116.4 fF at ss.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - edge and load
     - sosy_dfxmh_1
     - dfxtp_1
     - ratio
   * - tt, Q rise, 3.43 fF
     - 371.1
     - 356.4
     - 1.041
   * - tt, Q fall, 3.43 fF
     - 393.7
     - 370.2
     - 1.064
   * - tt, Q rise, 61.8 fF
     - 890.1
     - 827.0
     - 1.076
   * - tt, Q fall, 61.8 fF
     - 616.0
     - 586.3
     - 1.051
   * - ss, Q rise, 4.42 fF
     - 596.9
     - 572.2
     - 1.043
   * - ss, Q fall, 4.42 fF
     - 608.0
     - 597.6
     - 1.017
   * - ss, Q rise, 116.4 fF
     - 1930.5
     - 1799.7
     - 1.073
   * - ss, Q fall, 116.4 fF
     - 1217.9
     - 1198.3
     - 1.016

The same bench puts dfxtp_1 7% to 17% above its own tables in the kit's tt Liberty,
because the kit's tables were made from another netlist. tests/test_tau.py holds each
edge to its table within 15% at the light load, and at 61.8 fF, where the tables put Q
rise 35% above Q fall, each edge must lie nearer its own table than the other edge's.
Within 15% at 61.8 fF is a listed miss, since Q rise is 16.8% above its table.

The VPWR energy of one CLK cycle at 500 MHz with D steady and 5 fF on Q is 44.6 fJ at tt
against 40.9 fJ for dfxtp_1, and 35.7 fJ at ss against 32.7 fJ, for either value of D.

3. MTBF
=======

The MTBF of two sosy_dfxmh_1 in series, the second sampling the first on the same clock,
is worked below from the tt figures of section 1. The clock runs at fc = 500 MHz with a
50% duty cycle, and data edges arrive at fd = 50 MHz. The first cell's master resolves
while CLK is high and its slave while CLK is low, each for T / 2 = 1 ns with its own tau.

- The exponent is 1000 / 40.73 + 1000 / 41.58 = 24.55 + 24.05 = 48.60, and
  exp(48.60) = 1.28e21.
- The rate of entries is Tw fc fd = 1.3322e-8 s x 5e8 / s x 5e7 / s = 3.331e8 / s.
- The MTBF is 1.28e21 / 3.331e8 = 3.84e12 s, about 122,000 years.

The bench printed 3.84136e12 s (mtbf_s) for the same case. Two dfxtp_1 in series give
6.2e4 s at tt (exponent 13.54 + 14.08, Tw 640 ps), and at ss the two cells give 2.1e4 s
and 0.007 s. Taking the master's tau over the whole period would overstate the MTBF of
sosy_dfxmh_1 by exp(1000 / 40.73 - 1000 / 41.58) = 1.6 at tt. The figure leaves out the
part of the slave's half period that its Q and the next cell's setup take.

4. Wire resistance
==================

Until commit 91488dc both cells were extracted with capacitance alone. The next table
sets the figures of that extraction beside those of section 1. The capacitance-only
column was printed by the same bench in the ``signoff run`` of ``.ci/run`` on a clean
clone of 91488dc pinned to two cores, and the other column by the same bench in
``.ci/run`` on a clean clone of commit 311bb5f pinned to two cores.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - figure
     - C only, tt
     - with R, tt
     - C only, ss
     - with R, ss
   * - tau by offset bisection (ps)
     - 38.0
     - 41.1
     - 59.1
     - 61.9
   * - decay tau, master / slave (ps)
     - 37.8 / 39.1
     - 40.7 / 41.6
     - 59.4 / 64.9
     - 62.1 / 67.6
   * - dfxtp_1 decay tau, master / slave (ps)
     - 71.8 / 69.3
     - 73.9 / 71.0
     - 166.8 / 187.8
     - 169.7 / 188.4
   * - Tw (ps)
     - 12266
     - 13322
     - 40703
     - 49669
   * - tau_ratio
     - 0.564
     - 0.585
     - 0.356
     - 0.366
   * - tcq_ratio
     - 1.045
     - 1.076
     - 1.025
     - 1.073
   * - energy_ratio
     - 1.082
     - 1.091
     - 1.086
     - 1.092
   * - CLK to Q, Q rise / fall, light load (ps)
     - 344.5 / 359.2
     - 371.1 / 393.7
     - 561.7 / 566.7
     - 596.9 / 608.0
   * - mtbf_s, two in series (s)
     - 1.27e14
     - 3.84e12
     - 1.0e5
     - 2.1e4

Wire resistance slows the cell's loops by 4% to 8% and dfxtp_1's by 0.3% to 3%, so tau_ratio
rises by 0.01 to 0.02. CLK to Q of both cells slows by 5% to 10%, and the cell's more than
the reference's, so tcq_ratio rises by 0.03 to 0.05. Every row is still met. The MTBF of
sosy_dfxmh_1 at tt falls by a factor of 33, from exp(52.0) to exp(48.6) over a Tw 9%
larger.

The time of the metastability steps in ``.ci/run`` pinned to two cores is given in the
next table, for the capacitance-only netlists (commit 91488dc), for the netlists with wire
resistance on ngspice's default solver (commit d0143d7), and for the same with the KLU
solver that ``sorrel tau`` and ``sorrel char`` now use (commit 311bb5f). Each run was of a
clean clone, and the bench's transients did not change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - step
     - C only
     - with R
     - with R, KLU
   * - ``make tau-kit``, dfxtp_1 at tt and ss
     - 138 s
     - 620 s
     - 335 s
   * - tau_dfxmh_1 at tt, 95 transients
     - 86.8 s
     - 423.5 s
     - 299.3 s
   * - tau_dfxmh_1 at ss, 92 transients
     - 84.8 s
     - 489.5 s
     - 299.7 s
   * - ``signoff run``, spec check
     - 148 s
     - 551 s
     - 357 s
   * - ``.ci/run``, whole
     - 593 s
     - 2209 s
     - 1239 s

The netlist of sosy_dfxmh_1 with wire resistance has 139 nodes and 167 resistors, where
the capacitance-only one has 18 nodes. In a plain deck of tests/cases/char/clk_to_q.sp
ngspice took the same 2668 time points either way, at 5.7 times the analysis time on its
default solver and 2.5 times with KLU (runs of ngspice 45 on one core while this section
was written). The KLU figures of every row agree with the
default solver's to five digits, and the Liberty with it lies within 1e-5 of the one
made without it.

5. The layout with clkn over the D pin
======================================

From commit 158bdfa, clkn runs on the feedback row over the D pin so that D has two
access points (doc/block.rst, section 4). The latch loops are not touched, and the
figures that the re-route moved are given in the next table. The first figures are those
of sections 1 to 3, and the second were printed by the same bench in the ``signoff run``
of ``.ci/run`` on a clean clone of commit 6a551c7 on 8 cores. tau by offset bisection and
the decay taus of both latches moved by less than 0.1 ps at both corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt, before
     - tt, after
     - ss, before
     - ss, after
   * - Tw, ps
     - 13322
     - 13689
     - 49669
     - 51023
   * - CLK to Q, Q rise, light load, ps
     - 371.1
     - 371.8
     - 596.9
     - 598.0
   * - CLK to Q, Q fall, light load, ps
     - 393.7
     - 395.2
     - 608.0
     - 610.2
   * - CLK to Q, Q rise, heavy load, ps
     - 890.1
     - 890.8
     - 1930.5
     - 1931.6
   * - CLK to Q, Q fall, heavy load, ps
     - 616.0
     - 617.4
     - 1217.9
     - 1220.1
   * - tcq_ratio
     - 1.076
     - 1.077
     - 1.073
     - 1.073
   * - energy_ratio
     - 1.091
     - 1.099
     - 1.092
     - 1.100
   * - mtbf_s
     - 3.84e12
     - 3.74e12
     - 2.1e4
     - 2.05e4

The clock buffer's longer li1 input and clkn's run over D add wiring to clkn, which
costs 0.3 to 0.4 fJ a cycle and up to 2.2 ps of CLK to Q. Every row is still met.

6. sosy_sync2_1 beside two dfxtp_1
==================================

sosy_sync2_1 holds two flop stages of the sosy_dfxmh_1 design in one row of 32 sites
(40.038 um2), and Q follows D two rising CLK edges later. Both stages share one clock
inverter and one clock buffer of two fingers each. The inverter's fingers are 0.425 um
nfet_01v8 and 0.66 um pfet_01v8_hvt devices with 0.17 um gates, and the buffer's are
0.42 um nfet_01v8 and 0.64 um pfet_01v8_hvt devices with 0.16 um gates. At these sizes
every latch of both stages sees the clock edges of sosy_dfxmh_1 within 5% (section 6.5).
The cell's reference is two dfxtp_1 in series.

The cell's figures in this section were printed by ``sorrel tau sosy_sync2_1`` at tt and
at ss on the extracted netlist of the layout of commit 418e0c0, written with wire
resistance by signoff's extraction. These are called the runs of 418e0c0 below. The
sosy_dfxmh_1 figures set beside them come from ``sorrel tau sosy_dfxmh_1`` at each
corner on the same machine. The layout of sosy_dfxmh_1 has not changed since commit
158bdfa, and these runs repeat its Tw, clock-to-Q delays, energy_ratio and mtbf_s of
section 5 to the digits given there. The dfxtp_1 figures come from ``make tau-kit`` on
the same machine (build/tau/kit/tt.json and ss.json), which the bench repeats as its
ref_* figures. Figures marked as the run of d237f1f were printed in ``.ci/run`` on a
clean clone of commit d237f1f on all 8 cores, by signoff's benches tau_sync2_1 and
tau_dfxmh_1, when the cell was drawn with one-finger clock drivers (section 6.5). The
methods are those of README section 3.2, with latch decay run on each of the four
latches in its own holding phase.

6.1 Resolution
--------------

The decay taus of the four latches in the runs of 418e0c0 are given in the next table,
in ps, beside the dfxtp_1 latch of the same kind that tau_ratio holds each to.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - latch
     - sosy_sync2_1, tt
     - dfxtp_1, tt
     - sosy_sync2_1, ss
     - dfxtp_1, ss
   * - master1 (CLK high)
     - 40.72
     - 73.86
     - 62.06
     - 169.73
   * - slave1 (CLK low)
     - 42.03
     - 71.02
     - 64.61
     - 188.37
   * - master2 (CLK high)
     - 40.68
     - 73.86
     - 61.97
     - 169.73
   * - slave2 (CLK low)
     - 41.56
     - 71.02
     - 67.54
     - 188.37

The other resolution figures of the same runs are given in the next table. The first
master is master1 in sosy_sync2_1 and the master in dfxtp_1, and ``make tau-kit`` prints
no agree_pct.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - figure
     - sosy_sync2_1, tt
     - dfxtp_1, tt
     - sosy_sync2_1, ss
     - dfxtp_1, ss
   * - tau by offset bisection, first master (ps)
     - 41.06
     - 74.01
     - 61.86
     - 170.49
   * - agree_pct (%)
     - 0.81
     -
     - 0.32
     -
   * - regen_db, first master (dB)
     - 70.80
     - 70.76
     - 69.88
     - 53.18
   * - hand check C / gm, master1 (ps)
     - 37.55
     - 56.81
     - 64.80
     - 151.50
   * - hand check C / gm, slave1 (ps)
     - 38.83
     - 49.09
     - 67.30
     - 129.35
   * - hand check C / gm, master2 (ps)
     - 37.36
     - 56.81
     - 64.48
     - 151.50
   * - hand check C / gm, slave2 (ps)
     - 29.87
     - 49.09
     - 51.24
     - 129.35
   * - Tw, both sides, mean of both data edges (ps)
     - 13581
     - 640
     - 51705
     - 413

Both masters and the second slave resolve within 0.2% of the latches of the same kind in
sosy_dfxmh_1 (master 40.73 and 62.10 ps, slave 41.58 and 67.61 ps at tt and ss). The
first slave differs. Its node sb1 also drives the second stage, so its hand check joins
ma2 to sb1 (7.41 fF at tt, against 4.44 fF on sb2), and its decay tau is 1.1% slower than
slave2's at tt and 4.3% faster at ss. Every decay tau and hand check lies within 0.06 ps
of the run of d237f1f, so the redrawn clock drivers left the latch loops as they were.

Tw is within 5% of that of sosy_dfxmh_1 at both corners, 13581 against 13689 ps at tt
(0.8% smaller) and 51705 against 51023 ps at ss (1.3% larger). At each of the twelve
points of the fit (three offsets on both sides of both data edges), the first master
resolved between 1.7 ps earlier and 3.8 ps later than that of sosy_dfxmh_1 at tt, and
between 1.9 ps earlier and 7.5 ps later at ss, later for a rising data edge and earlier
for a falling one. In the run of d237f1f, on the one-finger drivers, the first master
resolved 17 to 19 ps later than that of sosy_dfxmh_1 at tt and 17 to 20 ps later at ss,
at nearly the same tau, and Tw was 22833 ps at tt and 68876 ps at ss.

6.2 Specification rows
----------------------

The figures of the runs of 418e0c0 against the rows of sosy_sync2_1 are given in the
next table. The first five rows are locked in signoff/sorrel.limits.toml. The last two
are rows of signoff/sorrel.toml that hold the cell to the clock of sosy_dfxmh_1, and
sync2_1_window only records Tw, which is compared after the signoff run with
dfxmh_1_window of the same run. Every required row is met at both corners.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 20 20

   * - figure
     - tt
     - ss
     - limit
     - row
   * - agree_pct
     - 0.81
     - 0.32
     - at most 10
     - sync2_1_tau_agree
   * - regen_db
     - 70.8
     - 69.9
     - at least 40
     - sync2_1_regen
   * - tau_ratio (slave1 at tt, master1 at ss)
     - 0.592
     - 0.366
     - at most 0.7 (0.4 stretch)
     - sync2_1_tau_ratio
   * - tcq_ratio (Q rise at the heavy load at both corners)
     - 1.076
     - 1.072
     - at most 1.2
     - sync2_1_tcq_ratio
   * - energy_ratio (D = 1 at tt, D = 0 at ss)
     - 1.007
     - 1.005
     - at most 1.2
     - sync2_1_energy_ratio
   * - clock_rule_pct
     - 3.11
     - 2.40
     - at most 5
     - sync2_1_clock_rule
   * - window_ps against sosy_dfxmh_1's
     - 13581 (-0.8%)
     - 51705 (+1.3%)
     - within 5%
     - sync2_1_window

The stretch row sync2_1_tau_ratio_stretch (tau_ratio at most 0.4) is not met. It is
missed at tt, where slave1, at 42.03 ps, is 0.59 of dfxtp_1's slave, and met at ss, as for
sosy_dfxmh_1 in section 1.

6.3 Clock to Q and energy
-------------------------

The clock-to-Q deck holds sosy_sync2_1 and one dfxtp_1 on one CLK. The D of sosy_sync2_1
moves two edges ahead of the timed edge and that of dfxtp_1 one edge ahead, so both Q
move on the same CLK edge. The delays of the runs of 418e0c0, at a CLK slew of 122.5 ps
and the loads of section 2, are given in the next table, in ps.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - edge and load
     - sosy_sync2_1
     - dfxtp_1
     - ratio
   * - tt, Q rise, 3.43 fF
     - 368.7
     - 356.4
     - 1.035
   * - tt, Q fall, 3.43 fF
     - 392.1
     - 370.2
     - 1.059
   * - tt, Q rise, 61.8 fF
     - 889.7
     - 827.0
     - 1.076
   * - tt, Q fall, 61.8 fF
     - 614.0
     - 586.3
     - 1.047
   * - ss, Q rise, 4.42 fF
     - 593.9
     - 572.2
     - 1.038
   * - ss, Q fall, 4.42 fF
     - 605.2
     - 597.6
     - 1.013
   * - ss, Q rise, 116.4 fF
     - 1929.9
     - 1799.7
     - 1.072
   * - ss, Q fall, 116.4 fF
     - 1214.7
     - 1198.3
     - 1.014

Every delay of sosy_sync2_1 is 1.1 to 3.5 ps shorter than that of sosy_dfxmh_1 at tt
and 1.6 to 5.5 ps shorter at ss. Q rise at the heavy load sets tcq_ratio at both corners,
as it does for sosy_dfxmh_1. In the run of d237f1f, Q fall at the light load at tt was
422.6 ps, 27 ps later than that of sosy_dfxmh_1, and set tcq_ratio at 1.142.

The VPWR energy of one CLK cycle at 500 MHz with D steady and 5 fF on Q in the runs of
418e0c0 is given in the next table, in fJ. The dfxtp_1 column is one flip-flop, and
energy_ratio divides by twice it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner and D
     - sosy_sync2_1
     - dfxtp_1
     - two dfxtp_1
     - ratio
   * - tt, D = 0
     - 82.4
     - 40.9
     - 81.8
     - 1.007
   * - tt, D = 1
     - 82.4
     - 40.9
     - 81.9
     - 1.007
   * - ss, D = 0
     - 65.7
     - 32.7
     - 65.4
     - 1.005
   * - ss, D = 1
     - 65.8
     - 32.7
     - 65.5
     - 1.005

sosy_sync2_1 draws 8.3% less than two sosy_dfxmh_1 at tt and 8.6% less at ss, against
sosy_dfxmh_1's 44.9 and 45.0 fJ at tt and 35.9 and 36.0 fJ at ss, with D = 0 and D = 1.
The redrawn clock drivers cost 5.0 fJ a cycle at tt and 4.4 fJ at ss, against 77.3 and
61.3 fJ with D = 0 in the run of d237f1f.

6.4 MTBF
--------

The bench prints mtbf_s for the case of section 3, with fc = 500 MHz, a 50% duty cycle
and data edges at fd = 50 MHz. The first stage's master resolves while CLK is high and
its slave while CLK is low, each for T / 2 = 1 ns with its own tau, so
mtbf = exp(T / 2 / tau_master1 + T / 2 / tau_slave1) / (Tw fc fd). The second stage is
not counted, because it samples the first stage as the second flip-flop of two
sosy_dfxmh_1 in series samples the first. The two give the same MTBF at equal taus and
equal Tw. The MTBF at tt is worked below from the figures of section 6.1.

- The exponent is 1000 / 40.725 + 1000 / 42.034 = 24.555 + 23.790 = 48.345, and
  exp(48.345) = 9.91e20.
- The rate of entries is Tw fc fd = 1.3581e-8 s x 5e8 / s x 5e7 / s = 3.395e8 / s.
- The MTBF is 9.91e20 / 3.395e8 = 2.92e12 s, about 92,000 years.

The bench printed 2.91982e12 s (mtbf_s) for the same case, which the hand figure matches
to 0.05%. The MTBF of sosy_sync2_1 and of two sosy_dfxmh_1 in series is given in the
next table, in s, with two dfxtp_1 in series from ``make tau-kit`` and sosy_sync2_1 on
its one-finger drivers from the run of d237f1f.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - cells
     - tt
     - ss
   * - sosy_sync2_1
     - 2.92e12
     - 4.06e4
   * - two sosy_dfxmh_1
     - 3.74e12
     - 2.05e4
   * - two dfxtp_1
     - 6.2e4
     - 0.0071
   * - sosy_sync2_1, one-finger drivers (run of d237f1f)
     - 1.70e12
     - 3.01e4

At tt the MTBF of sosy_sync2_1 is 0.78 of that of two sosy_dfxmh_1, and at ss it is 1.98
times as large. The clock edges do not account for the difference. Tw is within 5% of
that of sosy_dfxmh_1 at both corners (13581 against 13689 ps at tt, 51705 against
51023 ps at ss), and master1 is within 0.04 ps of the master of sosy_dfxmh_1. The
difference comes from slave1, which carries the input of the second stage (7.41 against
4.44 fF at tt, section 6.1). At tt slave1, at 42.03 against 41.58 ps, loses a factor of
exp(1000 / 42.034 - 1000 / 41.579) = 0.77, and master1 and the 0.8% smaller Tw together
gain 1.01. At ss slave1 resolves faster than the slave of sosy_dfxmh_1 (64.61 against
67.61 ps), which gains a factor of exp(1000 / 64.608 - 1000 / 67.615) = 1.99, and master1
and the 1.3% larger Tw together lose 0.4%. In the run of d237f1f, with Tw 1.67 times
that of sosy_dfxmh_1 at tt, the MTBF of sosy_sync2_1 was 0.45 of that of two
sosy_dfxmh_1.

6.5 Clock edges at every latch
------------------------------

Each latch of sosy_sync2_1 must see the clock edges of sosy_dfxmh_1. At the clocked gates
of every latch, on both CLK edges, the delay of clkn and clkp from CLK's 50% point and
their 20% to 80% slew must lie within 5% of those at the same latch of sosy_dfxmh_1
(master to master, slave to slave). The clock job of ``sorrel tau`` (README section 3.2)
puts both cells on one CLK with a 122.5 ps slew, D low and 5 fF on each Q, and
clock_rule_pct is the largest departure. The figures of the first master in the runs of
418e0c0 are given in the next table, with delays and slews in ps and the departure in
percent.

.. list-table::
   :header-rows: 1
   :widths: 31 11 11 10 11 11 10

   * - CLK edge, net and figure
     - sosy_sync2_1, tt
     - sosy_dfxmh_1, tt
     - departure, tt
     - sosy_sync2_1, ss
     - sosy_dfxmh_1, ss
     - departure, ss
   * - CLK rising, clkn falls, delay
     - 83.3
     - 82.3
     - +1.23
     - 117.3
     - 115.0
     - +1.95
   * - CLK rising, clkn falls, slew
     - 58.9
     - 59.4
     - -0.78
     - 80.1
     - 78.2
     - +2.39
   * - CLK rising, clkp rises, delay
     - 206.2
     - 206.3
     - -0.03
     - 303.4
     - 302.8
     - +0.21
   * - CLK rising, clkp rises, slew
     - 107.8
     - 108.6
     - -0.78
     - 152.0
     - 154.7
     - -1.69
   * - CLK falling, clkn rises, delay
     - 147.1
     - 143.4
     - +2.57
     - 186.0
     - 182.8
     - +1.77
   * - CLK falling, clkn rises, slew
     - 137.8
     - 140.1
     - -1.60
     - 176.8
     - 178.6
     - -1.01
   * - CLK falling, clkp falls, delay
     - 239.0
     - 237.6
     - +0.60
     - 342.2
     - 343.1
     - -0.28
   * - CLK falling, clkp falls, slew
     - 66.2
     - 68.2
     - -2.94
     - 102.5
     - 104.7
     - -2.16

All four latches see the same edges within 0.42 ps at both corners. The worst
departure of each latch in the same runs is given in the next table, in percent.

.. list-table::
   :header-rows: 1
   :widths: 16 14 28 14 28

   * - latch
     - tt
     - set by, tt
     - ss
     - set by, ss
   * - master1
     - -2.94
     - clkp slew, CLK falling
     - +2.39
     - clkn slew, CLK rising
   * - slave1
     - -2.82
     - clkp slew, CLK falling
     - +2.34
     - clkn slew, CLK rising
   * - master2
     - -3.11
     - clkp slew, CLK falling
     - +2.40
     - clkn slew, CLK rising
   * - slave2
     - -2.96
     - clkp slew, CLK falling
     - +2.34
     - clkn slew, CLK rising

clock_rule_pct is 3.11 at tt and 2.40 at ss, within the 5% of the row
sync2_1_clock_rule. At tt it is set by the slew of clkp at master2 after CLK falls (66.1
against 68.2 ps), and at ss by the slew of clkn at master2 after CLK rises (80.1 against
78.2 ps), as the last line of each run names them. The bench names each figure by CLK's
edge, so these are printed as clock_master2_clkp_fall_slew_ps and
clock_master2_clkn_rise_slew_ps. No delay departs by more than 2.71% at tt or 2.12% at
ss, both on clkn at slave2.

Until commit 0cb55ce the cell was drawn in 31 sites (38.787 um2) with one clock inverter
and one clock buffer of one finger each, sized for two stages by widening only the
devices that act on CLK's rising edge (inverter nfet 0.65 um, buffer pfet 1.00 um,
0.15 um gates). The figures of that drawing in the run of d237f1f are set beside those of
the runs of 418e0c0 in the next table. The clock job did not exist at d237f1f, so its
edges were not measured there.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - d237f1f, tt
     - 418e0c0, tt
     - d237f1f, ss
     - 418e0c0, ss
   * - Tw (ps)
     - 22833
     - 13581
     - 68876
     - 51705
   * - Tw over sosy_dfxmh_1's
     - 1.668
     - 0.992
     - 1.350
     - 1.013
   * - tau_ratio
     - 0.592
     - 0.592
     - 0.366
     - 0.366
   * - tcq_ratio
     - 1.142
     - 1.076
     - 1.069
     - 1.072
   * - energy_ratio
     - 0.945
     - 1.007
     - 0.938
     - 1.005
   * - mtbf_s (s)
     - 1.70e12
     - 2.92e12
     - 3.01e4
     - 4.06e4
   * - MTBF over two sosy_dfxmh_1
     - 0.45
     - 0.78
     - 1.47
     - 1.98

The drivers of two fingers bring Tw back within 5% of that of sosy_dfxmh_1 and Q fall
back beside that of sosy_dfxmh_1, at the cost of one site and 5.0 fJ a cycle at tt. The
latch taus, and therefore tau_ratio, did not change.

The CLK strip of commit 1c507f1, which reaches one more met1 track for pin access, adds
about 0.06 fF to CLK and leaves the latches and the clock nets as they were. signoff's
benches in ``.ci/run`` on a clean clone of commit 8946997 gave, at tt and ss, Tw 13640.9
and 51865.4 ps against 13689.0 and 51022.8 ps for sosy_dfxmh_1 (-0.4% and +1.6%),
clock_rule_pct 3.08 and 2.42, tau_ratio 0.592 and 0.366, tcq_ratio 1.076 and 1.073, and
energy_ratio 1.008 and 1.006. The tables above keep the runs of 418e0c0.
