# sorrel-sync

sorrel-sync is a standard-cell library for SKY130 that adds the clock-domain-crossing cells that sky130_fd_sc_hd lacks. Every cell is drawn on the sky130_fd_sc_hd row template, so it is placed in the same rows as the kit's cells, shares their rails and taps, and is routed by the same flow. Each cell has one xschem schematic and one layout generator, and every other view is built from them.

## 1. Cells

The cells built so far are listed below, each with the kit cell that it is compared with.

| cell | function | rows | width | reference |
|---|---|---|---|---|
| sosy_dfxmh_1 | D flip-flop, rising edge, metastability hardened | 1 | 19 sites (23.773 um2) | sky130_fd_sc_hd__dfxtp_1 |
| sosy_sync2_1 | two-stage synchroniser, rising edge, Q follows D two edges later | 1 | 32 sites (40.038 um2) | 2 x sky130_fd_sc_hd__dfxtp_1 |

Each latch is an inverter closed by a clocked inverter whose data devices sit at the rails. The devices of these regenerative loops are nfet_01v8 and pfet_01v8, and every other pfet is pfet_01v8_hvt. The hvtp layer is therefore cut around the loop pfets, which stop 0.18 um below an hvtp strip that runs along the top of the row, so that any neighbour in any flip meets full hvtp at the shared rail.

Both cells are drawn on one row template, sorrel/row.py. A cell's generator lists its flop stages, each placed at an x offset on the site grid with its own net suffix, and the template adds the clock inverter and buffer, the data inverter, the output inverter, the rails, wells, implants and markers. In sosy_sync2_1 the two stages share the clock drivers, and each driver has two fingers with its output node between them, joined in poly. The inverter's fingers are 0.425 um nfets and 0.66 um pfets with 0.17 um gates, and the buffer's 0.42 um nfets and 0.64 um pfets with 0.16 um gates, so that clkn and clkp reach every latch of both stages with the delays and slews of sosy_dfxmh_1 within 5% on both CLK edges, and the cell's window and least CLK widths stay within 5% of the flip-flop's. The second stage takes the first stage's output node sb1 in diffusion. The first stage's latch nodes (ma1, mb1, sa1, sb1) are labelled nets, so that benches can probe them. The cell's floorplan is given in doc/comparison.rst.

## 2. Building

A fresh clone needs two commands. `make` builds the library, which means the CDL netlists, the layouts (.mag, GDS and LEF), the extracted netlists, the Liberty files and the Verilog models. `make test` runs the whole build and `make tau-kit`, then the unit tests and `signoff run`. The unit tests come after the build, because several of them simulate the extracted netlists or read the kit references' runs. The first target that needs Python creates a Python 3.11 virtual environment in .venv, so no other set-up is needed. Every step can be narrowed to one cell, as in `make CELL=sosy_dfxmh_1 layout`.

The targets are given in the next table.

| target | what it does |
|---|---|
| `cdl` | writes build/cdl/CELL.cdl with `sorrel netlist` |
| `layout` | runs `sorrel layout`, which writes build/mag, build/gds and build/lef from cells/CELL/layout.py |
| `extract` | runs `sorrel lvs`, which matches each layout against its CDL through `signoff extract`, and extracts the kit references with wire resistance through signoff/kit.toml |
| `lib` | runs `sorrel char`, which writes build/lib/CORNER/CELL.lib at tt and ss (JOBS sets the sessions, default all cores) |
| `verilog` | runs `sorrel verilog`, which writes build/verilog/CELL.v from the committed lib/tt/CELL.lib |
| `tau-kit` | runs `sorrel tau --kit`, which measures the kit references at tt and ss into build/tau/kit |
| `block` | runs ORFS on the CDC block in build/block (section 3.3), then prints its step times and figures |
| `block-sim`, `block-sim-routed` | simulate the block's RTL, or its routed netlist, in its testbench |
| `access-fixture` | runs `sorrel access --fixture --check` on the placed access fixture |
| `access` | runs `sorrel access` on the routed block, as signoff's access bench does |
| `signoff` | runs `signoff run signoff/sorrel.toml` and prints signoff/pending |
| `unit` | runs the unit tests in tests/ |
| `views` | copies every built view over the committed one (`views-drawn` for CDL, .mag and LEF, `views-models` for Liberty and Verilog) |
| `views-offsets` | copies the balance offsets that `make tau-kit` and the last `signoff run` found over lib/CORNER/balance_offsets.txt (section 3.2) |
| `clean` | removes build/ |

CI runs .ci/run, which checks the tools, runs `make test` and prints the time of each step. The step times of three runs on clean clones with an empty HOME are given below: commit f59cba4 on all eight cores of this machine, and then f59cba4 and 396b9b6, the commit before the constraints of sosy_sync2_1 took both states of stage 2 (section 3.1), back to back pinned to cores 0 and 1 (`taskset -c 0,1 bash .ci/run`). The 2-core run of f59cba4 checked out the same tree under an earlier commit message. All three were green, with SIGNOFF OPEN and only rows of signoff/pending open.

