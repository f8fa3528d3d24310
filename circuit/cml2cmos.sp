.subckt cml2cmos vdd vss inp inn out

* INPUT PAIR
* The pair adds the gain that the inverters lack at ss. Its small tail resistor lets the
* conducting side fall to about 0.43 V, so the stage swings about 0.55 V at ss and the first
* inverters switch rather than sit near their trip points.
xmin amp_n inp tail vss sg13_lv_nmos w=5u l=0.13u ng=2 ; gain against the load it puts on the divider
xmip amp_p inn tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xrlp vdd amp_p vss rppd w=1u l=10u                  ; 2.6k at tt, so the stage still has gain at 4.1 GHz at ss
xrln vdd amp_n vss rppd w=1u l=10u
xrt tail vss vss rppd w=1.8u l=4u                   ; 610 ohm at tt, about 0.3 mA

* INPUT COUPLING
xccp amp_p gate_p cap_cmim w=8u l=8u                ; 96 fF, loses under 10% into the inverter gate
xccn amp_n gate_n cap_cmim w=8u l=8u

* SELF-BIASED INVERTERS
xmp1p first_p gate_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; large against the fixed gate and resistor load
xmn1p first_p gate_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp1n first_n gate_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn1n first_n gate_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrfp first_p gate_p vss rppd w=0.5u l=30u           ; 15k holds each gate at its own trip point
xrfn first_n gate_n vss rppd w=0.5u l=30u

* SECOND STAGE AND KEEPER
xmp2p second_p first_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same ratio as the first, so the trip points match
xmn2p second_p first_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp2n second_n first_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2n second_n first_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* The keeper averages the edges of the two paths and so centres the duty cycle. Placed one stage
* earlier, or made stronger, it latched at ss.
xmpkp second_p second_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnkp second_p second_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpkn second_n second_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnkn second_n second_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT DRIVER
xmpd drive second_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ; fanout near 2.5 into the output stage
xmnd drive second_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpo out drive vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 ; 100 fF within a half period at ss
xmno out drive vss vss sg13_lv_nmos w=12u l=0.13u ng=5

* WIRE LOADS
xwap amp_p vss cparasitic c=1f
xwan amp_n vss cparasitic c=1f
xwgp gate_p vss cparasitic c=1f
xwgn gate_n vss cparasitic c=1f
xwdr drive vss cparasitic c=2f
xwout out vss cparasitic c=3f
.ends cml2cmos
