topplate on-resistance at the array's common mode
* ---------------------------------------------------------------------------
* topplate_ron.sp  on-resistance of the top-plate switches
* ---------------------------------------------------------------------------

.param dv = 10m             $ the control block divides by 0.01

* ---------------------------------------------------------------------------
* Supplies, phases and level sweep
* ---------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vp1a p1a  0 {vdd}
Vp1  p1   0 0
Vp1b p1b  0 {vdd}

* the sweep runs in fractions of vdd, so vcmi is a quarter of any supply
Vfrac  frac  0 0.25
Blevel level 0 v = v(frac) * {vdd}

* ---------------------------------------------------------------------------
* Switches under test
* ---------------------------------------------------------------------------

* Each top plate carries dv against vcmi. The reset is open, its first-stage
* nodes sit at the level, so no current leaves through it.
Btopp  topps  0     v = v(level) + {dv}/2
Vtopp  topps  topp  0
Btopn  topns  0     v = v(level) + {dv}/2
Vtopn  topns  topn  0
Bcmi   cmi    0     v = v(level) - {dv}/2
Bfirst first  0     v = v(level)
XTOP   vdd 0 topp topn cmi first first p1a p1 p1b topplate

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.dc Vfrac 0.05 0.95 0.0025

.control
run

* the weaker of the two switches
let ron_topp = 0.01 / i(Vtopp)
let ron_topn = 0.01 / i(Vtopn)
let ron_top  = max(ron_topp, ron_topn)
meas dc ron_top_ohm     find ron_top at=0.25
meas dc ron_top_max_ohm max  ron_top from=0.2 to=0.3

echo "ron_top_ohm = $&ron_top_ohm"
echo "ron_top_max_ohm = $&ron_top_max_ohm"
.endc
.end