| step | f59cba4, 8 cores | f59cba4, 2 cores | 396b9b6, 2 cores |
|---|---|---|---|
| venv | 6 s | 7 s | 7 s |
| cdl, layout and extract | 6 s | 5 s | 6 s |
| lib | 153 s | 334 s | 265 s |
| verilog | 1 s | 0 s | 1 s |
| tau-kit | 14 s | 30 s | 30 s |
| block | 39 s | 47 s | 47 s |
| block-sim and block-sim-routed | 2 s | 1 s | 2 s |
| access-fixture | 2 s | 5 s | 4 s |
| unit | 195 s | 193 s | 181 s |
| signoff | 103 s | 246 s | 258 s |
| .ci/run, whole | 521 s | 868 s | 801 s |

The 2-core run takes 14.5 minutes against the plan's budget of 60. Both states of stage 2 added 69 s to the lib step on two cores, and the unit step took 12 s longer.

The simulation cost that the plan's section 11 prices was measured in an earlier session, and its times compare only with each other. The step times of two runs on clean clones of commit 0a4f6a5, with the benches that end at their measurement and the committed balance offsets (sections 3.1 and 3.2), are given below. They ran at the same time on that session's 8-core machine with an empty HOME, one pinned to cores 2 to 7 (`taskset -c 2-7 bash .ci/run`, six cores) and one pinned to cores 0 and 1. Both were green, with SIGNOFF OPEN and only rows of signoff/pending open. Right after the 2-core run ended, a run of commit 1ae940d, the commit that the plan's section 11 prices, started on cores 0 and 1 of the same machine, beside a second 6-core run of 0a4f6a5 (green, 1198 s) that ended after 20 of its 50 minutes; it is the last column.

| step | 0a4f6a5, 6 cores | 0a4f6a5, 2 cores | 1ae940d, 2 cores |
|---|---|---|---|
| venv | 19 s | 19 s | 15 s |
| cdl, layout and extract | 16 s | 15 s | 16 s |
| lib | 278 s | 728 s | 1139 s |
| verilog | 1 s | 1 s | 0 s |
| tau-kit | 32 s | 89 s | 260 s |
| block | 96 s | 134 s | 115 s |
| block-sim and block-sim-routed | 4 s | 4 s | 3 s |
| access-fixture | 7 s | 13 s | 11 s |
| unit | 541 s | 469 s | 330 s |
| signoff | 367 s | 647 s | 1102 s |
| .ci/run, whole | 1361 s | 2120 s | 2991 s |

