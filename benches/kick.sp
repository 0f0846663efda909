moorgainstage first-stage common-mode kick testbench
* ---------------------------------------------------------------------------
* kick.sp  common-mode charge step on the first-stage outputs
* ---------------------------------------------------------------------------

.param period = 200n
.param code   = 32
.param warm   = 20

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd    vdd    0      {vdd}
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
Vdiff  vdiff  0      0

* 0.5 V step through 150 fF into each first-stage output, 25 ns into the
* amplify phase after the warm-up. Both sides move together, so only the
* first-stage common-mode loop answers.
.param tkick = {warm*period + period/2 + 25n}
Vkick  kick   0      pwl(0 0 {tkick} 0 {tkick+1n} 0.5)
XCKP   xdut.o1p kick cap_cmim w=10u l=10u
XCKN   xdut.o1n kick cap_cmim w=10u l=10u

* reltol 3e-4 and a 2 ns step limit in place of 1e-4 and 1 ns, compared once
* with the long form (design review, section Run times)
* KLU in place of the sparse solver, 7 % faster on the macro
* truncation tolerance 60 in place of 7, about half the CPU, compared once
* with the default on the sign-off run of commit 44a81cf (design review,
* section Run times)
.options method=gear reltol=3e-4 trtol=60 klu
.save v(xdut.o1p) v(xdut.o1n) v(voutp) v(voutn)

.csparam period = {period}
.csparam warm   = {warm}
.csparam tkick  = {tkick}

.control
let tstop = (warm + 3)*period + 2n
tran 2n $&tstop
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cmout = (v(voutp) + v(voutn))/2

* Each point is compared with the same phase one period earlier, so the
* periodic part of the waveform and slow drift drop out.
let tpeak = tkick + 2n
let tend = (warm + 1)*period - 1n
let tnext = (warm + 2)*period - 1n
let tlast = (warm + 3)*period - 1n
let k = 0
let deviation = vector(4)
foreach time $&tpeak $&tend $&tnext $&tlast
  let earlier = $time - period
  meas tran now find cm1 at=$time
  meas tran before find cm1 at=$&earlier
  let deviation[k] = (now - before)*1000
  let k = k + 1
end
meas tran low min cm1 from=$&tkick to=$&tend
meas tran high max cm1 from=$&tkick to=$&tend
meas tran reference find cm1 at=$&tend
let peak_mv = max(abs(high - reference), abs(low - reference))*1000
let at_peak = deviation[0]
let at_end = deviation[1]
let one_on = deviation[2]
let two_on = deviation[3]
echo "first-stage common mode after the kick: $&at_peak mV at 2 ns, $&at_end mV at the end of that p2, $&one_on and $&two_on mV one and two periods on"
echo "kick_peak_mv = $&peak_mv"
let recovery_pct = abs(deviation[1])/peak_mv*100
let later_pct = max(abs(deviation[2]), abs(deviation[3]))/peak_mv*100
echo "recovery_pct = $&recovery_pct"
echo "later_pct = $&later_pct"
.endc
.end
