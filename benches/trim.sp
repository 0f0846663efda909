moorgainstage offset trim testbench
* ---------------------------------------------------------------------------
* trim.sp  shorted inputs for the production trim search
* ---------------------------------------------------------------------------

.param period = 200n
.param code   = 32

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd    vdd    0      {vdd}
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* inputs shorted at half supply
Vdiff  vdiff  0  0

* temperature witness, an NMOS diode at 1 uA
Iwit   vdd    wit    1u
XMWIT  wit    wit    0    0    sg13_lv_nmos w=1u l=1u

* reltol 3e-4, and a 2 ns step limit in the trim run, in place of 1e-4 and
* 1 ns, compared once with the long form (design review, section Run times)
* KLU in place of the sparse solver, 7 % faster on the macro
* truncation tolerance 60 in place of 7, about half the CPU, compared once
* with the default on the sign-off run of commit 44a81cf (design review,
* section Run times)
.options method=gear reltol=3e-4 trtol=60 klu
.save v(voutp) v(voutn) v(wit)
.end
