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
design share one clock inverter and one clock buffer of two fingers each, and Q follows
D two rising CLK edges later. Its reference is two dfxtp_1 in series.

The figures of both cells are read from the committed lib/tt/CELL.lib and
lib/ss/CELL.lib, which ``sorrel char --corners tt,ss -j 6`` wrote on this machine with the
benches of README section 3.1 (transients that end at their measurement, and constraints
of sosy_sync2_1 taken in both states of stage 2) from the netlists that ``signoff
extract`` gives with wire resistance (``parasitics = "rc"``). Against the Liberty that the
full-length benches wrote (called the Liberty of df8fa10 below for sosy_sync2_1, where it
was written by ``make lib CELL=sosy_sync2_1 JOBS=8`` from the netlist of the drawn cell,
the layout of commit 1c507f1), no delay, transition or pulse width and no setup or hold of
sosy_dfxmh_1 moves by more than 0.7 ps, and the entries that moved by more than 0.5 ps or
0.5% are listed in README section 3.1 with their reason. The setup and hold of
sosy_sync2_1 are up to 4.75 ps larger (section 6), as ``sorrel libdiff`` of both Liberty
files prints. That layout differs from the layout of commit
418e0c0 only in the longer li1 strip of CLK (section 7.1). Against the Liberty of commit
470d0c1, written from the layout of 418e0c0, the CLK pin capacitance is 1.5% higher
(3.878 against 3.819 fF at tt), and no timing table value moves by more than 0.65 ps. The
figures of dfxtp_1 are read from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib and
sky130_fd_sc_hd__ss_100C_1v60.lib under PDK_ROOT. tests/test_comparison.py reads these
files again and holds every figure below to them.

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
     - 724.0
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
     - 1477.7
     - 1479.9
   * - ss
     - 650.7 ps, 61.8 fF
     - Q fall
     - 1117.1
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
     - 724.0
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
     - 1477.7
     - +10.3%
   * - ss
     - CLK to Q, Q fall, 650.7 ps, 61.8 fF
     - 1044.8
     - 1117.1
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
     - 297.3
     - 269.2
   * - tt
     - 10 ps, 0.5 fF
     - Q fall
     - 330.4
     - 265.2
   * - tt
     - 122.5 ps, 3.43 fF
     - Q rise
     - 369.3
     - 333.1
   * - tt
     - 122.5 ps, 3.43 fF
     - Q fall
     - 392.2
     - 322.9
   * - tt
     - 650.7 ps, 61.8 fF
     - Q rise
     - 999.2
     - 827.5
   * - tt
     - 650.7 ps, 61.8 fF
     - Q fall
     - 722.8
     - 638.2
   * - ss
     - 10 ps, 0.5 fF
     - Q rise
     - 491.5
     - 565.7
   * - ss
     - 10 ps, 0.5 fF
     - Q fall
     - 521.7
     - 523.4
   * - ss
     - 122.5 ps, 3.43 fF
     - Q rise
     - 581.9
     - 655.3
   * - ss
     - 122.5 ps, 3.43 fF
     - Q fall
     - 598.1
     - 603.1
   * - ss
     - 650.7 ps, 61.8 fF
     - Q rise
     - 1478.1
     - 1479.9
   * - ss
     - 650.7 ps, 61.8 fF
     - Q fall
     - 1116.5
     - 1194.8

