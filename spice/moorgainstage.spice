* ---------------------------------------------------------------------------
* moorgainstage.spice  top level, blocks wired together
* ---------------------------------------------------------------------------

* Each capacitor pair sampling vinp has its top plate on the OTA input inn,
* so the flipped C2 closes negative feedback around outp.

.subckt moorgainstage vdd vss vinp vinn voutp voutn clk ibias
+ trim5 trim4 trim3 trim2 trim1 trim0

* clock, references and bias
XCLK   vdd vss clk p1a p1 p1b p2 p2b                        clkgen
XREF   vdd vss vocm vcmi                                    refgen
XBIAS  vdd vss ibias ibt btail bncas bpcas vrep vnom1 vnom2 vcmi foldr bias

* switches on both sides of the array
XSW    vdd vss vinp vinn botp1 botp2 botn1 botn2 voutp voutn p1 p1b p2 p2b
+      switches
XTOP   vdd vss topp topn vcmi o1p o1n p1a p1 p1b            topplate

* core
XCAP   topp topn botp1 botp2 botn1 botn2 vss                caparray

* Estimated wire loads between the blocks. The wiring inside each drawn
* block comes with its extracted netlist, so these stand only for the wires
* of the top level, which is not drawn yet.
CWTP   topp   vss  20f      $ estimate, array top plate to OTA input
CWTN   topn   vss  20f      $ estimate
CWB1P  botp1  vss  15f      $ estimate, bottom plate to its switches
CWB2P  botp2  vss  15f      $ estimate
CWB1N  botn1  vss  15f      $ estimate
CWB2N  botn2  vss  15f      $ estimate

* estimated clock and output wires across the core
CWP1A  p1a    vss  30f      $ estimate, to the two top-plate switches
CWP1   p1     vss  60f      $ estimate, to the thirteen NMOS gates of p1
CWP1B  p1b    vss  60f      $ estimate, to the thirteen PMOS gates of p1
CWP2   p2     vss  50f      $ estimate, to the amplify gates and the CMFB cells
CWP2B  p2b    vss  50f      $ estimate
CWOP   voutp  vss  20f      $ estimate, output to the pin
CWON   voutn  vss  20f      $ estimate

XOTA   vdd vss topn topp voutp voutn o1p o1n foldp foldn cm1 cm2
+      btail ibias bncas bpcas                              ota
XCMO   vdd vss voutp voutn cm2 vocm vnom2 p1 p1b p2 p2b     cmfb
XCM1   vdd vss o1p o1n cm1 vrep vnom1 p1 p1b p2 p2b         cmfb

* trim, higher code moves the output offset up
XDAC   vdd vss ibt trim5 trim4 trim3 trim2 trim1 trim0 foldn foldp foldr trimdac
+      wpair=160u lpair=0.25u

.ends moorgainstage
