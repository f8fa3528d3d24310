cml2cmos bench
.param fout=3.76e9
.param common=0.8
.param amplitude=0.27

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* CML SOURCE
vsp sp 0 sin({common} {amplitude} {fout} 0 0 0)
vsn sn 0 sin({common} {amplitude} {fout} 0 0 180)
xrsp sp inp 0 rppd w=2u l=4.4u                      ; the divider's load resistor
xrsn sn inn 0 rppd w=2u l=4.4u
xwp inp 0 cparasitic c=10f
xwn inn 0 cparasitic c=10f

* BUFFER AND LOAD
x1 vbuf 0 inp inn out cml2cmos
xload out 0 cparasitic c=100f

.control
set num_threads=1
tran 0.5p 12n 0 0.5p

let vh = 0.5*mean(v(vdd))
let period = 1/3.76e9
let start = 4n
let cycles = 24
let stop = start + cycles*period
let diff = v(inp) - v(inn)

* DUTY CYCLE
meas tran rise_first when v(out)=$&vh rise=1 td=$&start
meas tran rise_last when v(out)=$&vh rise=$&cycles td=$&start
meas tran fall_last when v(out)=$&vh fall=$&cycles td=$&rise_first
let tper = (rise_last - rise_first)/(cycles - 1)
let duty_pct = 100*(fall_last - rise_first - (cycles - 1)*tper)/tper
echo "duty_pct = $&duty_pct"

* DELAY
* Output edges are searched from 50 ps after their input crossing, less than any path through seven stages.
let blank = 50p
meas tran in_rise when diff=0 rise=1 td=$&start
let from_rise = in_rise + blank
meas tran out_rise when v(out)=$&vh rise=1 td=$&from_rise
meas tran in_fall when diff=0 fall=1 td=$&start
let from_fall = in_fall + blank
meas tran out_fall when v(out)=$&vh fall=1 td=$&from_fall
let delay_ps = 1e12*0.5*((out_rise - in_rise) + (out_fall - in_fall))
let skew_ps = 1e12*((out_rise - in_rise) - (out_fall - in_fall))
echo "delay_ps = $&delay_ps"
echo "rise_fall_skew_ps = $&skew_ps"

* POWER AND LEVELS
meas tran ibuf avg i(vbuf) from=$&start to=$&stop
let power_mw = -1e3*ibuf*mean(v(vdd))
echo "power_mw = $&power_mw"

meas tran out_max max v(out) from=$&start to=$&stop
meas tran out_min min v(out) from=$&start to=$&stop
.endc
.end
