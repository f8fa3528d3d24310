.subckt cml2cmos vdd vss inp inn out
bout out vss v=v(vdd,vss)*(0.5 + 0.5*tanh(40*v(inp,inn)))
.ends cml2cmos