At every point of both corners, both edges of sosy_sync2_1 are between 1.3% earlier than
those of sosy_dfxmh_1 in section 2 and 0.3 ps later (Q rise at ss, 650.7 ps and 61.8 fF).
In the Liberty of commit e6cd9c1, written from the drawing of 31 sites with one-finger
clock drivers (section 7.1), Q fall was 0.7% to 8.0% later than that of sosy_dfxmh_1. The
tau bench extracts the cell and dfxtp_1 alike, and on the layout of 418e0c0 it gives a
tcq_ratio of 1.076 at tt and 1.072 at ss (``sorrel tau sosy_sync2_1`` at each corner on
this machine). ``sorrel tau sosy_dfxmh_1`` on this machine gives 1.077 and 1.073.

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
     - 91.3
     - 50.8
     - 296.6
     - 243.5
   * - tt
     - setup, D falling
     - 92.4
     - 103.3
     - 588.7
     - 620.7
   * - tt
     - hold, D rising
     - -46.4
     - -28.5
     - 20.1
     - 57.9
   * - tt
     - hold, D falling
     - -14.5
     - -46.8
     - 161.1
     - 140.9
   * - ss
     - setup, D rising
     - 145.7
     - 122.8
     - 551.4
     - 511.6
   * - ss
     - setup, D falling
     - 154.9
     - 260.2
     - 752.8
     - 880.1
   * - ss
     - hold, D rising
     - -84.7
     - -67.6
     - 140.4
     - 168.8
   * - ss
     - hold, D falling
     - -15.4
     - -96.9
     - 342.9
     - 261.2

Setup and hold are judged on the first stage's output within one clock edge, so they
compare with those of one dfxtp_1 and are close to those of sosy_dfxmh_1. Each point is the
larger of two states of stage 2 on the timed edge, holding its value or changing it, since
at slow CLK edges the first stage's capture moves by up to 5 ps with that state (README
section 3.1). At tt with 500 ps slews on CLK and D, the setup of D rising and falling is
117.7 and 182.7 ps for sosy_sync2_1 against 120.7 and 181.7 ps for sosy_dfxmh_1. At ss the
same figures are 179.3 and 200.8 ps against 186.6 and 201.6 ps. tests/test_sync2.py holds
both edges at tt within 5 ps of sosy_dfxmh_1 (test_setup_agrees_with_the_flip_flop). A
plain ngspice deck with its own CLK and D ramps (tests/cases/char/setup_fall.sp) judges D
falling 2 ps short of the written setup at 500 ps slews and 2 ps past it, with stage 2
holding a 1 through the edge, and tests/test_setup_fall.py requires the first to be
disturbed and the second not.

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
     - 156.0
     - 163.4
     - 168.7
   * - tt
     - low
     - 248.2
     - 243.9
     - 208.2
   * - ss
     - high
     - 278.3
     - 284.8
     - 375.2
   * - ss
     - low
     - 394.0
     - 392.0
     - 454.3

Against sosy_dfxmh_1 the high pulse of sosy_sync2_1 is 4.55% narrower and the low pulse
1.73% wider at tt. At ss the high pulse is 2.30% narrower and the low pulse 0.51% wider.
Both corners are within the clock rule of section 7.1. With the one-finger drivers, the
Liberty of commit e6cd9c1 gave a low pulse of 387.2 ps at tt and 626.1 ps at ss.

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
     - 82.5
     - 79.8
     - 116.6
   * - ss
     - 65.9
     - 61.5
     - 93.5

The steady figure of sosy_sync2_1 is 3.4% above that of two dfxtp_1 at tt and 7.0% above
at ss. It was 77.4 and 61.6 fJ in the Liberty of commit e6cd9c1, before the clock drivers
took their second fingers. The tau bench, which extracts both cells alike, gives an
energy_ratio of 1.007 at tt and 1.005 at ss on the layout of 418e0c0, with
energy_d0_dut_fj of 82.4 and 65.7 fJ (``sorrel tau sosy_sync2_1`` at each corner on this
machine).

The area of sosy_sync2_1 is 40.038 um2 (32 sites) against 2 x 20.019 um2 = 40.038 um2
for two dfxtp_1, which is the area goal of the specification. The cell meets the goal
with no margin.

7.1 Floorplan
-------------

