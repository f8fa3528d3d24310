.subckt refbuf vdd vss in out
cin in vss 5f
bout out vss v=v(vdd,vss)*(0.5 + 0.5*tanh(30*(v(in,vss)-0.6)))
.ends refbuf
