.subckt cml2cmos vdd vss inp inn out

* INPUT PAIR
* The pair sets the load on the divider. Its small tail resistor lets the conducting side fall
* well below the common level.
xmin amp_n inp tail vss sg13_lv_nmos w=5u l=0.13u ng=2 ; gain against the load it puts on the divider
xmip amp_p inn tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xrlp vdd amp_p vss rppd w=1u l=10u                  ; 2.6k at tt, so the stage still has gain at 4.1 GHz at ss
xrln vdd amp_n vss rppd w=1u l=10u
xrt tail vss vss rppd w=1.8u l=4u                   ; 610 ohm at tt, about 0.3 mA

* SECOND GAIN STAGE
* The input pair alone gives the first inverters about 0.38 V at 4.1 GHz at ss. They then do not
* switch, and the mean level of each later stage drifts with its edge rates. This stage gives
* them about 0.53 V.
xm2n mid_n amp_p tail2 vss sg13_lv_nmos w=10u l=0.13u ng=2 ; nearly doubles the swing at 4.1 GHz at ss
xm2p mid_p amp_n tail2 vss sg13_lv_nmos w=10u l=0.13u ng=2
xrl2p vdd mid_p vss rppd w=1u l=4.4u                ; 1.14k at tt, pole near 7 GHz with about 20 fF
xrl2n vdd mid_n vss rppd w=1u l=4.4u
xrt2 tail2 vss vss rppd w=4u l=2.5u                 ; 160 ohm at tt, about 0.9 mA below the input pair's level
xwmp mid_p vss cparasitic c=1f
xwmn mid_n vss cparasitic c=1f

* INPUT COUPLING
xccp mid_p gate_p cap_cmim w=11u l=11u              ; 180 fF, scaled with the inverter gate it drives
xccn mid_n gate_n cap_cmim w=11u l=11u

* SELF-BIASED INVERTERS
* At ss and -40 C both inverters sit about 0.1 V above threshold at their trip points. At 4/2 um
* they swung short of the rails at 4.1 GHz, and the driver's mean level pulled the duty to 42 %.
xmp1p first_p gate_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; rail to rail at 4.2 GHz at ss and -40 C
xmn1p first_p gate_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp1n first_n gate_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmn1n first_n gate_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xrfp first_p gate_p vss rppd w=0.5u l=30u           ; 15k holds each gate at its own trip point
xrfn first_n gate_n vss rppd w=0.5u l=30u

* SECOND STAGE AND KEEPER
xmp2p second_p first_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; same ratio as the first, so the trip points match
xmn2p second_p first_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp2n second_n first_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmn2n second_n first_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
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
xwinp inp vss cparasitic c=1f                     ; route from the drawn divider, outside its layout
xwinn inn vss cparasitic c=1f
xwap amp_p vss cparasitic c=1f
xwan amp_n vss cparasitic c=1f
xwgp gate_p vss cparasitic c=1f
xwgn gate_n vss cparasitic c=1f
xwdr drive vss cparasitic c=2f
xwout out vss cparasitic c=3f
.ends cml2cmos
