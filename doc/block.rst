.. ======================================================================
.. block.rst  the CDC block routed with sorrel cells
.. ======================================================================

==========================================
cdc_gray_ptr, the CDC block
==========================================

1. Design
=========

cdc_gray_ptr passes the pointers of an eight-word FIFO between two unrelated clocks. The
write pointer is counted in binary and in Gray code in the wclk domain, and its registered
Gray word crosses into the rclk domain one bit a synchroniser. The read pointer crosses the
other way. Full is compared in the wclk domain and empty in the rclk domain, each against
the synchronised pointer of the other side, and both are registered. The block holds no
memory array, because the crossing is what it proves. Each pointer bit crosses through
one sosy_sync2_1, eight in all. The full flag also crosses into the rclk domain as the
port rq2_wfull, through the module flop_sync2 of two sosy_dfxmh_1 in series, so that every
cell of the library is placed and routed in the block. Both cells are instantiated by
name. The RTL is block/cdc_gray_ptr.v and the constraints block/cdc_gray_ptr.sdc.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - port
     - width
     - clock
     - function
   * - wclk
     - 1
     -
     - write clock, 5.0 ns
   * - wrst_n
     - 1
     - wclk
     - asynchronous reset of the write side, active low
   * - winc
     - 1
     - wclk
     - write request, taken while wfull is low
   * - wfull
     - 1
     - wclk
     - the FIFO holds eight words
   * - waddr
     - 3
     - wclk
     - write address
   * - wq2_rptr
     - 4
     - wclk
     - read pointer in Gray code after its synchronisers
   * - rclk
     - 1
     -
     - read clock, 7.3 ns
   * - rrst_n
     - 1
     - rclk
     - asynchronous reset of the read side, active low
   * - rinc
     - 1
     - rclk
     - read request, taken while rempty is low
   * - rempty
     - 1
     - rclk
     - the FIFO holds no word
   * - raddr
     - 3
     - rclk
     - read address
   * - rq2_wptr
     - 4
     - rclk
     - write pointer in Gray code after its synchronisers
   * - rq2_wfull
     - 1
     - rclk
     - wfull after flop_sync2

The synchronised pointers and rq2_wfull are ports so that the testbench can check them on
the routed netlist, whose inner nets are renamed. The synchroniser flip-flops have no
reset, so both resets must be held for at least two cycles of both clocks.

2. Constraints
==============

The two clocks have no phase relation. Every path that crosses is bounded by
``set_max_delay -ignore_clock_latency`` of 2.0 ns each way, which limits the skew across
each Gray bus to well under a source period, so the first stages never see two pointer
steps in flight. The crossing has no hold relation (``set_false_path -hold`` both ways).
``set_clock_groups -asynchronous`` is not used, because it would remove the bound. Inputs
and outputs have 20% of their own clock's period as external delay and 5 fF of load.

3. Flow and results
===================

``make block`` runs the installed OpenROAD-flow-scripts on the sky130hd platform in
build/block with block/config.mk. The settings are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - setting
     - value
   * - synthesis
     - Yosys in the flow, with sky130_fd_sc_hd__tt_025C_1v80.lib, lib/tt/sosy_dfxmh_1.lib and
       lib/tt/sosy_sync2_1.lib
   * - sorrel views
     - ADDITIONAL_LEFS lef/, ADDITIONAL_LIBS lib/tt/, ADDITIONAL_GDS build/gds/ from ``make layout``
   * - DONT_USE_CELLS
     - sosy_dfxmh_1 and sosy_sync2_1, so that synthesis maps no other flip-flop onto them
   * - CORE_UTILIZATION
     - 45%
   * - PLACE_DENSITY
     - 0.60
   * - OR_SEED
     - 1
   * - taps
     - the platform's sky130_fd_sc_hd__tapvpwrvgnd_1

The figures of the block are given below. They come from ``.ci/run`` on a clean clone of
commit f59cba4 on all eight cores of this machine, and a clean clone of the same tree
pinned to cores 0 and 1 gave the same figures, with the flow time of the last row. The
cell counts, area and slacks are printed by block/report.tcl from 6_final.odb with the
flow's SPEF at tt. For each clock the report takes the worst path of every endpoint in
every path group, so setup and hold take in register inputs, output ports and max-delay
paths alike, and the recovery and removal checks of the reset pins are given on rows of
their own. The path of each figure is given by its start and end point. The DRC count is
that of the router's final report, and the DRC and LVS results are signoff's routed check.

