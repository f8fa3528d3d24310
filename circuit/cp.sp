.subckt cp vdd vss up upb dn dnb en icp0 icp1 icp2 icp3 icp4 iref out

* BIAS
xref_switch iref_tail vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; matches the DAC switch of four units
xref iref iref iref_tail vss sg13_lv_nmos w=17u l=1u ng=17 ; 17 fingers, not 16: the sources sit 0.1 V above the diode and run 6% high
xref_decouple iref vss cap_cmim w=18u l=18u ; 0.5 pF keeps drain kicks off the mirror gate
xpbias_sink pbias iref vss vss sg13_lv_nmos w=4u l=1u ng=4 ; 5 uA
xpbias_diode pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4

* CODE INVERTERS
xcode0_p icp0b icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcode0_n icp0b icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcode1_p icp1b icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcode1_n icp1b icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcode2_p icp2b icp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcode2_n icp2b icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcode3_p icp3b icp3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcode3_n icp3b icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcode4_p icp4b icp4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcode4_n icp4b icp4 vss vss sg13_lv_nmos w=0.3u l=0.13u

* ENABLE GATING
* Each steering gate is driven by one NAND or NOR, so the up and down paths carry the same single gate delay.
xen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

xup_out_pa up_out_gate up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; nand of up and en, pull-ups as wide as the pull-downs to match the up and down windows
xup_out_pb up_out_gate en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xup_out_na up_out_gate up up_out_stack vss sg13_lv_nmos w=4u l=0.13u ng=2 ; fast turn-on, so up_source is not left between the switches
xup_out_nb up_out_stack en vss vss sg13_lv_nmos w=4u l=0.13u ng=2

xup_dump_pa up_dump_stack enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; nor of upb and enb, 8u: dump off as fast as out on
xup_dump_pb up_dump_gate upb up_dump_stack vdd sg13_lv_pmos w=8u l=0.13u ng=4
xup_dump_na up_dump_gate upb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xup_dump_nb up_dump_gate enb vss vss sg13_lv_nmos w=2u l=0.13u ng=2

xdown_out_pa down_out_stack enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; nor of dnb and enb, 8u: a slow rise left down_source floating
xdown_out_pb down_out_gate dnb down_out_stack vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdown_out_na down_out_gate dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; ends the down window as early as the up nand ends the up window
xdown_out_nb down_out_gate enb vss vss sg13_lv_nmos w=2u l=0.13u ng=2

xdown_dump_pa down_dump_gate dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; nand of dn and en
xdown_dump_pb down_dump_gate en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdown_dump_na down_dump_gate dn down_dump_stack vss sg13_lv_nmos w=2u l=0.13u
xdown_dump_nb down_dump_stack en vss vss sg13_lv_nmos w=2u l=0.13u

* UP SOURCE
xup0_switch up_tail0 icp0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 2u a unit keeps the drop near 5 mV
xup0 up_source up_bias up_tail0 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; four 1.25 uA fingers a unit
xup1_switch up_tail1 icp1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xup1 up_source up_bias up_tail1 vdd sg13_lv_pmos w=8u l=0.5u ng=8
xup2_switch up_tail2 icp2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xup2 up_source up_bias up_tail2 vdd sg13_lv_pmos w=16u l=0.5u ng=16
xup3_switch up_tail3 icp3b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xup3 up_source up_bias up_tail3 vdd sg13_lv_pmos w=32u l=0.5u ng=32
xup4_switch up_tail4 icp4b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
xup4 up_source up_bias up_tail4 vdd sg13_lv_pmos w=64u l=0.5u ng=64

* DOWN SOURCE
xdown0_switch down_tail0 icp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdown0 down_source iref down_tail0 vss sg13_lv_nmos w=4u l=1u ng=4
xdown1_switch down_tail1 icp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xdown1 down_source iref down_tail1 vss sg13_lv_nmos w=8u l=1u ng=8
xdown2_switch down_tail2 icp2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdown2 down_source iref down_tail2 vss sg13_lv_nmos w=16u l=1u ng=16
xdown3_switch down_tail3 icp3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xdown3 down_source iref down_tail3 vss sg13_lv_nmos w=32u l=1u ng=32
xdown4_switch down_tail4 icp4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16
xdown4 down_source iref down_tail4 vss sg13_lv_nmos w=64u l=1u ng=64

* STEERING
xup_out out up_out_gate up_source vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 80 mV drop at 0.8 V and code 20
xup_dump dump up_dump_gate up_source vdd sg13_lv_pmos w=6u l=0.13u ng=2
xdown_out out down_out_gate down_source vss sg13_lv_nmos w=3u l=0.13u ng=2
xdown_dump dump down_dump_gate down_source vss sg13_lv_nmos w=3u l=0.13u ng=2

* REPLICA UP SOURCE
xreplica_up0_switch replica_up_tail0 icp0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xreplica_up0 replica_up_source up_bias replica_up_tail0 vdd sg13_lv_pmos w=4u l=0.5u ng=4
xreplica_up1_switch replica_up_tail1 icp1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xreplica_up1 replica_up_source up_bias replica_up_tail1 vdd sg13_lv_pmos w=8u l=0.5u ng=8
xreplica_up2_switch replica_up_tail2 icp2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xreplica_up2 replica_up_source up_bias replica_up_tail2 vdd sg13_lv_pmos w=16u l=0.5u ng=16
xreplica_up3_switch replica_up_tail3 icp3b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xreplica_up3 replica_up_source up_bias replica_up_tail3 vdd sg13_lv_pmos w=32u l=0.5u ng=32
xreplica_up4_switch replica_up_tail4 icp4b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
xreplica_up4 replica_up_source up_bias replica_up_tail4 vdd sg13_lv_pmos w=64u l=0.5u ng=64

