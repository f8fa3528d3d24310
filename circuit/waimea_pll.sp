.subckt waimea_pll vdd vss ref_in en band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 cp_en sel0 sel1
+ clk_0 clk_90 clk_180 clk_270 clk fb_clk

* BIAS
xbias vdd vss en ib_vco ib_cml ib_cp bias

* REFERENCE PATH
xrefbuf vdd vss ref_in ref refbuf
xrefdiv vdd vss ref clk div4

* DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 ib_cp cp_out cp
xlpf cp_out vctrl vss lpf
xpreset vdd vss sel0 sel1 vctrl preset

* OSCILLATOR
xvco vdd vss tp tn vctrl band0 band1 band2 band3 ib_vco vco
xcoil tp tn coil

* QUADRATURE DIVIDER AND PHASE BUFFERS
xdiv vdd vss tp tn ip in qp qn ib_cml cml_div2
xbuf0 vdd vss ip in clk_0 cml2cmos
xbuf90 vdd vss qp qn clk_90 cml2cmos
xbuf180 vdd vss in ip clk_180 cml2cmos
xbuf270 vdd vss qn qp clk_270 cml2cmos
xbuffb vdd vss ip in fb_hi cml2cmos
xbufdummy vdd vss qp qn dummy cml2cmos
xwdummy dummy vss cparasitic c=3f ; stands in for the first halving stage's clock input

* FEEDBACK DIVIDER
xhalf1 vdd vss fb_hi fb_2 tspc_div2
xhalf2 vdd vss fb_2 fb_4 tspc_div2
xhalf3 vdd vss fb_4 fb_8 tspc_div2
xhalf4 vdd vss fb_8 fb tspc_div2
xfbdiv vdd vss fb fb_clk div4
.ends waimea_pll
