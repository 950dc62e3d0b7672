* sosy_dfxmh_1 CLK to Q at one table point, plain deck with .meas
* CLK slew 0.0531329 ns (20% to 80%), so each ramp is 88.55 ps long;
* load 0.0235923 pF; D rises and falls half a period before each edge.
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options noinit

VPWR vpwr 0 1.8
VCLK clk 0 pulse(0 1.8 1n 88.55483p 88.55483p 3.91144517n 8n)
VD   d   0 pulse(0 1.8 7n 204.1242p 204.1242p 7.7958758n 16n)
XDUT clk d 0 0 vpwr vpwr q sosy_dfxmh_1
CLOAD q 0 0.0235923p

.tran 10p 26n 0 10p
* first edge (1 ns) captures D low; D rises at 7 ns for the edge at 9 ns
* and falls at 15 ns for the edge at 17 ns
.meas tran rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=9n
.meas tran fall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1 td=17n
.end
