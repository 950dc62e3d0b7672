.. ======================================================================
.. comparison.rst  sosy_dfxmh_1 and sosy_sync2_1 beside sky130_fd_sc_hd__dfxtp_1
.. ======================================================================

==================================================================
sosy_dfxmh_1 and sosy_sync2_1 beside sky130_fd_sc_hd__dfxtp_1
==================================================================

1. Sources of the figures
=========================

sosy_dfxmh_1 is a rising-edge D flip-flop whose latch loops use the low-threshold
devices, and sky130_fd_sc_hd__dfxtp_1 is the kit flip-flop that it is placed beside.
sosy_sync2_1 is a two-stage synchroniser, in which two flop stages of the same hardened
design share one clock inverter and one clock buffer, and Q follows D two rising CLK
edges later. Its reference is two dfxtp_1 in series.

The figures of sosy_dfxmh_1 are read from the committed lib/tt/sosy_dfxmh_1.lib and
lib/ss/sosy_dfxmh_1.lib, which the ``sorrel char`` run of this commit wrote from the
netlist that ``signoff extract`` gives with wire resistance (``parasitics = "rc"``).
The figures of sosy_sync2_1 are read from lib/tt/sosy_sync2_1.lib and
lib/ss/sosy_sync2_1.lib, which the ``sorrel char`` run of this commit wrote from the
netlist of that cell, extracted in the same way. The figures of dfxtp_1 are read from
the kit's sky130_fd_sc_hd__tt_025C_1v80.lib and sky130_fd_sc_hd__ss_100C_1v60.lib under
PDK_ROOT. tests/test_comparison.py reads these files again and holds every figure below
to them.

Note that the columns of the sosy cells and of the kit come from different runs. The
kit's tables were made by the kit's own characterisation, whose netlists and model
versions are not recorded on this machine, while the sosy cells are simulated here after
extraction with wire resistance. At the points of section 2 the kit's ss delays are
0.99 to 1.14 times those of sosy_dfxmh_1, where its tt delays are 0.79 to 0.90 times,
so neither column of the kit is a like-for-like reference. The kit's own schematic
netlist of dfxtp_1 shows the same, in an ngspice batch run of
tests/cases/char/clk_to_q.sp with the kit's netlist, cell and each corner put in. At a
CLK slew of 53.1 ps and 23.6 fF it gives Q rising and falling at 358.9 and 251.0 ps at
tt and 538.9 and 392.0 ps at ss, ratios of 1.50 and 1.56 between the corners. These four
figures come from that one run, which neither CI nor the tests repeat. The kit's tables
at the same point give 437.6 and 370.6 ps at tt and 833.9 and 706.4 ps at ss, read as in
section 2, a ratio of 1.91 on both edges. Ratios between the extracted netlists of each
sosy cell and its kit reference come with the tau bench.

2. Clock to Q of sosy_dfxmh_1
=============================

The clock-to-Q delays at three points of the 7 x 7 tables are given below, in ps. The
point is given as CLK slew (20% to 80%) and load. The kit's ss library indexes the slews
and loads of dfxtp_1 at other points than its tt library, so the kit's ss figures at the
second and third points lie between the points of its table. They are interpolated in it
linearly in slew and load, as a timer reads them.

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
     - 655.3
   * - ss
     - 122.5 ps, 3.43 fF
     - Q fall
     - 602.7
     - 603.1
   * - ss
     - 650.7 ps, 61.8 fF
     - Q rise
     - 1477.4
     - 1479.9
   * - ss
     - 650.7 ps, 61.8 fF
     - Q fall
     - 1117.2
     - 1194.8

At tt sosy_dfxmh_1 is 11% to 26% slower than the kit's tables of dfxtp_1 at these
points. The same bench on dfxtp_1 extracted with wire resistance gives Q 7% to 17%
slower than its own tables at 122.5 ps (doc/metastability.rst, section 2), so most of
this gap is the extraction. Both cells extracted alike differ by 4% to 8%
(tcq_ratio, doc/metastability.rst).

