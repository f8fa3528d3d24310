* TSPC halving chain, divide by sixteen

.param fclk=3.76g
.param common=1.0
.param amplitude=0.18
.param edge=25p

* SUPPLIES
vdd vdd 0 {vdd}
vsource supply 0 {vdd}
vrail rail_supply 0 {vdd}
vbuffer buffer 0 {vdd}
vphase detector 0 {vdd}

* CML CLOCK
vsp sp 0 sin({common} {amplitude} {fclk} 0 0 0)
vsn sn 0 sin({common} {amplitude} {fclk} 0 0 180)
xrsp sp inp 0 rppd w=2u l=1.6u        ; CML load resistance of the divider latch
xrsn sn inn 0 rppd w=2u l=1.6u
xwp inp 0 cparasitic c=10f
xwn inn 0 cparasitic c=10f
xbuffer buffer 0 inp inn clk cml2cmos

* BUFFERED CHAIN
x1 supply 0 clk half tspc_div2
x2 supply 0 half quarter tspc_div2
x3 supply 0 quarter eighth tspc_div2
x4 supply 0 eighth out tspc_div2

* PFD LOAD
* Hold ref low through a resistor: the pfd then parks with dn high, and fb still loads out.
xpfd detector 0 ref out up upb dn dnb pfd
rref ref 0 1k

* RAIL CHAIN
* A second chain from an ideal rail-to-rail clock through 200 ohm separates the divider's
* own limit from the swing the buffer delivers at the slow corner.
vclk drive 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclk drive rail_clk 200
xr1 rail_supply 0 rail_clk rail_half tspc_div2
xr2 rail_supply 0 rail_half rail_quarter tspc_div2
xr3 rail_supply 0 rail_quarter rail_eighth tspc_div2
xr4 rail_supply 0 rail_eighth rail_out tspc_div2
xw1 rail_out 0 cparasitic c=5f        ; pfd fb input and route

* DIVIDER PHASE
.ic v(x1.outb)=0 v(x2.outb)=0 v(x3.outb)=0 v(x4.outb)=0
.ic v(xr1.outb)=0 v(xr2.outb)=0 v(xr3.outb)=0 v(xr4.outb)=0

.control
set num_threads=1

* RUN AT 3.76 GHZ
tran 1p 28n 0 2p
let level = mean(v(vdd))/2
let fin = 3.76e9

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: output did not toggle at 3.76 GHz"
  quit 1
end
let ratio_3g76 = (stop - start)*fin/2
echo "ratio_3g76 = $&ratio_3g76"

let current = 1
meas tran current avg i(vsource) from=$&start to=$&stop
if current > 0
  echo "error: supply average failed"
  quit 1
end
let power_mw = -current*mean(v(vdd))*1e3
echo "power_mw = $&power_mw"

* Walk back from an output edge to the input edge that caused it, one stage at a time;
* each window holds exactly one rising edge of that stage's clock.
let t4 = -1
meas tran t4 when v(out)=$&level rise=3
let window = t4 - 8/fin
let t3 = -1
meas tran t3 when v(eighth)=$&level rise=1 td=$&window
let window = t3 - 4/fin
let t2 = -1
meas tran t2 when v(quarter)=$&level rise=1 td=$&window
let window = t2 - 2/fin
let t1 = -1
meas tran t1 when v(half)=$&level rise=1 td=$&window
let window = t1 - 1/fin
let t0 = -1
meas tran t0 when v(clk)=$&level rise=1 td=$&window
if t0 < 0 | t1 < 0 | t2 < 0 | t3 < 0 | t4 < 0
  echo "error: edge walk failed at 3.76 GHz"
  quit 1
end
let delay_ps = (t4 - t0)*1e12
echo "delay_ps = $&delay_ps"

* RUN AT 4.1 GHZ
alterparam fclk=4.1g
reset
tran 1p 28n 0 2p
let level = mean(v(vdd))/2
let fin = 4.1e9

let start = -1
let stop = -1
meas tran start when v(rail_out)=$&level rise=2
meas tran stop when v(rail_out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: rail chain did not toggle at 4.1 GHz"
  quit 1
end
let ratio_4g10_rail = (stop - start)*fin/2
echo "ratio_4g10_rail = $&ratio_4g10_rail"

let clock_high = 0
meas tran clock_high max v(clk) from=14n to=28n
echo "clock_high_v = $&clock_high"

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: buffered chain did not toggle at 4.1 GHz"
  quit 1
end
let ratio_4g10 = (stop - start)*fin/2
echo "ratio_4g10 = $&ratio_4g10"
.endc

.end
