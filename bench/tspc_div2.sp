* TSPC halving chain behind the divider and its feedback buffer, divide by sixteen

.param fclk=3.76g
.param common=0.6
.param amplitude=0.5
.param edge=25p
.param buffered=1

* SUPPLIES
vdd vdd 0 {vdd}
vsource supply 0 {vdd}
vrail rail_supply 0 {vdd}
vdivider divider 0 {vdd}
vbuffer buffer 0 {vdd}
vphase detector 0 {vdd}

* PHASE BUFFER INPUT STAGE
* Repeats the devices of the buffer's own subcircuit that lie in its input pair and second stage
* (tests/test_decks.py compares them).
.subckt cml2cmos_input vdd vss inp inn
xmin amp_n inp tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xmip amp_p inn tail vss sg13_lv_nmos w=5u l=0.13u ng=2
xrlp vdd amp_p vss rppd w=1u l=10u
xrln vdd amp_n vss rppd w=1u l=10u
xrt tail vss vss rppd w=1.8u l=4u
xm2n mid_n amp_p tail2 vss sg13_lv_nmos w=10u l=0.13u ng=2
xm2p mid_p amp_n tail2 vss sg13_lv_nmos w=10u l=0.13u ng=2
xrl2p vdd mid_p vss rppd w=1u l=4.4u
xrl2n vdd mid_n vss rppd w=1u l=4.4u
xrt2 tail2 vss vss rppd w=4u l=2.5u
xwmp mid_p vss cparasitic c=1f
xwmn mid_n vss cparasitic c=1f
xwinp inp vss cparasitic c=1f
xwinn inn vss cparasitic c=1f
xwap amp_p vss cparasitic c=1f
xwan amp_n vss cparasitic c=1f
.ends cml2cmos_input

* PFD FB INPUT
* With ref held low the pfd parks with dn high and reset low, and only its fb latch still moves. These
* are the devices of the pfd's own subcircuit on that latch, its reset_bar driver and the gates on
* dn_latch (tests/test_decks.py compares them).
.subckt pfd_fb_input vdd vss fb reset
xmp5 dn_stack reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp6 dn_charge fb dn_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn5 dn_charge reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp7 dn_latch dn_charge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmp8 dn_latch reset_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xmn6 dn_latch fb dn_foot vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn7 dn_foot dn_charge dn_tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn8 dn_tail reset_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn20 reset_bar reset vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmp20 reset_bar reset vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8
xmn16 dn_mid dn_latch vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp16 dn_mid dn_latch vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn24 dn_buf dn_latch vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp24 dn_buf dn_latch vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xw5 reset_bar vss cparasitic c=0.5f
.ends pfd_fb_input

* Each run builds one of two independent circuits: the divider, its buffers and the buffered chain,
* or the rail chain alone. Neither reads the other, so each transient holds only the devices it measures.
.if (buffered == 1)

* TANK-LIKE CLOCK
vsp tank_p 0 sin({common} {amplitude} {2*fclk} 0 0 0)
vsn tank_n 0 sin({common} {amplitude} {2*fclk} 0 0 180)
rsp tank_p ckp 100                    ; tank source impedance
rsn tank_n ckn 100
xtp ckp 0 cparasitic c=20f
xtn ckn 0 cparasitic c=20f

* DIVIDER
* The feedback buffer sees the divider's own output levels and impedance at every corner. The five
* phase buffers load the divider through their input pairs alone, so each is cut to its input pair and
* second gain stage; their inverters and 100 fF loads drive nothing that this deck reads.
xrib divider ib 0 rppd w=1u l=18.9u   ; 93 uA into ib at tt
xdivider divider 0 ckp ckn ip in qp qn ib cml_div2
* A symmetric start can leave both latches balanced, so a 20 fC kick into ip starts the divider. The
* kick comes after the operating point, so the feedback buffer starts balanced. An .ic on ip and in
* charged its coupling capacitors unbalanced instead, and their recovery held off the first clock edge
* until 2.6 ns at ss.
ikick ip 0 pulse(0 1m 0 5p 5p 15p 1)

* BUFFERS AND LOADS
xbuffer buffer 0 ip in clk cml2cmos
x0 buffer 0 ip in cml2cmos_input
x180 buffer 0 in ip cml2cmos_input
x90 buffer 0 qp qn cml2cmos_input
x270 buffer 0 qn qp cml2cmos_input
xdummy buffer 0 qp qn cml2cmos_input

* BUFFERED CHAIN
x1 supply 0 clk half tspc_div2
x2 supply 0 half quarter tspc_div2
x3 supply 0 quarter eighth tspc_div2
x4 supply 0 eighth out tspc_div2
.ic v(x1.outb)=0 v(x2.outb)=0 v(x3.outb)=0 v(x4.outb)=0

