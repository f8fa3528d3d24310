.subckt pfd vdd vss ref fb up upb dn dnb

* REF LATCH
* up_charge and up_latch hold their state dynamically for up to half a reference period, so keep the reference above a few MHz.
xmp1 up_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 up_charge ref up_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; small ref gate load
xmn1 up_charge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off the overlap path, only needs to finish before reset_bar releases
xmp3 up_latch up_charge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp4 up_latch reset_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; direct reset sets the overlap
xmn2 up_latch ref up_foot vss sg13_lv_nmos w=2u l=0.13u ng=2 ; wide for the three-high stack
xmn3 up_foot up_charge up_tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn4 up_tail reset_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; cuts the pull-down so xmp4 does not fight it

* FB LATCH
xmp5 dn_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp6 dn_charge fb dn_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn5 dn_charge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp7 dn_latch dn_charge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp8 dn_latch reset_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn6 dn_latch fb dn_foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn7 dn_foot dn_charge dn_tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xmn8 dn_tail reset_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* RESET
xmn9 reset_bar up_mid reset_foot vss sg13_lv_nmos w=3u l=0.13u ng=2 ; series pair sized for 40 ps into the latch gates
xmn10 reset_foot dn_mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp9 reset_bar up_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; release edge is not timing-critical
xmp10 reset_bar dn_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn11 reset reset_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load, charge nodes only
xmp11 reset reset_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* UP OUTPUTS
xmn12 up_mid up_latch vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp12 up_mid up_latch vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; drives the nand and the upb inverter
xmn13 upb up_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp13 upb up_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same drive as up
xmn14 up_pass vdd up_latch vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ; pass gate matches the up path to the two-inverter upb path
xmp14 up_pass vss up_latch vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xmn15 up up_pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp15 up up_pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 2x nmos for equal rise and fall

* DN OUTPUTS
xmn16 dn_mid dn_latch vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp16 dn_mid dn_latch vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn17 dnb dn_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp17 dnb dn_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn18 dn_pass vdd dn_latch vss sg13_lv_nmos w=0.65u l=0.13u ng=1
xmp18 dn_pass vss dn_latch vdd sg13_lv_pmos w=1.3u l=0.13u ng=1
xmn19 dn dn_pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp19 dn dn_pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIRING
xw1 up vss cparasitic c=2f
xw2 upb vss cparasitic c=2f
xw3 dn vss cparasitic c=2f
xw4 dnb vss cparasitic c=2f
xw5 reset_bar vss cparasitic c=0.5f

.ends pfd