3. Setup, hold and area of sosy_dfxmh_1
=======================================

Setup and hold of D against CLK are given below, in ps, at the fastest slews of both
pins (10 ps) and as the largest figure over the nine points of the 3 x 3 tables of
sosy_dfxmh_1, which are slews of 10 ps, 0.5 ns and 1.5 ns on each pin. The kit's tt
tables have the same points. Its ss tables are indexed at 10 ps, 2.5 ns and 5 ns, so
they are interpolated at the nine points linearly in both slews, as a timer reads them,
and both largest columns cover slews up to 1.5 ns.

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
     - 511.6
   * - ss
     - setup, D falling
     - 150.2
     - 260.2
     - 750.2
     - 880.1
   * - ss
     - hold, D rising
     - -91.5
     - -67.6
     - 118.5
     - 168.8
   * - ss
     - hold, D falling
     - -21.3
     - -96.9
     - 328.2
     - 261.2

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

5. Clock to Q of sosy_sync2_1
=============================

The CLK to Q of sosy_sync2_1 is that of its second stage, so it is placed beside the
table of one dfxtp_1. The delays at the same three points as in section 2 are given
below, in ps. The kit's ss figures at the second and third points lie between the points
of its table and are interpolated in it linearly in slew and load, as a timer reads
them.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK slew, load
     - edge
     - sosy_sync2_1
     - dfxtp_1
   * - tt
     - 10 ps, 0.5 fF
     - Q rise
     - 302.3
     - 269.2
   * - tt
     - 10 ps, 0.5 fF
     - Q fall
     - 361.5
     - 265.2
   * - tt
     - 122.5 ps, 3.43 fF
     - Q rise
     - 374.3
     - 333.1
   * - tt
     - 122.5 ps, 3.43 fF
     - Q fall
     - 422.6
     - 322.9
   * - tt
     - 650.7 ps, 61.8 fF
     - Q rise
     - 1008.0
     - 827.5
   * - tt
     - 650.7 ps, 61.8 fF
     - Q fall
     - 754.9
     - 638.2
   * - ss
     - 10 ps, 0.5 fF
     - Q rise
     - 485.8
     - 565.7
   * - ss
     - 10 ps, 0.5 fF
     - Q fall
     - 548.5
     - 523.4
   * - ss
     - 122.5 ps, 3.43 fF
     - Q rise
     - 575.1
     - 655.3
   * - ss
     - 122.5 ps, 3.43 fF
     - Q fall
     - 623.6
     - 603.1
   * - ss
     - 650.7 ps, 61.8 fF
     - Q rise
     - 1454.7
     - 1479.9
   * - ss
     - 650.7 ps, 61.8 fF
     - Q fall
     - 1124.5
     - 1194.8

Against sosy_dfxmh_1 in section 2, Q rise of sosy_sync2_1 is close at every point of
both corners, and Q fall is later.

6. Setup, hold and pulse widths of sosy_sync2_1
===============================================

Setup and hold of D against CLK are given below, in ps, at the fastest slews of both
pins (10 ps) and as the largest figure over slews up to 1.5 ns, with the kit's tables
read as in section 3.

.. list-table::
   :header-rows: 1

   * - corner
     - constraint
     - sosy_sync2_1 at 10 ps
     - dfxtp_1 at 10 ps
     - sosy_sync2_1 largest
     - dfxtp_1 largest
   * - tt
     - setup, D rising
     - 89.7
     - 50.8
     - 293.9
     - 243.5
   * - tt
     - setup, D falling
     - 80.3
     - 103.3
     - 577.1
     - 620.7
   * - tt
     - hold, D rising
     - -48.6
     - -28.5
     - 19.8
     - 57.9
   * - tt
     - hold, D falling
     - -9.9
     - -46.8
     - 176.2
     - 140.9
   * - ss
     - setup, D rising
     - 155.0
     - 122.8
     - 559.0
     - 511.6
   * - ss
     - setup, D falling
     - 149.1
     - 260.2
     - 747.4
     - 880.1
   * - ss
     - hold, D rising
     - -86.0
     - -67.6
     - 91.5
     - 168.8
   * - ss
     - hold, D falling
     - -16.4
     - -96.9
     - 306.2
     - 261.2

