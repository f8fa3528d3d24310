* cml2cmos
.subckt cml2cmos vdd vss inp inn out

* INPUT COUPLING
xccp inp gate_p cap_cmim w=5u l=5u                  ; 38 fF, several times the inverter gate
xccn inn gate_n cap_cmim w=5u l=5u

* SELF-BIASED INVERTERS
xmp1p first_p gate_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn1p first_p gate_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp1n first_n gate_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn1n first_n gate_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrfp first_p gate_p vss rppd w=0.5u l=40u           ; 20k holds each gate at its own trip point
xrfn first_n gate_n vss rppd w=0.5u l=40u

* GAIN STAGES
xmp2p second_p first_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn2p second_p first_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp2n second_n first_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn2n second_n first_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp3p third_p second_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn3p third_p second_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp3n third_n second_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn3n third_n second_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* CROSS-COUPLED KEEPER
xmpkp third_p third_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; weak, pulls the two paths into antiphase
xmnkp third_p third_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpkn third_n third_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmnkn third_n third_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT DRIVER
xmp4 drive third_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; odd chain, so out follows inp through the inn side
xmn4 drive third_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp5 out drive vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; 100 fF at 3.84 GHz
xmn5 out drive vss vss sg13_lv_nmos w=7u l=0.13u ng=7 ; 7u, not 6u, centres the duty cycle into 100 fF
xmp4d drive_dummy third_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; balances third_p against the driver on third_n
xmn4d drive_dummy third_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* WIRE LOADS
xwgp gate_p vss cparasitic c=1f
xwgn gate_n vss cparasitic c=1f
xwdr drive vss cparasitic c=2f
xwout out vss cparasitic c=3f
.ends cml2cmos
