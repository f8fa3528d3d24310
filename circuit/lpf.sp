.subckt lpf cp vctrl vss

* ZERO
xr1 cp zero vss rppd w=1u l=71.3u ; 18.5 k, 1 um wide like the bias reference resistor
xc1 zero vss cap_cmim w=86u l=86u ; 11.1 pF, bottom plate on vss

* RIPPLE POLE
xc2 cp vss cap_cmim w=19u l=18.9u ; 0.54 pF drawn of 0.59 pF
xw1 cp vss cparasitic c=20f ; wiring from pump to filter
* The drawn C2 also leaves 30 fF for the pump output on cp.

* THIRD POLE
xr2 cp vctrl vss rppd w=1u l=33.8u ; 8.8 k, pole near 90 MHz with C3
xc3 vctrl vss cap_cmim w=10.9u l=10.9u ; 0.18 pF drawn of 0.2 pF
xw2 vctrl vss cparasitic c=15f ; wiring to the varactor bank and preset
* The drawn C3 also leaves 5 fF for the varactor source and drain junctions on vctrl. The varactor's own
* capacitance, reached through its AC-coupled gates, is not allowed for here.
.ends lpf
