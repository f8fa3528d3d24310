vco_tt: LC VCO with coil and divider load, three bands
* SUPPLIES AND BIAS
vsupply vdd 0 dc {vdd}
iib ib 0 dc 100u ; bias block sinks the reference current

* CONTROL AND BAND DRIVE
vcontrol vset 0 dc 0.575
rfilter vset vctrl 6.0k ; loop filter series resistor
xwfilter vctrl 0 cparasitic c=15f ; filter wiring, the varactor is the rest of C3
vband0 d0 0 dc 0
vband1 d1 0 dc 0
vband2 d2 0 dc 0
vband3 d3 0 dc 0
rband0 d0 band0 2k ; logic output resistance
rband1 d1 band1 2k
rband2 d2 band2 2k
rband3 d3 band3 2k

* OSCILLATOR AND LOADS
xvco vdd 0 tp tn vctrl band0 band1 band2 band3 ib vco
xcoil tp tn coil
vdivider vdiv 0 dc {vdd} ; kept apart so the VCO power stands alone
xrdivider vdiv ibdiv 0 rppd w=1u l=22u ; 100 uA into the divider bias at tt
xdivider vdiv 0 tp tn ip in qp qn ibdiv cml_div2

.ic v(tp)=0.58 v(tn)=0.57

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1
let supply_voltage = @vsupply[dc]
let tstart = 2.5e-9
let tstop = 6e-9
let cycles = 20
compose codes values 0 0 8 8 8 15 15
compose controls values 0.35 0.8 0.35 0.575 0.8 0.35 0.8
let index = 0
set failed = 0

* RUN CASES
foreach name b0_lo b0_hi b8_lo b8_mid b8_hi b15_lo b15_hi
  let code = codes[index]
  let control = controls[index]
  let index = index + 1
  alter vband0 dc = supply_voltage * (code % 2)
  alter vband1 dc = supply_voltage * (floor(code / 2) % 2)
  alter vband2 dc = supply_voltage * (floor(code / 4) % 2)
  alter vband3 dc = supply_voltage * floor(code / 8)
  alter vcontrol dc = control
  set from = "$&tstart"
  set to = "$&tstop"
  set count = "$&cycles"
  tran 2.5p $to 0 2.5p

  let vdiff = v(tp) - v(tn)
  let tfirst = -1
  let tlast = -1
  let swing = -1
  let supply = 1
  meas tran tfirst when vdiff=0 rise=1 td=$from
  meas tran tlast when vdiff=0 rise=$count td=$from
  meas tran swing pp vdiff from=$from to=$to
  meas tran supply avg i(vsupply) from=$from to=$to
  if tfirst < 0 or tlast < 0 or swing < 0 or supply > 0
    echo "measure failed at $name"
    set failed = 1
  else
    let freq = ($count - 1) / (tlast - tfirst) / 1e9
    let amplitude = swing / 2 * 1000
    let power = -supply * supply_voltage * 1000
    set f_$name = "$&freq"
    set a_$name = "$&amplitude"
    set p_$name = "$&power"
    echo "f_{$name}_ghz = $&freq"
  end
end

* FIGURES
if $failed = 0
  let kvco = ($f_b8_hi - $f_b8_lo) / 0.45 * 1000
  let step_upper = (($f_b0_lo + $f_b0_hi) / 2 - $f_b8_mid) / 8 * 1000
  let step_lower = ($f_b8_mid - ($f_b15_lo + $f_b15_hi) / 2) / 7 * 1000
  let step = (($f_b0_lo + $f_b0_hi) - ($f_b15_lo + $f_b15_hi)) / 2 / 15 * 1000
  echo "kvco_b8_mhz_v = $&kvco"
  echo "step_mhz = $&step"
  echo "step_upper_mhz = $&step_upper"
  echo "step_lower_mhz = $&step_lower"
  echo "amplitude_mv = $a_b8_mid"
  echo "power_mw = $p_b8_mid"
end
.endc
.end
