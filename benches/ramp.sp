moorgainstage ramp testbench
* ---------------------------------------------------------------------------
* ramp.sp  16-point ramp through the whole macro
* ---------------------------------------------------------------------------

.param period = 200n
.param warm   = 30
.param code   = 32
.param dv     = {0.5/15}
.param tfirst = {warm*period - period/4}

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd    vdd    0      {vdd}
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* staircase, one step per period in the middle of p2, 1 ns edges
Vdiff  vdiff  0  pwl(0 -0.25
+ {tfirst+1*period}  {-0.25+0*dv}   {tfirst+1*period+1n}  {-0.25+1*dv}
+ {tfirst+2*period}  {-0.25+1*dv}   {tfirst+2*period+1n}  {-0.25+2*dv}
+ {tfirst+3*period}  {-0.25+2*dv}   {tfirst+3*period+1n}  {-0.25+3*dv}
+ {tfirst+4*period}  {-0.25+3*dv}   {tfirst+4*period+1n}  {-0.25+4*dv}
+ {tfirst+5*period}  {-0.25+4*dv}   {tfirst+5*period+1n}  {-0.25+5*dv}
+ {tfirst+6*period}  {-0.25+5*dv}   {tfirst+6*period+1n}  {-0.25+6*dv}
+ {tfirst+7*period}  {-0.25+6*dv}   {tfirst+7*period+1n}  {-0.25+7*dv}
+ {tfirst+8*period}  {-0.25+7*dv}   {tfirst+8*period+1n}  {-0.25+8*dv}
+ {tfirst+9*period}  {-0.25+8*dv}   {tfirst+9*period+1n}  {-0.25+9*dv}
+ {tfirst+10*period} {-0.25+9*dv}   {tfirst+10*period+1n} {-0.25+10*dv}
+ {tfirst+11*period} {-0.25+10*dv}  {tfirst+11*period+1n} {-0.25+11*dv}
+ {tfirst+12*period} {-0.25+11*dv}  {tfirst+12*period+1n} {-0.25+12*dv}
+ {tfirst+13*period} {-0.25+12*dv}  {tfirst+13*period+1n} {-0.25+13*dv}
+ {tfirst+14*period} {-0.25+13*dv}  {tfirst+14*period+1n} {-0.25+14*dv}
+ {tfirst+15*period} {-0.25+14*dv}  {tfirst+15*period+1n} {-0.25+15*dv})

* reltol 3e-4 and a 2 ns step limit in place of 1e-4 and 1 ns, compared once
* with the long form (design review, section Run times)
* KLU in place of the sparse solver, 7 % faster on the macro
* truncation tolerance 30 in place of 7, a third less CPU, compared once with
* the default on the sign-off run of commit 44a81cf (design review, section
* Run times); not 60, which moved input_release at tt by 0.09 ns
.options method=gear reltol=3e-4 trtol=30 klu
.save v(voutp) v(voutn) v(vinp) v(vinn) v(clk) v(xdut.p1a) v(xdut.p2)
+ v(xdut.xsw.xinp1_gate) v(xdut.xsw.xinn1_gate) v(xdut.vcmi) v(vdd) i(vdd)

* Time points every 25 ps for 4 ns after the edges that end the first and the
* last sample, so the output hold reads to better than 0.1 ns.
Vfirst   first   0  pulse(0 1 {(warm + 1)*period - 0.2n} 25p 25p 0 50p 84)
Vlast    last    0  pulse(0 1 {(warm + 16)*period - 0.2n} 25p 25p 0 50p 84)
Rfirst   first   0  1meg
Rlast    last    0  1meg

.csparam period = {period}
.csparam warm = {warm}

.control
let tstop = (warm + 16)*period + 10n
tran 2n $&tstop
let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
let vdd = v(vdd)[0]

* samples at the clock edge that ends p2
shell rm -f ramp_samples.txt
let k = 0
while k < 16
  let tsample = (warm + k + 1)*period
  let tinput = (warm + k)*period + period/2
  meas tran vout find vod at=$&tsample
  meas tran vcm find v(voutp) at=$&tsample
  meas tran vcmn find v(voutn) at=$&tsample
  meas tran vin find vid at=$&tinput
  let cm_mv = ((vcm + vcmn)/2 - vdd/2)*1000
  echo "$&k $&vin $&vout" >> ramp_samples.txt
  echo "sample $&k output common mode $&cm_mv mV from vdd/2"
  let k = k + 1
end

* supply power over the ramp, bias input included
let tstart = warm*period
let tstop = (warm + 16)*period
meas tran isupply avg i(vdd) from=$&tstart to=$&tstop
let power_mw = -isupply*vdd*1000
echo "power_mw = $&power_mw"

* output hold after the rising clock edges of both full-scale samples, to the
* first move of half an LSB
let vhalf = vdd/2
let lsbhalf = 1.0/1024/2
let hold_ns = 1
let edges = vector(2)
let edges[0] = (warm + 1)*period
let edges[1] = (warm + 16)*period
let k = 0
while k < 2
  let tnear = edges[k] - 1n
  meas tran clkrise when v(clk)=$&vhalf rise=1 td=$&tnear
  meas tran vedge find vod at=$&clkrise
  let moved = abs(vod - vedge)
  meas tran tmove when moved=$&lsbhalf rise=1 td=$&clkrise
  let held_ns = (tmove - clkrise)*1e9
  echo "sample $&k hold $&held_ns ns"
  if k = 0
    let hold_ns = held_ns
  end
  if held_ns < hold_ns
    let hold_ns = held_ns
  end
  let k = k + 1
end
echo "hold_ns = $&hold_ns"

* Each boosted input gate must hold most of its boost until the top plates
* are released, and be off before p2 starts to rise. Both are read in the
* sample phase of the last point, where the two sides sit at the extremes.
let tfall = (warm + 15)*period + period/2
let tprev = tfall - 5n
meas tran vcmi find v(xdut.vcmi) at=$&tfall
meas tran topoff when v(xdut.p1a)=$&vcmi fall=1 td=$&tfall
let vtenth = vdd/10
meas tran p2start when v(xdut.p2)=$&vtenth rise=1 td=$&tfall
let boostp = v(xdut.xsw.xinp1_gate) - v(vinp)
let boostn = v(xdut.xsw.xinn1_gate) - v(vinn)
meas tran heldp find boostp at=$&tprev
meas tran heldn find boostn at=$&tprev
let kneep = 0.9*heldp
let kneen = 0.9*heldn
meas tran leavep when boostp=$&kneep fall=1 td=$&tfall
meas tran leaven when boostn=$&kneen fall=1 td=$&tfall
meas tran offp when boostp=0.1 fall=1 td=$&tfall
meas tran offn when boostn=0.1 fall=1 td=$&tfall
let lead_ns = (min(leavep, leaven) - topoff)*1e9
let release_ns = (p2start - max(offp, offn))*1e9
let boost_mv = min(heldp, heldn)*1000
echo "lead_ns = $&lead_ns"
echo "release_ns = $&release_ns"
echo "boost_mv = $&boost_mv"
.endc
.end