* PFD LOAD
xpfd detector 0 out 0 pfd_fb_input

.else

* RAIL CHAIN
* An ideal rail-to-rail clock through 200 ohm separates the divider's own limit from the swing the
* buffer delivers at the slow corner.
vclk drive 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclk drive rail_clk 200
xr1 rail_supply 0 rail_clk rail_half tspc_div2
xr2 rail_supply 0 rail_half rail_quarter tspc_div2
xr3 rail_supply 0 rail_quarter rail_eighth tspc_div2
xr4 rail_supply 0 rail_eighth rail_out tspc_div2
xw1 rail_out 0 cparasitic c=5f        ; pfd fb input and route
.ic v(xr1.outb)=0 v(xr2.outb)=0 v(xr3.outb)=0 v(xr4.outb)=0

.endif

* The operating point of the divider, its buffers and the chain needs more Newton iterations
* and source steps than the defaults at ss and -40 C.
.options itl1=1000 itl6=1000

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1

* RUN AT 3.76 GHZ
* Each run stops about 0.7 ns after the fourth output edge that its ratio reads at ss (13.8 ns here,
* 12.7 ns at 4.1 GHz, 12.4 ns on the rail chain).
tran 1p 14.5n 0 2p
let level = mean(v(vdd))/2
let fin = 3.76e9

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: output did not toggle at 3.76 GHz"
  quit 1
end
let ratio_3g76 = (stop - start)*fin/2
echo "ratio_3g76 = $&ratio_3g76"

let current = 1
meas tran current avg i(vsource) from=$&start to=$&stop
if current > 0
  echo "error: supply average failed"
  quit 1
end
let power_mw = -current*mean(v(vdd))*1e3
echo "power_mw = $&power_mw"

* Walk back from an output edge to the input edge that caused it, one stage at a time;
* each window holds exactly one rising edge of that stage's clock.
let t4 = -1
meas tran t4 when v(out)=$&level rise=3
let window = t4 - 8/fin
let t3 = -1
meas tran t3 when v(eighth)=$&level rise=1 td=$&window
let window = t3 - 4/fin
let t2 = -1
meas tran t2 when v(quarter)=$&level rise=1 td=$&window
let window = t2 - 2/fin
let t1 = -1
meas tran t1 when v(half)=$&level rise=1 td=$&window
let window = t1 - 1/fin
let t0 = -1
meas tran t0 when v(clk)=$&level rise=1 td=$&window
if t0 < 0 | t1 < 0 | t2 < 0 | t3 < 0 | t4 < 0
  echo "error: edge walk failed at 3.76 GHz"
  quit 1
end
let delay_ps = (t4 - t0)*1e12
echo "delay_ps = $&delay_ps"

* RUN AT 4.1 GHZ
alterparam fclk=4.1g
reset
tran 1p 13.5n 0 2p
let level = mean(v(vdd))/2
let fin = 4.1e9

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: buffered chain did not toggle at 4.1 GHz"
  quit 1
end
let ratio_4g10 = (stop - start)*fin/2
echo "ratio_4g10 = $&ratio_4g10"

let clock_high = 0
meas tran clock_high max v(clk) from=$&start to=$&stop
echo "clock_high_v = $&clock_high"

* RUN AT 4.21 GHZ
* Band 0 reaches 8.43 GHz at the VCO at ss with bcs passives.
alterparam fclk=4.21g
reset
tran 1p 13.5n 0 2p
let level = mean(v(vdd))/2
let fin = 4.21e9

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: buffered chain did not toggle at 4.21 GHz"
  quit 1
end
let ratio_4g21 = (stop - start)*fin/2
echo "ratio_4g21 = $&ratio_4g21"

* RAIL CHAIN AT 4.1 AND 4.21 GHZ
alterparam buffered=0
alterparam fclk=4.1g
reset
tran 1p 13.5n 0 2p
let level = mean(v(vdd))/2
let fin = 4.1e9

let start = -1
let stop = -1
meas tran start when v(rail_out)=$&level rise=2
meas tran stop when v(rail_out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: rail chain did not toggle at 4.1 GHz"
  quit 1
end
let ratio_4g10_rail = (stop - start)*fin/2
echo "ratio_4g10_rail = $&ratio_4g10_rail"

alterparam fclk=4.21g
reset
tran 1p 13.5n 0 2p
let level = mean(v(vdd))/2
let fin = 4.21e9

let start = -1
let stop = -1
meas tran start when v(rail_out)=$&level rise=2
meas tran stop when v(rail_out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: rail chain did not toggle at 4.21 GHz"
  quit 1
end
let ratio_4g21_rail = (stop - start)*fin/2
echo "ratio_4g21_rail = $&ratio_4g21_rail"
.endc

.end
