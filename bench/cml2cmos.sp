cml2cmos bench
.param fout=3.76e9
.param common=0.8
.param amplitude=0.27

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* CML SOURCE
* The sine starts from its common level at t = 0, so the run also shows the start-up from rest.
vsp sp 0 sin({common} {amplitude} {fout} 0 0 0)
vsn sn 0 sin({common} {amplitude} {fout} 0 0 180)
xrsp sp inp 0 rppd w=2u l=4.4u                      ; the divider's load resistor
xrsn sn inn 0 rppd w=2u l=4.4u
xwp inp 0 cparasitic c=10f
xwn inn 0 cparasitic c=10f

* BUFFER AND LOAD
x1 vbuf 0 inp inn out cml2cmos
xload out 0 cparasitic c=100f

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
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
* Output edges are searched from 50 ps after their input crossing, well under the delay at any corner.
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

* START-UP
* The first full-swing toggle is the first crossing of 10% or 90% of vdd that ends a swing from
* the other band. An output that starts between the bands must reach one of them first.
let low = 0.1*mean(v(vdd))
let high = 0.9*mean(v(vdd))
let out_start = v(out)[0]
meas tran first_high when v(out)=$&high rise=1
meas tran first_low when v(out)=$&low fall=1
let toggle = first_high
if out_start > high
  let toggle = first_low
end
if out_start >= low & out_start <= high & first_low > first_high
  let toggle = first_low
end
let startup_ns = 1e9*toggle
echo "startup_ns = $&startup_ns"

* Settling is the time after which every one-period window of the output reaches both bands.
* The windows step by half a period over the first 4 ns, so a buffer still short of full swing
* at 4 ns reads 4 ns. linearize resamples at the transient's 0.5 ps step, which step must match.
linearize v(out) v(vdd)
let low = 0.1*mean(v(vdd))
let high = 0.9*mean(v(vdd))
let half = 0.5/3.76e9
let step = 0.5p
let span = floor(2*half/step)
let windows = floor(4n/half)
let last_short = -1
let k = 0
while k < windows
  let first_index = floor(k*half/step)
  let last_index = first_index + span
  let window = v(out)[first_index,last_index]
  if vecmin(window) > low | vecmax(window) < high
    let last_short = k
  end
  let k = k + 1
end
let settled_ns = 1e9*(last_short + 1)*half
echo "settled_ns = $&settled_ns"
.endc
.end
