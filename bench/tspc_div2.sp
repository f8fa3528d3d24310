* TSPC halving chain behind the divider and its feedback buffer, divide by sixteen

.param fclk=3.76g
.param common=0.6
.param amplitude=0.5
.param edge=25p

* SUPPLIES
vdd vdd 0 {vdd}
vsource supply 0 {vdd}
vrail rail_supply 0 {vdd}
vdivider divider 0 {vdd}
vbuffer buffer 0 {vdd}
vphase detector 0 {vdd}

* TANK-LIKE CLOCK
vsp tank_p 0 sin({common} {amplitude} {2*fclk} 0 0 0)
vsn tank_n 0 sin({common} {amplitude} {2*fclk} 0 0 180)
rsp tank_p ckp 100                    ; tank source impedance
rsn tank_n ckn 100
xtp ckp 0 cparasitic c=20f
xtn ckn 0 cparasitic c=20f

* DIVIDER
* The feedback buffer sees the divider's own output levels and impedance at every corner, with the
* five phase buffers sharing its outputs as in the IP.
xrib divider ib 0 rppd w=1u l=18.9u   ; 93 uA into ib at tt
xdivider divider 0 ckp ckn ip in qp qn ib cml_div2
.ic v(ip)=1.1 v(in)=0.9               ; a symmetric start can leave both latches balanced

* BUFFERS AND LOADS
xbuffer buffer 0 ip in clk cml2cmos
x0 buffer 0 ip in clk_0 cml2cmos
x180 buffer 0 in ip clk_180 cml2cmos
x90 buffer 0 qp qn clk_90 cml2cmos
x270 buffer 0 qn qp clk_270 cml2cmos
xdummy buffer 0 qp qn dummy cml2cmos
xl0 clk_0 0 cparasitic c=100f
xl180 clk_180 0 cparasitic c=100f
xl90 clk_90 0 cparasitic c=100f
xl270 clk_270 0 cparasitic c=100f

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

* The operating point of the divider, six buffers and both chains needs more Newton iterations
* and source steps than the defaults at ss and -40 C.
.options itl1=1000 itl6=1000

* DIVIDER PHASE
.ic v(x1.outb)=0 v(x2.outb)=0 v(x3.outb)=0 v(x4.outb)=0
.ic v(xr1.outb)=0 v(xr2.outb)=0 v(xr3.outb)=0 v(xr4.outb)=0

.control
set num_threads=1

* RUN AT 3.76 GHZ
* Each run stops at 20 ns: the fourth output edge that the ratios read comes by 16.1 ns at ss.
tran 1p 20n 0 2p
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
tran 1p 20n 0 2p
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
meas tran clock_high max v(clk) from=14n to=20n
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

* RUN AT 4.21 GHZ
* Band 0 reaches 8.43 GHz at the VCO at ss with bcs passives.
alterparam fclk=4.21g
reset
tran 1p 20n 0 2p
let level = mean(v(vdd))/2
let fin = 4.21e9

let start = -1
let stop = -1
meas tran start when v(rail_out)=$&level rise=2
meas tran stop when v(rail_out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: rail chain did not toggle at 4.21 GHz"
  quit 1
end
let ratio_4g21_rail = (stop - start)*fin/2
echo "ratio_4g21_rail = $&ratio_4g21_rail"

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: buffered chain did not toggle at 4.21 GHz"
  quit 1
end
let ratio_4g21 = (stop - start)*fin/2
echo "ratio_4g21 = $&ratio_4g21"
.endc

.end
