.subckt pfd vdd vss ref fb up upb dn dnb

* REF LATCH
xmp1 up_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 up_charge ref up_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn1 up_charge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp3 up_latch up_charge vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn2 up_latch ref up_foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn3 up_foot up_charge vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* FB LATCH
xmp4 dn_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp5 dn_charge fb dn_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn4 dn_charge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp6 dn_latch dn_charge vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn5 dn_latch fb dn_foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn6 dn_foot dn_charge vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* RESET
xmn7 reset_bar up_mid reset_foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn8 reset_foot dn_mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp7 reset_bar up_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp8 reset_bar dn_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn9 reset reset_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp9 reset reset_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* UP OUTPUTS
xmn11 up_mid up_latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp11 up_mid up_latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn12 upb up_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp12 upb up_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn13 up_pass vdd up_latch vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp13 up_pass vss up_latch vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn14 up up_pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp14 up up_pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* DN OUTPUTS
xmn15 dn_mid dn_latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp15 dn_mid dn_latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn16 dnb dn_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp16 dnb dn_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn17 dn_pass vdd dn_latch vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp17 dn_pass vss dn_latch vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn18 dn dn_pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp18 dn dn_pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIRING
xw1 up vss cparasitic c=2f
xw2 upb vss cparasitic c=2f
xw3 dn vss cparasitic c=2f
xw4 dnb vss cparasitic c=2f
xw5 reset vss cparasitic c=1f

.ends pfd
