* refbuf: reference buffer behind 50 ohm into the pfd ref input

.param period={1/235e6}
.param edge=50p
.csparam supply={vdd}
.csparam period={period}

* SUPPLIES
vbuf vdd_buf 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* REFERENCE SOURCE
vref source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref source in 50

* BUFFER AND LOAD
xbuf vdd_buf 0 in out refbuf
xpfd vdd_pfd 0 out fb up upb dn dnb pfd
rfb fb 0 1k ; feedback held low so the pfd sits with up high
xdivider out 0 cparasitic c=3f ; reference divider input

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1
tran 0.5p 30n

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let start = 1n + 4*period
let stop = start + 2*period

* SENTINELS
* A failed meas keeps the vector it had, so every result starts at 1, which no measure here can return.
let delay_rise = 1
let delay_fall = 1
let rise = 1
let fall = 1
let high_time = 1
let cycle = 1
let charge = 1

* MEASURES
meas tran delay_rise trig v(in) val=half rise=1 td=start targ v(out) val=half rise=1 td=start
meas tran delay_fall trig v(in) val=half fall=1 td=start targ v(out) val=half fall=1 td=start
meas tran rise trig v(out) val=low rise=1 td=start targ v(out) val=high rise=1 td=start
meas tran fall trig v(out) val=high fall=1 td=start targ v(out) val=low fall=1 td=start
meas tran high_time trig v(out) val=half rise=1 td=start targ v(out) val=half fall=1 td=start
meas tran cycle trig v(out) val=half rise=1 td=start targ v(out) val=half rise=2 td=start
meas tran charge integ i(vbuf) from=start to=stop

let failures = 0
foreach name delay_rise delay_fall rise fall high_time cycle charge
  if $name = 1
    echo "measure $name failed"
    let failures = failures + 1
  end
end

* FIGURES
if failures = 0
  let delay_ps = 0.5*(delay_rise + delay_fall)*1e12
  let delay_rise_ps = delay_rise*1e12
  let delay_fall_ps = delay_fall*1e12
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  let duty_pct = 100*high_time/cycle
  let power_uw = -supply*charge/(stop - start)*1e6
  echo "delay_ps = $&delay_ps"
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
  echo "power_uw = $&power_uw"
else
  echo "refbuf: $&failures measures failed, no figures printed"
end
.endc

.end
