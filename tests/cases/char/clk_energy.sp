* sosy_dfxmh_1 supply energy of ten CLK cycles with D and Q high
* 500 MHz, CLK slew 0.1224745 ns (20% to 80%), so each ramp is 204.12 ps;
* two warm-up cycles, then ten cycles from 5 ns to 25 ns.
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options noinit

VPWR vpwr 0 1.8
VCLK clk 0 pulse(0 1.8 1n 204.1242p 204.1242p 795.8758p 2n)
VD   d   0 1.8
XDUT clk d 0 0 vpwr vpwr q sosy_dfxmh_1
CLOAD q 0 0.5f

.tran 10p 25n 0 10p
.meas tran charge integ i(vpwr) from=5n to=25n
.meas tran qlow min v(q) from=5n to=25n
.end
