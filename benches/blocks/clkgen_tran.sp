clkgen phase timing with the switch loads
* ---------------------------------------------------------------------------
* clkgen_tran.sp  phase gaps, lead, edges and current of clkgen
* ---------------------------------------------------------------------------

* Only the clkgen cell is supplied, so the cells it drives are included here
.include spice/switches.spice
.include spice/topplate.spice
.include spice/cmfb.spice

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdl  vdl  0 {vdd}
Vmid mid  0 {vdd/2}
Vcmi vcmi 0 {vdd/4}
Vclk clks 0 pulse(0 {vdd} 20n 0.1n 0.1n 99.9n 200n)
Rclk clks clk 50

Xgen vdd 0 clk p1a p1 p1b p2 p2b clkgen

* ---------------------------------------------------------------------------
* Phase loads
* ---------------------------------------------------------------------------

* the switch cells of the macro on their capacitor and output loads
Xsw  vdl 0 mid mid bp1 bp2 bp3 bp4 out1 out2 p1 p1b p2 p2b switches
Xtop vdl 0 tp1 tp2 vcmi rs1 rs2 p1a p1 p1b topplate
Cbp1 bp1  0 1p
Cbp2 bp2  0 1p
Cbp3 bp3  0 1p
Cbp4 bp4  0 1p
Cout1 out1 0 1p
Cout2 out2 0 1p
Ctp1 tp1  0 2p
Ctp2 tp2  0 2p
Crs1 rs1  0 1p
Crs2 rs2  0 1p

* both common-mode feedback cells
Xcm1 vdl 0 cm11 cm12 ctl1 mid mid p1 p1b p2 p2b cmfb
Xcm2 vdl 0 cm21 cm22 ctl2 mid mid p1 p1b p2 p2b cmfb
Ccm11 cm11 0 1p
Ccm12 cm12 0 1p
Ccm21 cm21 0 1p
Ccm22 cm22 0 1p
Cctl1 ctl1 0 1p
Cctl2 ctl2 0 1p

* ---------------------------------------------------------------------------
* Estimated wire load
* ---------------------------------------------------------------------------

* the top level's estimates of the wires between blocks
Cwp1a p1a 0 30f
Cwp1  p1  0 60f
Cwp1b p1b 0 60f
Cwp2  p2  0 50f
Cwp2b p2b 0 50f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4 rshunt=1e10
.tran 10p 430n 0 20p
.save v(clk) v(p1a) v(p1) v(p1b) v(p2) v(p2b) v(vdd) i(Vdd)

.control
run
let vd  = v(vdd)[0]
let v10 = 0.1 * vd
let v25 = 0.25 * vd
let v50 = 0.5 * vd
let v90 = 0.9 * vd

* rising clock edge of the second period
meas tran t_clk_rise when v(clk)=$&v50 rise=1 td=210n
meas tran t_p2_off   when v(p2)=$&v50  fall=1 td=210n
meas tran t_p2b_off  when v(p2b)=$&v50 rise=1 td=210n
meas tran t_p1a_on   when v(p1a)=$&v50 rise=1 td=210n
meas tran t_p1_on    when v(p1)=$&v50  rise=1 td=210n
meas tran t_p1b_on   when v(p1b)=$&v50 fall=1 td=210n
meas tran s_p2_off   when v(p2)=$&v10  fall=1 td=210n
meas tran s_p2b_off  when v(p2b)=$&v90 rise=1 td=210n
meas tran s_p1a_on   when v(p1a)=$&v10 rise=1 td=210n
meas tran s_p1_on    when v(p1)=$&v10  rise=1 td=210n
meas tran s_p1b_on   when v(p1b)=$&v90 fall=1 td=210n

