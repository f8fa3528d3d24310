.subckt pfd vdd vss ref fb up upb dn dnb
ainputs [ref fb] [ref_d fb_d] comparator
aup one ref_d zero reset up_d upb_d flop
adn one fb_d zero reset dn_d dnb_d flop
areset [up_d dn_d] reset reset_gate
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] cmos_levels
aone one high
azero zero low
.model comparator adc_bridge(in_low=0.599 in_high=0.601 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=30e-12 set_delay=1e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model reset_gate d_and(rise_delay=60e-12 fall_delay=1e-12)
.model cmos_levels dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.model high d_pullup
.model low d_pulldown
.ends pfd
