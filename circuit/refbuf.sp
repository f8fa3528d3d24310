.subckt refbuf vdd vss in out

* INPUT STAGE
xmn1 mid in vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; about 5 fF on the 50 ohm line
xmp1 mid in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; 2x nmos for a threshold near vdd/2

* OUTPUT STAGE
xmn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 25 ps edges into about 12 fF
xmp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ; 2x nmos for equal rise and fall

* WIRING
xw1 mid vss cparasitic c=0.5f
xw2 out vss cparasitic c=4f ; route to the pfd and the reference divider

.ends refbuf
