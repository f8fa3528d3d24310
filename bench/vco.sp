vco_tt: band and control sweep of the LC VCO with coil and divider load
* SUPPLIES AND BIAS
vsupply vdd 0 dc {vdd}
iib ib 0 dc 100u ; bias block sinks the reference current

* CONTROL AND BAND DRIVE
vcontrol vset 0 dc 0.575
rfilter vset vctrl 8.8k ; loop filter series resistor
xcfilter vctrl 0 cap_cmim w=11.5u l=11.5u ; third-pole capacitor, about 0.2 pF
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
xloadp tp 0 cap_cmim w=4u l=4u ; divider clock input, about 25 fF a side
xloadn tn 0 cap_cmim w=4u l=4u

.ic v(tp)=0.62 v(tn)=0.52

.control
set num_threads=1
let supply_voltage = @vsupply[dc]
let tstart = 2.5e-9
let tstop = 6e-9
let cycles = 20
compose codes values 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 14 14 15 15
compose controls values 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8 0.35 0.8
let index = 0
set failed = 0

* RUN CASES
foreach name b0_lo b0_hi b1_lo b1_hi b2_lo b2_hi b3_lo b3_hi b4_lo b4_hi b5_lo b5_hi b6_lo b6_hi b7_lo b7_hi b8_lo b8_hi b9_lo b9_hi b10_lo b10_hi b11_lo b11_hi b12_lo b12_hi b13_lo b13_hi b14_lo b14_hi b15_lo b15_hi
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

.endc
.end
