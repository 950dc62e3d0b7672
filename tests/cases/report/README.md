# Report cases

two_clocks.v is a netlist of sky130_fd_sc_hd cells on two clocks, wclk and rclk. On each
side a reset flip-flop (dfrtp_1) drives a second flip-flop through two delay gates. Two
flip-flops on each side capture the other side's data, one straight from its second
flip-flop and one after its first delay gate (the late synchroniser).

The two SDC files give both clocks the same periods (2.0 ns and 3.0 ns) and differ as
follows.

| file | reset input delay, wclk and rclk | crossing bound | worst setup path of wclk |
|---|---|---|---|
| register_worst.sdc | 0.40 ns, 0.40 ns | 2.0 ns | wreg_a/Q to wreg_b/D, third group |
| recovery_worst.sdc | 2.10 ns, 3.10 ns | 0.6 ns, 1.5 ns to the late synchronisers | rreg_b/Q to wsync/D, third group |

In recovery_worst.sdc a group_path group of the late synchronisers comes first. The
figures that test_report.py expects are those of `report_checks -digits 3` on each case
with the typical kit Liberty.
