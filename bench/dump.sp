* dump: the pump's dump node held at its output over locked cycles at 0.35, 0.575 and 0.8 V of control

.param frequency=235e6
.param start=1n
.param sharpness=0.0336 ; 50 ps edges at the sources
.param servo_gain=1.6n ; 1.6 ps of feedback a millivolt on the servo
.csparam supply={vdd}
.csparam period={1/frequency}
.csparam start={start}

* CORNER
* signoff tells a deck its corner only through the header that it writes ahead of it: the kit's corner
* sections, .temp and vdd. Each sign-off corner is recognised by all of them (the temperature in .control)
* and takes its row below. Any other corner must give pump_code and vco_control_c as its own params, as the
* crossings do, and a corner that is neither stops the deck before its run with an error, so the row fails.
* The kit's corner sections set the lv transistors' ctl factors, rsh_rppd, cap_cpara and vbic_cje read here.
.param mos_tt={abs(sg13g2_lv_nmos_ctl - 1.208) < 1e-4 && abs(sg13g2_lv_pmos_ctl - 1.957) < 1e-4} ; mos_tt
.param mos_ss={abs(sg13g2_lv_nmos_ctl - 0.4939) < 1e-4 && abs(sg13g2_lv_pmos_ctl - 1.352) < 1e-4} ; mos_ss
.param mos_ff={abs(sg13g2_lv_nmos_ctl - 1.431) < 1e-4 && abs(sg13g2_lv_pmos_ctl - 2.48) < 1e-4} ; mos_ff
.param passives_typ={abs(rsh_rppd - 260) < 0.1 && abs(cap_cpara - 1.0) < 1e-4 && abs(vbic_cje - 1.0) < 1e-4}
.param passives_wcs={abs(rsh_rppd - 286) < 0.1 && abs(cap_cpara - 1.1) < 1e-4 && abs(vbic_cje - 1.17) < 1e-4}
.param passives_bcs={abs(rsh_rppd - 234) < 0.1 && abs(cap_cpara - 0.9) < 1e-4 && abs(vbic_cje - 0.83) < 1e-4}
.param at_tt={mos_tt && passives_typ && abs(vdd - 1.2) < 1e-4} ; at 27 C
.param at_ss={mos_ss && passives_wcs && abs(vdd - 1.14) < 1e-4} ; at 125 C
.param at_ff={mos_ff && passives_bcs && abs(vdd - 1.26) < 1e-4} ; at -40 C
.param corner_temp={at_tt ? 27 : at_ss ? 125 : at_ff ? -40 : -999}
* Pump code: the trim of the pump bench at 235 MHz, 14 at tt and ff and 15 at ss (README, table "Loop, pump
* and VCO figures", CI run of 475c329). That bench trims as the chip does, by the logic's band search and gain
* count on the transistor VCO with the extracted divider as load, and the row pump_dump_hold first read the
* dump hold of that bench.
* The loop bench's settling run trims 15 at tt: it reads the band's tuning curve, measured at five control
* voltages, straight between them at the presets' nominal levels and rounds the counts, where the logic's
* counter truncates them; the pump bench's count there lies one count above the change to 15 (note "Pump
* bench and dump hold within the CPU budget").
* Control load: the oscillating VCO's control capacitance at the lock point and 1 MHz, from the vco bench of
* the same run: 276, 261 and 292 fF (the vco bench no longer runs that control step; the README keeps its last figures). It already holds the corner's passives, so it is an ideal capacitor and
* not the kit's cparasitic, which would scale it by 1.1 at ss and 0.9 at ff.
.param pump_code=0 vco_control_c=0 ; a corner's own params come after the deck and replace these
.param code={pump_code > 0 ? pump_code : at_tt ? 14 : at_ss ? 15 : at_ff ? 14 : 0}
.param control_c={vco_control_c > 0 ? vco_control_c : at_tt ? 276e-15 : at_ss ? 261e-15 : at_ff ? 292e-15 : 1e-15}
.csparam given_code={pump_code}
.csparam given_load={vco_control_c}
.csparam corner_temp={corner_temp}
.csparam trim_code={code}
.csparam control_load={control_c}

* CODE AND ENABLE
* code0 is the least significant bit of the pump's DAC.
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
ven en 0 {vdd}

* REFERENCE AND SAMPLING CLOCK
* Each edge is the tanh of a sine, so that a voltage can move the feedback edge without changing its shape.
bref ref_src 0 v={vdd}/2*(1+tanh(sin(2*pi*frequency*(time-start))/sharpness))
vsample sample 0 pulse(0 1 {start+0.4/frequency} 20p 20p 1n {1/frequency}) ; mid-cycle, clear of the pulses
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e13

* AT 0.35 V
* The pump's current is integrated on servo and sampled onto held between the pulses. held moves the feedback
* edge until the pump's charge a cycle is zero, as in the locked loop, in about three cycles.
vsup_035 vdd_035 0 {vdd}
bfb_035 fb_src_035 0 v={vdd}/2*(1+tanh(sin(2*pi*frequency*(time-start+servo_gain*v(held_035)))/sharpness))
rref_035 ref_src ref_in_035 50
rfb_035 fb_src_035 fb_in_035 50
xrefbuf_035 vdd_035 0 ref_in_035 ref_035 refbuf
xfbbuf_035 vdd_035 0 fb_in_035 fb_035 refbuf
xrefload_035 ref_035 0 cparasitic c=3f ; reference divider input
xfbload_035 fb_035 0 cparasitic c=3f ; feedback divider input
xbias_035 vdd_035 0 en ib_vco_035 ib_cml_035 ib_cp_035 bias
xvcoload_035 ib_vco_035 ib_vco_035 vdd_035 vdd_035 sg13_lv_pmos w=20u l=0.3u ng=1 ; the VCO's mirror diode
xcmlload_035 ib_cml_035 ib_cml_035 0 0 sg13_lv_nmos w=10u l=0.5u ng=5 ; the divider's tail diodes
xpfd_035 vdd_035 0 ref_035 fb_035 up_035 upb_035 dn_035 dnb_035 pfd
xcp_035 vdd_035 0 up_035 upb_035 dn_035 dnb_035 en code0 code1 code2 code3 code4 ib_cp_035 out_035 cp
vsense_035 out_035 filter_035 0
xlpf_035 filter_035 vctrl_035 0 lpf
cvaractor_035 vctrl_035 0 {control_c} ; the oscillating VCO's control input at the corner
fservo_035 0 servo_035 vsense_035 1
cservo_035 servo_035 0 0.1p
rservo_035 servo_035 0 1e12 ; DC path only
shold_035 servo_035 held_035 sample 0 hold
chold_035 held_035 0 10f
.ic v(filter_035)=0.35 v(vctrl_035)=0.35 v(xlpf_035.zero)=0.35 v(servo_035)=0 v(held_035)=0
.ic v(xpfd_035.up_charge)={vdd} v(xpfd_035.dn_charge)={vdd} v(xpfd_035.up_latch)={vdd} v(xpfd_035.dn_latch)={vdd}
.ic v(xpfd_035.reset_nand)={vdd} v(xpfd_035.reset_bar)={vdd} v(xpfd_035.reset)=0

* AT 0.575 V
* The pump's current is integrated on servo and sampled onto held between the pulses. held moves the feedback
* edge until the pump's charge a cycle is zero, as in the locked loop, in about three cycles.
vsup_0575 vdd_0575 0 {vdd}
bfb_0575 fb_src_0575 0 v={vdd}/2*(1+tanh(sin(2*pi*frequency*(time-start+servo_gain*v(held_0575)))/sharpness))
rref_0575 ref_src ref_in_0575 50
rfb_0575 fb_src_0575 fb_in_0575 50
xrefbuf_0575 vdd_0575 0 ref_in_0575 ref_0575 refbuf
xfbbuf_0575 vdd_0575 0 fb_in_0575 fb_0575 refbuf
xrefload_0575 ref_0575 0 cparasitic c=3f ; reference divider input
xfbload_0575 fb_0575 0 cparasitic c=3f ; feedback divider input
xbias_0575 vdd_0575 0 en ib_vco_0575 ib_cml_0575 ib_cp_0575 bias
xvcoload_0575 ib_vco_0575 ib_vco_0575 vdd_0575 vdd_0575 sg13_lv_pmos w=20u l=0.3u ng=1 ; the VCO's mirror diode
xcmlload_0575 ib_cml_0575 ib_cml_0575 0 0 sg13_lv_nmos w=10u l=0.5u ng=5 ; the divider's tail diodes
xpfd_0575 vdd_0575 0 ref_0575 fb_0575 up_0575 upb_0575 dn_0575 dnb_0575 pfd
xcp_0575 vdd_0575 0 up_0575 upb_0575 dn_0575 dnb_0575 en code0 code1 code2 code3 code4 ib_cp_0575 out_0575 cp
vsense_0575 out_0575 filter_0575 0
xlpf_0575 filter_0575 vctrl_0575 0 lpf
cvaractor_0575 vctrl_0575 0 {control_c} ; the oscillating VCO's control input at the corner
fservo_0575 0 servo_0575 vsense_0575 1
cservo_0575 servo_0575 0 0.1p
rservo_0575 servo_0575 0 1e12 ; DC path only
shold_0575 servo_0575 held_0575 sample 0 hold
chold_0575 held_0575 0 10f
.ic v(filter_0575)=0.575 v(vctrl_0575)=0.575 v(xlpf_0575.zero)=0.575 v(servo_0575)=0 v(held_0575)=0
.ic v(xpfd_0575.up_charge)={vdd} v(xpfd_0575.dn_charge)={vdd} v(xpfd_0575.up_latch)={vdd} v(xpfd_0575.dn_latch)={vdd}
.ic v(xpfd_0575.reset_nand)={vdd} v(xpfd_0575.reset_bar)={vdd} v(xpfd_0575.reset)=0

* AT 0.8 V
* The pump's current is integrated on servo and sampled onto held between the pulses. held moves the feedback
* edge until the pump's charge a cycle is zero, as in the locked loop, in about three cycles.
vsup_080 vdd_080 0 {vdd}
bfb_080 fb_src_080 0 v={vdd}/2*(1+tanh(sin(2*pi*frequency*(time-start+servo_gain*v(held_080)))/sharpness))
rref_080 ref_src ref_in_080 50
rfb_080 fb_src_080 fb_in_080 50
xrefbuf_080 vdd_080 0 ref_in_080 ref_080 refbuf
xfbbuf_080 vdd_080 0 fb_in_080 fb_080 refbuf
xrefload_080 ref_080 0 cparasitic c=3f ; reference divider input
xfbload_080 fb_080 0 cparasitic c=3f ; feedback divider input
xbias_080 vdd_080 0 en ib_vco_080 ib_cml_080 ib_cp_080 bias
xvcoload_080 ib_vco_080 ib_vco_080 vdd_080 vdd_080 sg13_lv_pmos w=20u l=0.3u ng=1 ; the VCO's mirror diode
xcmlload_080 ib_cml_080 ib_cml_080 0 0 sg13_lv_nmos w=10u l=0.5u ng=5 ; the divider's tail diodes
xpfd_080 vdd_080 0 ref_080 fb_080 up_080 upb_080 dn_080 dnb_080 pfd
xcp_080 vdd_080 0 up_080 upb_080 dn_080 dnb_080 en code0 code1 code2 code3 code4 ib_cp_080 out_080 cp
vsense_080 out_080 filter_080 0
xlpf_080 filter_080 vctrl_080 0 lpf
cvaractor_080 vctrl_080 0 {control_c} ; the oscillating VCO's control input at the corner
fservo_080 0 servo_080 vsense_080 1
cservo_080 servo_080 0 0.1p
rservo_080 servo_080 0 1e12 ; DC path only
shold_080 servo_080 held_080 sample 0 hold
chold_080 held_080 0 10f
.ic v(filter_080)=0.8 v(vctrl_080)=0.8 v(xlpf_080.zero)=0.8 v(servo_080)=0 v(held_080)=0
.ic v(xpfd_080.up_charge)={vdd} v(xpfd_080.dn_charge)={vdd} v(xpfd_080.up_latch)={vdd} v(xpfd_080.dn_latch)={vdd}
.ic v(xpfd_080.reset_nand)={vdd} v(xpfd_080.reset_bar)={vdd} v(xpfd_080.reset)=0

* LOCKED CYCLES
* By the third cycle the hold is within 0.1 mV of its later value and the charge within 0.02 fC of zero,
* so cycles 4 and 5 are judged.
* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1

* CORNER CHECK
* A corner that gives one of pump_code and vco_control_c gives both, and a whole code; a recognised corner
* runs at its own temperature. Otherwise the deck stops here with an error and prints no figure.
let temperature = $temp
let refused = 0
if given_code > 0 or given_load > 0
  if given_code < 1 or given_code > 31 or given_code <> floor(given_code) or given_load <= 0
    echo "Error: dump: a corner's own params must give a whole pump_code of 1 to 31 and vco_control_c"
    let refused = 1
  end
else
  if abs(temperature - corner_temp) > 0.01
    echo "Error: dump: the corner is none of tt, ss and ff and gives no pump_code and vco_control_c"
    let refused = 1
  end
end
if refused > 0
  quit
end
let control_load_ff = control_load*1e15
echo "pump_code = $&trim_code"
echo "control_load_ff = $&control_load_ff"

tran 1p 24.5n 0 10p

let half = supply/2
let window = start + 3.5*period
let window_end = start + 5.5*period
let largest = 0
let failures = 0

* AT 0.35 V
let hold_035 = 1
let current_035 = 1
let ref_edge_035 = 1
let fb_edge_035 = 1
let difference_035 = v(xcp_035.dump) - v(filter_035)
meas tran hold_035 avg difference_035 from=window to=window_end
meas tran current_035 avg i(vsense_035) from=window to=window_end
meas tran ref_edge_035 when v(ref_035)=half rise=1 td=window
meas tran fb_edge_035 when v(fb_035)=half rise=1 td=window
if hold_035 = 1 or current_035 = 1 or ref_edge_035 = 1 or fb_edge_035 = 1
  echo "dump: a measure at 0.35 V failed"
  let failures = failures + 1
else
  let dump_error_035_mv = hold_035*1e3
  let residual_035_fc = current_035*period*1e15
  let lock_offset_035_ps = (fb_edge_035 - ref_edge_035)*1e12
  echo "dump_error_035_mv = $&dump_error_035_mv"
  echo "residual_035_fc = $&residual_035_fc"
  echo "lock_offset_035_ps = $&lock_offset_035_ps"
  * A charge left over means the servo has not locked. 0.2 fC is 2.7 ps from the lock point, which moves
  * the hold by at most 0.3 mV.
  if abs(residual_035_fc) > 0.2
    echo "dump: no lock at 0.35 V"
    let failures = failures + 1
  end
  if abs(dump_error_035_mv) > largest
    let largest = abs(dump_error_035_mv)
  end
end

* AT 0.575 V
let hold_0575 = 1
let current_0575 = 1
let ref_edge_0575 = 1
let fb_edge_0575 = 1
let difference_0575 = v(xcp_0575.dump) - v(filter_0575)
meas tran hold_0575 avg difference_0575 from=window to=window_end
meas tran current_0575 avg i(vsense_0575) from=window to=window_end
meas tran ref_edge_0575 when v(ref_0575)=half rise=1 td=window
meas tran fb_edge_0575 when v(fb_0575)=half rise=1 td=window
if hold_0575 = 1 or current_0575 = 1 or ref_edge_0575 = 1 or fb_edge_0575 = 1
  echo "dump: a measure at 0.575 V failed"
  let failures = failures + 1
else
  let dump_error_0575_mv = hold_0575*1e3
  let residual_0575_fc = current_0575*period*1e15
  let lock_offset_0575_ps = (fb_edge_0575 - ref_edge_0575)*1e12
  echo "dump_error_0575_mv = $&dump_error_0575_mv"
  echo "residual_0575_fc = $&residual_0575_fc"
  echo "lock_offset_0575_ps = $&lock_offset_0575_ps"
  * A charge left over means the servo has not locked. 0.2 fC is 2.7 ps from the lock point, which moves
  * the hold by at most 0.3 mV.
  if abs(residual_0575_fc) > 0.2
    echo "dump: no lock at 0.575 V"
    let failures = failures + 1
  end
  if abs(dump_error_0575_mv) > largest
    let largest = abs(dump_error_0575_mv)
  end
end

* AT 0.8 V
let hold_080 = 1
let current_080 = 1
let ref_edge_080 = 1
let fb_edge_080 = 1
let difference_080 = v(xcp_080.dump) - v(filter_080)
meas tran hold_080 avg difference_080 from=window to=window_end
meas tran current_080 avg i(vsense_080) from=window to=window_end
meas tran ref_edge_080 when v(ref_080)=half rise=1 td=window
meas tran fb_edge_080 when v(fb_080)=half rise=1 td=window
if hold_080 = 1 or current_080 = 1 or ref_edge_080 = 1 or fb_edge_080 = 1
  echo "dump: a measure at 0.8 V failed"
  let failures = failures + 1
else
  let dump_error_080_mv = hold_080*1e3
  let residual_080_fc = current_080*period*1e15
  let lock_offset_080_ps = (fb_edge_080 - ref_edge_080)*1e12
  echo "dump_error_080_mv = $&dump_error_080_mv"
  echo "residual_080_fc = $&residual_080_fc"
  echo "lock_offset_080_ps = $&lock_offset_080_ps"
  * A charge left over means the servo has not locked. 0.2 fC is 2.7 ps from the lock point, which moves
  * the hold by at most 0.3 mV.
  if abs(residual_080_fc) > 0.2
    echo "dump: no lock at 0.8 V"
    let failures = failures + 1
  end
  if abs(dump_error_080_mv) > largest
    let largest = abs(dump_error_080_mv)
  end
end

* FIGURE
* Printed only when every point measured and locked, so a failed point fails the row.
if failures = 0
  echo "dump_hold_mv = $&largest"
end
.endc

.end
