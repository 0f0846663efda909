ota dc chord gain
* -----------------------------------------------------------------------------
* ota_dc.sp  OTA chord gain at full-scale output
* -----------------------------------------------------------------------------

* --- supply and references --------------------------------------------------------
Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vocm   vocm  0 {vdd/2}
Vcmi   vcmi  0 {vdd/4}
Ibias  vdd   ibias_src 10u
Rib    vdd   ibias_src 10meg
Rbias  ibias_src ibias 100

Xbias  vdd vss ibias ibt btail bncas bpcas vrep vnom1 vnom2 vcmi foldr bias
Vibt   ibt_src 0 {vdd/2}
Ribt   ibt ibt_src 100

Xota   vdd vss inp inn outp outn o1p o1n foldp foldn cm1 cm2 btail ibias bncas bpcas ota
Cloadp outp 0 1p
Cloadn outn 0 1p

* --- common-mode servos ------------------------------------------------------------
* Both control nodes are closed by ideal servos here, because the switched-capacitor
* cells have no DC operating point. Each servo returns its control node to the
* nominal voltage plus ten times the common-mode error.
Bcm1   cm1_s 0 V = v(vnom1) + 10*(0.5*(v(o1p)+v(o1n)) - v(vrep))
Rcm1   cm1_s cm1 1k
Bcm2   cm2_s 0 V = v(vnom2) + 10*(0.5*(v(outp)+v(outn)) - v(vocm))
Rcm2   cm2_s cm2 1k

* --- differential servo ------------------------------------------------------------
* The input difference is driven so that the output difference equals vtarget.
* The servo is limited to 20 mV to keep the solver away from a railed solution.
Vtarget vtarget 0 0
Bvid   vid 0 V = 0.02*tanh(5000*(v(vtarget) - (v(outp)-v(outn))))
Binp   inp_s 0 V = v(vcmi) + 0.5*v(vid)
Binn   inn_s 0 V = v(vcmi) - 0.5*v(vid)
Rinp   inp_s inp 100
Rinn   inn_s inn 100

.option gmin=1e-15
.control
* sweeps start at zero so that each point begins from its neighbour
dc Vtarget 0 0.5 0.05
let vid_zero = v(vid)[0]
let vid_pos = v(vid)[10]
let vod_pos = v(outp)[10]-v(outn)[10]
dc Vtarget 0 -0.5 -0.05
let vid_neg = v(vid)[10]
let vod_neg = v(outp)[10]-v(outn)[10]
let gain_pos = dc1.vod_pos/(dc1.vid_pos-dc1.vid_zero)
let gain_neg = vod_neg/(vid_neg-dc1.vid_zero)
let gpos_db = 20*log10(abs(gain_pos))
let gneg_db = 20*log10(abs(gain_neg))
echo "chord_gain_db_pos = $&gpos_db"
echo "chord_gain_db_neg = $&gneg_db"
let offset_uv = dc1.vid_zero*1e6
echo "systematic_offset_uv = $&offset_uv"

op
let cm_out_mv = (0.5*(v(outp)+v(outn)) - v(vocm))*1e3
let cm1_mv = (0.5*(v(o1p)+v(o1n)) - v(vrep))*1e3
let cm1_ctrl_mv = (v(cm1)-v(vnom1))*1e3
let cm2_ctrl_mv = (v(cm2)-v(vnom2))*1e3
echo "op_cm_out_error_mv = $&cm_out_mv"
echo "op_cm1_error_mv = $&cm1_mv"
echo "op_cm1_ctrl_from_vnom1_mv = $&cm1_ctrl_mv"
echo "op_cm2_ctrl_from_vnom2_mv = $&cm2_ctrl_mv"
let idd_ua = -i(Vdd)*1e6
echo "supply_current_ua = $&idd_ua"
print v(vdd) v(xota.tail) v(inp) v(foldp) v(o1p) v(outp) v(xota.srcp) v(cm1) v(cm2) v(btail) v(ibias) v(bncas) v(bpcas) v(vrep) v(vnom1) v(vnom2) 
.endc
.end
