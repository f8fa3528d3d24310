* Divide by four behind the reference buffer

.include ../circuit/div4.sp

.param fref=235meg
.param edge=50p

* SUPPLIES
vdd vdd 0 {vdd}
vsource supply 0 {vdd}
vbuffer buffer 0 {vdd}

* REFERENCE
vref source 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fref-edge} {1/fref})
rref source in 50
xbuffer buffer 0 in clk refbuf

* DIVIDER AND LOGIC LOAD
xdivider supply 0 clk out div4
xw1 out 0 cparasitic c=5f     ; clock pin of the control logic and its route

* DIVIDER PHASE
.ic v(xdivider.x1.outb)=0 v(xdivider.x2.outb)=0

* Solver: KLU, as in every transient deck of the project (note "Solvers").
.option klu
.control
set num_threads=1

* RUN AT 235 MHZ
tran 2p 80n 0 5p
let level = mean(v(vdd))/2
let fin = 235e6

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: output did not toggle at 235 MHz"
  quit 1
end
let division_235 = (stop - start)*fin/2
echo "division_235 = $&division_235"

let current = 1
meas tran current avg i(vsource) from=$&start to=$&stop
if current > 0
  echo "error: supply average failed"
  quit 1
end
let power_uw = -current*mean(v(vdd))*1e6
echo "power_uw = $&power_uw"

* RUN AT 280 MHZ
alterparam fref=280meg
reset
tran 2p 70n 0 5p
let level = mean(v(vdd))/2
let fin = 280e6

let start = -1
let stop = -1
meas tran start when v(out)=$&level rise=2
meas tran stop when v(out)=$&level rise=4
if start < 0 | stop < 0
  echo "error: output did not toggle at 280 MHz"
  quit 1
end
let division_280 = (stop - start)*fin/2
echo "division_280 = $&division_280"
.endc

.end
