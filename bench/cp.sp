* cp: pump currents and mismatch over the control range, charge per cycle from coincident pulses

.param period={1/235e6}
.param edge=30p
.param start=1n
.param held=1
.csparam period={period}
.csparam start={start}

* SUPPLIES
vdd_held vdd_held 0 {vdd}
vdd_pulsed vdd_pulsed 0 {vdd}
vdd_reference vdd_reference 0 {vdd}

* CODE 20 AND ENABLE
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 0
vcode4 code4 0 {vdd}
ven en 0 {vdd}

* HELD PUMP
* Its output sits on a source; the up and down drives are set for each point in .control. It shares
* only ideal sources with the pulsed pump, so the transient is run without it.
.if (held == 1)
xref_held vdd_reference iref_held 0 rppd w=1u l=170u ; 20 uA into the pump diode at tt
vup up_held 0 0
vupb upb_held 0 {vdd}
vdn dn_held 0 0
vdnb dnb_held 0 {vdd}
xheld vdd_held 0 up_held upb_held dn_held dnb_held en code0 code1 code2 code3 code4 iref_held out_held cp
vhold out_held 0 dc 0.575 ac 1
.endif

* PULSED PUMP
* The pfd cell is not used here: its latches float at DC, and with it in the deck every operating point
* fell back to a pseudo-transient solution that moved the held currents by up to 0.4%.
vpulse_up up_drive 0 pulse(0 {vdd} {start} {edge} {edge} 90p {period}) ; 120 ps at half swing
vpulse_upb upb_drive 0 pulse({vdd} 0 {start} {edge} {edge} 90p {period})
vpulse_dn dn_drive 0 pulse(0 {vdd} {start} {edge} {edge} 90p {period})
vpulse_dnb dnb_drive 0 pulse({vdd} 0 {start} {edge} {edge} 90p {period})
rdrive_up up_drive up 1k
rdrive_upb upb_drive upb 1k
rdrive_dn dn_drive dn 1k
rdrive_dnb dnb_drive dnb 1k
xref_pulsed vdd_reference iref 0 rppd w=1u l=170u
xpulsed vdd_pulsed 0 up upb dn dnb en code0 code1 code2 code3 code4 iref out cp

* LOOP FILTER
vsense out filter 0
xfilter filter vctrl 0 lpf
vstart start_level 0 0.575
rstart start_level filter 1g ; DC path for the operating points, below 1 pA in the transient
.ic v(filter)=0.575 v(xfilter.zero)=0.575 v(vctrl)=0.575

* Solver: KLU, as in every transient deck of the project (note "Solvers"); the AC point solves with it too.
.option klu
.control
set num_threads=1
set failed = 0

* STATIC POINT
op
let supply = v(vdd_held)
set vsup = $&supply
let iref_ua = -i(vdd_reference)/2*1e6
let static_power_mw = -i(vdd_held)*v(vdd_held)*1e3
echo "iref_ua = $&iref_ua"
echo "static_power_mw = $&static_power_mw"

* OUTPUT CAPACITANCE
ac lin 1 1meg 1meg
let c_out_ff = -imag(i(vhold))/(2*pi*1e6)*1e15
echo "c_out_ff = $&c_out_ff"

* UP AND DOWN CURRENTS
set largest = 0
foreach point 035 0575 080
  if $point = 035
    alter vhold dc = 0.35
  end
  if $point = 0575
    alter vhold dc = 0.575
  end
  if $point = 080
    alter vhold dc = 0.8
  end

  alter vup dc = $vsup
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vsup
  op
  if abs(v(up_held) - $vsup) > 1m or abs(v(dn_held)) > 1m
    set failed = 1
  end
  let current_up = i(vhold)*1e6
  set up_value = $&current_up

  alter vup dc = 0
  alter vupb dc = $vsup
  alter vdn dc = $vsup
  alter vdnb dc = 0
  op
  if abs(v(dn_held) - $vsup) > 1m or abs(v(up_held)) > 1m
    set failed = 1
  end
  let current_dn = -i(vhold)*1e6
  let mismatch = 100*($up_value - current_dn)/(($up_value + current_dn)/2)
  let magnitude = abs(mismatch)
  set dn_value = $&current_dn
  set mismatch_value = $&mismatch
  set magnitude_value = $&magnitude
  echo "i_up_{$point}_ua = $up_value"
  echo "i_dn_{$point}_ua = $dn_value"
  echo "mismatch_{$point}_pct = $mismatch_value"
  if $magnitude_value > $largest
    set largest = $magnitude_value
  end

  alter vdn dc = 0
  alter vdnb dc = $vsup
end
echo "mismatch_max_pct = $largest"

* PULSES INTO THE FILTER
alterparam held=0
reset
* Cycles 21 to 24 are averaged. The step is capped at 5 ps: a 20 ps cap moved the charge by 0.07 fC.
tran 2p 104n 0 5p
let window_start = start + 19.5*period
let window_stop = start + 23.5*period
let filter_charge = -1
let pulsed_current = 1
meas tran filter_charge integ i(vsense) from=window_start to=window_stop
meas tran pulsed_current avg i(vdd_pulsed) from=window_start to=window_stop
if filter_charge = -1 or pulsed_current = 1
  set failed = 1
else
  let net_charge_fc = filter_charge/4*1e15
  let power_mw = -pulsed_current*$vsup*1e3
  echo "net_charge_fc = $&net_charge_fc"
  echo "power_mw = $&power_mw"
end

if $failed = 1
  echo "cp: a point did not solve or a measure failed"
end
.endc

.end
