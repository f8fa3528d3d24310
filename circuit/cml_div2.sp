.subckt cml_div2 vdd vss ckp ckn ip in qp qn ib

* BIAS
xmref ib ib vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2 ; each tail 15x at rest, for the swing across the lower loads
xcbias ib vss cap_cmim w=12u l=12u                  ; holds the tail bias against the second harmonic

* CLOCK COUPLING
xccp ckp clock_p cap_cmim w=5u l=5u                 ; 38 fF keeps the tank load near 22 fF a side
xccn ckn clock_n cap_cmim w=5u l=5u
xrgp ib clock_p vss rppd w=0.5u l=10u b=3           ; 21 k in four 10 um stripes, corner far below 6.9 GHz
xrgn ib clock_n vss rppd w=0.5u l=10u b=3

* MASTER LATCH
* The clock drives the tails themselves: three devices in a stack leave the pairs no headroom at 1.14 V.
* Above the mirror's rest current the tails run class AB, so the supply current grows with the tank swing.
xmcm1 track_m clock_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 3 um fingers, drawn as two halves on either side of the latch axis
xmcm2 hold_m clock_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmdm1 in qn track_m vss sg13_lv_nmos w=16u l=0.13u ng=4 ; wide for gm/I, regenerates within a half cycle
xmdm2 ip qp track_m vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 4 um fingers keep the drawn latch narrow and its output wiring short
xmlm1 in ip hold_m vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 3 um fingers, a weaker hold lets the latch track above 8.4 GHz at ss
xmlm2 ip in hold_m vss sg13_lv_nmos w=12u l=0.13u ng=4
xrlm1 vdd ip vss rppd w=2.4u l=4.4u                 ; 490 ohm, a shorter output time constant for 8.45 GHz at ss
xrlm2 vdd in vss rppd w=2.4u l=4.4u

* SLAVE LATCH
xmcs1 track_s clock_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmcs2 hold_s clock_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xmds1 qn ip track_s vss sg13_lv_nmos w=16u l=0.13u ng=4
xmds2 qp in track_s vss sg13_lv_nmos w=16u l=0.13u ng=4
xmls1 qn qp hold_s vss sg13_lv_nmos w=12u l=0.13u ng=4
xmls2 qp qn hold_s vss sg13_lv_nmos w=12u l=0.13u ng=4
xrls1 vdd qp vss rppd w=2.4u l=4.4u
xrls2 vdd qn vss rppd w=2.4u l=4.4u
.ends cml_div2
