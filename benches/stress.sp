moorgainstage input gate stress testbench
* ---------------------------------------------------------------------------
* stress.sp  input gate voltages and boost start-up
* ---------------------------------------------------------------------------

.param period = 200n
.param cycles = 8
.param code   = 32

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd    vdd    0      {vdd}
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* full scale, so vinp sits at the top of the range and vinn at the bottom
Vdiff  vdiff  0      0.25

* every boost and pump capacitor starts discharged
.ic v(xdut.xsw.xinp1_high)=0 v(xdut.xsw.xinp1_low)=0 v(xdut.xsw.xinp1_pump)=0 v(xdut.xsw.xinp1_pair)=0
.ic v(xdut.xsw.xinp2_high)=0 v(xdut.xsw.xinp2_low)=0 v(xdut.xsw.xinp2_pump)=0 v(xdut.xsw.xinp2_pair)=0
.ic v(xdut.xsw.xinn1_high)=0 v(xdut.xsw.xinn1_low)=0 v(xdut.xsw.xinn1_pump)=0 v(xdut.xsw.xinn1_pair)=0
.ic v(xdut.xsw.xinn2_high)=0 v(xdut.xsw.xinn2_low)=0 v(xdut.xsw.xinn2_pump)=0 v(xdut.xsw.xinn2_pair)=0

* KLU in place of the sparse solver, 7 % faster on the macro
.options method=gear reltol=3e-4 klu
.save v(vdd) v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.xsw.late) v(xdut.xsw.pumpup) v(xdut.xsw.pairup)
+ v(xdut.xsw.release) v(xdut.xsw.pairx) v(xdut.xsw.latex)
+ v(xdut.xsw.pumpx)
+ v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
+ v(xdut.botp1) v(xdut.botp2) v(xdut.botn1) v(xdut.botn2)
+ v(xdut.xsw.xinp1_gate) v(xdut.xsw.xinp1_high) v(xdut.xsw.xinp1_low) v(xdut.xsw.xinp1_lift)
+ v(xdut.xsw.xinp1_knee) v(xdut.xsw.xinp1_pump) v(xdut.xsw.xinp1_pair)
+ v(xdut.xsw.xinn1_gate) v(xdut.xsw.xinn1_high) v(xdut.xsw.xinn1_low) v(xdut.xsw.xinn1_lift)
+ v(xdut.xsw.xinn1_knee) v(xdut.xsw.xinn1_pump) v(xdut.xsw.xinn1_pair)

.csparam period = {period}
.csparam cycles = {cycles}

.control
let tstop = cycles*period
tran 0.1n $&tstop

* boost at the end of each sample phase, from the discharged start
let k = 0
while k < cycles
  let tboost = k*period + period/2 - 1n
  meas tran boostp find v(xdut.xsw.xinp1_gate) at=$&tboost
  meas tran inp find v(vinp) at=$&tboost
  meas tran boostn find v(xdut.xsw.xinn1_gate) at=$&tboost
  meas tran inn find v(vinn) at=$&tboost
  let bp_mv = (boostp - inp)*1000
  let bn_mv = (boostn - inn)*1000
  echo "period $&k boost $&bp_mv mV top of range, $&bn_mv mV bottom"
  if k = 1
    let second_mv = min(bp_mv, bn_mv)
  end
  let k = k + 1
end
echo "boost_second_mv = $&second_mv"
let boost_mv = min(bp_mv, bn_mv)
let boost_v = boost_mv / 1000
echo "boost_mv = $&boost_mv"
echo "boost_v = $&boost_v"

* every time point, the post script keeps the last period
set wr_vecnames
set wr_singlescale
wrdata stress_waves.txt v(vdd) v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.xsw.late) v(xdut.xsw.pumpup) v(xdut.xsw.pairup)
+ v(xdut.xsw.release) v(xdut.xsw.pairx) v(xdut.xsw.latex)
+ v(xdut.xsw.pumpx) v(xdut.p1) v(xdut.p1b) v(xdut.p2)
+ v(xdut.p2b) v(xdut.botp1) v(xdut.botp2) v(xdut.botn1) v(xdut.botn2)
+ v(xdut.xsw.xinp1_gate) v(xdut.xsw.xinp1_high) v(xdut.xsw.xinp1_low) v(xdut.xsw.xinp1_lift)
+ v(xdut.xsw.xinp1_knee) v(xdut.xsw.xinp1_pump) v(xdut.xsw.xinp1_pair)
+ v(xdut.xsw.xinn1_gate) v(xdut.xsw.xinn1_high) v(xdut.xsw.xinn1_low) v(xdut.xsw.xinn1_lift)
+ v(xdut.xsw.xinn1_knee) v(xdut.xsw.xinn1_pump) v(xdut.xsw.xinn1_pair)
.endc
.end
