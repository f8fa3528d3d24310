servo and buffer step test
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
xref_load ref_supply iref 0 rppd w=1u l=170u
.param c0=1 c1=0 c2=0 c3=0 c4=0
vcode0 code0 0 {c0*vdd}
vcode1 code1 0 {c1*vdd}
vcode2 code2 0 {c2*vdd}
vcode3 code3 0 {c3*vdd}
vcode4 code4 0 {c4*vdd}
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd 0 up upb dn dnb en code0 code1 code2 code3 code4 iref out cp
vout out 0 pwl(0 0.5 100n 0.5 101n 0.55 300n 0.55 301n 0.5)
.control
set num_threads=1
tran 0.1n 500n
meas tran rm_a find v(xcp.replica_mid) at=99n
meas tran rm_b find v(xcp.replica_mid) at=299n
meas tran rm_max max v(xcp.replica_mid) from=100n to=300n
meas tran rm_min min v(xcp.replica_mid) from=300n to=500n
meas tran ub_a find v(xcp.up_bias) at=99n
meas tran ub_b find v(xcp.up_bias) at=299n
meas tran ub_max max v(xcp.up_bias) from=100n to=300n
meas tran ub_min min v(xcp.up_bias) from=100n to=300n
meas tran dp_max max v(xcp.dump) from=100n to=300n
meas tran dp_b find v(xcp.dump) at=299n
meas tran s100 find v(xcp.replica_mid) at=100n
meas tran s110 find v(xcp.replica_mid) at=110n
meas tran s120 find v(xcp.replica_mid) at=120n
meas tran s130 find v(xcp.replica_mid) at=130n
meas tran s140 find v(xcp.replica_mid) at=140n
meas tran s150 find v(xcp.replica_mid) at=150n
meas tran s160 find v(xcp.replica_mid) at=160n
meas tran s170 find v(xcp.replica_mid) at=170n
meas tran s180 find v(xcp.replica_mid) at=180n
meas tran s190 find v(xcp.replica_mid) at=190n
meas tran s200 find v(xcp.replica_mid) at=200n
meas tran s210 find v(xcp.replica_mid) at=210n
meas tran s220 find v(xcp.replica_mid) at=220n
meas tran s230 find v(xcp.replica_mid) at=230n
meas tran s240 find v(xcp.replica_mid) at=240n
meas tran s250 find v(xcp.replica_mid) at=250n
meas tran s260 find v(xcp.replica_mid) at=260n
meas tran s270 find v(xcp.replica_mid) at=270n
meas tran s280 find v(xcp.replica_mid) at=280n
meas tran s290 find v(xcp.replica_mid) at=290n
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
tran 0.1n 500n
meas tran rm_a find v(xcp.replica_mid) at=99n
meas tran rm_b find v(xcp.replica_mid) at=299n
meas tran rm_max max v(xcp.replica_mid) from=100n to=300n
meas tran rm_min min v(xcp.replica_mid) from=300n to=500n
meas tran ub_a find v(xcp.up_bias) at=99n
meas tran ub_b find v(xcp.up_bias) at=299n
meas tran ub_max max v(xcp.up_bias) from=100n to=300n
meas tran ub_min min v(xcp.up_bias) from=100n to=300n
meas tran dp_max max v(xcp.dump) from=100n to=300n
meas tran dp_b find v(xcp.dump) at=299n
meas tran s100 find v(xcp.replica_mid) at=100n
meas tran s110 find v(xcp.replica_mid) at=110n
meas tran s120 find v(xcp.replica_mid) at=120n
meas tran s130 find v(xcp.replica_mid) at=130n
meas tran s140 find v(xcp.replica_mid) at=140n
meas tran s150 find v(xcp.replica_mid) at=150n
meas tran s160 find v(xcp.replica_mid) at=160n
meas tran s170 find v(xcp.replica_mid) at=170n
meas tran s180 find v(xcp.replica_mid) at=180n
meas tran s190 find v(xcp.replica_mid) at=190n
meas tran s200 find v(xcp.replica_mid) at=200n
meas tran s210 find v(xcp.replica_mid) at=210n
meas tran s220 find v(xcp.replica_mid) at=220n
meas tran s230 find v(xcp.replica_mid) at=230n
meas tran s240 find v(xcp.replica_mid) at=240n
meas tran s250 find v(xcp.replica_mid) at=250n
meas tran s260 find v(xcp.replica_mid) at=260n
meas tran s270 find v(xcp.replica_mid) at=270n
meas tran s280 find v(xcp.replica_mid) at=280n
meas tran s290 find v(xcp.replica_mid) at=290n
.endc
.end
