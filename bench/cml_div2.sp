cml_div2 bench
.param fvco=7.52e9
.param common=0.6
.param amplitude=0.5

* SUPPLIES
vdiv vdiv 0 {vdd}
vbuf vbuf 0 {vdd}
vtspc vtspc 0 {vdd}

* TANK-LIKE CLOCK
vsp tank_p 0 dc {common} ac 1 sin({common} {amplitude} {fvco} 0 0 0)
vsn tank_n 0 sin({common} {amplitude} {fvco} 0 0 180)
rsp tank_p ckp 100                                  ; tank source impedance
rsn tank_n ckn 100
xtp ckp 0 cparasitic c=20f
xtn ckn 0 cparasitic c=20f

* BIAS CURRENT
xrib vdiv ib_feed 0 rppd w=1u l=18.9u               ; 93 uA into ib at tt
vib ib_feed ib 0                                    ; ammeter

* DIVIDER
xdiv vdiv 0 ckp ckn ip in qp qn ib cml_div2
.ic v(ip)=1.1 v(in)=0.9                            ; a symmetric start can leave both latches balanced

* BUFFERS AND LOADS
x0 vbuf 0 ip in clk_0 cml2cmos
x180 vbuf 0 in ip clk_180 cml2cmos
x90 vbuf 0 qp qn clk_90 cml2cmos
x270 vbuf 0 qn qp clk_270 cml2cmos
xfb vbuf 0 ip in fb cml2cmos
xdummy vbuf 0 qp qn dummy cml2cmos
xl0 clk_0 0 cparasitic c=100f
xl180 clk_180 0 cparasitic c=100f
xl90 clk_90 0 cparasitic c=100f
xl270 clk_270 0 cparasitic c=100f
xtspc vtspc 0 fb fb_half tspc_div2

* Solver: KLU, as in every transient deck of the project (note "Solvers"); the AC point solves with it too.
.option klu
.control
set num_threads=1

* INPUT LOAD
ac lin 1 7.52e9 7.52e9
let omega = 2*pi*7.52e9
let iin = (v(tank_p) - v(ckp))/100 - j(omega*20e-15)*v(ckp)
let cin_ff = 1e15*imag(iin/v(ckp))/omega
echo "cin_ff = $&cin_ff"

* NOMINAL RUN
* The phase buffers take about 8 ns to settle within 1% of duty at ss, so the measures start at 10 ns.
tran 0.5p 17n 0 0.5p

let vh = 0.5*mean(v(vdiv))
let start = 10n
let cycles = 24
let cm1 = cycles - 1
let cp1 = cycles + 1

meas tran r0 when v(clk_0)=$&vh rise=1 td=$&start
meas tran r0_last when v(clk_0)=$&vh rise=$&cp1 td=$&start
meas tran f0_last when v(clk_0)=$&vh fall=$&cycles td=$&r0
let tper = (r0_last - r0)/cycles
let stop = r0 + cycles*tper
let duty_0 = 100*(f0_last - r0 - cm1*tper)/tper

meas tran r90 when v(clk_90)=$&vh rise=1 td=$&r0
meas tran f90_last when v(clk_90)=$&vh fall=$&cycles td=$&r90
let duty_90 = 100*(f90_last - r90 - cm1*tper)/tper

meas tran r180 when v(clk_180)=$&vh rise=1 td=$&r0
meas tran f180_last when v(clk_180)=$&vh fall=$&cycles td=$&r180
let duty_180 = 100*(f180_last - r180 - cm1*tper)/tper

meas tran r270 when v(clk_270)=$&vh rise=1 td=$&r0
meas tran f270_last when v(clk_270)=$&vh fall=$&cycles td=$&r270
let duty_270 = 100*(f270_last - r270 - cm1*tper)/tper

let fout_ghz = 1e-9/tper
let ratio = tper*7.52e9
echo "fout_ghz = $&fout_ghz"
echo "ratio = $&ratio"
echo "duty_0_pct = $&duty_0"
echo "duty_90_pct = $&duty_90"
echo "duty_180_pct = $&duty_180"
echo "duty_270_pct = $&duty_270"
let duty_pct = duty_0
if abs(duty_90 - 50) > abs(duty_pct - 50)
  let duty_pct = duty_90
end
if abs(duty_180 - 50) > abs(duty_pct - 50)
  let duty_pct = duty_180
end
if abs(duty_270 - 50) > abs(duty_pct - 50)
  let duty_pct = duty_270
end
echo "duty_pct = $&duty_pct"

* QUADRATURE
let gaps = vector(4)
let gaps[0] = r90 - r0
let gaps[1] = r180 - r90
let gaps[2] = r270 - r180
let gaps[3] = r0 + tper - r270
let quad_error_deg = vecmax(abs(360*gaps/tper - 90))
echo "quad_error_deg = $&quad_error_deg"

* CML SWING AND POWER
let cml_diff = v(ip) - v(in)
let cml_common = 0.5*(v(ip) + v(in))
meas tran swing pp cml_diff from=$&r0 to=$&stop
meas tran common_out avg cml_common from=$&r0 to=$&stop
let swing_mv = 1e3*swing
let output_common_mv = 1e3*common_out
echo "swing_mv = $&swing_mv"
echo "output_common_mv = $&output_common_mv"

meas tran ib_avg avg i(vib) from=$&r0 to=$&stop
meas tran idiv avg i(vdiv) from=$&r0 to=$&stop
meas tran ibuf avg i(vbuf) from=$&r0 to=$&stop
let ib_ua = 1e6*ib_avg
let divider_mw = -1e3*idiv*mean(v(vdiv))
let buffers_mw = -1e3*ibuf*mean(v(vbuf))
let power_mw = divider_mw + buffers_mw
echo "ib_ua = $&ib_ua"
echo "divider_power_mw = $&divider_mw"
echo "buffers_power_mw = $&buffers_mw"
echo "power_mw = $&power_mw"

* RANGE ENDS
alterparam fvco=6.9e9
reset
tran 0.5p 7n 0 0.5p
let vh = 0.5*mean(v(vdiv))
meas tran low_first when v(clk_0)=$&vh rise=1 td=3n
meas tran low_last when v(clk_0)=$&vh rise=11 td=3n
let ratio_6g9 = (low_last - low_first)/10*6.9e9
echo "ratio_6g9 = $&ratio_6g9"

alterparam fvco=8.2e9
reset
tran 0.5p 7n 0 0.5p
let vh = 0.5*mean(v(vdiv))
meas tran high_first when v(clk_0)=$&vh rise=1 td=3n
meas tran high_last when v(clk_0)=$&vh rise=11 td=3n
let ratio_8g2 = (high_last - high_first)/10*8.2e9
echo "ratio_8g2 = $&ratio_8g2"
.endc
.end
