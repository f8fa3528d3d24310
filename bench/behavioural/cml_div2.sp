.subckt cml_div2 vdd vss ckp ckn ip in qp qn ib
bclock clock vss v=v(ckp,ckn)
aclock [clock] [clock_d] comparator
ainvert clock_d clock_n inverter
amaster i_b clock_d zero zero i_d i_b flop
aslave i_d clock_n zero zero q_d q_b flop
aout [i_d i_b q_d q_b] [ip in qp qn] cml_levels
azero zero low
.model comparator adc_bridge(in_low=-1m in_high=1m rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model cml_levels dac_bridge(out_low=0.8 out_high=1.15 t_rise=15e-12 t_fall=15e-12)
.model low d_pulldown
.ends cml_div2
