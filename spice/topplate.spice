* ---------------------------------------------------------------------------
* topplate.spice  top-plate switches and first-stage reset
* ---------------------------------------------------------------------------

* The cell sits at the OTA's input edge, so the top-plate wires stay short.
.subckt topplate vdd vss topp topn vcmi o1p o1n p1a p1 p1b

* top plates to vcmi in p1a
XMTOPP topp  p1a vcmi vss sg13_lv_nmos w=4u  l=0.13u ng=2   $ a quarter of the supply leaves 0.3 V of overdrive at ss_cold
XMTOPN topn  p1a vcmi vss sg13_lv_nmos w=4u  l=0.13u ng=2

* first-stage reset in p1, 6 kOhm at ss_cold against the Miller capacitors
XMR1N  o1p   p1  o1n  vss sg13_lv_nmos w=16u l=0.13u ng=8
XMR1P  o1p   p1b o1n  vdd sg13_lv_pmos w=32u l=0.13u ng=16

.ends topplate
