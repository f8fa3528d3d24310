.subckt preset vdd vss sel0 sel1 vctrl

* INPUT INVERTERS
xmi0p sel0_n sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic only
xmi0n sel0_n sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p sel1_n sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi1n sel1_n sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* DECODE LOW
xmlp1 low_n sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlp2 low_n sel1_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmln1 low_n sel0 low_stack vss sg13_lv_nmos w=1u l=0.13u ; doubled for the series pair
xmln2 low_stack sel1_n vss vss sg13_lv_nmos w=1u l=0.13u
xmlip low low_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlin low low_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* DECODE MIDDLE
xmmp1 middle_n sel0_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmmp2 middle_n sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmmn1 middle_n sel0_n middle_stack vss sg13_lv_nmos w=1u l=0.13u
xmmn2 middle_stack sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xmmip middle middle_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmmin middle middle_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* DECODE HIGH
xmhp1 high_n sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhp2 high_n sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhn1 high_n sel0 high_stack vss sg13_lv_nmos w=1u l=0.13u
xmhn2 high_stack sel1 vss vss sg13_lv_nmos w=1u l=0.13u
xmhip high high_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhin high high_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* DECODE ANY CODE
xmap1 active sel0_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmap2 active sel1_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xman1 active sel0_n active_stack vss sg13_lv_nmos w=1u l=0.13u
xman2 active_stack sel1_n vss vss sg13_lv_nmos w=1u l=0.13u

* LADDER
xr4 vdd tap_high vss rppd w=1u l=25.5u ; 6.66 k, top third
xr3 tap_high tap_middle vss rppd w=1u l=14.28u ; 3.76 k
xr2 tap_middle tap_low vss rppd w=1u l=14.2u ; 3.74 k
xr1 tap_low foot vss rppd w=1u l=21.71u ; 5.84 k less the 160 ohm of the foot switch
xmfoot foot active vss vss sg13_lv_nmos w=4u l=0.13u ; 160 ohm, off in code 0 so the ladder draws nothing
* The taps float to vdd in code 0, so each off gate holds up to 0.85 V and leaks into vctrl, about 1 nA at tt.

* TRANSMISSION GATES
xmtln tap_low low vctrl vss sg13_lv_nmos w=2u l=0.13u ; under 1 k with the PMOS over the 0.35 to 0.8 V range
xmtlp tap_low low_n vctrl vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS for equal on-resistance
xmtmn tap_middle middle vctrl vss sg13_lv_nmos w=2u l=0.13u
xmtmp tap_middle middle_n vctrl vdd sg13_lv_pmos w=4u l=0.13u
xmthn tap_high high vctrl vss sg13_lv_nmos w=2u l=0.13u
xmthp tap_high high_n vctrl vdd sg13_lv_pmos w=4u l=0.13u
.ends preset
