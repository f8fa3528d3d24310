bias start-up from zero supply

* SUPPLIES
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 5
vload load_supply 0 pwl(0 0 1u {vdd})

* ENABLE FOLLOWS VDD, THEN ONE OFF PULSE
* The off pulse leaves the beta multiplier in its zero-current state, which the ramp alone does not
* reach, so the restart is the real test of the start-up branch.
venable enable_source 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0 3.5u 0 3.5001u {vdd})
renable enable_source en 1k ; logic output stand-in

x1 vdd 0 en ib_vco ib_cml ib_cp bias

* NEIGHBOUR DIODES
vam_vco load_supply vco_source 0
xload_vco ib_vco ib_vco vco_source vco_source sg13_lv_pmos w=20u l=0.5u ng=4 ; VCO tail reference diode
vam_cml ib_cml cml_load 0
xload_cml cml_load cml_load 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ; CML tail reference diode
vam_cp ib_cp cp_load 0
xload_cp cp_load cp_load 0 0 sg13_lv_nmos w=1.6u l=0.5u ng=1 ; pump DAC reference diode

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1
tran 0.5n 4.5u

* SETTLED VALUES
meas tran i_vco avg i(vam_vco) from=2.5u to=3u
meas tran i_cml avg i(vam_cml) from=2.5u to=3u
meas tran i_cp avg i(vam_cp) from=2.5u to=3u
meas tran v_res avg v(x1.vres) from=2.5u to=3u
meas tran i_supply avg i(vsupply) from=2.5u to=3u
meas tran v_vco avg v(ib_vco) from=2.5u to=3u
meas tran v_cml avg v(ib_cml) from=2.5u to=3u
meas tran v_cp avg v(ib_cp) from=2.5u to=3u
meas tran v_supply avg v(supply) from=2.5u to=3u

* START-UP TIME
let t_start = 1
let v_target = 0.9*v_res
meas tran t_start when v(x1.vres)=$&v_target rise=1

* OFF AND RESTART
let t_restart = 1
let i_restart = 0
meas tran i_off avg i(vsupply) from=3.3u to=3.5u
meas tran t_restart when v(x1.vres)=$&v_target rise=1 td=3.5u
meas tran i_restart avg i(vam_cml) from=4.3u to=4.5u

let i_vco_ua = i_vco*1e6
let i_cml_ua = i_cml*1e6
let i_cp_ua = i_cp*1e6
let vref_v = v_res
let t_start_ns = t_start*1e9
let t_restart_ns = (t_restart - 3.5u)*1e9
let i_off_na = -i_off*1e9
let i_cml_restart_ua = i_restart*1e6
let power_mw = -i_supply*v_supply*1e3
let i_own_ua = -i_supply*1e6 - i_cml_ua - i_cp_ua
echo "i_vco_ua = $&i_vco_ua"
echo "i_cml_ua = $&i_cml_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "vref_v = $&vref_v"
echo "t_start_ns = $&t_start_ns"
echo "power_mw = $&power_mw"
echo "t_restart_ns = $&t_restart_ns"
echo "i_cml_restart_ua = $&i_cml_restart_ua"
echo "i_off_na = $&i_off_na"
echo "i_own_ua = $&i_own_ua"
echo "v_vco_node = $&v_vco"
echo "v_cml_node = $&v_cml"
echo "v_cp_node = $&v_cp"
.endc
.end
