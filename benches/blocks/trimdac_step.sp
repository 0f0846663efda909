trimdac step against the input pair gm
* ---------------------------------------------------------------------------
* trimdac_step.sp  trim DAC unit current against input pair gm
* ---------------------------------------------------------------------------

* supply and bias sink
V1        vdd       0         {vdd}
IBT       ibt       0         10u
RBT       ibt       0         10meg

* trim code, static levels through 100 Ohm
VT5       t5        0         0
VT4       t4        0         0
VT3       t3        0         0
VT2       t2        0         0
VT1       t1        0         0
VT0       t0        0         0
RT5       t5        trim5     100
RT4       t4        trim4     100
RT3       t3        trim3     100
RT2       t2        trim2     100
RT1       t1        trim1     100
RT0       t0        trim0     100

* folding nodes held at 0.25 V
VOP       ioutp     0         0.25
VON       ioutn     0         0.25
* common-mode replica at a nominal-control level
VCM       icm       0         0.8

XDAC vdd 0 ibt trim5 trim4 trim3 trim2 trim1 trim0 ioutp ioutn icm trimdac
+    wpair=160u lpair=0.25u

* ---------------------------------------------------------------------------
* Input pair device at 75 uA
* ---------------------------------------------------------------------------

* The 75 uA device sets the source, half the tail, with its bulk at vdd as in
* the OTA. Two copies on that source, gates 0.5 mV either side of vcmi, give
* gm at fixed Vsd.
IPAIR     0         source    75u
VGATE     gate      0         {vdd/4}
VDRAIN    drain     0         0.25
XMPAIR    drain     gate      source    vdd     sg13_lv_pmos w=160u l=0.25u ng=16
ECOPY     copy      0         source    0       1
VGLOW     gatelow   gate      -0.5m
VGHIGH    gatehigh  gate      0.5m
VDLOW     drainlow  0         0.25
VDHIGH    drainhigh 0         0.25
XMLOW     drainlow  gatelow   copy      vdd     sg13_lv_pmos w=160u l=0.25u ng=16
XMHIGH    drainhigh gatehigh  copy      vdd     sg13_lv_pmos w=160u l=0.25u ng=16

.control
op
let gm = (i(vdlow) - i(vdhigh)) / 1m
let high = v(vdd)
set level = "$&high"
set gm1 = "$&gm"
let diff = i(vop) - i(von)
set diff0 = "$&diff"
let supply = -i(v1)
set supply0 = "$&supply"

* code 31
alter vt4 dc = $level
alter vt3 dc = $level
alter vt2 dc = $level
alter vt1 dc = $level
alter vt0 dc = $level
op
let diff = i(vop) - i(von)
set diff31 = "$&diff"

* code 63
alter vt5 dc = $level
op
let diff = i(vop) - i(von)
set diff63 = "$&diff"
let supply = -i(v1)
set supply63 = "$&supply"

* code 32
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let diff = i(vop) - i(von)
set diff32 = "$&diff"

* figures
let iu = ($diff32 - $diff31) / 2
let iu_na = iu * 1e9
let gm1_ms = $gm1 * 1e3
let step_ratio = iu / (0.172e-3 * $gm1)
let fs_error_pct = 100 * (($diff63 - $diff0) / (126 * iu) - 1)
let diff0_na = $diff0 * 1e9
let diff31_na = $diff31 * 1e9
let diff32_na = $diff32 * 1e9
let diff63_na = $diff63 * 1e9
let supply_ua = $supply0 * 1e6
echo "diff0_na = $&diff0_na"
echo "diff31_na = $&diff31_na"
echo "diff32_na = $&diff32_na"
echo "diff63_na = $&diff63_na"
echo "iu_na = $&iu_na"
echo "gm1_ms = $&gm1_ms"
echo "step_ratio = $&step_ratio"
echo "fs_error_pct = $&fs_error_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
