.subckt refbuf vdd vss in out

* INPUT STAGE
xmn1 mid in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; small gate load on the 50 ohm line
xmp1 mid in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; 2x pmos for a centred threshold

* OUTPUT STAGE
xmn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives pfd ref, divider and wire
xmp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ; 2x nmos for equal rise and fall

* WIRING
xw1 mid vss cparasitic c=0.5f
xw2 out vss cparasitic c=4f ; route to the pfd and the reference divider

.ends refbuf
