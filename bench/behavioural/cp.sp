.subckt cp vdd vss up upb dn dnb en icp0 icp1 icp2 icp3 icp4 iref out
bcode code vss v=(v(icp0,vss)>0.6) + 2*(v(icp1,vss)>0.6) + 4*(v(icp2,vss)>0.6) + 8*(v(icp3,vss)>0.6) + 16*(v(icp4,vss)>0.6)
bpump vss out i=5e-6*v(code,vss)*(v(en,vss)>0.6)*(min(max(v(up,vss)/1.2,0),1) - min(max(v(dn,vss)/1.2,0),1))
riref iref vss 25k
.ends cp
