.subckt preset vdd vss sel0 sel1 vctrl
bcode code vss v=(v(sel0,vss)>0.6) + 2*(v(sel1,vss)>0.6)
blevel level vss v=v(vdd,vss)*(v(code,vss)<0.5 ? 0 : (v(code,vss)<1.5 ? 0.292 : (v(code,vss)<2.5 ? 0.479 : 0.667)))
bdrive vctrl vss i=(v(code,vss)>0.5)*(v(vctrl,vss)-v(level,vss))/5k
.ends preset
