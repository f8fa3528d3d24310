* pfd: phase-frequency detector behind reference buffers, three phase cases

.param period={1/235e6}
.param edge=30p
.param start=1n
.param offset=100p
.csparam supply={vdd}
.csparam period={period}
.csparam start={start}

* SUPPLIES
vbuf vdd_buf 0 {vdd}
valign vdd_align 0 {vdd}
vlag vdd_lag 0 {vdd}
vlead vdd_lead 0 {vdd}

* ALIGNED EDGES
vref_align ref_source_align 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb_align fb_source_align 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rref_align ref_source_align ref_in_align 50
rfb_align fb_source_align fb_in_align 50
xref_align vdd_buf 0 ref_in_align ref_align refbuf
xfb_align vdd_buf 0 fb_in_align fb_align refbuf
xref_divider_align ref_align 0 cparasitic c=3f ; reference divider input
xfb_divider_align fb_align 0 cparasitic c=3f ; equal load keeps the edges aligned
xpfd_align vdd_align 0 ref_align fb_align up_align upb_align dn_align dnb_align pfd

* FEEDBACK LAGGING
vref_lag ref_source_lag 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb_lag fb_source_lag 0 pulse(0 {vdd} {start+offset} {edge} {edge} {period/2-edge} {period})
rref_lag ref_source_lag ref_in_lag 50
rfb_lag fb_source_lag fb_in_lag 50
xref_lag vdd_buf 0 ref_in_lag ref_lag refbuf
xfb_lag vdd_buf 0 fb_in_lag fb_lag refbuf
xref_divider_lag ref_lag 0 cparasitic c=3f
xfb_divider_lag fb_lag 0 cparasitic c=3f
xpfd_lag vdd_lag 0 ref_lag fb_lag up_lag upb_lag dn_lag dnb_lag pfd

* FEEDBACK LEADING
vref_lead ref_source_lead 0 pulse(0 {vdd} {start+offset} {edge} {edge} {period/2-edge} {period})
vfb_lead fb_source_lead 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rref_lead ref_source_lead ref_in_lead 50
rfb_lead fb_source_lead fb_in_lead 50
xref_lead vdd_buf 0 ref_in_lead ref_lead refbuf
xfb_lead vdd_buf 0 fb_in_lead fb_lead refbuf
xref_divider_lead ref_lead 0 cparasitic c=3f
xfb_divider_lead fb_lead 0 cparasitic c=3f
xpfd_lead vdd_lead 0 ref_lead fb_lead up_lead upb_lead dn_lead dnb_lead pfd

* PUMP SWITCH LOADS
xload1 up_align 0 cparasitic c=5f
xload2 upb_align 0 cparasitic c=5f
xload3 dn_align 0 cparasitic c=5f
xload4 dnb_align 0 cparasitic c=5f
xload5 up_lag 0 cparasitic c=5f
xload6 upb_lag 0 cparasitic c=5f
xload7 dn_lag 0 cparasitic c=5f
xload8 dnb_lag 0 cparasitic c=5f
xload9 up_lead 0 cparasitic c=5f
xload10 upb_lead 0 cparasitic c=5f
xload11 dn_lead 0 cparasitic c=5f
xload12 dnb_lead 0 cparasitic c=5f

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1
* The first edges leave the latches at their dynamic levels, which the operating point lacks, so the
* figures are read from the second edge on, and the power over the period that it starts. The widths at
* the second to fifth edges agreed within 0.001 ps, and the charge of those periods within 0.001 fC, at
* tt and ss.
tran 1p 9n

let half = supply/2
let window = start + period - 1n
let window_end = window + period

* SENTINELS
* A failed meas keeps the vector it had, so every result starts at 1, which no measure here can return.
let width_up_align = 1
let width_dn_align = 1
let width_up_lag = 1
let width_dn_lag = 1
let width_up_lead = 1
let width_dn_lead = 1
let up_rise = 1
let upb_fall = 1
let up_fall = 1
let upb_rise = 1
let dn_rise = 1
let dnb_fall = 1
let dn_fall = 1
let dnb_rise = 1
let ref_edge = 1
let fb_edge = 1
let charge = 1

