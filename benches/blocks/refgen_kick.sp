refgen kick from the top plates and the CMFB capacitors
* ---------------------------------------------------------------------------
* refgen_kick.sp  reference disturbance from switched-capacitor kicks
* ---------------------------------------------------------------------------

V1        vdd       0         {vdd}

* kicked and quiet copies on the same supply
XKICKED   vdd       0         vocm      vcmi      refgen
XQUIET    vdd       0         vocm_q    vcmi_q    refgen

* 2 pF stepped by 20 mV at every edge of the 5 MS/s clock, 1 ns edges
VKICK     kick      0         pulse(0 20m 50n 1n 1n 99n 200n)
RKOCM     kick      drive_ocm 100
RKCMI     kick      drive_cmi 100
CKOCM     drive_ocm vocm      2p
CKCMI     drive_cmi vcmi      2p

.option method=gear reltol=1e-4
.tran 0.5n 20.05u
.save v(vocm) v(vcmi) v(vocm_q) v(vcmi_q) i(v1)

.control
run
let ocm_error = v(vocm) - v(vocm_q)
let cmi_error = v(vcmi) - v(vcmi_q)
let worst_ocm = 0
let worst_cmi = 0

* ends of the last 20 half periods
let index = 0
while index < 20
  let sample = 18.049u + index * 100n
  meas tran ocm_end find ocm_error at=$&sample
  meas tran cmi_end find cmi_error at=$&sample
  if abs(ocm_end) > worst_ocm
    let worst_ocm = abs(ocm_end)
  end
  if abs(cmi_end) > worst_cmi
    let worst_cmi = abs(cmi_end)
  end
  let index = index + 1
end

meas tran ocm_level find v(vocm_q) at=20u
meas tran cmi_level find v(vcmi_q) at=20u
meas tran supply find i(v1) at=20u
let kick_ocm_mv = worst_ocm * 1e3
let kick_cmi_mv = worst_cmi * 1e3
let divider_ua = -supply * 1e6 / 2
let vocm_v = ocm_level
let vcmi_v = cmi_level
echo "kick_ocm_mv = $&kick_ocm_mv"
echo "kick_cmi_mv = $&kick_cmi_mv"
echo "vocm_v = $&vocm_v"
echo "vcmi_v = $&vcmi_v"
echo "divider_ua = $&divider_ua"
.endc
.end
