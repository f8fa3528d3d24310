* cml_div2
.subckt cml_div2 vdd vss ckp ckn ip in qp qn ib

* BIAS
xmref ib ib vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; unit of every tail
xcbias ib vss cap_cmim w=12u l=12u                  ; holds the tail bias against the second harmonic

* CLOCK COUPLING
xccp ckp clock_p cap_cmim w=6u l=6u                 ; 54 fF
xccn ckn clock_n cap_cmim w=6u l=6u
xrgp ib clock_p vss rppd w=0.5u l=40u               ; 20k, corner far below 6.9 GHz
xrgn ib clock_n vss rppd w=0.5u l=40u

* MASTER LATCH
xmcm1 track_m clock_p vss vss sg13_lv_nmos w=10u l=0.13u ng=10 ; clocked tail, 5x at rest
xmcm2 hold_m clock_n vss vss sg13_lv_nmos w=10u l=0.13u ng=10
xmdm1 in qn track_m vss sg13_lv_nmos w=8u l=0.13u ng=8 ; data taken inverted from the slave
xmdm2 ip qp track_m vss sg13_lv_nmos w=8u l=0.13u ng=8
xmlm1 in ip hold_m vss sg13_lv_nmos w=8u l=0.13u ng=8
xmlm2 ip in hold_m vss sg13_lv_nmos w=8u l=0.13u ng=8
xrlm1 vdd ip vss rppd w=2u l=2.56u                  ; 350 ohm
xrlm2 vdd in vss rppd w=2u l=2.56u

* SLAVE LATCH
xmcs1 track_s clock_n vss vss sg13_lv_nmos w=10u l=0.13u ng=10
xmcs2 hold_s clock_p vss vss sg13_lv_nmos w=10u l=0.13u ng=10
xmds1 qn ip track_s vss sg13_lv_nmos w=8u l=0.13u ng=8
xmds2 qp in track_s vss sg13_lv_nmos w=8u l=0.13u ng=8
xmls1 qn qp hold_s vss sg13_lv_nmos w=8u l=0.13u ng=8
xmls2 qp qn hold_s vss sg13_lv_nmos w=8u l=0.13u ng=8
xrls1 vdd qp vss rppd w=2u l=2.56u
xrls2 vdd qn vss rppd w=2u l=2.56u

* WIRE LOADS
xwcp clock_p vss cparasitic c=3f
xwcn clock_n vss cparasitic c=3f
xwtm track_m vss cparasitic c=2f
xwhm hold_m vss cparasitic c=2f
xwts track_s vss cparasitic c=2f
xwhs hold_s vss cparasitic c=2f
xwip ip vss cparasitic c=6f                         ; slave input and three buffers
xwin in vss cparasitic c=6f
xwqp qp vss cparasitic c=6f
xwqn qn vss cparasitic c=6f
.ends cml_div2
