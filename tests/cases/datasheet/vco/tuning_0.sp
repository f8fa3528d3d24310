vco characterisation
vsup vdd 0 1.2
vctrl control 0 pwl(0.00000e+00 0.12500 5.60000e-09 0.12500 5.65000e-09 0.35000 8.00000e-09 0.35000 8.05000e-09 0.57500 1.04000e-08 0.57500 1.04500e-08 0.80000)
rctrl control vctrl 1000
.end