.. list-table::
   :header-rows: 1
   :widths: 44 16 40

   * - figure
     - value
     - path
   * - instances of sosy_sync2_1
     - 8
     -
   * - instances of sosy_dfxmh_1
     - 2
     -
   * - kit logic cells (flip-flops, gates, clock and port buffers)
     - 77
     -
   * - kit tap, fill and decap cells
     - 227
     -
   * - design area and utilisation after the flow
     - 1515 um2, 60%
     -
   * - worst setup slack, wclk
     - 1.450 ns
     - rbin[3] to rptr_sync3/D, the crossing's bound
   * - worst hold slack, wclk
     - 0.570 ns
     - wbin[3] to wbin[3]/D
   * - worst recovery slack, wclk
     - 3.725 ns
     - wrst_n to wfull/RESET_B
   * - worst removal slack, wclk
     - 0.993 ns
     - wrst_n to wbin[3]/RESET_B
   * - worst setup slack, rclk
     - 1.429 ns
     - wbin[3] to wptr_sync3/D, the crossing's bound
   * - worst hold slack, rclk
     - 0.389 ns
     - wfull_sync.stage1/Q to wfull_sync.stage2/D
   * - worst recovery slack, rclk
     - 5.527 ns
     - rrst_n to rempty/SET_B
   * - worst removal slack, rclk
     - 1.455 ns
     - rrst_n to rbin[2]/RESET_B
   * - worst slack against the 2.0 ns bound, wclk to rclk
     - 1.429 ns
     - wbin[3] to wptr_sync3/D
   * - worst slack against the 2.0 ns bound, rclk to wclk
     - 1.450 ns
     - rbin[3] to rptr_sync3/D
   * - router's DRC violations
     - 0
     -
   * - signoff routed check
     - no DRC violation in KLayout or Magic, LVS 1534 devices matched
     -
   * - least access count (access_min_points)
     - 2, with no pin below two
     -
   * - flow time, eight cores
     - 39 s
     -
   * - flow time, pinned to 2 cores
     - 46 s
     -

Until commit 0cb55ce the report took the first path group that OpenSTA returned for each
clock. For both clocks that group was a reset pin's recovery or removal, so the report of
the run of d237f1f gave 3.728 ns of setup and 1.003 ns of hold slack for wclk and 5.541 and
1.453 ns for rclk, which are the recovery and removal figures. The worst register paths of
that block had 1.444 ns of setup and 0.560 ns of hold slack for wclk, and rclk's worst
hold path, 0.396 ns between the two stages of wfull_sync, was not shown at all.

The CORE_UTILIZATION of 45% counts the synthesised area only, and the flow's port and
clock buffers raise the utilisation to 60%.

The testbench (block/bench/tb_cdc_gray_ptr.v) runs both clocks at their SDC periods from
seed 1 for 4000 rclk cycles, with requests that fill, drain and balance the FIFO in turn.
In the run of d237f1f on 8 cores it gave the counts below, on the RTL and on the routed
netlist with the kit's functional models, verilog/sosy_dfxmh_1.v and
verilog/sosy_sync2_1.v. The run pinned to two cores gave the same counts.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - count
     - RTL
     - routed netlist
   * - writes, reads
     - 2140, 2135
     - 2140, 2135
   * - Gray words of the write pointer that arrived
     - 2062
     - 2040
   * - Gray words of the read pointer that arrived
     - 2133
     - 2133
   * - cycles with wfull, with rempty
     - 1930, 678
     - 1922, 679
   * - changes of rq2_wfull that arrived
     - 780
     - 1457

Both simulations take the same writes and reads, while the count of distinct write-pointer
words that arrive and the cycles of wfull and rempty differ a little. The kit's models
change a flip-flop's output one unit delay after its edge and the RTL at the edge, which
can move a sample from one word to the next, but the difference was not traced further.

rq2_wfull changed 1457 times on the routed netlist against 780 times on the RTL, nearly
twice as often, while wfull was high for nearly the same number of wclk cycles. Both
simulations passed the check that every value of rq2_wfull is one that wfull held two to
three rclk periods earlier. The difference was not traced.

The fault gray_bit_swap (tests/faults/gray_bit_swap.patch) swaps bits 1 and 2 of the write
pointer where they enter their synchronisers, and ``make block-sim`` then stops on a word
that the writer never held.

4. Pin access
=============

``sorrel access`` counts, for each signal pin of each sorrel instance, the access points of
the detailed router that lie on an li1 column and a met1 track of the block and that no
other net's wire covers (README, section 3.3). The access fixture places sosy_dfxmh_1 and
sosy_sync2_1 twice each in each of the orientations N, FS, FN and S between
sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__inv_1 and the tap cell, one openroad run an
orientation. The command prints its misses and the least count only, so the counts of
each pin below were read from the dumps of the run of section 3 with the command's own
counting (count_pins in sorrel/access.py), the fixture's from build/access and the routed
block's from signoff's access bench. The fixture gave the same counts in all four
orientations, and the least count of each pin over the block's instances is set beside
them.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 28

   * - cell
     - pin
     - fixture
     - routed block, least
   * - sosy_sync2_1
     - CLK
     - 4
     - 3
   * - sosy_sync2_1
     - D
     - 2
     - 2
   * - sosy_sync2_1
     - Q
     - 6
     - 5
   * - sosy_dfxmh_1
     - CLK
     - 3
     - 2
   * - sosy_dfxmh_1
     - D
     - 2
     - 2
   * - sosy_dfxmh_1
     - Q
     - 6
     - 5