* falling clock edge
meas tran t_p1a_off  when v(p1a)=$&v50 fall=1 td=310n
meas tran t_p1_off   when v(p1)=$&v50  fall=1 td=310n
meas tran t_p1b_off  when v(p1b)=$&v50 rise=1 td=310n
meas tran t_p2_on    when v(p2)=$&v50  rise=1 td=310n
meas tran t_p2b_on   when v(p2b)=$&v50 fall=1 td=310n
meas tran q_p1a_off  when v(p1a)=$&v25 fall=1 td=310n
meas tran q_p1_off   when v(p1)=$&v90  fall=1 td=310n
meas tran q_p1b_off  when v(p1b)=$&v10 rise=1 td=310n
meas tran s_p1a_off  when v(p1a)=$&v10 fall=1 td=310n
meas tran s_p1_off   when v(p1)=$&v10  fall=1 td=310n
meas tran s_p1b_off  when v(p1b)=$&v90 rise=1 td=310n
meas tran s_p2_on    when v(p2)=$&v10  rise=1 td=310n
meas tran s_p2b_on   when v(p2b)=$&v90 fall=1 td=310n

* 10-90 % edges
meas tran e_p1a_r trig v(p1a) val=$&v10 rise=1 td=210n targ v(p1a) val=$&v90 rise=1 td=210n
meas tran e_p1_r  trig v(p1) val=$&v10  rise=1 td=210n targ v(p1) val=$&v90  rise=1 td=210n
meas tran e_p1b_f trig v(p1b) val=$&v90 fall=1 td=210n targ v(p1b) val=$&v10 fall=1 td=210n
meas tran e_p2_f  trig v(p2) val=$&v90  fall=1 td=210n targ v(p2) val=$&v10  fall=1 td=210n
meas tran e_p2b_r trig v(p2b) val=$&v10 rise=1 td=210n targ v(p2b) val=$&v90 rise=1 td=210n
meas tran e_p1a_f trig v(p1a) val=$&v90 fall=1 td=310n targ v(p1a) val=$&v10 fall=1 td=310n
meas tran e_p1_f  trig v(p1) val=$&v90  fall=1 td=310n targ v(p1) val=$&v10  fall=1 td=310n
meas tran e_p1b_r trig v(p1b) val=$&v10 rise=1 td=310n targ v(p1b) val=$&v90 rise=1 td=310n
meas tran e_p2_r  trig v(p2) val=$&v10  rise=1 td=310n targ v(p2) val=$&v90  rise=1 td=310n
meas tran e_p2b_f trig v(p2b) val=$&v90 fall=1 td=310n targ v(p2b) val=$&v10 fall=1 td=310n

* supply current over one period
meas tran i_avg avg i(Vdd) from=220n to=420n

* figures
compose off2 values $&t_p2_off $&t_p2b_off
compose on1  values $&t_p1a_on $&t_p1_on $&t_p1b_on
compose off1 values $&t_p1a_off $&t_p1_off $&t_p1b_off
compose on2  values $&t_p2_on $&t_p2b_on
compose soff2 values $&s_p2_off $&s_p2b_off
compose son1  values $&s_p1a_on $&s_p1_on $&s_p1b_on
compose soff1 values $&s_p1a_off $&s_p1_off $&s_p1b_off
compose son2  values $&s_p2_on $&s_p2b_on
compose qoff1 values $&q_p1_off $&q_p1b_off
compose hold  values $&s_p1a_on $&s_p1_on
compose edges values $&e_p1a_r $&e_p1_r $&e_p1b_f $&e_p2_f $&e_p2b_r $&e_p1a_f $&e_p1_f $&e_p1b_r $&e_p2_r $&e_p2b_f

let gap_rise_ns       = 1e9 * (vecmin(on1) - vecmax(off2))
let gap_fall_ns       = 1e9 * (vecmin(on2) - vecmax(off1))
let overlap_rise_ns   = 1e9 * (vecmin(son1) - vecmax(soff2))
let overlap_fall_ns   = 1e9 * (vecmin(son2) - vecmax(soff1))
compose gaps values $&overlap_rise_ns $&overlap_fall_ns
let nonoverlap_ns     = vecmin(gaps)
let lead_ns           = 1e9 * (vecmin(qoff1) - q_p1a_off)
let edge_max_ns       = 1e9 * vecmax(edges)
let hold_ns           = 1e9 * (vecmin(hold) - t_clk_rise)
let idd_ua            = -1e6 * i_avg

echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "nonoverlap_rise_ns = $&overlap_rise_ns"
echo "nonoverlap_fall_ns = $&overlap_fall_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "lead_ns = $&lead_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "hold_ns = $&hold_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
