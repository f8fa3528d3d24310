cml_div2 bench
.param fvco=7.52e9
.param common=0.6
.param amplitude=0.5

* SUPPLIES
vdiv vdiv 0 {vdd}
vbuf vbuf 0 {vdd}

* TANK-LIKE CLOCK
vsp tank_p 0 dc {common} ac 1 sin({common} {amplitude} {fvco} 0 0 0)
vsn tank_n 0 sin({common} {amplitude} {fvco} 0 0 180)
rsp tank_p ckp 100
rsn tank_n ckn 100
xtp ckp 0 cparasitic c=20f
xtn ckn 0 cparasitic c=20f

* BIAS CURRENT
xrib vdiv ib_feed 0 rppd w=1u l=22u                 ; 100 uA into ib at tt
vib ib_feed ib 0

* DIVIDER
xdiv vdiv 0 ckp ckn ip in qp qn ib cml_div2
.ic v(ip)=1.1 v(in)=0.9

* BUFFERS AND LOADS
x0 vbuf 0 ip in clk_0 cml2cmos
x180 vbuf 0 in ip clk_180 cml2cmos
x90 vbuf 0 qp qn clk_90 cml2cmos
x270 vbuf 0 qn qp clk_270 cml2cmos
xfb vbuf 0 ip in fb cml2cmos
xdummy vbuf 0 qp qn dummy cml2cmos
xl0 clk_0 0 cparasitic c=100f
xl180 clk_180 0 cparasitic c=100f
xl90 clk_90 0 cparasitic c=100f
xl270 clk_270 0 cparasitic c=100f
xlfb fb 0 cparasitic c=5f                           ; first TSPC stage clock input

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
meas tran sw pp v(ip) from=2n to=3n
meas tran swq pp v(qp) from=2n to=3n
meas tran cmo avg v(ip) from=2n to=3n
meas tran gck pp v(xdiv.clock_p) from=2n to=3n
meas tran gckavg avg v(xdiv.clock_p) from=2n to=3n
meas tran tl avg v(xdiv.track_m) from=2n to=3n
meas tran c0 pp v(clk_0) from=2n to=3n
meas tran ibv avg v(ib) from=2n to=3n
meas tran ibi avg i(vib) from=2n to=3n
meas tran idiv avg i(vdiv) from=2n to=3n
meas tran ibuf avg i(vbuf) from=2n to=3n
meas tran rr1 when v(ip)=v(in) rise=1 td=2n
meas tran rr2 when v(ip)=v(in) rise=3 td=2n
print (rr2-rr1)/2*7.52e9
.endc
.end
