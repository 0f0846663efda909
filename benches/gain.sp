moorgainstage gain error testbench
* ---------------------------------------------------------------------------
* gain.sp  plus and minus full-scale samples after warm-up
* ---------------------------------------------------------------------------

.param period = 200n
.param code   = 32
.param warm   = 21

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd    vdd    0      {vdd}
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* full-scale input, sign alternating every period, odd periods positive
Vdiff  vdiff  0      pulse(-0.25 0.25 {3*period/4} 1n 1n {period-1n} {2*period})

* reltol 3e-4 and a 2 ns step limit in place of 1e-4 and 1 ns, compared once
* with the long form (design review, section Run times)
* KLU in place of the sparse solver, 7 % faster on the macro
* truncation tolerance 60 in place of 7, about half the CPU, compared once
* with the default on the sign-off run of commit 44a81cf (design review,
* section Run times)
.options method=gear reltol=3e-4 trtol=60 klu
.save v(voutp) v(voutn) v(vinps) v(vinns) v(vdd)

.csparam period = {period}
.csparam warm   = {warm}

.control
let tstop = (warm + 4)*period + 2n
tran 2n $&tstop
let vod = v(voutp) - v(voutn)
let vid = v(vinps) - v(vinns)
let vdd = v(vdd)[0]
let sum_out = 0
let sum_in = 0
let sum_cm = 0

* four periods after the warm-up, each sample at the clock edge that ends its p2
let k = warm
while k < warm + 4
  let tsample = (k + 1)*period
  let tinput = k*period + period/2
  meas tran vout find vod at=$&tsample
  meas tran vin find vid at=$&tinput
  meas tran cmp find v(voutp) at=$&tsample
  meas tran cmn find v(voutn) at=$&tsample
  let cm_mv = ((cmp + cmn)/2 - vdd/2)*1000
  echo "sample $&k input $&vin output $&vout common mode $&cm_mv mV from vdd/2"
  let sign = 2*(k - 2*floor(k/2)) - 1
  let sum_out = sum_out + sign*vout
  let sum_in = sum_in + sign*vin
  let sum_cm = sum_cm + cm_mv
  let k = k + 1
end
let error_pct = (sum_out/(2*sum_in) - 1)*100
echo "error_pct = $&error_pct"
let output_cm_mv = sum_cm/4
echo "output_cm_mv = $&output_cm_mv"
.endc
.end