The drawn cell is 32 sites (14.72 um). The clock inverter (CLK to clkn) and the clock
buffer (clkn to clkp) each have two fingers, with the output node between the fingers
and the fingers joined in poly. The inverter fingers are 0.425 um nfets and 0.66 um
high-threshold pfets with 0.17 um gates, and the buffer fingers are 0.42 um nfets and
0.64 um high-threshold pfets with 0.16 um gates. The second fingers take one site, so
the data inverter, both stages and the output are placed one site further right than in
the drawing of 31 sites. Stage 2 takes the sb1 node of stage 1 in diffusion and begins
12 sites after it, one site later than in the sketch, to leave room for a li1 strap that
brings clkp down from the high row to the low row of stage 2. D stays on the li1 column
grid. In ``sorrel access --fixture --check`` on the LEF of commit 418e0c0, run on this
machine, every signal pin keeps two or more on-grid access points in every orientation,
D and CLK among them (min_points = 2 over 48 pins). In the routed block, however, the
router ran rptr_sync3's own D net (``rbin[3]``) and net ``_02_`` in met1 over two of the
three on-grid points of its CLK, and ``sorrel access`` gave min_points = 1 for that pin
in FS, so at commit 1c507f1 the li1 strip of CLK was extended to reach from 0.765 to
1.955 um and take the 1.87 um met1 track as a fourth point, after which ``sorrel access``
gave pins = 30 and min_points = 2 on the block routed again by ``make block`` and
min_points = 2 over 48 pins on the fixture.

The clock drivers are held to one rule against sosy_dfxmh_1. At the clocked gates of
every latch, on both CLK edges, the delay from the 50% point of CLK and the 20% to 80%
slew of clkn and clkp must be within 5% of those at the same latch of sosy_dfxmh_1. The
least CLK high and low widths must be within 5% of those of sosy_dfxmh_1. The clock job
of ``sorrel tau`` reports the largest departure of any delay or slew at any latch as
clock_rule_pct. Apart from this rule, Tw, the metastability window of the tau bench
(window_ps), must be within 5% of that of sosy_dfxmh_1 at tt and at ss.

At the pitch of sosy_dfxmh_1, with 1.83 um for the clock section, 6.115 um for a stage
with its data inverter and 0.795 um for the output, two stages would need 14.855 um, or
33 sites. The sketch made before drawing shared the clock drivers, sized for two stages
(clock inverter nfet 0.65 um, buffer pfet 1.00 um), and fed stage 2 from the sb1 node of
stage 1 in diffusion, with no data inverter of its own. Stage 2 then began 11 sites
after stage 1, and the cell was 30 sites (13.8 um). The first drawing, at those 30
sites, failed LVS, because the low met1 row of clkp, carried on to stage 2, crossed the
sa stub of the first slave and shorted clkp to the latch of stage 1. Stage 2 was moved
one site to the right to make room for the li1 strap of clkp, which gave the drawing of
31 sites (14.26 um, 38.787 um2), arrangement 1 below.

The sketch, every arrangement of the clock drivers that was tried and the two netlist
studies made on arrangement 6 are given in the next table, beside sosy_dfxmh_1. The
drivers are given as the nfet width n, the pfet width p and the gate length L of each
finger, in um. The worst departure is clock_rule_pct with the delay or slew that sets
it, in ps against sosy_dfxmh_1's. The CLK widths and Tw are in ps, with their departure
from those of sosy_dfxmh_1. Figures are at tt unless marked ss.

