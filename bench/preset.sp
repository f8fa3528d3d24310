preset codes into the loop filter

* SUPPLY
vsupply vdd 0 {vdd}

* CODE SEQUENCE 2 1 3 0
vsel1 sel1_source 0 pwl(0 0 10n 0 10.1n {vdd} 3.01u {vdd} 3.0101u 0 6.01u 0 6.0101u {vdd} 9.01u {vdd} 9.0101u 0)
vsel0 sel0_source 0 pwl(0 0 3.01u 0 3.0101u {vdd} 9.01u {vdd} 9.0101u 0)
rsel1 sel1_source sel1 1k ; logic output stand-in
rsel0 sel0_source sel0 1k

x1 vdd 0 sel0 sel1 vctrl preset
x2 cp vctrl 0 lpf

* NEIGHBOUR LOADS
xpump cp 0 cparasitic c=30f ; pump output
* The VCO's tail is off, so that the load is its control-side capacitance at the operating bias
* without a 7.5 GHz oscillation in a microsecond transient.
xvco vdd 0 tank_p tank_n vctrl 0 0 0 0 vdd vco
xcoil tank_p tank_n coil

* COUNT RESOLUTION
* One count of a window, as control voltage, at the lowest reference and the steepest local gain.
.param reference_low=230e6
.param kvco_steep=470e6
.param search_tolerance={reference_low/8/kvco_steep}
.param gain_tolerance={reference_low/48/kvco_steep}
.csparam search_tolerance={search_tolerance}
.csparam gain_tolerance={gain_tolerance}

* Start with the filter discharged, as after power-up with the pump off.
.ic v(vctrl)=0 v(cp)=0 v(x2.zero)=0

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1
tran 1n 9.4u

* SETTLED LEVELS
meas tran v_mid avg v(vctrl) from=2.9u to=3.0u
meas tran v_low avg v(vctrl) from=5.9u to=6.0u
meas tran v_high avg v(vctrl) from=8.9u to=9.0u
meas tran i_on avg i(vsupply) from=2.9u to=3.0u
meas tran i_off avg i(vsupply) from=9.3u to=9.4u

* SETTLING TO 1 MV
let t_mid = 1
let t_low = 1
let t_high = 1
let mid_band = v_mid - 1m
let low_band = v_low + 1m
let high_band = v_high - 1m
meas tran t_mid when v(vctrl)=$&mid_band rise=last from=10n to=3.0u
meas tran t_low when v(vctrl)=$&low_band fall=last from=3.01u to=6.0u
meas tran t_high when v(vctrl)=$&high_band rise=last from=6.01u to=9.0u

* RELEASE
let v_release = 1
let v_after = -1
meas tran v_release find v(vctrl) at=9.009u
meas tran v_after find v(vctrl) at=9.21u

* SETTLING TO ONE COUNT
let t_count_mid = 1
let t_count_low = 1
let t_count_high = 1
let count_mid_band = v_mid - search_tolerance
let count_low_band = v_low + gain_tolerance
let count_high_band = v_high - gain_tolerance
meas tran t_count_mid when v(vctrl)=$&count_mid_band rise=last from=10n to=3.0u
meas tran t_count_low when v(vctrl)=$&count_low_band fall=last from=3.01u to=6.0u
meas tran t_count_high when v(vctrl)=$&count_high_band rise=last from=6.01u to=9.0u
let t_count_search_ns = (t_count_mid - 10n)*1e9
let t_count_gain_low_ns = (t_count_low - 3.01u)*1e9
let t_count_gain_high_ns = (t_count_high - 6.01u)*1e9
let t_count_gain_ns = t_count_gain_low_ns
if t_count_gain_high_ns > t_count_gain_ns
  let t_count_gain_ns = t_count_gain_high_ns
end

let t_settle_mid_ns = (t_mid - 10n)*1e9
let t_settle_low_ns = (t_low - 3.01u)*1e9
let t_settle_high_ns = (t_high - 6.01u)*1e9
let drift_mv = (v_after - v_release)*1e3
let i_ladder_ua = -i_on*1e6
let i_off_na = -i_off*1e9
echo "v_low = $&v_low"
echo "v_mid = $&v_mid"
echo "v_high = $&v_high"
echo "t_settle_mid_ns = $&t_settle_mid_ns"
echo "t_settle_low_ns = $&t_settle_low_ns"
echo "t_settle_high_ns = $&t_settle_high_ns"
echo "drift_mv = $&drift_mv"
echo "t_count_search_ns = $&t_count_search_ns"
echo "t_count_gain_low_ns = $&t_count_gain_low_ns"
echo "t_count_gain_high_ns = $&t_count_gain_high_ns"
echo "t_count_gain_ns = $&t_count_gain_ns"
echo "i_ladder_ua = $&i_ladder_ua"
echo "i_off_na = $&i_off_na"
.endc
.end