* PULSE WIDTHS
meas tran width_up_align trig v(up_align) val=half rise=1 td=window targ v(up_align) val=half fall=1 td=window
meas tran width_dn_align trig v(dn_align) val=half rise=1 td=window targ v(dn_align) val=half fall=1 td=window
meas tran width_up_lag trig v(up_lag) val=half rise=1 td=window targ v(up_lag) val=half fall=1 td=window
meas tran width_dn_lag trig v(dn_lag) val=half rise=1 td=window targ v(dn_lag) val=half fall=1 td=window
meas tran width_up_lead trig v(up_lead) val=half rise=1 td=window targ v(up_lead) val=half fall=1 td=window
meas tran width_dn_lead trig v(dn_lead) val=half rise=1 td=window targ v(dn_lead) val=half fall=1 td=window

* EDGE TIMES
meas tran up_rise when v(up_align)=half rise=1 td=window
meas tran upb_fall when v(upb_align)=half fall=1 td=window
meas tran up_fall when v(up_align)=half fall=1 td=window
meas tran upb_rise when v(upb_align)=half rise=1 td=window
meas tran dn_rise when v(dn_align)=half rise=1 td=window
meas tran dnb_fall when v(dnb_align)=half fall=1 td=window
meas tran dn_fall when v(dn_align)=half fall=1 td=window
meas tran dnb_rise when v(dnb_align)=half rise=1 td=window
meas tran ref_edge when v(ref_align)=half rise=1 td=window
meas tran fb_edge when v(fb_align)=half rise=1 td=window

* POWER
meas tran charge integ i(valign) from=window to=window_end

let failures = 0
foreach name width_up_align width_dn_align width_up_lag width_dn_lag width_up_lead width_dn_lead up_rise upb_fall up_fall upb_rise dn_rise dnb_fall dn_fall dnb_rise ref_edge fb_edge charge
  if $name = 1
    echo "measure $name failed"
    let failures = failures + 1
  end
end

* FIGURES
if failures = 0
  let overlap_up_ps = width_up_align*1e12
  let overlap_dn_ps = width_dn_align*1e12
  let overlap_ps = max(overlap_up_ps, overlap_dn_ps)
  let lag_difference_ps = (width_up_lag - width_dn_lag)*1e12
  let lead_difference_ps = (width_up_lead - width_dn_lead)*1e12
  let skew_up_rise_ps = (up_rise - upb_fall)*1e12
  let skew_up_fall_ps = (up_fall - upb_rise)*1e12
  let skew_dn_rise_ps = (dn_rise - dnb_fall)*1e12
  let skew_dn_fall_ps = (dn_fall - dnb_rise)*1e12
  let skew_up_ps = max(abs(skew_up_rise_ps), abs(skew_up_fall_ps))
  let skew_dn_ps = max(abs(skew_dn_rise_ps), abs(skew_dn_fall_ps))
  let input_skew_ps = (fb_edge - ref_edge)*1e12
  let delay_ps = (up_rise - ref_edge)*1e12
  let power_mw = -supply*charge/(window_end - window)*1e3
  echo "overlap_up_ps = $&overlap_up_ps"
  echo "overlap_dn_ps = $&overlap_dn_ps"
  echo "overlap_ps = $&overlap_ps"
  echo "lag_difference_ps = $&lag_difference_ps"
  echo "lead_difference_ps = $&lead_difference_ps"
  echo "skew_up_rise_ps = $&skew_up_rise_ps"
  echo "skew_up_fall_ps = $&skew_up_fall_ps"
  echo "skew_dn_rise_ps = $&skew_dn_rise_ps"
  echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
  echo "skew_up_ps = $&skew_up_ps"
  echo "skew_dn_ps = $&skew_dn_ps"
  echo "input_skew_ps = $&input_skew_ps"
  echo "delay_ps = $&delay_ps"
  echo "power_mw = $&power_mw"
else
  echo "pfd: $&failures measures failed, no figures printed"
end
.endc

.end