Setup and hold are judged on the first stage's output within one clock edge, so they
compare with those of one dfxtp_1 and are close to those of sosy_dfxmh_1. At tt with
500 ps slews on CLK and D, the setup of D rising and falling is 116.2 and 167.8 ps for
sosy_sync2_1 against 120.7 and 181.7 ps for sosy_dfxmh_1.

The least CLK pulse widths at a CLK slew of 10 ps are given below, in ps. The high pulse
is the rise_constraint of the min_pulse_width group on CLK, and the low pulse is its
fall_constraint.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK pulse
     - sosy_sync2_1
     - sosy_dfxmh_1
     - dfxtp_1
   * - tt
     - high
     - 145.4
     - 163.4
     - 168.7
   * - tt
     - low
     - 387.2
     - 243.9
     - 208.2
   * - ss
     - high
     - 249.4
     - 284.8
     - 375.2
   * - ss
     - low
     - 626.1
     - 392.0
     - 454.3

At both corners the high pulse of sosy_sync2_1 is the narrowest of the three cells and
its low pulse the widest.

7. Clock energy and area of sosy_sync2_1
========================================

The energy of CLK with D and Q steady high is taken from the internal_power group of
CLK whose condition is D&Q, as rise_power plus fall_power at a CLK slew of 122.5 ps. The
kit's Liberty gives the CLK of dfxtp_1 a single internal_power group with no condition,
and twice its rise_power plus fall_power at the same slew is taken for two dfxtp_1,
interpolated at ss between the kit's points of 79.4 and 223.6 ps. The group of
sosy_sync2_1 whose condition is D&!Q holds the energy of a CLK cycle in which the first
stage takes a new D while Q holds. Stage 1 changes on the rising edge and the master of
stage 2 on the falling one, and the kit has no counterpart. The energies are given
below, in fJ.

.. list-table::
   :header-rows: 1

   * - corner
     - sosy_sync2_1, D&Q
     - 2 x dfxtp_1
     - sosy_sync2_1, D&!Q
   * - tt
     - 77.4
     - 79.8
     - 113.0
   * - ss
     - 61.6
     - 61.5
     - 90.0

The area of sosy_sync2_1 is 38.787 um2 (31 sites) against 2 x 20.019 um2 = 40.038 um2
for two dfxtp_1, which is the area goal of the specification.

7.1 Floorplan
-------------

At the pitch of sosy_dfxmh_1, with 1.83 um for the clock section, 6.115 um for a stage
with its data inverter and 0.795 um for the output, two stages would need 14.855 um, or
33 sites. The sketch made before drawing shared the clock drivers, sized for two stages
(clock inverter nfet 0.65 um, buffer pfet 1.00 um), and fed stage 2 from the sb1 node of
stage 1 in diffusion, with no data inverter of its own. Stage 2 then began 11 sites after
stage 1, and the cell was 30 sites (13.8 um).

The drawn cell is 31 sites (14.26 um). The first drawing at 30 sites failed LVS, because
the low met1 row of clkp, carried on to stage 2, crossed the sa stub of the first slave
and shorted clkp to the latch of the first stage. Stage 2 was moved one site to the
right, and a li1 strap in that site brings clkp down from the high row to the low row of
stage 2. The nfet of the clock buffer stays at 0.42 um, because a wider one pushes the
poly contact of the D pin off the 0.85 um met1 track, which would cost D one of its two
access points.
