.subckt tspc_div2 vdd vss clk out
aclock [clk] [clock_d] comparator
astate state_b clock_d zero zero state state_b flop
aout [state] [out] cmos_levels
azero zero low
.model comparator adc_bridge(in_low=0.599 in_high=0.601 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model cmos_levels dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.model low d_pulldown
.ends tspc_div2
