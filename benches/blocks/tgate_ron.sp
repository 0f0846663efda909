tgate on-resistance against signal level
* ---------------------------------------------------------------------------
* tgate_ron.sp  on-resistance of the switch sizes in use
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Switch sizes
* ---------------------------------------------------------------------------
.param wninput = 64u
.param wpinput = 80u
.param wnloop  = 250u
.param wploop  = 250u
.param wntop   = 4u
.param wptop   = 0.15u
.param dv      = 10m

* ---------------------------------------------------------------------------
* Supplies and level sweep
* ---------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0

* the sweep runs in fractions of vdd, so the window scales with the supply
Vfrac  frac  0 0.5
Blevel level 0 v = v(frac) * {vdd}

* ---------------------------------------------------------------------------
* Gates under test
* ---------------------------------------------------------------------------

* input gate
Binputa inputa 0 v = v(level) + {dv}/2
Binputb inputb inputs v = v(level) - {dv}/2
Xinput inputa inputb en enb vdd 0 tgate wn={wninput} wp={wpinput}
Vinputs inputs 0 0

* in-loop gate
Bloopa loopa 0 v = v(level) + {dv}/2
Bloopb loopb loops v = v(level) - {dv}/2
Xloop loopa loopb en enb vdd 0 tgate wn={wnloop} wp={wploop}
Vloops loops 0 0

* top-plate switch, PMOS held off by its gate at vdd
Btopa topa 0 v = v(level) + {dv}/2
Btopb topb tops v = v(level) - {dv}/2
Xtop topa topb en vdd vdd 0 tgate wn={wntop} wp={wptop}
Vtops tops 0 0

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.dc Vfrac 0.05 0.95 0.0025

.control
run
let ron_input = 0.01 / i(Vinputs)
let ron_loop  = 0.01 / i(Vloops)
let ron_top   = 0.01 / i(Vtops)

* 0.415 to 0.665 V at 1.08 V
meas dc ron_in_max_ohm   max  ron_input from=0.38426 to=0.61574
meas dc ron_loop_mid_ohm find ron_loop  at=0.5
meas dc ron_loop_max_ohm max  ron_loop  from=0.38426 to=0.61574
meas dc ron_top_ohm      find ron_top   at=0.25

echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "ron_loop_mid_ohm = $&ron_loop_mid_ohm"
echo "ron_loop_max_ohm = $&ron_loop_max_ohm"
echo "ron_top_ohm = $&ron_top_ohm"
.endc
.end
