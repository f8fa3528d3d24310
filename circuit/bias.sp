.subckt bias vdd vss en ib_vco ib_cml ib_cp

* ENABLE
xmen_p disable en vdd vdd sg13_lv_pmos w=1u l=0.13u ; logic only
xmen_n disable en vss vss sg13_lv_nmos w=0.5u l=0.13u

* BETA MULTIPLIER
xmb1 nbeta nbeta vss vss sg13_lv_nmos w=2u l=2u ; unit side of the 1:4 pair, long for matching
xmb2 pbeta nbeta ssense vss sg13_lv_nmos w=8u l=2u ng=4 ; four units over the source resistor
xrb ssense vss vss rppd w=1u l=38.4u ; 10 k sets about 14 uA
xmb3 pbeta pbeta vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; wide so the amplifier tail keeps headroom at 1.14 V
xmb4 nbeta pbeta vdd vdd sg13_lv_pmos w=16u l=1u ng=4

* START-UP
xms1 start disable vdd vdd sg13_lv_pmos w=0.5u l=10u ; weak pull-up, well under 1 uA
xms2 start nbeta vss vss sg13_lv_nmos w=2u l=0.13u ; strong against the pull-up once nbeta rises
xms3 pbeta start nbeta vss sg13_lv_nmos w=1u l=0.5u ; injects until the loop runs

* SHUTDOWN
xmd1 start disable vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum, holds a node only
xmd2 nbeta disable vss vss sg13_lv_nmos w=0.5u l=0.13u
xmd3 pbeta en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmd4 pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmd5 ngate disable vss vss sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE DIVIDER
xrd1 vdd tap1 vss rppd w=1u l=77u ; five equal 20 k units, 12 uA
xrd2 tap1 tap2 vss rppd w=1u l=77u
xrd3 tap2 vref vss rppd w=1u l=77u
xrd4 vref tap3 vss rppd w=1u l=77u
xrd5 tap3 divider_foot vss rppd w=1u l=76.4u ; short by the 160 ohm of the foot switch
xmd6 divider_foot en vss vss sg13_lv_nmos w=4u l=0.13u ; 160 ohm, 1 mV on vref
* The foot switch also lifts vref to vdd when off. Without it, pgate held at vdd feeds the pair backwards
* through xma3 and the block draws about 46 uA while disabled.

* AMPLIFIER
xma1 tail pbeta vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; copies the beta current
xma2 adiode vres tail vdd sg13_lv_pmos w=8u l=1u ng=4 ; PMOS pair for the 0.48 V common mode, long for low offset
xma3 pgate vref tail vdd sg13_lv_pmos w=8u l=1u ng=4
xma4 adiode adiode vss vss sg13_lv_nmos w=1u l=2u ; narrow so the diode sits near pgate, low systematic offset
xma5 pgate adiode vss vss sg13_lv_nmos w=1u l=2u
xcc pgate vdd cap_cmim w=26u l=26u ; 1 pF dominant pole, keeps the resistor node pole outside the loop bandwidth

* MASTER
xmm vres pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; unit of every PMOS mirror, long for output resistance
xrm vres vss vss rppd w=1u l=92.6u ; 24 k, same width as the filter resistors so the pump current tracks R1

* OUTPUTS
xmo1 ib_cml pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ; five units
xmo2 ib_cp pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; one unit
xmo3 ngate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; one unit into the NMOS diode
xmo4 ngate ngate vss vss sg13_lv_nmos w=2u l=2u ; diode near 0.57 V, close to the VCO node
xmo5 ib_vco ngate vss vss sg13_lv_nmos w=10u l=2u ng=5 ; five units
.ends bias
