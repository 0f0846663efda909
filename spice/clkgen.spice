* ---------------------------------------------------------------------------
* clkgen.spice  non-overlapping two-phase clock with advanced phase
* ---------------------------------------------------------------------------

.subckt clkgen vdd vss clk p1a p1 p1b p2 p2b

* ---------------------------------------------------------------------------
* Clock input
* ---------------------------------------------------------------------------
XMin1n ckb clk vss vss sg13_lv_nmos w=1u   l=0.13u      $ small input load on the clock pin
XMin1p ckb clk vdd vdd sg13_lv_pmos w=2.5u l=0.13u      $ p/n ratio for a mid-supply threshold
XMin2n ck  ckb vss vss sg13_lv_nmos w=1u   l=0.13u
XMin2p ck  ckb vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* ---------------------------------------------------------------------------
* Phase 1 side
* ---------------------------------------------------------------------------

* phase 1 nor
XMr1pa r1s ckb vdd vdd sg13_lv_pmos w=4u l=0.13u        $ series pull-up, twice the inverter width
XMr1pb e1  x2  r1s vdd sg13_lv_pmos w=4u l=0.13u
XMr1na e1  ckb vss vss sg13_lv_nmos w=1u l=0.13u
XMr1nb e1  x2  vss vss sg13_lv_nmos w=1u l=0.13u

* advanced phase driver
XMa1n a1b e1 vss vss sg13_lv_nmos w=1u l=0.13u         $ minimum-load tap on the nor
XMa1p a1b e1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMa2n p1a a1b vss vss sg13_lv_nmos w=3u l=0.13u         $ fast fall into two top-plate switches and wire
XMa2p p1a a1b vdd vdd sg13_lv_pmos w=6u l=0.13u

* lead delay
XMd1n d1 e1 vss vss sg13_lv_nmos w=0.5u l=0.5u         $ long channels give 0.5 ns of p1a lead at ff
XMd1p d1 e1 vdd vdd sg13_lv_pmos w=1u   l=0.5u
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.5u
XMd2p d2 d1 vdd vdd sg13_lv_pmos w=1u   l=0.5u
XMd3n d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.5u
XMd3p d3 d2 vdd vdd sg13_lv_pmos w=1u   l=0.5u
XMd4n ed d3 vss vss sg13_lv_nmos w=0.5u l=0.5u
XMd4p ed d3 vdd vdd sg13_lv_pmos w=1u   l=0.5u

* late phase, on with e1 and off after the lead delay
XMl1pa l1s e1 vdd vdd sg13_lv_pmos w=4u l=0.13u        $ series pull-up, twice the inverter width
XMl1pb lb  ed l1s vdd sg13_lv_pmos w=4u l=0.13u
XMl1na lb  e1 vss vss sg13_lv_nmos w=1u l=0.13u
XMl1nb lb  ed vss vss sg13_lv_nmos w=1u l=0.13u

* p1b driver
XMb1n b1 lb vss vss sg13_lv_nmos w=3u l=0.13u          $ fanout of four into the driver
XMb1p b1 lb vdd vdd sg13_lv_pmos w=7.5u l=0.13u
XMb2n p1b b1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6    $ about 1.3 pF of PMOS gates, edge near 0.3 ns at ss
XMb2p p1b b1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=15

* p1 driver
XMc1n c1 lb vss vss sg13_lv_nmos w=1u   l=0.13u        $ extra stage, so p1 switches after p1b
XMc1p c1 lb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMc2n c2 c1 vss vss sg13_lv_nmos w=3u l=0.13u
XMc2p c2 c1 vdd vdd sg13_lv_pmos w=7.5u l=0.13u
XMc3n p1 c2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6     $ about 1.2 pF of NMOS gates, edge near 0.3 ns at ss
XMc3p p1 c2 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=15

* gap delay to the phase 2 nor
XMf1n f1a p1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ small, so the RC and not the inverter sets the delay
XMf1p f1a p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XRf1  f1a f1r vss rppd w=0.5u l=30u b=0                  $ about 1.6 ns of RC, so the gap follows the supply less than a gate chain would
XCf1  f1r vss cap_cmim w=7u l=7u                        $ about 75 fF
XMf2n x1 f1r vss vss sg13_lv_nmos w=0.5u l=0.13u       $ small, to limit crossbar current on the slow ramp
XMf2p x1 f1r vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ---------------------------------------------------------------------------
* Output hold
* ---------------------------------------------------------------------------

* The ADC samples the output on the rising clk edge, so p2 must stay closed
* for a while after it. ckd follows ck down at once and up only after the
* hold delay, and it ends p2 in place of ck.
XMq1n q1a ck  vss vss sg13_lv_nmos w=0.5u l=0.13u       $ small, so the RC and not the inverter sets the delay
XMq1p q1a ck  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XRq1  q1a q1r vss rppd w=0.5u l=65u b=0                  $ about 3.5 ns of RC, 1.5 ns of output hold at ff_hot with margin
XCq1  q1r vss cap_cmim w=7u l=7u
XMq2n ckr q1r vss vss sg13_lv_nmos w=0.5u l=0.13u       $ small, to limit crossbar current on the slow ramp
XMq2p ckr q1r vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ckd = ck and delayed ck, by a nand and an inverter
XMq3na q3s ck  vss vss sg13_lv_nmos w=1u l=0.13u
XMq3nb ckn ckr q3s vss sg13_lv_nmos w=1u l=0.13u
XMq3pa ckn ck  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMq3pb ckn ckr vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMq4n ckd ckn vss vss sg13_lv_nmos w=1u   l=0.13u
XMq4p ckd ckn vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* ---------------------------------------------------------------------------
* Phase 2 side
* ---------------------------------------------------------------------------

* phase 2 nor
XMr2pa r2s ckd vdd vdd sg13_lv_pmos w=4u l=0.13u       $ series pull-up, twice the inverter width
XMr2pb f2  x1  r2s vdd sg13_lv_pmos w=4u l=0.13u
XMr2na f2  ckd vss vss sg13_lv_nmos w=1u l=0.13u
XMr2nb f2  x1  vss vss sg13_lv_nmos w=1u l=0.13u

* shared first stage
XMg1n g1 f2 vss vss sg13_lv_nmos w=1u   l=0.13u        $ minimum-load tap on the nor
XMg1p g1 f2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* p2b driver
XMh1n h1 g1 vss vss sg13_lv_nmos w=3u l=0.13u
XMh1p h1 g1 vdd vdd sg13_lv_pmos w=7.5u l=0.13u
XMh2n p2b h1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6    $ same load as p1b
XMh2p p2b h1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=15

* p2 driver
XMk1n k1 g1 vss vss sg13_lv_nmos w=1u   l=0.13u        $ extra stage, so p2 switches after p2b
XMk1p k1 g1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
XMk2n k2 k1 vss vss sg13_lv_nmos w=3u l=0.13u
XMk2p k2 k1 vdd vdd sg13_lv_pmos w=7.5u l=0.13u
XMk3n p2 k2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6     $ same load as p1
XMk3p p2 k2 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=15

* gap delay to the phase 1 nor
XMf3n f2a p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMf3p f2a p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XRf2  f2a f2r vss rppd w=0.5u l=30u b=0                  $ same as the phase 1 delay
XCf2  f2r vss cap_cmim w=7u l=7u
XMf4n x2 f2r vss vss sg13_lv_nmos w=0.5u l=0.13u
XMf4p x2 f2r vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.ends
