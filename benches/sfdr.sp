moorgainstage sine testbench
* ---------------------------------------------------------------------------
* sfdr.sp  coherent full-scale sine through the whole macro
* ---------------------------------------------------------------------------

.param period = 200n
.param warm   = 30
.param points = 32
.param cycles = 15
.param amp    = 0.25
.param code   = 32
.param reltol = 1.5e-4
.param tmax   = 1n
.param trtol  = 15

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd    vdd    0      {vdd}
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* 15 cycles in 32 samples, 2.34 MHz at 5 MS/s, from zero phase at t = 0
Vdiff  vdiff  0      sin(0 {amp} {cycles/points/period} 0)

* After 30 periods of sine at ss_cold the carrier still moves by about 0.2 mV
* over the record, which puts a -84 dBc pair into the bins beside it (orders
* 14 and 16). After 90 periods it moves by about 9 uV. The SFDR counts the
* pair, and the model is compared on orders 2 to 9, so 30 periods are kept
* for the CPU time of the sign-off.

* A -70 dBc spur is 158 uV at the output, so the tolerances are stated here:
* gear, reltol 1.5e-4 and a 1 ns step limit, half those of the ramp bench,
* because at reltol 3e-4 and 2 ns a 9 uV fourth harmonic of the integration
* stood above the stage's own at ss_cold. The halved run sets reltol 7.5e-5
* and 0.5 ns through the two parameters above. A truncation tolerance of 15
* in place of 7 takes a sixth off the run; at ss_cold it read 101.0 dB
* against 99.8 dB and its largest harmonic 1.45 uV against 1.43 uV, and 30
* read 98.0 dB with a fit residual twice as large (design review, section
* Run times). The halved run sets it to 7.5.
* KLU in place of the sparse solver, 7 % faster on the macro
.options method=gear klu
.save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd)

.csparam period = {period}
.csparam warm = {warm}
.csparam points = {points}
.csparam reltol = {reltol}
.csparam tmax = {tmax}
.csparam trtol = {trtol}

.control
option reltol=$&reltol trtol=$&trtol
let tstop = (warm + points)*period + 2n
tran $&tmax $&tstop 0 $&tmax
let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
let vdd = v(vdd)[0]

* samples at each rising clk edge, where the ADC takes them
shell rm -f sfdr_samples.txt
let k = 0
while k < points
  let tsample = (warm + k + 1)*period
  let tinput = (warm + k)*period + period/2
  meas tran vout find vod at=$&tsample
  meas tran vcm find v(voutp) at=$&tsample
  meas tran vcmn find v(voutn) at=$&tsample
  meas tran vin find vid at=$&tinput
  let cm_mv = ((vcm + vcmn)/2 - vdd/2)*1000
  echo "$&k $&vin $&vout" >> sfdr_samples.txt
  echo "sample $&k output common mode $&cm_mv mV from vdd/2"
  let k = k + 1
end
let tmax_ns = tmax*1e9
echo "reltol = $&reltol"
echo "tmax_ns = $&tmax_ns"
.endc
.end
