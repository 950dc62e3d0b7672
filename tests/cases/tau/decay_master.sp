* sosy_dfxmh_1 master latch decay at tt, one kicked run
* CLK high holds the master. The operating point lands on the loop's own
* balance from a nodeset near it; 20 ps later a 1 ps, 0.5 uA current
* pulse into ma pushes it off by about 0.25 mV. tau is the time from 5 mV
* to 100 mV of departure, over ln(20).
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options noinit reltol=1e-6 abstol=1e-15 vntol=1e-9

VPWR vpwr 0 1.8
VCLK clk  0 1.8
VD   d    0 0
XDUT clk d 0 0 vpwr vpwr q sosy_dfxmh_1
CLOAD q 0 1f
IKICK 0 xdut.ma pwl(0 0 20p 0 20.1p 0.5u 21.1p 0.5u 21.2p 0)
.nodeset v(xdut.ma)=0.85 v(xdut.mb)=0.85

.control
set num_threads=1
op
let start = v(xdut.ma) - v(xdut.mb)
print start
tran 1p 1n 0 1p
let away = v(xdut.ma) - v(xdut.mb) - op1.start
meas tran early when away=5m cross=1
meas tran late when away=100m cross=1
let tau = (late - early) / ln(20)
print tau
.endc
.end
