* sosy_dfxmh_1 clkp at the master's later clocked gate, CLK rising, tt
* CLK slew 0.1224745 ns (20% to 80%), so the ramp is 204.12 ps long and
* starts at 0.2 ns, from rest with every latch holding D low. Q carries
* 5 fF. {piece} is the gate piece of clkp that the bench took.
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options noinit

VPWR vpwr 0 1.8
VCLK clk  0 pwl(0 0 0.2n 0 404.1242p 1.8)
VD   d    0 0
XDUT clk d 0 0 vpwr vpwr q sosy_dfxmh_1
CLOAD q 0 5f
.nodeset v(xdut.mb)=0 v(xdut.ma)=1.8 v(xdut.sa)=0 v(xdut.sb)=1.8

.control
set num_threads=1
tran 2p 1.2n 0 2p
meas tran delay trig v(clk) val=0.9 rise=1 targ v(xdut.{piece}) val=0.9 rise=1
meas tran slew trig v(xdut.{piece}) val=0.36 rise=1 targ v(xdut.{piece}) val=1.44 rise=1
.endc
.end
