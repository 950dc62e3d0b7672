.. ======================================================================
.. metastability.rst  sosy_dfxmh_1 resolution beside dfxtp_1
.. ======================================================================

==============================================================
sosy_dfxmh_1 metastability beside sky130_fd_sc_hd__dfxtp_1
==============================================================

1. Resolution
=============

sosy_dfxmh_1 is built to resolve a metastable master faster than the kit's
sky130_fd_sc_hd__dfxtp_1, with the devices of both latch loops on nfet_01v8 and
pfet_01v8. Its figures below were printed by signoff's bench tau_dfxmh_1 (``sorrel tau``
on signoff's netlist of the layout of commit e51e034, extracted with wire resistance), in
the ``signoff run signoff/sorrel.toml`` of ``.ci/run`` on a clean clone of commit 311bb5f
pinned to two cores. The dfxtp_1 figures come from ``make tau-kit`` in the same run, on
the kit's layout extracted the same way through
signoff/kit.toml. Both cells are therefore compared with their wiring resistance,
wiring capacitance and junction capacitance. The methods are those of README
section 3.2.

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
