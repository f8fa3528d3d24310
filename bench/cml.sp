cml divider duty bench
.param fvco=7.36e9
.param common=0.6
.param amplitude=0.5

* NEXT STAGES
* The buffers are not cells of this configuration, so their schematics are included here.
.include $ROOT/circuit/cml2cmos.sp
.include $ROOT/circuit/tspc_div2.sp

* SUPPLIES
vdiv vdiv 0 {vdd}
vbuf vbuf 0 {vdd}
vtspc vtspc 0 {vdd}

* TANK-LIKE CLOCK
vsp tank_p 0 sin({common} {amplitude} {fvco} 0 0 0)
vsn tank_n 0 sin({common} {amplitude} {fvco} 0 0 180)
rsp tank_p ckp 100                                  ; tank source impedance
rsn tank_n ckn 100
xtp ckp 0 cparasitic c=20f
xtn ckn 0 cparasitic c=20f

* BIAS CURRENT
xrib vdiv ib 0 rppd w=1u l=18.9u                    ; 93 uA at tt

* DIVIDER
xdiv vdiv 0 ckp ckn ip in qp qn ib cml_div2
.ic v(ip)=1.1 v(in)=0.9                            ; a symmetric start can leave both latches balanced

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
xtspc vtspc 0 fb fb_half tspc_div2

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1

* Each run settles for 4 ns, then the duty is the mean high time of ip - in and of qp - qn over
* 16 output periods, taken from interpolated zero crossings.
let start = 4n
let cycles = 16
let cp1 = cycles + 1

foreach frequency 7.36e9 7.68e9
  alterparam fvco=$frequency
  reset
  tran 0.5p 9n 0 0.5p
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)

  meas tran ri_first when di=0 rise=1 td=$&start
  meas tran ri_last when di=0 rise=$&cp1 td=$&start
  let period = (ri_last - ri_first)/cycles
  let ratio = period*$frequency
  let fvco_ghz = $frequency/1e9
  echo "fvco_ghz = $&fvco_ghz"
  echo "ratio = $&ratio"

  let high_i = 0
  let high_q = 0
  let k = 1
  while k <= cycles
    meas tran ri when di=0 rise=$&k td=$&start
    meas tran fi when di=0 fall=1 td=$&ri
    meas tran rq when dq=0 rise=$&k td=$&start
    meas tran fq when dq=0 fall=1 td=$&rq
    let high_i = high_i + fi - ri
    let high_q = high_q + fq - rq
    let k = k + 1
  end
  let duty_i = 100*high_i/(cycles*period)
  let duty_q = 100*high_q/(cycles*period)
  echo "duty_i_pct = $&duty_i"
  echo "duty_q_pct = $&duty_q"
  echo "duty_pct = $&duty_i"
  echo "duty_pct = $&duty_q"
end
.endc
.end
