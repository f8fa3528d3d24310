.subckt pfd vdd vss ref fb up upb dn dnb

* REF LATCH
* up_charge and up_latch hold their state dynamically for up to half a reference period, so keep the reference above a few MHz.
xmp1 up_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 up_charge ref up_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; small ref gate load
xmn1 up_charge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; reset leads reset_bar by one inverter, so up_charge falls with reset_bar
xmp3 up_latch up_charge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp4 up_latch reset_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ; fast release pays for the reset driver's delay in the overlap
xmn2 up_latch ref up_foot vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 3u stack: the latch settles within the overlap, so the first and second sides release alike
xmn3 up_foot up_charge up_tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn4 up_tail reset_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; cuts the pull-down so xmp4 does not fight it

* FB LATCH
xmp5 dn_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp6 dn_charge fb dn_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn5 dn_charge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp7 dn_latch dn_charge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp8 dn_latch reset_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xmn6 dn_latch fb dn_foot vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn7 dn_foot dn_charge dn_tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn8 dn_tail reset_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* RESET
* The nand drives one inverter and two inverters drive the latch gates: reset_bar falls sharply about 125 ps
* after the second latch fires, 40 ps later than from a nand on the latch gates, when both latches and their
* output chains have settled, so the first and second pulses end alike.
xmn9 reset_nand up_mid reset_foot vss sg13_lv_nmos w=6u l=0.13u ng=4 ; series pair, 30 ps into the reset inverter
xmn10 reset_foot dn_mid vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmp9 reset_nand up_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; release edge is not timing-critical
xmp10 reset_nand dn_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn11 reset reset_nand vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; charge nodes and the reset_bar driver
xmp11 reset reset_nand vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xmn20 reset_bar reset vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ; 18u of latch gates, a sharp edge whatever the latch depth
xmp20 reset_bar reset vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8

* UP OUTPUTS
* up_mid feeds the nand only; up_buf feeds the outputs, so the nand's kick when the other side fires
* does not move the up edge.
xmn12 up_mid up_latch vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp12 up_mid up_latch vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; drives the nand
xmn23 up_buf up_latch vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp23 up_buf up_latch vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ; drives both output paths
xmn14 up_pass vdd up_buf vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ; pass gate matches the upb path to the two-inverter up path
xmp14 up_pass vss up_buf vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
xmn13 upb up_pass vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp13 upb up_pass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same drive as up
xmn21 up_pre up_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp21 up_pre up_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn15 up up_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp15 up up_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; full swing into the pump's 8u nand within the pulse

* DN OUTPUTS
xmn16 dn_mid dn_latch vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp16 dn_mid dn_latch vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn24 dn_buf dn_latch vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp24 dn_buf dn_latch vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xmn18 dn_pass vdd dn_buf vss sg13_lv_nmos w=1.3u l=0.13u ng=1
xmp18 dn_pass vss dn_buf vdd sg13_lv_pmos w=2.6u l=0.13u ng=1
xmn17 dnb dn_pass vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp17 dnb dn_pass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn22 dn_pre dn_buf vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp22 dn_pre dn_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn19 dn dn_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp19 dn dn_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* WIRING
xw1 up vss cparasitic c=2f
xw2 upb vss cparasitic c=2f
xw3 dn vss cparasitic c=2f
xw4 dnb vss cparasitic c=2f
xw5 reset_bar vss cparasitic c=0.5f
xw6 reset_nand vss cparasitic c=0.5f

.ends pfd
