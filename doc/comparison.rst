.. ======================================================================
.. comparison.rst  sosy_dfxmh_1 beside sky130_fd_sc_hd__dfxtp_1
.. ======================================================================

==================================================
sosy_dfxmh_1 beside sky130_fd_sc_hd__dfxtp_1
==================================================

1. Sources of the figures
=========================

sosy_dfxmh_1 is a rising-edge D flip-flop whose latch loops use the low-threshold
devices, and sky130_fd_sc_hd__dfxtp_1 is the kit flip-flop that it is placed beside.
The figures of sosy_dfxmh_1 are read from the committed lib/tt/sosy_dfxmh_1.lib and
lib/ss/sosy_dfxmh_1.lib, which the ``sorrel char`` run of this commit wrote from the
netlist that ``signoff extract`` gives with wire resistance (``parasitics = "rc"``).
The figures of dfxtp_1 are read from the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib and sky130_fd_sc_hd__ss_100C_1v60.lib under PDK_ROOT.
tests/test_comparison.py reads both again and holds every figure below to them.

Note that the two columns come from different runs. The kit's tables were made by the
kit's own characterisation, whose netlists and model versions are not recorded on this
machine, while sosy_dfxmh_1 is simulated here after extraction with wire resistance.
The kit's ss delays are 0.99 to 1.65 times those of sosy_dfxmh_1, where its tt delays are
0.79 to 0.90 times, so neither column of the kit is a like-for-like reference. The kit's own schematic
netlist of dfxtp_1 shows the same, in an ngspice batch run of tests/cases/char/clk_to_q.sp
with the kit's netlist, cell and each corner put in (run once while this table was
written, and not repeated by CI). At a CLK slew of 53.1 ps and 23.6 fF it gives Q rising
and falling at 358.9 and 251.0 ps at tt and 538.9 and 392.0 ps at ss, a ratio of 1.50
between the corners, while the kit's tables give 437.6 and 370.6 ps at tt and 1004.8 and
816.4 ps at ss, a ratio of 2.30. Ratios between extracted netlists of both cells come
with the tau bench.

2. Clock to Q
=============

The clock-to-Q delays at three points of the 7 x 7 tables are given below, in ps. The
point is given as CLK slew (20% to 80%) and load.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK slew, load
     - edge
     - sosy_dfxmh_1
     - dfxtp_1
   * - tt
     - 10 ps, 0.5 fF
     - Q rise
     - 300.3
     - 269.2
   * - tt
     - 10 ps, 0.5 fF
     - Q fall
     - 334.6
     - 265.2
   * - tt
     - 122.5 ps, 3.43 fF
     - Q rise
     - 371.8
     - 333.1
   * - tt
     - 122.5 ps, 3.43 fF
     - Q fall
     - 395.2
     - 322.9
   * - tt
     - 650.7 ps, 61.8 fF
     - Q rise
     - 1002.4
     - 827.5
   * - tt
     - 650.7 ps, 61.8 fF
     - Q fall
     - 724.1
     - 638.2
   * - ss
     - 10 ps, 0.5 fF
     - Q rise
     - 495.4
     - 565.7
   * - ss
     - 10 ps, 0.5 fF
     - Q fall
     - 526.9
     - 523.4
   * - ss
     - 122.5 ps, 3.43 fF
     - Q rise
     - 585.3
     - 714.3
   * - ss
     - 122.5 ps, 3.43 fF
     - Q fall
     - 602.7
     - 658.6
   * - ss
     - 650.7 ps, 61.8 fF
     - Q rise
     - 1477.4
     - 2361.8
   * - ss
     - 650.7 ps, 61.8 fF
     - Q fall
     - 1117.2
     - 1848.0

At tt sosy_dfxmh_1 is 11% to 26% slower than the kit's tables of dfxtp_1 at these
points. The same bench on dfxtp_1 extracted with wire resistance gives Q 7% to 17%
slower than its own tables at 122.5 ps (doc/metastability.rst, section 2), so most of
this gap is the extraction. Both cells extracted alike differ by 4% to 8%
(tcq_ratio, doc/metastability.rst).

3. Setup, hold and area
=======================

Setup and hold of D against CLK are given below, in ps, at the fastest slews of both
pins (10 ps) and as the largest entry of each 3 x 3 table.

.. list-table::
   :header-rows: 1

   * - corner
     - constraint
     - sosy_dfxmh_1 at 10 ps
     - dfxtp_1 at 10 ps
     - sosy_dfxmh_1 largest
     - dfxtp_1 largest
   * - tt
     - setup, D rising
     - 87.4
     - 50.8
     - 290.9
     - 243.5
   * - tt
     - setup, D falling
     - 87.6
     - 103.3
     - 585.9
     - 620.7
   * - tt
     - hold, D rising
     - -50.2
     - -28.5
     - 6.5
     - 57.9
   * - tt
     - hold, D falling
     - -16.6
     - -46.8
     - 157.3
     - 140.9
   * - ss
     - setup, D rising
     - 144.5
     - 122.8
     - 546.6
     - 1113.4
   * - ss
     - setup, D falling
     - 150.2
     - 260.2
     - 750.2
     - 1968.5
   * - ss
     - hold, D rising
     - -91.5
     - -67.6
     - 118.5
     - 525.7
   * - ss
     - hold, D falling
     - -21.3
     - -96.9
     - 328.2
     - 831.5

