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
netlist that ``signoff extract`` gives. The figures of dfxtp_1 are read from the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib and sky130_fd_sc_hd__ss_100C_1v60.lib under PDK_ROOT.
tests/test_comparison.py reads both again and holds every figure below to them.

Note that the two columns come from different runs. The kit's tables were made by the
kit's own characterisation, whose netlists and model versions are not recorded on this
machine, while sosy_dfxmh_1 is simulated here after extraction. The kit's ss delays are
1.07 to 1.77 times those of sosy_dfxmh_1, where its tt delays are 0.88 to 0.97 times, so
the ss column of the kit is not a like-for-like reference. The kit's own schematic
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
     - 278.7
     - 269.2
   * - tt
     - 10 ps, 0.5 fF
     - Q fall
     - 301.2
     - 265.2
   * - tt
     - 122.5 ps, 3.43 fF
     - Q rise
     - 344.5
     - 333.1
   * - tt
     - 122.5 ps, 3.43 fF
     - Q fall
     - 359.2
     - 322.9
   * - tt
     - 650.7 ps, 61.8 fF
     - Q rise
     - 886.0
     - 827.5
   * - tt
     - 650.7 ps, 61.8 fF
     - Q fall
     - 661.1
     - 638.2
   * - ss
     - 10 ps, 0.5 fF
     - Q rise
     - 468.0
     - 565.7
   * - ss
     - 10 ps, 0.5 fF
     - Q fall
     - 487.2
     - 523.4
   * - ss
     - 122.5 ps, 3.43 fF
     - Q rise
     - 551.5
     - 714.3
   * - ss
     - 122.5 ps, 3.43 fF
     - Q fall
     - 560.0
     - 658.6
   * - ss
     - 650.7 ps, 61.8 fF
     - Q rise
     - 1340.2
     - 2361.8
   * - ss
     - 650.7 ps, 61.8 fF
     - Q fall
     - 1044.8
     - 1848.0

At tt sosy_dfxmh_1 is 3% to 14% slower than dfxtp_1 at these points.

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
     - 76.7
     - 50.8
     - 275.4
     - 243.5
   * - tt
     - setup, D falling
     - 80.5
     - 103.3
     - 572.4
     - 620.7
   * - tt
     - hold, D rising
     - -46.6
     - -28.5
     - 8.2
     - 57.9
   * - tt
     - hold, D falling
     - -15.1
     - -46.8
     - 150.0
     - 140.9
   * - ss
     - setup, D rising
     - 133.1
     - 122.8
     - 532.1
     - 1113.4
   * - ss
     - setup, D falling
     - 141.7
     - 260.2
     - 739.8
     - 1968.5
   * - ss
     - hold, D rising
     - -87.0
     - -67.6
     - 120.8
     - 525.7
   * - ss
     - hold, D falling
     - -20.4
     - -96.9
     - 323.3
     - 831.5

The area of sosy_dfxmh_1 is 23.773 um2 (19 sites) against 20.019 um2 for dfxtp_1, a
ratio of 1.19 within the goal of 1.25.