.. list-table::
   :header-rows: 1
   :widths: 22 7 27 22 14 10

   * - arrangement
     - sites
     - clock drivers
     - worst departure
     - CLK high, low
     - Tw
   * - sosy_dfxmh_1
     - 19
     - one finger each, n 0.42, p 0.64, L 0.15
     - 0 (reference)
     - 163.4, 243.9
     - 13689
   * - sosy_dfxmh_1, ss
     - 19
     - as above
     - 0 (reference)
     - 284.8, 392.0
     - 51022.8
   * - sketch, shared one-finger drivers
     - 30
     - inverter n 0.65, buffer p 1.00
     - failed LVS (clkp shorted to the latch of stage 1)
     - not on record
     - not on record
   * - 1, shared one-finger drivers, drawn at 31 sites
     - 31
     - inverter n 0.65, p 0.64, buffer n 0.42, p 1.00, L 0.15
     - 77.2% (slave1 clkp slew on CLK falling, 120.6 against 68.0)
     - 145.4 (-11.0%), 387.2 (+58.7%)
     - 22833 (+66.8%)
   * - 2, two fingers each at the sizes of sosy_dfxmh_1, drawn, clean in DRC and LVS
     - 32
     - n 0.42, p 0.64, L 0.15
     - 8.1%, 8.2% at ss (every edge 4% or more fast)
     - not on record
     - not on record
   * - 3, two fingers each at L 0.16, drawn (commit 0cb55ce)
     - 32
     - inverter n 0.42, p 0.62, buffer n 0.42, p 0.64, L 0.16
     - 2.2%, 2.1% at ss
     - 154.5 (-5.5%), low not on record
     - 12834.3 (-6.2%), 47872.2 at ss (-6.2%)
   * - 4, as 3 with the buffer pfet at 0.62
     - 32
     - inverter n 0.42, p 0.62, buffer n 0.42, p 0.62, L 0.16
     - clkp slew on CLK rising 5.4% slow
     - 154.7 (-5.3%), 250.2 (+2.6%)
     - not on record
   * - 5, as 3 with the inverter pfet at 0.66
     - 32
     - inverter n 0.42, p 0.66, buffer n 0.42, p 0.64, L 0.16
     - clkn slew on CLK falling 7.8% fast
     - 157.1 (-3.9%), 242.5 (-0.6%)
     - not on record
   * - 6, drawn (commit 5d86b20), not kept
     - 32
     - inverter n 0.42, p 0.66, L 0.17, buffer n 0.42, p 0.64, L 0.16
     - 3.1% (master2 clkp slew on CLK falling, 66.1 against 68.2)
     - 156.9 (-4.0%), 247.4 (+1.4%)
     - 13830.5 (+1.0%)
   * - 6, not kept, ss
     - 32
     - as above
     - 4.0% (master2 clkn slew on CLK rising, 81.3 against 78.2)
     - 280.5 (-1.5%), 392.0 (0.0%)
     - 53981.9 (+5.8%)
   * - study on 6, inverter nfets at 0.43
     - 32
     - inverter n 0.43, p 0.66, L 0.17, buffer n 0.42, p 0.64, L 0.16
     - 3.09%, 2.25% at ss
     - 155.2 (-5.0%), 248.7 (+2.0%)
     - 13328 (-2.6%), 50221.6 at ss (-1.6%)
   * - study on 6, buffer pfets at 0.66
     - 32
     - inverter n 0.42, p 0.66, L 0.17, buffer n 0.42, p 0.66, L 0.16
     - 3.19%, 4.35% at ss
     - not on record
     - 13216.9 (-3.4%), 50305.6 at ss (-1.4%)
   * - 7, chosen, drawn (commit 418e0c0)
     - 32
     - inverter n 0.425, p 0.66, L 0.17, buffer n 0.42, p 0.64, L 0.16
     - 3.1% (master2 clkp slew on CLK falling, 66.1 against 68.2)
     - 156.0 (-4.6%), 248.2 (+1.7%)
     - 13581 (-0.8%)
   * - 7, chosen, ss
     - 32
     - as above
     - 2.4% (master2 clkn slew on CLK rising, 80.1 against 78.2)
     - 278.3 (-2.3%), 394.0 (+0.5%)
     - 51705 (+1.3%)

