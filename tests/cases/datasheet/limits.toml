kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125

[[spec]]
name = "range_low"
figure = "vco.fout_min_ghz"
max = 3.68
unit = "GHz"
about = "lowest output frequency over every band"

[[spec]]
name = "range_high"
figure = "vco.fout_max_ghz"
min = 3.84
unit = "GHz"
about = "highest output frequency over every band"

[[spec]]
name = "duty_cycle"
figure = "divider.duty_pct"
min = 47
max = 53
unit = "%"
about = "duty cycle of each phase after the buffer"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
about = "integrated rms jitter of the output"

[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 80
unit = "us"
stretch = true
about = "time from reset to lock"