The 2-core run of 0a4f6a5 took 35.3 minutes. lib, tau-kit, unit and the tau benches (signoff's spec check, 305 s against 1033 s) took 1591 s against 2762 s, 58% as long and not the third that the plan asks for, so the row plan:review4:simulation_cost of signoff/pending stays open. By cell and corner, the characterisation and the tau bench took 544 s against 1168 s for sosy_sync2_1 at tt, 588 s against 1390 s at ss, 272 s against 519 s for sosy_dfxmh_1 at tt and 292 s against 619 s at ss, and the kit reference 89 s against 260 s for both corners. The unit step grew by 139 s with the tests of this change (tests/test_ended.py and the stale-offset test of tests/test_tau.py take about 180 s on two cores), and the faults check by 222 s (288 s against 66 s), because the planted fault that cuts the master loop no longer fails its bisection at the wide ends: its runs now stop on the master's early sign, so the bisection goes on from the wide range and the fault is caught later, at its resolution runs. In the 6-core run the unit step, single-threaded, ran beside the 2-core run's characterisation and took 541 s (469 s in the second 6-core run). An earlier run of 1ae940d on cores 0 and 1 of that machine, beside other work on cores 2 to 7, took 3495 s (lib 1270 s, tau-kit 391 s, unit 355 s, spec check 1217 s). Step times on that machine varied by about 15% between runs of one commit.

## 3. Commands

The `sorrel` command is installed into .venv, and its subcommands are given in the next table. Each exits non-zero with one line on bad input or a failed tool run.

| command | what it does |
|---|---|
| `sorrel contacts LAYER [--on LAYER] --box X0 Y0 X1 Y1` | prints the rows, columns and offsets of a contact array, then the Magic Tcl that draws it |
| `sorrel ring tap --inner W H --width W [--type p\|n]` | prints the Magic Tcl of a contacted tap ring |
| `sorrel netlist CELL [--out DIR]` | writes the LVS netlist of a schematic by xschem in batch |
| `sorrel layout CELL [--build DIR]` | runs the cell's generator and Magic, and writes its .mag, GDS and LEF |
| `sorrel lvs CELL [--timeout SECONDS]` | matches one layout against its CDL through `signoff extract` (default time-out 600 s) |
| `sorrel char [--corners tt,ss] [--cells CELL ...] [-j N]` | characterises cells from their extracted netlists into Liberty, one file per cell and corner |
| `sorrel verilog CELL [--lib FILE] [--out DIR]` | writes the behavioural model with its specify block from the typical Liberty |
| `sorrel tau CELL [--corner tt\|ss] [--netlist FILE] [--header FILE] [--work DIR] [-j N]` | measures tau, Tw, clock to Q and energy beside the kit reference, and prints them as name = value |
| `sorrel tau --kit REFERENCE ... [--corners tt,ss]` | measures kit references into build/tau/kit/CORNER.json |
| `sorrel offsets [--corners tt,ss] [--commit]` | gathers the balance offsets of the last tau runs into build/lib/CORNER/balance_offsets.txt and compares them with the committed ones, or copies them over those |
| `sorrel libdiff OLD NEW` | compares two Liberty files of one cell entry by entry, prints the worst difference of each table and figure, and names every entry that moved by more than 0.5 ps (times) or 0.5% (other figures) |
| `sorrel access --odb FILE [--netlist FILE] \| --fixture [--work DIR] [--lef DIR] [--check]` | counts the on-grid met1 access points of every signal pin of every sorrel instance |

The cut layers of `sorrel contacts` are licon and mcon, or a Magic contact type (ndiffc, pdiffc, psubdiffcont, nsubdiffcont, polycont, viali). A licon array takes its contact type from the layer under it, given with `--on` as ndiff, pdiff, psubdiff, nsubdiff or poly, or a Magic alias such as ptap. The default is ndiff. The via layers above met1 are not drawn, because a row cell uses li1 and met1 only. A licon array is drawn with li1 that runs 0.08 um past the cuts along the axis of the larger enclosure and is flush along the other, because li.5 asks its enclosure on one of two adjacent edges only. A box side may be at most 100 um, and every coordinate must be finite and within 10 mm of the origin.

Contact and ring defaults are read before use from the two rule sets that sign-off runs, the KLayout deck and Magic's sky130A.tech, and a default below its rule stops the command before any Tcl is written. A tap contact's enclosure is licon.7 (0.12 um along one axis). Neither rule set asks for tap around a tap cut along the other axis, and the 0.06 um drawn there is held to licon.5b, the space from a tap cut to a butting diffusion.

`sorrel layout` refuses a layer that is not a type of Magic's sky130A tech, and a mask hint that is not one of its GDS layers, before any Tcl is written. Magic prints its errors on standard error and still exits 0, so the layout step fails on any line that Magic prints there, and on a view that Magic did not write.

### 3.1 Characterisation

`sorrel char` simulates the flat netlist that `signoff extract` writes (build/extracted/CELL.spice), because signoff's arcs check simulates exactly that netlist. The library is extracted with wire resistance (`parasitics = "rc"` in signoff/sorrel.toml), since the netlist of capacitance alone gave CLK to Q 5.9% to 13.0% faster (doc/comparison.rst, section 4). Such a netlist splits a net into pieces named NET__PIECE, joined by resistors, and only the piece named NET is probed. The models are the kit's libs.tech/combined/sky130.lib.spice at the corner's section. The corners are given in the next table.

| corner | process | VDD | temperature | library name |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | CELL__tt_025C_1v80 |
| ss | ss | 1.60 V | 100 C | CELL__ss_100C_1v60 |

Every Liberty file is a whole library with one cell, at lib/CORNER/CELL.lib, and has its own library name, because OpenSTA warns when two files declare the same one. The thresholds, slew indices and load indices are those of sky130_fd_sc_hd: 50% delay points, 20% to 80% slews and a straight-ramp driver. The views that are written are listed below.

| group | Liberty | method |
|---|---|---|
| delay | CLK to Q delay and slew (7 x 7) and the internal energy of Q's arcs | two transients per table point, one for Q rising and one for Q falling, 10 ps largest step. Each starts from a state preset with CLK high, takes a CLK fall, the D edge and the measured CLK rise, and ends once Q has settled (see below) |
| constraint | setup and hold, rise and fall, 3 x 3 (CLK slew by D slew) | least offset at which the first stage's output captures the new value with its delay no more than 10% above settled, within one CLK edge, 0.05 ps final bracket. Each run starts from a preset state and takes one CLK cycle before the measured edge. In a synchroniser the larger of two states is written: stage 2 holding its value through the measured edge, and stage 2 changing on it |
| pulse | minimum CLK high and low width at three CLK slews | least width after which Q and every latch hold their new values, the wider of the two stored values, and never narrower than the ramp |
| static | leakage in every state of CLK, D and the stages, and the CLK and D capacitance | operating points with the latches preset by .nodeset, and charge drawn over swing |
| energy | CLK energy with D and every stage steady (when D&Q and !D&!Q), D energy at each CLK level, and in a synchroniser CLK energy with the first stage changing while Q holds (when D&!Q and !D&Q) | supply energy of each edge, less leakage |

Internal energy is the energy drawn from VPWR in the event, less leakage and, for a rising Q, the load's CV². CLK energy is given only for the states in which Q holds, so that an edge that moves Q counts once, in Q's arc.

A synchroniser's Liberty has one ff group for each stage (IQ1 takes D, IQ takes IQ1, and Q is IQ), so that OpenSTA, Yosys and the Verilog model all carry its latency of two edges. Its first stage's output (sb1 in sosy_sync2_1, the complement of the stored value) is the net on which setup and hold are judged. Judged at Q, the 10% rule never trips, because the first stage resolves long before the edge that moves Q, and the bisection ends at the balance point (tests/test_sync2.py shows both). Its leakage is written for the states of CLK, D and Q, each the mean over the states of the earlier stages, which no when condition can name. For a CLK pulse each stage is preset so that the pulse must flip the slave (high pulse) or the master (low pulse) of every stage, and each latch is judged on the value that it must end with.

signoff's arcs check notes the setup and hold of sosy_sync2_1 as not simulated, since no input sequence of one edge shows them at Q. At slow CLK edges the first stage's capture in sosy_sync2_1 moves by up to 5 ps with the state of stage 2, which holds its value through the same edge under steady data and changes on it under data that toggles every cycle, so each constraint point is run in both states and the larger is written. Each state has its own settled delay. tests/test_sync2.py holds the setup of D rising at tt, CLK 1.5 ns and D 10 ps, within 5% or 2 ps of the larger of both states (test_setup_holds_with_stage_2_holding_or_changing), and checks every constraint at the middle slews. The first stage works at each written value and is disturbed 30% short of it, and judged at Q, three of the four are disturbed 30% short. The fourth, hold of D falling, is a listed miss (an expected failure), because stage 1 pushes out but still resolves long before the edge that moves Q.

One ngspice process is held open for each job and driven through its pipe mode, so that the model library is read once. Every session solves with KLU (`.options klu`), which takes back about half of what wire resistance adds to a transient and gives the same figures to five digits (doc/metastability.rst, section 4). Each runs one thread in its own folder under build/char. A cell and corner is three jobs: the delay group, the constraint group, and the pulse, static and energy groups together. The jobs go to the workers by the seconds that each group took in a measured run (MEASURED in sorrel/char.py), the costliest first, each to the worker with the least work so far, so that on two cores the two heaviest jobs run side by side (tests/test_char.py, test_the_two_heaviest_jobs_go_to_different_workers_in_both_orders). Times reach ngspice as full doubles. Each bisection starts from a bracket one tolerance wide just below the value in the committed Liberty, so that a library rebuilt from the same netlist takes two runs a point after the settled one and returns the committed value, and the bracket widens fourfold at most ten times. ngspice can stop a transient with "Timestep too small" when a time step lands next to a pwl breakpoint. Such a transient is run again with a largest step of 9.7 ps, then 9.3 ps, and the count of such runs is printed.

Every transient starts at rest from a state preset by switches that hold each latch's two nodes at their levels through the operating point and let go within 2 ps, so that setting a preset needs no new parse of the deck (a `reset` costs 0.7 s a time). The feedback stack nodes that CLK leaves floating carry the charge of the edges that floated them, which no operating point gives, so each run still takes the CLK edges that come before its measured edge: without them a setup moved by up to 12 ps and an energy by 5%. A run ends once its last measurement is taken:

- A delay run ends Q's delay plus four of its 20% to 80% transitions and 0.2 ns after the measured CLK edge, sized from the delay and transition of the table point before it at the same slew (the first point of a row, from the row before): Q's transition grows at most in proportion to the load and its delay by at most the growth of the transition and of the CLK ramp. The first point uses the full-length rule, 1.5 ns plus 60 ns a pF (1.8 times that at ss). A run that ends before Q has settled is named in one line and run again at full length. The energy of a rising Q is less the charge that the load took from VPWR over the window, and the leakage is that of the first 0.1 ns at rest.
- A constraint run ends four settled delays (at least 0.3 ns) after its last input moves, and the run with D 3 ns clear of the edge 2 ns after the edge. Its CLK phases are those of the full-length runs, since the masters drift for nanoseconds after they open.
- An energy run of CLK edges takes one CLK cycle before its two windows, each 0.8 ns (1.44 ns at ss) past its ramp. The runs of D edges keep their 2 ns phases, since a D edge while CLK is high draws about 0.1 fJ, which a short window's tail would move by half.

tests/test_ended.py holds, for each cell, one delay point (within 0.2 ps and 0.5%), one setup point (within 0.2 ps) and one decay of the first master (within 0.2%) to the same runs at full length; a delay run 10 ps short of Q's settle fails in one line and one 10 ps past it measures. The largest step stays at 10 ps: at 20 ps a setup moved by 1.1 ps and at 40 ps a delay by 17 ps, on sosy_dfxmh_1 at tt.

The Liberty files were written again by these benches. `sorrel libdiff` on each against the committed one before found 8 (sosy_dfxmh_1, tt), 7 (sosy_sync2_1, tt), 9 (sosy_dfxmh_1, ss) and 6 (sosy_sync2_1, ss) entries that moved by more than 0.5 ps or 0.5%, listed below with the reason; no delay, transition, constraint or pulse width moved by more than 0.7 ps.

| entries | moved by | reason |
|---|---|---|
| internal energy of Q rising at the heaviest load (0.162 pF), each CLK slew, both cells at tt and sosy_dfxmh_1 at ss | +0.50% to +0.86% | the full-length runs took the tail of Q still charging, 34 uV below VPWR after 11 ns, as leakage over the whole window; the charge that the load takes is now counted from Q's own swing |
| CLK to Q rising at the heaviest load at ss, CLK slews 0.023 to 0.28 ns | +0.55 to +0.68 ps of 2.43 to 2.67 ns | not traced; the measured edge follows one CLK cycle of 1.26 ns phases, where the full-length runs' followed one of 20 ns phases |
| CLK to Q falling at 0.01 ns and 0.162 pF, sosy_dfxmh_1 at ss | -0.64 ps of 1.416 ns | not traced, as the row above |
| D rising while CLK is high, sosy_dfxmh_1 at tt (one slew) and ss (four slews) | -0.57% to -1.85% of 0.08 to 0.40 fJ | not traced; the run's phases are the full-length ones but start 0.1 ns earlier, and these entries are tenths of a femtojoule |
| CLK energy with stage 1 changing while Q holds (!D&Q), sosy_sync2_1 at ss, CLK slew 1.5 ns | +0.52% | the window ends 1.44 ns past the ramp, against 2 ns |

The characterisation in the runs of commit f59cba4 (section 2) started from the committed libraries, as CI does, and signoff's rebuilt check found all four Liberty files equal to the committed ones. `sorrel char` prints, for each job, its transients and seconds, and for each group the transients, the time that they simulated and the seconds of its session. The profile of the 2-core run of f59cba4 is given below: transients, simulated time and seconds of one core, by cell, corner and group. On two cores the twelve jobs shared two workers, the heavier of which carried 334 s of the 657 s of work (the lib step took 334 s).

| cell | corner | delay | constraint | pulse | static | energy |
|---|---|---|---|---|---|---|
| sosy_dfxmh_1 | tt | 98, 568 ns, 20 s | 108, 1235 ns, 38 s | 47, 248 ns, 8 s | 2, 9 ns, 1 s | 28, 234 ns, 7 s |
| sosy_dfxmh_1 | ss | 98, 798 ns, 26 s | 108, 1292 ns, 39 s | 53, 275 ns, 9 s | 2, 9 ns, 1 s | 28, 269 ns, 8 s |
| sosy_sync2_1 | tt | 98, 568 ns, 39 s | 198, 2276 ns, 147 s | 41, 155 ns, 11 s | 2, 9 ns, 3 s | 42, 275 ns, 18 s |
| sosy_sync2_1 | ss | 98, 798 ns, 53 s | 198, 2365 ns, 152 s | 47, 175 ns, 12 s | 2, 9 ns, 3 s | 42, 329 ns, 21 s |

The delay group simulated 568 ns a corner at tt and 798 ns at ss, against 1285 ns and 2165 ns for the six half periods of the full-length rule (the plan's 1.3 us at tt). The constraint group is the costliest: its runs with D 3 ns clear of the edge keep the full-length CLK phases, and at tt they are 36 of the 108 runs of sosy_dfxmh_1 and 44% of its simulated time, and 72 of the 198 runs of sosy_sync2_1, which takes one in each state, and 48% of its time (the lengths of those runs as the bench sets them, summed over the table points, against the profile above). A constraint point takes three runs when its value has not moved: the settled one and the two ends of the bracket. In sosy_sync2_1 it takes at most six, three for each state of stage 2, and a state that misses at the lower end spares the other its run there.

### 3.2 Metastability

`sorrel tau CELL --corner tt|ss` measures how fast the cell's latches resolve, on the flat netlist that `signoff extract` writes, and sets the result beside the cell's kit reference (sky130_fd_sc_hd__dfxtp_1 for sosy_dfxmh_1, two of them for sosy_sync2_1), extracted the same way. `make tau-kit` measures the references once per corner with `sorrel tau --kit` into build/tau/kit/CORNER.json, which records the corner and the path and SHA-256 of the netlist that it was made from. A cell's run fails when that file is missing, or was made at another corner, from a netlist that has changed since, or with another section of the kit's model library than the run loads (signoff's header includes a section's files one by one, and is matched to the section that has the same files). The references are extracted with wire resistance, as the cells are, through signoff/kit.toml, a configuration that serves only `signoff extract`. Before any simulation, both `sorrel tau` and `sorrel char` look for every latch node that their benches probe in the netlist, and stop on the first that is missing, because ngspice would make a floating node of it and simulate on. signoff's benches tau_dfxmh_1 and tau_sync2_1 run the command on signoff's own netlist and model header, in signoff's run folder, and judge the figures in the table below at tt and ss. tau, Tw and MTBF are measured at tt and ss only, and ss at 100 C does not bound them at the kit's cold corners (doc/metastability.rst, section 1).

| figure | method |
|---|---|
| tau_ps | offset bisection of the first master latch, the mean of a rising and a falling data edge |
| window_ps | Tw of the same runs, both sides of the balance offset, the mean of both data edges |
| decay_tau_ps | latch decay of the first stage's master, CLK high |
| agree_pct | the two methods' difference, in percent of tau_ps |
| regen_db | growth of a 1 mV difference of the first stage's master over 1 ns |
| tau_ratio | decay tau of each latch of every stage over the reference's latch of the same kind (master to master, slave to slave), the worst |
| tcq_ratio | CLK to Q over the reference's, Q rising and falling at the reference's third and sixth load points (3.43 fF and 61.8 fF at tt, 4.42 fF and 116.4 fF at ss), CLK slew 0.1225 ns, the worst of the four |
| energy_ratio | VPWR energy of one CLK cycle with D steady, over the reference's times its count (two dfxtp_1 for sosy_sync2_1), the worse of D = 0 and D = 1 |
| clock_rule_pct | delay from CLK's 50% point and 20% to 80% slew of clkn and clkp at the clocked gates of every latch, both CLK edges, against the same latch of sosy_dfxmh_1; the worst departure in percent |

The offset bisection drives CLK and D with 122.5 ps slews. A first CLK pulse stores the old value of D in both latches, and the data edge is then moved against the next rising CLK edge. The balance offset of each cell and kit reference, by corner and data edge, is committed in lib/CORNER/balance_offsets.txt, a generated file, and centres a bracket 1e-18 s wide, which two runs with a 1 ps largest step and reltol 1e-6 confirm when the offset has not moved. A bracket whose ends do not capture and miss widens fourfold up to 1 fs. Past that, or for a cell or edge without a committed offset, the bisection starts as if there were none: steps with 10 ps as the largest step and reltol 1e-3 from 0.5 ns either side down to a 1 ps bracket, and then the tight settings down to 1e-18 s. A stale offset therefore costs steps and never accuracy (tests/test_tau.py, test_stale_committed_offset_gives_the_same_tau_in_more_steps, runs dfxtp_1 from an offset 10 ps off). Each run ends once the master's nodes are 1.3 V apart either way after the CLK ramp, through an ngspice stop condition on a behavioural source that reads their difference, or at its full span of 3 ns (tt) or 6 ns (ss) after the edge. A missing or garbled offsets file ends the command in one line before any simulation. `make signoff` gathers the offsets that `make tau-kit` and signoff's benches found into build/lib/CORNER/balance_offsets.txt with `sorrel offsets` and fails where one differs from the committed one by more than 1e-17 s; `make views-offsets` copies them over the committed ones. The resolution time is taken from CLK's 50% point to the last time the master's nodes come 1.2 V apart in the sense that they end in. It is measured at offsets d of 1e-14, 1e-15 and 1e-16 s on both sides of the balance offset t0. tau is the negative slope of resolution time against ln d, shared by both sides, and the fit fails when the four local slopes of an edge spread by more than 5%. Each side then has an intercept b, and Tw is the sum over both sides of exp(b / tau), so that the offsets left unresolved t after the clock edge span Tw exp(-t / tau).

Latch decay holds CLK at the level in which the latch holds. A switch first ties the latch's two nodes to find the tied voltage, and the loop's own balance point is then found by an operating point from a .nodeset at that voltage. Two runs start from the balance point pushed 0.25 mV along the difference on each node, so they start 1 mV apart, and each latch must resolve the two runs in opposite directions. They end 15 hand-check taus after they are let go (at least 1 ns, for regen_db), and are run again to the full span where they have not resolved apart by then. Decay tau is the inverse slope of the logarithm of their difference between 5 mV and 100 mV. The hand check beside it is C / gm of the same latch at its balance point, from ngspice's operating-point values of the devices that each node touches, with the nodes that an on device joins to it. The pieces of a net that wire resistance splits are taken as one node.

Latch decay runs for the master and the slave of every stage, each in its own holding phase. Clock to Q and energy put the cell and its reference in one deck on one CLK, each with its own D, supply and load. Each D moves as many edges ahead of the timed edges as the cell's stages, so that both cells' Q rise and fall on the same CLK edges. The energy runs last twelve cycles at 500 MHz with 5 fF on Q, and the last ten are averaged. The printed mtbf_s has data edges at 50 MHz and a 500 MHz clock, and sums the latches of every stage but the last, each resolving for half a period: exp(sum of (T / 2) / tau) / (Tw fc fd). The last stage only samples, so sosy_sync2_1 and two sosy_dfxmh_1 in series give the same MTBF at equal taus, and sosy_dfxmh_1 alone is taken with a second flip-flop after it.

The metastability steps of the runs of commit 0a4f6a5 (section 2) are given below, beside the run of commit 1ae940d pinned to two cores. A reference now takes 20 transients a corner (91 and 88 before), the bench of sosy_dfxmh_1 25 (92) and the bench of sosy_sync2_1 29 (96), and every figure that they print is the same as before to six digits.

| step | 0a4f6a5, 6 cores | 0a4f6a5, 2 cores | 1ae940d, 2 cores |
|---|---|---|---|
| `make tau-kit`, dfxtp_1 at tt and ss | 32 s | 89 s | 260 s |
| tau_dfxmh_1 at tt, ss (the bench's own time) | 33 s, 29 s | 51 s, 51 s | 233 s, 327 s |
| tau_sync2_1 at tt, ss (the bench's own time) | 58 s, 59 s | 93 s, 99 s | 479 s, 544 s |
| `signoff run`, spec check (both tau benches at tt and ss, and the access bench) | 103 s | 305 s | 1033 s |
| `signoff run`, whole | 367 s | 647 s | 1102 s |
| .ci/run, whole | 1361 s | 2120 s | 2991 s |

`sorrel tau` prints its profile by group: the transients, the time that they simulated and the seconds of the sessions that ran them. A bench runs five sessions at once (the two data edges' bisections, the decays, the pair runs and the clock run), the longest first by the seconds in JOB_COST of sorrel/tau.py; `make tau-kit` pools the sessions of every corner. The profile of the 2-core run is given below (each bench's five sessions shared two cores, so its seconds add to more than its own time).

| cell | corner | offset bisection | resolution | decay | pair runs | clock |
|---|---|---|---|---|---|---|
| sosy_dfxmh_1 | tt | 4, 10 ns, 29 s | 12, 27 ns, 60 s | 4, 4 ns, 10 s | 4, 85 ns, 36 s | 1, 4 ns, 6 s |
| sosy_dfxmh_1 | ss | 4, 12 ns, 28 s | 12, 32 ns, 61 s | 4, 4 ns, 10 s | 4, 143 ns, 46 s | 1, 4 ns, 10 s |
| sosy_sync2_1 | tt | 4, 10 ns, 48 s | 12, 27 ns, 101 s | 8, 8 ns, 49 s | 4, 100 ns, 54 s | 1, 4 ns, 12 s |
| sosy_sync2_1 | ss | 4, 12 ns, 51 s | 12, 32 ns, 134 s | 8, 8 ns, 43 s | 4, 181 ns, 86 s | 1, 4 ns, 8 s |
| dfxtp_1 (make tau-kit) | tt | 4, 12 ns, 11 s | 12, 30 ns, 26 s | 4, 4 ns, 5 s | - | - |
| dfxtp_1 (make tau-kit) | ss | 4, 20 ns, 18 s | 12, 44 ns, 40 s | 4, 8 ns, 9 s | - | - |

The clock run puts the cell and sosy_dfxmh_1 (build/extracted/sosy_dfxmh_1.spice) on one CLK with D low and 5 fF on each Q, and times a rising and a falling CLK edge with a 2 ps largest step. A latch's clocked gates are the gates of clkn and clkp on the devices whose drain or source is the latch's storage node (ma of a master, sa of a slave), found from the nets of the extracted netlist before any simulation. Where one net reaches a latch in two pieces, the later is taken. Each delay and slew is printed as clock_LATCH_NET_EDGE_delay_ps or _slew_ps, where EDGE is CLK's edge, beside sosy_dfxmh_1's (clock_ref_), and the last line names the figure that sets clock_rule_pct. signoff's spec row sync2_1_clock_rule holds clock_rule_pct to 5, and the rows dfxmh_1_window and sync2_1_window record both cells' Tw, so that `make signoff` can hold sosy_sync2_1's Tw within 5% of sosy_dfxmh_1's in the same run (tests/after_signoff/signoff_clock_rule.py). tests/test_clock_rule.py holds the committed least CLK high and low widths of sosy_sync2_1 within 5% of sosy_dfxmh_1's at every slew point.

A figure that the waveforms do not give, such as a decay that never reaches 100 mV when a loop is open, is left out and its reason printed. The other figures are still printed and the command exits 0, so that signoff judges the rows that it has and fails the others as not measured. A failed simulation, an unreadable output, or a missing or stale reference ends the command with one line and a non-zero exit.

### 3.3 CDC block and pin access

The proof block, cdc_gray_ptr, passes a 4-bit Gray-coded FIFO pointer from a write clock of 5.0 ns to a read clock of 7.3 ns and back, each bit through a sosy_sync2_1, and raises full and empty in their own domains. The full flag also crosses into the read domain as rq2_wfull, through two sosy_dfxmh_1 in series (the module flop_sync2), so that every cell of the library is placed and routed. Both cells are instantiated by name. The RTL, SDC, ORFS configuration and testbench are in block/. The SDC bounds each crossing with `set_max_delay -ignore_clock_latency` of 2.0 ns, which limits the skew across each Gray bus, and declares no hold relation between the clocks. `make block` runs the installed ORFS (FLOW_HOME, default /opt/orfs/flow) on the sky130hd platform in build/block, from synthesis by Yosys with the kit's typical Liberty and the committed sorrel Liberty at tt to the final GDS. The sorrel LEF, Liberty and GDS are added through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS, the sorrel cells are on DONT_USE, the stock tap cells are used, and OR_SEED is fixed at 1. signoff's routed check runs DRC and LVS on 6_final.gds. The flow's own `make lvs` is not used.

`make block` then prints the block's report at tt (block/report.tcl): the cell counts and area, and for each clock the worst setup and hold slack over every path group, the worst recovery and removal slack of the reset pins on lines of their own, and each crossing's slack against its `set_max_delay` bound, each with the start and end point of its path. The timing part, block/report_timing.tcl, takes the least slack of one worst path per endpoint from every group, so a reset pin's recovery group returned first by OpenSTA is never read as the worst setup path. tests/test_report.py runs it through block/report_netlist.tcl under `sta` on small netlists of kit cells in tests/cases/report, whose first group returned is not the worst.

The testbench runs both clocks at their SDC periods from a fixed seed for 4000 read-clock cycles, with write and read requests in phases that fill and drain the FIFO. At each receiving edge it checks that the synchronised pointer is a whole Gray word that the sender held two to three receiving periods earlier and that it never moves backwards, and that rq2_wfull is a value that wfull held two to three read periods earlier, and it keeps a count of writes and reads at the ports, which must stay within 0 to 8. `make block-sim` runs it on the RTL and `make block-sim-routed` on the routed netlist, with the kit's functional models and the sorrel Verilog models. Neither run turns on the models' timing checks, because the crossings violate setup by design.

`sorrel access` counts, for every signal pin of every sorrel instance, the access points that the detailed router finds and that lie on an li1 column (x = 0.23 + 0.46k um) and a met1 track (y = 0.17 + 0.34k um) of the block, with no wire of another net over them on li1 or met1. A pin with fewer than the specification's least (access_min_points, 2) is printed as a miss, and the least count is printed last as min_points. The counting is done in the package, and sorrel/access_dump.py only writes the block's pins, access points, tracks and wires as JSON. That script runs under `openroad -python`, which is the tools' Python 3.13 with the standard library and odb. The router stores each placement variant's points in that variant's placed frame and does not say which variant a point belongs to, so the points of each orientation are taken from an access fixture that places every sorrel cell twice beside kit cells (dfxtp_1, inv_1 and the tap cell) in one orientation. block/access_fixture.tcl places and runs the router's pin access on four such fixtures, N, FS, FN and S, each in its own openroad run. On the routed block the command first requires the router's own points to be exactly the fixture's points placed in each variant that the block's instances take, and stops otherwise. The block's figures and the history of its pin access are in doc/block.rst. `make access-fixture` fails on any miss. signoff's access bench runs the command on the routed block with `--netlist`, which holds the signal ports of the cell's extracted netlist to the pins that the block gives for that cell.

## 4. Sign-off

The library is judged by `signoff`, which is installed on the machine and is not part of this repository. Its configuration is signoff/sorrel.toml, which includes the locked specification in signoff/sorrel.limits.toml. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, one row each with its reason. `sorrel lvs CELL` runs the same layout match for one cell.

signoff's faults check plants each fault below in a copy of the project and must see the named check fail. Each patch in tests/faults says in its first lines that it is a deliberate test bug.

| fault | patch | caught by |
|---|---|---|
| d_clk_swap | D and CLK of sosy_dfxmh_1 swapped in the schematic and the layout together | logic |
| master_loop_cut | the master's feedback data gates on ma in place of mb, schematic and layout | spec row dfxmh_1_regen |
| pin_off_grid | D of sosy_dfxmh_1 moved 0.23 um off its li1 column in the layout | `sorrel access --fixture --check`, which prints "pin D has 0 access points" |
| gray_bit_swap | bits 1 and 2 of the write pointer swapped where they enter their synchronisers | `make block-sim`, which prints "FAIL: rq2_wptr" |

## 5. Tools

The tools below must be on PATH, and the PDK must be installed under PDK_ROOT (default /opt/pdk).

| tool | version | used for |
|---|---|---|
| Magic | 8.3 | layout, GDS, LEF and extraction |
| netgen | | layout against schematic |
| xschem | 3.4 | schematics and CDL |
| ngspice | | simulation |
| KLayout | | DRC |
| Python | 3.11 | the `sorrel` command and the tests |
| signoff | | sign-off |
| Icarus Verilog | 13 | the Verilog model test and the block's testbench |
| OpenROAD | 26Q2 | `sorrel access` and the block's report |
| OpenSTA (sta) | 3.1.0 | the block report's timing part on a gate-level netlist, in tests/test_report.py |
| OpenROAD-flow-scripts | | the block flow, under FLOW_HOME, with its Yosys |
| sky130A | | process, under PDK_ROOT |

## 6. Repository layout

The repository is laid out as a cell library, with one folder for each cell and one for each view.

| path | contents |
|---|---|
| cells/CELL/ | schematic, symbol and layout generator of one cell |
| cdl/, mag/, lef/, lib/, verilog/ | committed views |
| sorrel/ | the Python package behind the `sorrel` command |
| block/ | RTL, bench, ORFS configuration and SDC of the CDC block |
| signoff/ | signoff configuration, locked limits and the pending list |
| doc/ | the design review table, the comparison and metastability pages, and the block report |
| tests/ | unit tests, tests/cases, tests/fixtures and tests/faults |
| Makefile, pyproject.toml, README.md, .ci/run | build, package, this file, CI |

## 7. Committed views

The CDL, .mag, LEF, Liberty and Verilog views are committed, and on every run signoff's rebuilt check compares them with the views just built. Liberty figures may differ by 1% or 0.5 ps, every other view must be equal. Each view names its source: the CDL in its first comment, the .mag in its generator property, and the LEF in its first line. The Liberty header names the library, and the Verilog names the Liberty that it was generated from. After a schematic or a layout generator is changed, the committed views are refreshed with `make cdl layout extract lib views` and then `make verilog views`, because the Verilog follows the committed typical Liberty. GDS and extraction results are never committed.

## 8. Packages

pytest is the only package taken from PyPI. It is installed into .venv with the test extra.
