.subckt cml2cmos vdd vss inp inn out

* INPUT COUPLING
xccp inp gate_p cap_cmim w=5u l=5u                  ; 38 fF, several times the inverter gate
xccn inn gate_n cap_cmim w=5u l=5u

* SELF-BIASED INVERTERS
xmp1p first_p gate_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn1p first_p gate_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp1n first_n gate_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn1n first_n gate_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrfp first_p gate_p vss rppd w=0.5u l=40u           ; 20k holds each gate at its own trip point
xrfn first_n gate_n vss rppd w=0.5u l=40u

* GAIN STAGES
xmp2p second_p first_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; same ratio as the first, so every trip point matches
xmn2p second_p first_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2n second_n first_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn2n second_n first_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp3p third_p second_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn3p third_p second_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp3n third_n second_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn3n third_n second_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp4p fourth_p third_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn4p fourth_p third_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp4n fourth_n third_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn4n fourth_n third_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp5p fifth_p fourth_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 2x into the predriver
xmn5p fifth_p fourth_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp5n fifth_n fourth_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn5n fifth_n fourth_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* CROSS-COUPLED KEEPER
xmpkp fifth_p fifth_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; weak, pulls the two paths into antiphase
xmnkp fifth_p fifth_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpkn fifth_n fifth_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnkn fifth_n fifth_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT DRIVER
xmpd drive fifth_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; odd chain, so out follows inp through the inn side
xmnd drive fifth_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpo out drive vdd vdd sg13_lv_pmos w=26u l=0.13u ng=6 ; 100 fF rail to rail at ss, 3.84 GHz
xmno out drive vss vss sg13_lv_nmos w=16u l=0.13u ng=6 ; above 1:2, centres the duty cycle behind the divider
xmpdd drive_dummy fifth_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; balances fifth_p against the driver
xmndd drive_dummy fifth_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* WIRE LOADS
xwgp gate_p vss cparasitic c=1f
xwgn gate_n vss cparasitic c=1f
xwdr drive vss cparasitic c=2f
xwout out vss cparasitic c=3f
.ends cml2cmos
