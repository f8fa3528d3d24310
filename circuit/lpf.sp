.subckt lpf cp vctrl vss

* ZERO
xr1 cp zero vss rppd w=1u l=71.3u ; 18.5 k, 1 um wide like the bias reference resistor
xc1 zero vss cap_cmim w=86u l=86u ; 11.1 pF, bottom plate on vss

* RIPPLE POLE
* C2 and C3 together must be C1 / 14 with everything on their nodes counted: the pump output (30 fF)
* and this wiring on cp, the VCO's control input and this wiring on vctrl.
xc2 cp vss cap_cmim w=17.3u l=17.3u ; 0.45 pF drawn of 0.50 pF
xw1 cp vss cparasitic c=20f ; wiring from pump to filter

* THIRD POLE
* C3 is the varactor and its wiring alone, so no capacitor is drawn on vctrl. The oscillating VCO
* presents about 0.28 pF there at tt.
xr2 cp vctrl vss rppd w=1u l=22.8u ; 6.0 k, pole near 90 MHz with C3
xw2 vctrl vss cparasitic c=15f ; wiring to the varactor and preset
.ends lpf
