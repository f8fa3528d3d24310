.subckt div4 vdd vss clk out
x1 vdd vss clk half tspc_div2
x2 vdd vss half out tspc_div2
.ends div4
