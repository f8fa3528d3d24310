lpf transimpedance from pump current to control

* SUPPLY AND CONTROL BIAS
vsupply vdd 0 {vdd}
vcontrol control_bias 0 0.575

* LOADED BY THE VCO
* The AC run sees the varactor at its DC bias, about a tenth more capacitance than the oscillating VCO
* presents, so the loaded pole printed here is the lower of the two.
iin 0 cp dc 0 ac 1
rbleed cp control_bias 100meg ; DC path only, low enough to hold vctrl against varactor leakage
x1 cp vctrl 0 lpf
xpump cp 0 cparasitic c=30f ; pump output
xvco vdd 0 tank_p tank_n vctrl 0 0 0 0 vco_bias vco
xcoil tank_p tank_n coil
ivco vco_bias 0 100u

* BARE FILTER
ibare 0 bare_cp dc 0 ac 1
rbare bare_cp control_bias 100meg
x2 bare_cp bare_vctrl 0 lpf
xbare_pump bare_cp 0 cparasitic c=30f
xbare_varactor bare_vctrl 0 cparasitic c=278f ; the oscillating VCO's control capacitance at tt

.control
set num_threads=1
ac dec 100 1k 1g

let z_3mhz_kohm = -1
let phase_3mhz_deg = 999
let bare_z_3mhz_kohm = -1
let bare_phase_3mhz_deg = 999
let c_total_pf = -1
let f_zero_mhz = -1
let f_pole3_mhz = -1
let bare_f_pole3_mhz = -1

* LOOP BAND
meas ac z_mag find vm(vctrl) at=3e6
meas ac z_phase find vp(vctrl) at=3e6
meas ac bare_mag find vm(bare_vctrl) at=3e6
meas ac bare_phase find vp(bare_vctrl) at=3e6
let z_3mhz_kohm = z_mag/1e3
let phase_3mhz_deg = z_phase*180/pi
let bare_z_3mhz_kohm = bare_mag/1e3
let bare_phase_3mhz_deg = bare_phase*180/pi

* TOTAL CAPACITANCE
meas ac z_low find vm(vctrl) at=1e4
let c_total_pf = 1e12/(2*pi*1e4*z_low)

* ZERO AND THIRD POLE
let zero_ratio = vdb(x1.zero) - vdb(cp)
let pole_ratio = vdb(vctrl) - vdb(cp)
let bare_pole_ratio = vdb(bare_vctrl) - vdb(bare_cp)
meas ac f_zero when zero_ratio=-3.0103 fall=1
meas ac f_pole when pole_ratio=-3.0103 fall=1
meas ac f_bare_pole when bare_pole_ratio=-3.0103 fall=1
let f_zero_mhz = f_zero/1e6
let f_pole3_mhz = f_pole/1e6
let bare_f_pole3_mhz = f_bare_pole/1e6

echo "z_3mhz_kohm = $&z_3mhz_kohm"
echo "phase_3mhz_deg = $&phase_3mhz_deg"
echo "c_total_pf = $&c_total_pf"
echo "f_zero_mhz = $&f_zero_mhz"
echo "f_pole3_mhz = $&f_pole3_mhz"
echo "bare_z_3mhz_kohm = $&bare_z_3mhz_kohm"
echo "bare_phase_3mhz_deg = $&bare_phase_3mhz_deg"
echo "bare_f_pole3_mhz = $&bare_f_pole3_mhz"
.endc
.end
