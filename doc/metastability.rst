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
on signoff's extracted netlist of the layout of commit e51e034), in the ``signoff run
signoff/sorrel.toml`` of the commit that added this page. The dfxtp_1 figures come from
``make tau-kit`` in the same run, on the kit's layout extracted by ``signoff extract``.
Both cells are therefore compared with their wiring and junction capacitance. The
methods are those of README section 3.2.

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
     - 38.0
     - 71.8
     - 59.1
     - 167.5
   * - decay tau, master (CLK high)
     - 37.8
     - 71.8
     - 59.4
     - 166.8
   * - decay tau, slave (CLK low)
     - 39.1
     - 69.3
     - 64.9
     - 187.8
   * - hand check C / gm, master
     - 35.5
     - 55.6
     - 62.3
     - 149.9
   * - hand check C / gm, slave
     - 28.4
     - 48.1
     - 49.5
     - 128.0
   * - Tw, both sides, mean of both data edges
     - 12266
     - 535
     - 40703
     - 365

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
     - 0.59
     - 0.53
     - at most 10
     - dfxmh_1_tau_agree
   * - regen_db
     - 71.0
     - 70.0
     - at least 40
     - dfxmh_1_regen
   * - tau_ratio (the slave at tt, the master at ss)
     - 0.564
     - 0.356
     - at most 0.7 (0.4 stretch)
     - dfxmh_1_tau_ratio
   * - tcq_ratio (Q fall at 3.43 fF at tt, Q rise at 3.43 fF at ss)
     - 1.045
     - 1.025
     - at most 1.2
     - dfxmh_1_tcq_ratio
   * - energy_ratio (D = 1 at tt, D = 1 at ss)
     - 1.082
     - 1.086
     - at most 1.2
     - dfxmh_1_energy_ratio

The stretch row (tau_ratio at most 0.4) is met at ss and missed at tt, where the slave,
at 39.1 ps, is 0.56 of dfxtp_1's.

Tw of sosy_dfxmh_1 is large because resolution time is counted from CLK's 50% point.
On the fitted line at tt an offset of 1 ps from the balance point still takes about
360 ps to reach 1.2 V, so Tw comes to about 1 ps times exp(360 / 38). A faster latch
therefore shows a larger Tw, and only Tw and tau together give the failure rate.

2. Clock to Q and energy
========================

The clock-to-Q delays of both cells in one deck, at a CLK slew of 122.5 ps and the
reference's third and sixth load points, are given in the next table, in ps.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - edge and load
     - sosy_dfxmh_1, tt
     - dfxtp_1, tt
     - sosy_dfxmh_1, ss
     - dfxtp_1, ss
   * - Q rise, 3.43 fF
     - 344.5
     - 337.4
     - 561.7
     - 548.2
   * - Q fall, 3.43 fF
     - 359.2
     - 343.8
     - 566.7
     - 564.4
   * - Q rise, 61.8 fF
     - 777.5
     - 770.7
     - 1703.0
     - 1689.6
   * - Q fall, 61.8 fF
     - 556.1
     - 539.4
     - 1123.6
     - 1120.5

The VPWR energy of one CLK cycle at 500 MHz with D steady and 5 fF on Q is 44.6 fJ at tt
against 41.2 fJ for dfxtp_1, and 35.7 fJ at ss against 32.9 fJ, for either value of D.

3. MTBF
=======

The MTBF of two sosy_dfxmh_1 in series, the second sampling the first on the same clock,
is worked below from the tt figures of section 1. The clock runs at fc = 500 MHz with a
50% duty cycle, and data edges arrive at fd = 50 MHz. The first cell's master resolves
while CLK is high and its slave while CLK is low, each for T / 2 = 1 ns with its own tau.

- The exponent is 1000 / 37.78 + 1000 / 39.14 = 26.47 + 25.55 = 52.02, and
  exp(52.02) = 3.90e22.
- The rate of entries is Tw fc fd = 1.2266e-8 s x 5e8 / s x 5e7 / s = 3.067e8 / s.
- The MTBF is 3.90e22 / 3.067e8 = 1.27e14 s, about 4.0 million years.

The bench printed 1.27293e14 s (mtbf_s) for the same case. Two dfxtp_1 in series give
1.5e5 s at tt (exponent 13.93 + 14.42, Tw 535 ps), and at ss the two cells give 1.0e5 s
and 0.01 s. Taking the master's tau over the whole period would overstate the MTBF of
sosy_dfxmh_1 by exp(1000 / 37.78 - 1000 / 39.14) = 2.5 at tt. The figure leaves out the
part of the slave's half period that its Q and the next cell's setup take.
