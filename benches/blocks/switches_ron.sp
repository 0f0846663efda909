switches on-resistance against signal level
* ---------------------------------------------------------------------------
* switches_ron.sp  on-resistance of the amplify gates
* ---------------------------------------------------------------------------

.param dv = 10m             $ the control block divides by 0.01

* ---------------------------------------------------------------------------
* Supplies, phases and level sweep
* ---------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vp1  p1   0 0
Vp1b p1b  0 {vdd}
Vp2  p2   0 {vdd}
Vp2b p2b  0 0

* the sweep runs in fractions of vdd, so the window scales with the supply
Vfrac  frac  0 0.5
Blevel level 0 v = v(frac) * {vdd}

* ---------------------------------------------------------------------------
* Gates under test
* ---------------------------------------------------------------------------

* The amplify gate from botp2 to voutp carries dv, every other node of the
* switches sits at the level, so no current leaves through an open gate.
Bloopa botp2  0     v = v(level) + {dv}/2
Bloopb loopb  loops v = v(level) - {dv}/2
Vloops loops  0     0
Bin    vin    0     v = v(level)
Bplate plate  0     v = v(level)
XSW    vdd 0 vin vin plate botp2 plate plate loopb plate p1 p1b p2 p2b switches

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.dc Vfrac 0.05 0.95 0.0025

.control
run
let ron_loop = 0.01 / i(Vloops)

* 0.415 to 0.665 V at 1.08 V
meas dc ron_loop_mid_ohm find ron_loop at=0.5
meas dc ron_loop_max_ohm max  ron_loop from=0.38426 to=0.61574

echo "ron_loop_mid_ohm = $&ron_loop_mid_ohm"
echo "ron_loop_max_ohm = $&ron_loop_max_ohm"
.endc
.end
