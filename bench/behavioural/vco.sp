.subckt vco vdd vss tp tn vctrl band0 band1 band2 band3 ib f_top=8.2e9 f_step=85e6 gain=350e6 v_mid=0.575
bcode code vss v=(v(band0,vss)>0.6) + 2*(v(band1,vss)>0.6) + 4*(v(band2,vss)>0.6) + 8*(v(band3,vss)>0.6)
bfreq vss phase i=(time>0)*({f_top} - {f_step}*v(code,vss) + {gain}*(v(vctrl,vss)-{v_mid}))
cphase phase vss 1
rphase phase vss 1e15
btp tp vss v=0.6 + 0.4*sin(6.283185307*v(phase,vss))
btn tn vss v=0.6 - 0.4*sin(6.283185307*v(phase,vss))
.ends vco
