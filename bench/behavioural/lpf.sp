* The clamps hold each capacitor at v_start during the operating point only,
* because an .ic beside XSPICE stand-ins crashes ngspice 45.
.subckt lpf cp vctrl vss
r1 cp zero 18.5k
c1 zero vss 11.1p
c2 cp vss 0.47p
r2 cp vctrl 6.0k
c3 vctrl vss 15f
bclampzero zero vss i=max(0,1-time/1e-11)*(v(zero,vss)-{v_start})*1e-2
bclampcp cp vss i=max(0,1-time/1e-11)*(v(cp,vss)-{v_start})*1e-2
bclampctrl vctrl vss i=max(0,1-time/1e-11)*(v(vctrl,vss)-{v_start})*1e-2
.ends lpf
