.subckt bias vdd vss en ib_vco ib_cml ib_cp
ivco ib_vco vss 100u
icml vdd ib_cml 100u
icp vdd ib_cp 20u
.ends bias