* REPLICA DOWN SOURCE
xreplica_down0_switch replica_down_tail0 icp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreplica_down0 replica_down_source iref replica_down_tail0 vss sg13_lv_nmos w=4u l=1u ng=4
xreplica_down1_switch replica_down_tail1 icp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xreplica_down1 replica_down_source iref replica_down_tail1 vss sg13_lv_nmos w=8u l=1u ng=8
xreplica_down2_switch replica_down_tail2 icp2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xreplica_down2 replica_down_source iref replica_down_tail2 vss sg13_lv_nmos w=16u l=1u ng=16
xreplica_down3_switch replica_down_tail3 icp3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8
xreplica_down3 replica_down_source iref replica_down_tail3 vss sg13_lv_nmos w=32u l=1u ng=32
xreplica_down4_switch replica_down_tail4 icp4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16
xreplica_down4 replica_down_source iref replica_down_tail4 vss sg13_lv_nmos w=64u l=1u ng=64

* REPLICA SWITCHES
xreplica_up_on replica_mid vss replica_up_source vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; held on, same drop as xup_out
xreplica_down_on replica_mid vdd replica_down_source vss sg13_lv_nmos w=3u l=0.13u ng=2

* SERVO AMPLIFIER
* The servo compares the replica with out itself, not with dump: while up or down is held the buffer cannot
* feed dump, and the up current must stay right then. Both input pairs are needed to cover 0.35 to 0.8 V at 1.14 V.
xservo_n1 servo_mirror_p replica_mid servo_tail_n vss sg13_lv_nmos w=2u l=0.5u ng=2
xservo_n2 up_bias out servo_tail_n vss sg13_lv_nmos w=2u l=0.5u ng=2
xservo_load_p1 servo_mirror_p servo_mirror_p vdd vdd sg13_lv_pmos w=2u l=0.5u
xservo_load_p2 up_bias servo_mirror_p vdd vdd sg13_lv_pmos w=2u l=0.5u
xservo_tail_n servo_tail_n iref vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 2.5 uA

xservo_p1 servo_mirror_n replica_mid servo_tail_p vdd sg13_lv_pmos w=4u l=0.5u ng=2
xservo_p2 up_bias out servo_tail_p vdd sg13_lv_pmos w=4u l=0.5u ng=2
xservo_load_n1 servo_mirror_n servo_mirror_n vss vss sg13_lv_nmos w=1u l=0.5u
xservo_load_n2 up_bias servo_mirror_n vss vss sg13_lv_nmos w=1u l=0.5u
xservo_tail_p servo_tail_p pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ; 2.5 uA

xservo_miller up_bias servo_zero cap_cmim w=36u l=36u ; 2 pF across the replica up source
xservo_null servo_zero replica_mid vss rppd w=1u l=40u ; 10 k keeps the Miller zero in the left half plane down to code 1

* DUMP BUFFER
* Unity follower with the same two input pairs; it holds dump at out but sources or sinks only about 15 uA.
xbuffer_n1 buffer_mirror_p out buffer_tail_n vss sg13_lv_nmos w=4u l=0.5u ng=4
xbuffer_n2 dump dump buffer_tail_n vss sg13_lv_nmos w=4u l=0.5u ng=4
xbuffer_load_p1 buffer_mirror_p buffer_mirror_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xbuffer_load_p2 dump buffer_mirror_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xbuffer_tail_n buffer_tail_n iref vss vss sg13_lv_nmos w=12u l=1u ng=12 ; 15 uA

xbuffer_p1 buffer_mirror_n out buffer_tail_p vdd sg13_lv_pmos w=8u l=0.5u ng=4
xbuffer_p2 dump dump buffer_tail_p vdd sg13_lv_pmos w=8u l=0.5u ng=4
xbuffer_load_n1 buffer_mirror_n buffer_mirror_n vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xbuffer_load_n2 dump buffer_mirror_n vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xbuffer_tail_p buffer_tail_p pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=12 ; 15 uA

xdump_hold dump vss cap_cmim w=18u l=18u ; 0.5 pF takes the step when a switch pair changes over

* WIRE LOADS
xwire_out out vss cparasitic c=3f
xwire_dump dump vss cparasitic c=3f
xwire_up_source up_source vss cparasitic c=2f
xwire_down_source down_source vss cparasitic c=2f
xwire_up_bias up_bias vss cparasitic c=4f
xwire_iref iref vss cparasitic c=4f
xwire_replica_mid replica_mid vss cparasitic c=1f
xwire_up_out_gate up_out_gate vss cparasitic c=1f
xwire_up_dump_gate up_dump_gate vss cparasitic c=1f
xwire_down_out_gate down_out_gate vss cparasitic c=1f
xwire_down_dump_gate down_dump_gate vss cparasitic c=1f

.ends cp
