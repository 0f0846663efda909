cmfb steady-state control level with the sensed pair at full swing
* -----------------------------------------------------------------------------
* cmfb_level.sp  control error of the cell alone at 5 MS/s
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Levels
* -----------------------------------------------------------------------------
* The sensed common mode sits 30 mV above vref, so the loop must move ctrl
* away from vnom by the same amount.
.param vrefval = {vdd/2}
.param vnomval = {vdd - 0.45}
.param vcmval  = {vdd/2 + 0.03}
.param swing   = 0.25

* -----------------------------------------------------------------------------
* Supply and references
* -----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Vss    vss     0  0
Vref   vref_s  0  {vrefval}
Rref   vref_s  vref  100
Vnom   vnom_s  0  {vnomval}
Rnom   vnom_s  vnom  100
Vcm    vcm     0  {vcmval}

* -----------------------------------------------------------------------------
* Clocks, 200 ns period, 2 ns non-overlap
* -----------------------------------------------------------------------------
* The run starts inside p1, so the switched capacitors begin at vref and vnom.
Vp1    p1_s   0  pulse({vdd} 0 98.4n 0.1n 0.1n 101.9n 200n)
Vp1b   p1b_s  0  pulse(0 {vdd} 98.4n 0.1n 0.1n 101.9n 200n)
Vp2    p2_s   0  pulse(0 {vdd} 100.5n 0.1n 0.1n 97.9n 200n)
Vp2b   p2b_s  0  pulse({vdd} 0 100.5n 0.1n 0.1n 97.9n 200n)
Rp1    p1_s   p1   50
Rp1b   p1b_s  p1b  50
Rp2    p2_s   p2   50
Rp2b   p2b_s  p2b  50

* -----------------------------------------------------------------------------
* Sensed pair, sign alternating every period
* -----------------------------------------------------------------------------
* The sign changes at the start of p1, with the pair settled through p2.
Vinp   inp_s  0  pulse({vcmval - swing} {vcmval + swing} 0 1n 1n 199n 400n)
Vinn   inn_s  0  pulse({vcmval + swing} {vcmval - swing} 0 1n 1n 199n 400n)
Rinp   inp_s  inp  100
Rinn   inn_s  inn  100

* -----------------------------------------------------------------------------
* Cell and its load
* -----------------------------------------------------------------------------
Xdut   vdd vss inp inn ctrl vref vnom p1 p1b p2 p2b cmfb

* Gates of the second-stage PMOS loads, as ctrl drives them in the OTA
Vmid   mid    0  {vdd/2}
XMLP   mid    ctrl vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30
XMLN   mid    ctrl vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30

* ctrl has no DC path, so it starts at the nominal control level and the
* loop must settle the 30 mV step within the run
.ic v(ctrl)={vnomval}

.control
save v(ctrl) v(vnom) v(vref) v(vcm)
tran 0.5n 12u

* -----------------------------------------------------------------------------
* Error at the end of the last p2 phases
* -----------------------------------------------------------------------------
let error = (v(ctrl) - v(vnom) - (v(vcm) - v(vref))) * 1000
meas tran error_58 find error at=11.598u
meas tran error_59 find error at=11.798u
meas tran error_20 find error at=3.998u
meas tran error_40 find error at=7.998u
let cm_error_mv = error_59
let cm_error_prev_mv = error_58
echo "cm_error_mv = $&cm_error_mv"
echo "cm_error_prev_mv = $&cm_error_prev_mv"
echo "cm_error_20_mv = $&error_20"
echo "cm_error_40_mv = $&error_40"
.endc
.end
