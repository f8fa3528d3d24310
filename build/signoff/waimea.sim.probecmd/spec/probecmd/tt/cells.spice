* The cells of bench probecmd
* tspc_div2
.subckt tspc_div2 vdd vss clk out
xp1 a outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 b clk a vdd sg13_lv_pmos w=1u l=0.13u
xn1 b outb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 c clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 c b d vss sg13_lv_nmos w=1u l=0.13u
xn3 d clk vss vss sg13_lv_nmos w=1u l=0.13u
xp4 outb c vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4 outb clk e vss sg13_lv_nmos w=1u l=0.13u
xn5 e c vss vss sg13_lv_nmos w=1u l=0.13u
xp5 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn6 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tspc_div2

* tspc_copy
.subckt tspc_copy vdd vss clk out
xp1 a outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 b clk a vdd sg13_lv_pmos w=1u l=0.13u
xn1 b outb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 c clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 c b d vss sg13_lv_nmos w=1u l=0.13u
xn3 d clk vss vss sg13_lv_nmos w=1u l=0.13u
xp4 outb c vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4 outb clk e vss sg13_lv_nmos w=1u l=0.13u
xn5 e c vss vss sg13_lv_nmos w=1u l=0.13u
xp5 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn6 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tspc_copy