In the routed block other nets' wires cover one CLK point of rptr_sync2, rptr_sync3 and
wptr_sync3 (sosy_sync2_1) and of wfull_sync.stage1 (sosy_dfxmh_1), one Q point of
wptr_sync0 and of wfull_sync.stage1, and no point of any D pin, so the least is 2, on every
D pin and on the CLK of wfull_sync.stage1. Every sorrel instance of the block is placed in
FS, and the router's own points in the routed block are exactly the fixture's placed in
that variant, which ``sorrel access`` requires before it counts.

The first fixture run of sosy_dfxmh_1, on the layout of commit ce0f7c1 and made while the
command was written, found one access point on D in every orientation, against three on
CLK and six on Q, so every synchroniser input of the block, then sixteen sosy_dfxmh_1, was
a miss. D's strip covers the li1 column x = 2.07 um and the met1 tracks at 0.85, 1.19 and
1.53 um. clkn ran in met1 at y 1.21 to 1.47 um on both sides of the strip and rose over it
to the feedback row (1.61 to 1.84 um). A via's met1 at 1.53 um overlaps the rise, and a
met1 wire on the 1.19 um track (1.12 to 1.26 um) meets clkn on both sides of the strip,
and the router took no point at either. Widening the gap between the two sides from
0.54 um to 0.62, 0.74 and 0.86 um left the count at one in three fixture runs of that
trial.

clkn now runs on the feedback row from the clock inverter to past the D pin and drops to
its middle row only after it, and the clock buffer's input takes clkn there through a
longer li1 stub. D then has 2 points, at 0.85 and 1.19 um, which
test_d_of_the_flip_flop_counts_as_worked_by_hand works out from the LEF and the track
grid. The re-route passed drc, abutment, lvs, pex, lef and original, and moved CLK to Q
by 0.7 to 2.5 ps (doc/comparison.rst, section 4).

The first layout of sosy_sync2_1 had the poly contact of its clock inverter one row
higher, above the inverter's nfet, which is 0.65 um wide to drive both stages and wider
than that of sosy_dfxmh_1. The CLK strip therefore began at 0.995 um and lost the 0.85 um
track. In the routed block of that layout another net's wire covered one of the two
remaining points of wptr_sync3's CLK, and ``sorrel access`` on that block printed
min_points = 1. The strip now reaches down to 0.765 um above the wide nfet too, and CLK
has three points in every orientation again.

The 32-site sosy_sync2_1 of commit 7113347, with two fingers on each clock driver, moved
every cell of the block. In its routed block, run by ``.ci/run`` on a clean clone of that
commit on 8 cores, ``sorrel access`` gave rptr_sync3's CLK (orientation FS) one point, and
access_min_points failed. Its own D net, rbin[3], and the net _02_ ran in met1 along two of
CLK's three tracks over the pin, and the third was CLK's own wire. The block of the layout
before it (commit 1dfd8aa) gave the same miss on the same instance. The CLK strip of
sosy_sync2_1 now reaches up to 1.955 um, so that it takes the 1.87 um track too, and CLK
has four points in every orientation of the fixture. The block routed with it gives no pin
below two. sosy_dfxmh_1 keeps its three-track strip.

The fault pin_off_grid (tests/faults/pin_off_grid.patch) moves D's strip and label
0.23 um to the left, off its li1 column. signoff's faults check runs ``sorrel access
--fixture --check`` on the patched copy, which prints "pin D has 0 access points" in all
four orientations and exits 1.

5. Time
=======

The plan gives the block 6 minutes and the fixture under one minute on two cores. The
step times of the two runs of section 3, ``.ci/run`` on clean clones of the tree of
commit f59cba4, one on all eight cores and then one pinned to cores 0 and 1, are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step
     - eight cores
     - 2 cores
   * - ``make block`` (flow and report)
     - 39 s
     - 47 s
   * - ``make block-sim`` and ``make block-sim-routed``
     - 1 s and 1 s
     - 0 s and 1 s
   * - ``make access-fixture``
     - 2 s
     - 5 s
   * - signoff's routed check
     - 10 s
     - 33 s

The block takes under a minute on two cores, against the plan's 6, and hardly less on
eight, so the flow gains little from more cores for a block of this size. signoff runs its
checks side by side, so on two cores the routed check shares them with the simulating
checks and takes longer.
