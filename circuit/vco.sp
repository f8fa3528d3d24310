.subckt vco vdd vss tp tn vctrl band0 band1 band2 band3 ib
* TAIL MIRROR
xmb ib ib vdd vdd sg13_lv_pmos w=20u l=0.3u ng=1 ; 100 uA sunk at ib, low overdrive; on the axis between the tail's halves
xmt tail ib vdd vdd sg13_lv_pmos w=500u l=0.3u ng=25 ; 25x, wide for the 0.17 V left across it; 20 um fingers as xmb's, so the ratio holds
xcb ib vdd cap_cmim w=15u l=15u ; filters mirror noise
xct tail vss cap_cmim w=25u l=25u ; holds the tail at 2f

* CROSS-COUPLED PAIRS
xmp1 tp tn tail vdd sg13_lv_pmos w=96u l=0.13u ng=8 ; twice the NMOS for equal drive; four units of two 12 um fingers, common centroid
xmp2 tn tp tail vdd sg13_lv_pmos w=96u l=0.13u ng=8
xmn1 tp tn vss vss sg13_lv_nmos w=48u l=0.13u ng=8 ; room for both pairs under 1.2 V at 2.2 mA; four units of two 6 um fingers
xmn2 tn tp vss vss sg13_lv_nmos w=48u l=0.13u ng=8

* VARACTOR
* PMOS in inversion, gate on vctrl, with source, drain and well AC-coupled to the tank and held at vdd,
* so the gate never sees more than vdd plus the swing at the coupling node. Once the swing is averaged
* the thick-oxide part steps near vctrl = 0.45 V and the thin-oxide part near 0.8 V, and their sum has
* a nearly even gain over the control range at every corner. Each side has its own well, tied to its
* source and drain so that the swing never forward-biases the junctions. Rb (Cc + Cv) is near 1 ns, so
* vctrl sees a plain capacitance up to well above the loop band.
xcvp tp varp cap_cmim w=18.3u l=18.3u ; 0.5 pF, large against the varactor to widen its swing
xcvn tn varn cap_cmim w=18.3u l=18.3u
xrvp vdd varp vss rppd w=1u l=4.75u ; 1.3 k, about 7 % of the tank Q
xrvn vdd varn vss rppd w=1u l=4.75u
xvhp varp vctrl varp varp sg13_hv_pmos w=58u l=0.4u ng=8 rfmode=1 ; most of the tuning; 7.25 um fingers strapped at both ends
xvhn varn vctrl varn varn sg13_hv_pmos w=58u l=0.4u ng=8 rfmode=1
xvlp varp vctrl varp varp sg13_lv_pmos w=18u l=0.25u ng=3 rfmode=1 ; lifts the gain near the top of the range (the balance with xvhp is pending at ff)
xvln varn vctrl varn varn sg13_lv_pmos w=18u l=0.25u ng=3 rfmode=1

* BAND DECODE
xi0p band0b band0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi0n band0b band0 vss vss sg13_lv_nmos w=1u l=0.13u
xi1p band1b band1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1n band1b band1 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p band2b band2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n band2b band2 vss vss sg13_lv_nmos w=1u l=0.13u
xi3p band3b band3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n band3b band3 vss vss sg13_lv_nmos w=1u l=0.13u

* CAPACITOR BANK
* An open switch has its plates pulled to vdd through the resistors, which reverse-biases its
* junctions against the tank swing and keeps the off capacitance low. Bits 0 and 1 are drawn
* a few percent large because every bit carries the same resistors, whose parasitic weighs most
* on the smallest bit.
xc0p tp b0p cap_cmim w=4.12u l=4.12u
xc0n tn b0n cap_cmim w=4.12u l=4.12u
xs0 b0p band0 b0n vss sg13_lv_nmos w=15u l=0.13u ng=2 ; branch Q about 35 when closed; 7.5 um fingers in every bit
xr0p b0p band0b vss rppd w=0.5u l=10u b=5 ; 32.5 k in six 10 um stripes
xr0n b0n band0b vss rppd w=0.5u l=10u b=5

xc1p tp b1p cap_cmim w=4.1u l=8.1u
xc1n tn b1n cap_cmim w=4.1u l=8.1u
xs1 b1p band1 b1n vss sg13_lv_nmos w=30u l=0.13u ng=4
xr1p b1p band1b vss rppd w=0.5u l=10u b=5
xr1n b1n band1b vss rppd w=0.5u l=10u b=5

xc2p tp b2p cap_cmim w=8u l=8.05u
xc2n tn b2n cap_cmim w=8u l=8.05u
xs2 b2p band2 b2n vss sg13_lv_nmos w=60u l=0.13u ng=8
xr2p b2p band2b vss rppd w=0.5u l=10u b=5
xr2n b2n band2b vss rppd w=0.5u l=10u b=5

xc3p tp b3p cap_cmim w=8u l=16u
xc3n tn b3n cap_cmim w=8u l=16u
xs3 b3p band3 b3n vss sg13_lv_nmos w=120u l=0.13u ng=16
xr3p b3p band3b vss rppd w=0.5u l=10u b=5
xr3n b3n band3b vss rppd w=0.5u l=10u b=5

* FIXED TANK CAPACITANCE
xcf1 tp tn cap_cmim w=2.75u l=2.75u ; sets band 0 at the top of the range with the drawn core's wiring
xcf2 tn tp cap_cmim w=2.75u l=2.75u ; mirrored plates keep the tank symmetric

.ends vco
