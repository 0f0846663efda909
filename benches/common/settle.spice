* ---------------------------------------------------------------------------
* settle.spice  full-scale steps with a normal and a long amplify phase
* ---------------------------------------------------------------------------

* The deck that includes it sets period, the trim code and warm, an odd
* number of warm-up periods.

.csparam period = {period}
.csparam code   = {code}
.csparam warm   = {warm}

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd    vdd    0      {vdd}

* The clock high of periods warm + 1 and warm + 4 is cancelled, so the
* amplify phases of periods warm and warm + 3 run on for a further period.
Vclk   clkp   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
Vlong  clks   clkp   pwl(0 0
+ {(warm+1)*period} 0  {(warm+1)*period+100p} {-vdd}
+ {(warm+1.5)*period} {-vdd}  {(warm+1.5)*period+100p} 0
+ {(warm+4)*period} 0  {(warm+4)*period+100p} {-vdd}
+ {(warm+4.5)*period} {-vdd}  {(warm+4.5)*period+100p} 0)

* full-scale input, sign alternating every period, odd periods positive
Vdiff  vdiff  0      pulse(-0.25 0.25 {3*period/4} 1n 1n {period-1n} {2*period})

* reltol 3e-4 and a 2 ns step limit in place of 1e-4 and 1 ns, compared once
* with the long form (design review, section Run times)
* KLU in place of the sparse solver, 7 % faster on the macro
* truncation tolerance 60 in place of 7, about half the CPU, compared once
* with the default on the sign-off run of commit 44a81cf (design review,
* section Run times)
.options method=gear reltol=3e-4 trtol=60 klu
.save v(voutp) v(voutn) v(xdut.o1p) v(xdut.o1n) v(vdd)

.control
let tstop = (warm + 5)*period + 2n
let tpos = (warm + 1)*period
let tposlong = (warm + 2)*period
let tneg = (warm + 4)*period
let tneglong = (warm + 5)*period
let tposstart = (warm + 0.5)*period
let tnegstart = (warm + 3.5)*period
let tp1end = (warm + 3.5)*period - 1p
tran 2n $&tstop
let vod = v(voutp) - v(voutn)
let vfirst = v(xdut.o1p) - v(xdut.o1n)

* normal and long amplify phases, positive then negative step
meas tran vpos find vod at=$&tpos
meas tran vposlong find vod at=$&tposlong
meas tran vneg find vod at=$&tneg
meas tran vneglong find vod at=$&tneglong
let errpos = abs(vpos - vposlong)*100
let errneg = abs(vneg - vneglong)*100
let error_pct = max(errpos, errneg)
echo "code $&code error_pct_pos $&errpos error_pct_neg $&errneg"

* residue of the reset at the end of p1, negative sample
meas tran first find vfirst at=$&tp1end
meas tran output find vod at=$&tp1end
let first_mv = first*1000
let output_mv = output*1000
echo "code $&code end_of_p1 first_stage_mv $&first_mv output_mv $&output_mv"

* output common mode at each measured sample
meas tran cmpos find v(voutp) at=$&tpos
meas tran cmposn find v(voutn) at=$&tpos
let cm_mv = ((cmpos + cmposn)/2 - v(vdd)[0]/2)*1000
echo "code $&code output common mode $&cm_mv mV from vdd/2"

* slopes of the positive and negative steps, 20 to 80 percent
let lowpos = 0.2*vpos
let highpos = 0.8*vpos
let lowneg = 0.2*vneg
let highneg = 0.8*vneg
meas tran dtpos trig vod val=$&lowpos rise=1 td=$&tposstart targ vod val=$&highpos rise=1 td=$&tposstart
meas tran dtneg trig vod val=$&lowneg fall=1 td=$&tnegstart targ vod val=$&highneg fall=1 td=$&tnegstart
let slope_pos = 0.6*vpos/dtpos/1e6
let slope_neg = 0.6*vneg/dtneg/1e6
echo "code $&code slope_pos_v_per_us $&slope_pos slope_neg_v_per_us $&slope_neg"
echo "error_pct = $&error_pct"
.endc
