ota differential transfer for the error model
* -----------------------------------------------------------------------------
* model_ota.sp  OTA input against output over the swing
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
XCLP   outp  vss cap_cmim w=25.77u l=25.77u
XCLN   outn  vss cap_cmim w=25.77u l=25.77u

* --- common-mode servos ------------------------------------------------------------
* The switched-capacitor cells have no DC operating point, so each control node
* is returned to its nominal level plus ten times its common-mode error.
Bcm1   cm1_s 0 V = v(vnom1) + 10*(0.5*(v(o1p)+v(o1n)) - v(vrep))
Rcm1   cm1_s cm1 1k
Bcm2   cm2_s 0 V = v(vnom2) + 10*(0.5*(v(outp)+v(outn)) - v(vocm))
Rcm2   cm2_s cm2 1k

* --- differential servo ------------------------------------------------------------
* The input difference is driven until the output difference equals vtarget,
* and is limited to 20 mV so that Newton never reaches a railed solution.
Vtarget vtarget 0 0
Bvid   vid 0 V = 0.02*tanh(5000*(v(vtarget) - (v(outp)-v(outn))))
Binp   inp_s 0 V = v(vcmi) + 0.5*v(vid)
Binn   inn_s 0 V = v(vcmi) - 0.5*v(vid)
Rinp   inp_s inp 100
Rinn   inn_s inn 100

.option gmin=1e-15
.control
* Each sweep starts at zero and moves outward, so every point starts from its
* neighbour. Nine levels per sign, 0 to 0.5 V differential.
dc Vtarget 0 0.5 0.0625
let vod = v(outp) - v(outn)
let vid = v(vid)
let k = 0
while k < 9
  let level_v = vod[k]
  let input_uv = vid[k]*1e6
  echo "point pos$&k vod_v $&level_v vid_uv $&input_uv"
  let k = k + 1
end

dc Vtarget 0 -0.5 -0.0625
let vod = v(outp) - v(outn)
let vid = v(vid)
let k = 0
while k < 9
  let level_v = vod[k]
  let input_uv = vid[k]*1e6
  echo "point neg$&k vod_v $&level_v vid_uv $&input_uv"
  let k = k + 1
end

let zero_uv = dc1.vid[0]*1e6
echo "systematic_offset_uv = $&zero_uv"
.endc
.end
