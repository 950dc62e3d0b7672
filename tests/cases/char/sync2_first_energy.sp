* sosy_sync2_1 supply energy of one CLK cycle in which stage 1 takes D = 1 while Q holds 0
* CLK slew 0.1224745 ns (20% to 80%), so each ramp is 204.12 ps. CLK rises at 0.2 ns and
* falls 2.2041 ns later, and the window ends 2.2041 ns after that, as in sorrel char.
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options noinit

VPWR vpwr 0 1.8
VCLK clk 0 pwl(0 0 0.2n 0 0.4041242n 1.8 2.4041242n 1.8 2.6082484n 0)
VD   d   0 1.8
XDUT clk d 0 0 vpwr vpwr q sosy_sync2_1
CLOAD q 0 0.5f

* master1 follows D while CLK is low, master2 follows slave1, and both
* slaves hold 0
.ic v(xdut.mb1)=1.8 v(xdut.ma1)=0 v(xdut.sa1)=0 v(xdut.sb1)=1.8
.ic v(xdut.mb2)=0 v(xdut.ma2)=1.8 v(xdut.sa2)=0 v(xdut.sb2)=1.8

.tran 10p 4.6082484n 0 10p
.meas tran charge integ i(vpwr) from=0.2n to=4.6082484n
.meas tran qhigh max v(q) from=0.2n to=4.6082484n
.meas tran sbone find v(xdut.sb1) at=4.6n
.end
