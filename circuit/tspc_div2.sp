.subckt tspc_div2 vdd vss clk out

* INPUT LATCH
xm1 stack outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    ; 2x stacked pmos, top of the slowest pull-up
xm2 latch clk stack vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; clk next to latch keeps charge sharing off it
xm3 latch outb vss vss sg13_lv_nmos w=0.5u l=0.13u        ; weak so it cannot race the discharge of hold

* PRECHARGED STAGE
xm4 hold clk vdd vdd sg13_lv_pmos w=1u l=0.13u            ; precharge within the low half
xm5 hold latch middle vss sg13_lv_nmos w=1u l=0.13u ng=2  ; two-high discharge stack
xm6 middle clk vss vss sg13_lv_nmos w=1u l=0.13u ng=2

* OUTPUT LATCH
xm7 outb hold vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* Keep the clocked nmos next to outb. With it at the foot, the precharge of hold would
* share outb with a discharged foot node every low half and pull a held high down.
xm8 outb clk foot vss sg13_lv_nmos w=1u l=0.13u ng=2
xm9 foot hold vss vss sg13_lv_nmos w=1u l=0.13u ng=2

* BUFFER
xm10 out outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2      ; drives the next stage's four clock gates
xm11 out outb vss vss sg13_lv_nmos w=1u l=0.13u
xw1 out vss cparasitic c=2f                               ; route to the next stage

.ends tspc_div2