The area of sosy_dfxmh_1 is 23.773 um2 (19 sites) against 20.019 um2 for dfxtp_1, a
ratio of 1.19 within the goal of 1.25.

4. Wire resistance
==================

Until commit 91488dc the library was characterised on the netlist that ``signoff
extract`` gives with capacitance alone. signoff's own documentation gives that netlist as
9% to 14% faster on a sky130 gate, and its arcs check, run once on this cell with
``parasitics = "rc"``, failed 9 items of the capacitance-only Liberty. The library is now
extracted with wire resistance, and so are the kit references of ``sorrel tau``.

The next table gives the figures of the Liberty before and after, in ps, at the fastest
slews of D and CLK for setup and pulse width. The capacitance-only column was read from
lib/ of commit 91488dc when this section was written, and no test reads it again. The
other column is the committed Liberty, which tests/test_comparison.py holds to it. The
first was written by ``sorrel char`` from the layout as drawn at 91488dc, the second from
the layout of this commit, in which clkn runs over the D pin on the feedback row so that
D has two access points (doc/block.rst, section 4). That re-route alone moved CLK to Q
by +0.7 to +2.5 ps and setup by -1.8 to -0.3 ps, between the Liberty of commit ce0f7c1
and this commit's, both with wire resistance.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - capacitance only
     - with wire resistance
     - change
   * - tt
     - CLK to Q, Q rise, 122.5 ps, 3.43 fF
     - 344.5
     - 371.8
     - +7.9%
   * - tt
     - CLK to Q, Q fall, 122.5 ps, 3.43 fF
     - 359.2
     - 395.2
     - +10.0%
   * - tt
     - CLK to Q, Q rise, 650.7 ps, 61.8 fF
     - 886.0
     - 1002.4
     - +13.1%
   * - tt
     - CLK to Q, Q fall, 650.7 ps, 61.8 fF
     - 661.1
     - 724.1
     - +9.5%
   * - tt
     - setup, D rising, 10 ps
     - 76.7
     - 87.4
     - +14.0%
   * - tt
     - setup, D falling, 10 ps
     - 80.5
     - 87.6
     - +8.8%
   * - tt
     - CLK low pulse width, 10 ps
     - 220.0
     - 243.9
     - +10.9%
   * - ss
     - CLK to Q, Q rise, 122.5 ps, 3.43 fF
     - 551.5
     - 585.3
     - +6.1%
   * - ss
     - CLK to Q, Q fall, 122.5 ps, 3.43 fF
     - 560.0
     - 602.7
     - +7.6%
   * - ss
     - CLK to Q, Q rise, 650.7 ps, 61.8 fF
     - 1340.2
     - 1477.4
     - +10.2%
   * - ss
     - CLK to Q, Q fall, 650.7 ps, 61.8 fF
     - 1044.8
     - 1117.2
     - +6.9%
   * - ss
     - setup, D rising, 10 ps
     - 133.1
     - 144.5
     - +8.6%
   * - ss
     - setup, D falling, 10 ps
     - 141.7
     - 150.2
     - +6.0%
   * - ss
     - CLK low pulse width, 10 ps
     - 362.9
     - 392.0
     - +8.0%

At the layout of 91488dc, CLK to Q was 5.9% to 13.0% slower with wire resistance, setup
8 to 12 ps longer and the CLK low pulse width 23 to 28 ps wider, so the
capacitance-only Liberty was optimistic by about the margin that signoff's documentation
gives. With the re-route the table's changes are 6.1% to 13.1%, 7 to 11 ps and 24 to
29 ps.

The characterisation time in ``.ci/run`` pinned to two cores, where each corner is one
ngspice session, is given in the next table for the same three runs as
doc/metastability.rst, section 4: commit 91488dc (capacitance only), commit d0143d7
(wire resistance, ngspice's default solver) and commit 311bb5f (wire resistance, KLU).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - C only
     - with R
     - with R, KLU
   * - transients at tt and ss
     - 296, 303
     - 296, 305
     - 296, 305
   * - seconds a transient at tt and ss
     - 0.44, 0.51
     - 1.87, 2.24
     - 0.80, 0.94
   * - ``make lib``
     - 156 s
     - 683 s
     - 287 s
   * - ``.ci/run``, whole
     - 593 s
     - 2209 s
     - 1239 s