The runs behind the table are as follows. For sosy_dfxmh_1 the CLK widths are those of
its committed Liberty and Tw comes from ``sorrel tau sosy_dfxmh_1`` at each corner on
this machine. For arrangement 1 the worst departure comes from the clock job of ``sorrel
tau`` on the extraction of commit 1ae940d, the CLK widths from the Liberty of commit
e6cd9c1 and Tw from the run of d237f1f (the metastability page, section 6.1).
Arrangement 2 was measured on its own extraction, and its drawing was not committed.
Arrangements 3 to 5 were measured with the same clock job as arrangement 1, and their
CLK widths with the pulse bench of ``sorrel char`` at a CLK slew of 10 ps. A netlist
study, with the device sizes edited in the extracted netlist, came before each drawing.
Arrangements 4 and 5 were not drawn, and were measured on the extracted netlist of
arrangement 3 with their sizes edited in. For arrangement 6 the CLK widths are those of
the Liberty of commit 1dfd8aa, characterised on the layout of 5d86b20, and the other
figures come from ``sorrel tau sosy_sync2_1`` at each corner on the extraction of that
layout on this machine. The two studies were run in the same way on that extracted
netlist with the sizes of their row edited in. The CLK widths of the 0.43 um study come
from the same pulse bench, and those of the 0.66 um study were not measured. For
arrangement 7 the CLK widths are those of the Liberty of df8fa10, characterised on the
netlist of the layout of 1c507f1, and the other figures come from ``sorrel tau
sosy_sync2_1`` at each corner on the extracted netlist of the layout of 418e0c0 on this
machine. The longer CLK strip of 1c507f1 leaves the clock drivers and the clkn and clkp
wiring as they were, and the tau runs were not repeated on it. The Liberty of 470d0c1,
from the layout of 418e0c0, gave CLK widths of 156.1 and 248.0 ps at tt and 278.4 and
393.8 ps at ss.

The shared one-finger drivers of arrangement 1 were far too slow for two stages. Two
fingers at the sizes of sosy_dfxmh_1 (arrangement 2) made every edge 4% or more fast,
because two fingers share their output diffusion and so carry less of their own
capacitance than two flip-flop drivers. The nfets are at the least width of 0.42 um and
cannot be narrowed, so the gates were lengthened instead. At 0.16 um on every finger
(arrangement 3) the delays and slews met the rule. But clkn fell 1.2 ps and clkp rose
2.6 ps earlier than in sosy_dfxmh_1, so the master closed earlier, and Tw and the least
CLK high width fell by more than 5%. A narrower buffer pfet (arrangement 4) left the
high width where it was and made the clkp rise slow, and a wider inverter pfet
(arrangement 5) made clkn too fast on CLK falling. Arrangement 6 took 0.17 um gates with
0.66 um pfets in the inverter and kept the buffer of arrangement 3. It met the clock
rule at both corners, but its Tw at ss was 5.8% above that of sosy_dfxmh_1, so it was
not kept.

A wider inverter nfet pulls clkn down sooner after CLK rises, so the master closes
sooner, and Tw and the least CLK high width fall together. With 0.43 um nfets, Tw came
within 2.6% of that of sosy_dfxmh_1 at both corners, but the high width at tt fell 5.0%
below, past the rule. Wider buffer pfets (0.66 um) also brought Tw within 3.4%, and
moved the clock edges by up to 4.35% at ss. The chosen drivers, arrangement 7, differ
from arrangement 6 only in the inverter nfets, at 0.425 um. At tt clkn falls at master1
83.3 ps after CLK rises, against 83.8 ps in arrangement 6 and 82.3 ps in sosy_dfxmh_1.
The drivers meet the clock rule at both corners, and Tw is 0.8% below that of
sosy_dfxmh_1 at tt and 1.3% above at ss.

Two arrangements were estimated before drawing and were not drawn: one pair of clock
drivers for each stage, at about 35 sites, and drivers whose devices for the falling edge
are 3 times and for the rising edge 1.5 times as wide, at 33 to 34 sites. Neither was
drawn, because two fingers met the rule at 32 sites.
