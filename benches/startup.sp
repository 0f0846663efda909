moorgainstage start-up testbench
* ---------------------------------------------------------------------------
* startup.sp  supply ramp from zero with discharged capacitors
* ---------------------------------------------------------------------------

.param period = 200n
.param code   = 32

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

* supply ramps in 1 us, clock and inputs follow it
Vdd    vdd    0      pwl(0 0 1u {vdd})
Vshape shape  0      pulse(0 1 0 100p 100p {period/2-100p} {period})
Bclk   clks   0      v = v(shape)*v(vdd)
Vdiff  vdiff  0      0

* reltol 3e-4 and a 2 ns step limit in place of 1e-4 and 1 ns, compared once
* with the long form (design review, section Run times)
* KLU in place of the sparse solver, 7 % faster on the macro
* truncation tolerance 60 in place of 7, about half the CPU, compared once
* with the default on the sign-off run of commit 44a81cf (design review,
* section Run times)
.options method=gear reltol=3e-4 trtol=60 klu
.save v(voutp) v(voutn) v(vdd)

.csparam period = {period}

.control
tran 2n 6.002u uic
let vdd = v(vdd)[length(v(vdd)) - 1]

* output common mode at the end of each p2 from 2 us on
let k = 10
while k < 31
  let tsample = k*period
  meas tran cmp find v(voutp) at=$&tsample
  meas tran cmn find v(voutn) at=$&tsample
  let cm_mv = ((cmp + cmn)/2 - vdd/2)*1000
  echo "period $&k output common mode $&cm_mv mV from vdd/2"
  let k = k + 1
end
echo "cm_error_mv = $&cm_mv"
.endc
.end
