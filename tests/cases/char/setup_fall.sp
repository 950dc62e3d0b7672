* sosy_sync2_1 setup of D falling at the middle constraint slews, plain deck judged at two offsets
* CLK and D slews 0.5 ns (20% to 80%), so each ramp is 833.33 ps. CLK rises at 0.2 ns, which
* puts a 1 in both stages, falls at 2.2 ns and rises again at 6.5 ns. D falls with its 50%
* point off before the 50% point of that edge, so stage 2 holds its 1 through it. A run passes
* when sb1 ends high and has crossed 50% for the last time no more than 10% later than with D
* 3 ns clear, the rule of sorrel char.
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options noinit klu

.param ramp={0.5n/0.6} off=3n
VPWR vpwr 0 1.8
VCLK clk 0 pwl(0 0 0.2n 0 {0.2n+ramp} 1.8 2.2n 1.8 {2.2n+ramp} 0 6.5n 0 {6.5n+ramp} 1.8)
VD   d   0 pwl(0 1.8 {6.5n-off} 1.8 {6.5n-off+ramp} 0)
XDUT clk d 0 0 vpwr vpwr q sosy_sync2_1
CLOAD q 0 0.5f

* stage 1 and master2 start at 1 and slave2 at 0
.nodeset v(xdut.mb1)=1.8 v(xdut.ma1)=0 v(xdut.sa1)=1.8 v(xdut.sb1)=0
.nodeset v(xdut.mb2)=1.8 v(xdut.ma2)=0 v(xdut.sa2)=0 v(xdut.sb2)=1.8

.control
set num_threads=1
let settled = 0
let low = {low}
let high = {high}
let low_passes = 0
let high_passes = 0
let count = 0

* settled delay
alterparam off=3n
reset
tran 10p 9.75n 0 10p
meas tran tc when v(clk)=0.9 rise=2
meas tran before find v(xdut.sb1) at=6.5n
meas tran held find v(xdut.sa2) at=6.5n
meas tran ts when v(xdut.sb1)=0.9 rise=1 td=6.5n
let settled = ts - tc
echo "settled_delay = $&settled"
echo "preset_level = $&before"
echo "stage_2_level = $&held"
destroy all

* bracket ends
alterparam off=$&low
reset
tran 10p 9.75n 0 10p
meas tran tc when v(clk)=0.9 rise=2
let limit = tc + 1.1 * settled
meas tran vat find v(xdut.sb1) at=$&limit
meas tran vworst min v(xdut.sb1) from=$&limit to=9.745n
meas tran vend find v(xdut.sb1) at=9.745n
if vend > 1.782 & vat > 0.9 & vworst > 0.9
  let low_passes = 1
end
destroy all

alterparam off=$&high
reset
tran 10p 9.75n 0 10p
meas tran tc when v(clk)=0.9 rise=2
let limit = tc + 1.1 * settled
meas tran vat find v(xdut.sb1) at=$&limit
meas tran vworst min v(xdut.sb1) from=$&limit to=9.745n
meas tran vend find v(xdut.sb1) at=9.745n
if vend > 1.782 & vat > 0.9 & vworst > 0.9
  let high_passes = 1
end
destroy all
echo "low_end_passes = $&low_passes"
echo "high_end_passes = $&high_passes"

.endc
.end
