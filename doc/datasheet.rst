.. ---------------------------------------------------------------------------
.. datasheet.rst  moorgainstage datasheet
.. ---------------------------------------------------------------------------

=========================================================
moorgainstage: switched-capacitor gain-of-2 stage, SG13G2
=========================================================

1 Design
========

moorgainstage is a fully differential switched-capacitor sample-and-amplify
stage with a gain of 2, a hard analog macro for IHP SG13G2 that drives a
10-bit SAR ADC at 5 MS/s. Each side samples the input on the bottom plates of
two 1 pF cap_cmim units (C1 and C2) and amplifies by flipping C2 around the
OTA, so the gain is (C1 + C2)/C2 and does not depend on the top-plate
parasitic. The top plates are released on an advanced phase p1a before the
input gates open, so the signal-dependent charge of the input gates is not
sampled. The OTA is a PMOS-input folded cascode with a common-source second
stage and Miller compensation, and both stages have switched-capacitor
common-mode feedback. Each input gate is a bootstrapped NMOS, whose gate is
lifted to the input plus a stored boost of about 0.8 vdd, so its on-resistance
does not follow the input and a moving input near fs/2 is sampled linearly.
The clock generator holds p2 closed for a fixed delay after the rising clk
edge, so the output stands still while the ADC samples it. A 6-bit current
DAC on trim[5:0] trims the input offset, and a successive-approximation
controller (trim_sar) sets the code in production.

The OTA, the two CMFB cells, the capacitor array, the clock generator, the
bottom-plate switches and the top-plate cell are drawn. The bias block, the
references and the trim DAC are hand-written SPICE subcircuits, simulated with
junction areas, and the wires between the blocks are estimated loads at the
top level. Every figure of this datasheet names the run that made it. The
sign-off figures come from the sign-off run of commit e80de73, a run of ``make check`` on a clean clone with
the six drawn blocks extracted.

2 Pins and timing
=================

The pins of the macro are listed in the following table.

============== ========= ==============================================================
Pin            Direction Description
============== ========= ==============================================================
vdd, vss       supply    1.08 to 1.32 V
vinp, vinn     input     0.5 Vpp differential, common mode vdd/2, through 100 Ohm or less
voutp, voutn   output    1.0 Vpp differential into 1 pF per side, common mode vdd/2
clk            input     5 MHz, 50 % duty cycle, CMOS levels
ibias          input     10 uA sunk by the macro
trim5 to trim0 input     static trim code, CMOS levels, mid code 32 after reset
============== ========= ==============================================================

clk high is the sample phase p1 and clk low the amplify phase p2. The output
is valid at the end of p2, which is the rising edge of clk, and the ADC must
sample on that edge. p2 stays closed for a fixed delay after the edge, and
voutp - voutn stays within half an LSB (0.49 mV) of its value at the edge
for the time listed as output hold. The timing figures are listed in the
following table (the sign-off run of commit e80de73, worst of the four corners).

=========================================== ========= ============ ======
Parameter                                   Limit     Worst figure Corner
=========================================== ========= ============ ======
output hold after the rising clk edge       >= 1.5 ns 2.35 ns      ff_hot
p1a below vcmi before an input gate lets go >= 0 ns   1.51 ns      ff_hot
input gates off before p2 rises 10 %        >= 0 ns   0.877 ns     ff_hot
=========================================== ========= ============ ======

3 Operating range
=================

The macro is specified over the range of the following table. Sign-off runs
the four corners of section 4, and the crossings of the ranges outside them
are recorded in doc/crossings.rst.

=========================== ========================
Parameter                   Range
=========================== ========================
supply vdd                  1.08 to 1.32 V
temperature                 -40 to 125 C
sample rate                 5 MS/s
load                        1 pF per side
bias current                10 uA
=========================== ========================

4 Performance
=============

Sign-off runs every row at the four corners of the following table. A
mismatch row takes the mean plus or minus 3 sigma of its samples, and any
other row the worst of the corners.

======== ======= ====== =========== ========
Corner   Process vdd    Temperature Passives
======== ======= ====== =========== ========
tt       tt      1.20 V 27 C        typical
ss_cold  ss      1.08 V -40 C       wcs
ss_hot   ss      1.08 V 125 C       wcs
ff_hot   ff      1.32 V 125 C       bcs
======== ======= ====== =========== ========

Every row of the specification, the project's own rows and the rows of the
drawn blocks are listed in the following table with the worst figure and where
it was found. "6 of 9 leaves extracted" means the whole macro with the six
drawn blocks from their extracted layouts and bias, references and trim DAC
from their schematics,
"extracted block" a drawn block on its own, "model" a figure of the
error-and-noise model fitted at that corner.

.. include:: results.rst

Every row of the table is met except those marked as missed, which stand in
signoff/pending with their reasons: the device voltages of the boost
circuit (section 8) and the trimmed offset over the supply (section 5).

The stretch row settling_10msps is met on the transistors at tt, and the model
meets 0.05 % at 10 MS/s at every corner (row model_settle10).

5 Offset and trim
=================

The untrimmed input offset reads -2.54 mV (3 sigma of 12 mismatch
samples at tt, the sign-off run of commit e80de73). The trim DAC steers 63 unit currents between the two
folding nodes, and its unit current comes from a gm replica of the input pair
driven by an ibias current in an rppd resistor, so the input-referred step
follows the pair over temperature and not the supply. The step is about
0.37 mV at the input, the code range 0 to 63 covers about plus or minus
11.5 mV, and reset puts code 32 on the pins.

The production trim runs at 27 C with the inputs shorted. The search sets
each bit from the MSB down by the sign of the averaged output offset and ends
by comparing the final code with its upper neighbour, keeping the smaller
residual. Because one step at the output (0.8 mV) is smaller than one ADC LSB
(0.98 mV), each decision averages 64 conversions with the stage's own noise
as dither. The trim figures are listed in the following table (the sign-off run of commit e80de73,
12 mismatch samples at tt, and the bench trimdac_temp at every corner).

===================================== ============ ==============
Figure                                Limit        Worst figure
===================================== ============ ==============
residual at 27 C, 3 sigma             0.5 mV       -0.371 mV
residual at -40 C, every sample       1.5 mV       0.335 mV
residual at 125 C, every sample       1.5 mV       -0.566 mV
residual at 1.08 and 1.32 V, 3 sigma  0.5 mV       -0.509 mV
step change at -40 and 125 C          10 %         8.93 %
the same, DAC bench, every corner     10 %         6.64 %
===================================== ============ ==============

The 10 uA that feeds the trim DAC is cascoded, so the step does not grow with
the supply. The residual of each die still grows by 30 to 80 % at one end of
the supply, and on the 12 dice of this run its 3 sigma misses the project's
0.5 mV (failure note 1.19). The residuals of the dice of the sign-off run of commit e80de73 are
plotted below.

.. image:: plots/trim_residuals.png

The controller trim_sar (rtl/trim_sar.sv) runs the same search from a start
pulse. Its ports are listed in the following table.

=========== ========= =================================================
Port        Direction Description
=========== ========= =================================================
clk         input     50 MHz
rst_n       input     asynchronous reset, active low, puts code 32 on trim
start       input     one-cycle pulse starts a search
adc_valid   input     one-cycle pulse per ADC conversion
adc_code    input     10-bit ADC code, 512 at zero differential output
trim[5:0]   output    trim code of the macro
busy        output    high during a search
done        output    high from the end of a search until the next start
=========== ========= =================================================

The controller sums 64 conversions after 2 discarded ones for each decision,
so a search takes 8 decisions of 66 conversions (six bit trials, the final
code and its upper neighbour), 528 conversions or about 106 us at 5 MS/s. A
search that ends on code 63 has no upper neighbour and takes 7 decisions. Its
testbench runs 102 dies from -13 to +13 mV in both transfer senses against a
model of the stage that quantizes to 10 bits and adds 0.3 mV of output
noise. The logic and flow figures are listed in the following table
(the sign-off run of commit e80de73).

======================================= ======== ============
Figure                                  Limit    Result
======================================= ======== ============
failed checks of the testbench          0        0
unknown outputs after reset (Icarus)    0        0
setup slack, slow and fast, 5 % derate  >= 0 ns  12.9 ns
hold slack, slow and fast, 5 % derate   >= 0 ns  0.115 ns
routing and rule violations             0        0
======================================= ======== ============

The routed block goes through the PDK's stock OpenROAD flow at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners. It is not placed in the
macro.

6 Noise
=======

The noise is an estimate, because ngspice has no periodic noise analysis. The
noise bench holds the macro in its sample and its amplify configuration,
integrates the .noise density of each from 10 Hz, and adds the kT/C of the
sampling capacitance, which it measures electrically in the same run. The
figure is 152.3 uV input-referred at ff_hot and 125 C against 180 uV at code
32, and at worst 153.8 uV at codes 0 and 63 (code 63 at ff_hot, the sign-off run of commit e80de73). The
amplify-phase output noise density at tt at 125 C is plotted below.

.. image:: plots/noise_tt.png

7 Dynamic behaviour
===================

The ramp through the whole macro at tt and its deviation from 2 x input are
plotted below from the ramp samples of the sign-off run of commit e80de73. The settling,
loop-gain and noise plots were written by doc/plots/curves.py from its own
runs of those benches at tt on the circuits and benches of commit e80de73.

.. image:: plots/ramp_tt.png

A full-scale step settles as plotted below, and the settling error at the end
of the amplify phase is 0.0037 % at ss_cold against 0.05 % (the sign-off run of commit e80de73).

.. image:: plots/settle_tt.png

The differential loop gain in the amplify configuration is plotted below. The
phase margin is at least 61.5 deg at ff_hot and that of the common-mode loops at
least 120.5 deg at ff_hot (the sign-off run of commit e80de73).

.. image:: plots/loop_tt.png

8 Sampling a moving input
=========================

Each input gate is an NMOS whose gate is lifted to the input plus a boost
stored on a 0.4 pF cap_cmim, so its gate-to-source voltage stays near 0.82 V
at ss_cold and 0.91 V at ff_hot wherever the input is (row boost_level on the
extracted switches, the sign-off run of commit e80de73). A coherent full-scale
sine of 15 cycles in 32 samples (2.34 MHz at 5 MS/s) through 100 Ohm per side
is sampled as listed in the following table (the sign-off run of commit e80de73, bench sfdr, the
whole macro at reltol 1.5e-4, a truncation tolerance of 15 and a 1 ns
step).

======= =============== ===================
Corner  Transistor SFDR Model harmonic miss
======= =============== ===================
tt      106.0 dB        0 dB
ss_cold 96.7 dB         0 dB
ss_hot  95.2 dB         0 dB
ff_hot  102.4 dB        0 dB
======= =============== ===================

The same bench at half the tolerances of its earlier form (reltol 7.5e-5,
0.5 ns, the default truncation tolerance) read
100.3 dB at ss_cold against 99.5 dB at the stated tolerances, with the largest harmonic of orders 2 to 9 at 1.32 against 1.25 uV (sim sfdr ss_cold with and without --halved on the circuits of commit d372e4d). The truncation
tolerance of 15 read 101.0 dB at ss_cold against 99.8 dB at the default
(design review, section Run times). The former transmission gates gave 40 dB
at ss_cold.

The boost circuit keeps every device of the switches block within the
supply, its junctions reverse-biased and no gate beyond the supply over an
unformed channel, except on the edges of its sequence logic, where the stress
bench reads the figures of the following table (the sign-off run of commit e80de73). The two rows
that are missed stand in the pending list. On the drawn switches they read
about 25 mV more than on the schematic (79.2 and 74.6 mV in the sign-off run
of commit 8200ff7).

======= ============= ================ =========================
Corner  Pair over vdd Junction forward Gate over vdd, no channel
======= ============= ================ =========================
tt      82.6 mV       82.6 mV          0 mV
ss_cold 104.2 mV      78.9 mV          0 mV
ss_hot  99.5 mV       99.5 mV          0 mV
ff_hot  74.4 mV       74.4 mV          0 mV
======= ============= ================ =========================

9 Model
=======

The error-and-noise model (moorgainstage/model.py) gives the sampled output as
2 x input x (1 + gain error) + offset + even and cubic terms, settled over the
amplify phase by the slew limit and then a two-pole loop, with kT/C and the
amplify-phase .noise density for the noise. Its parameters come from block
benches at the same corner: the capacitor array, the OTA transfer, the trim
DAC step, the OTA in its amplify configuration and the input gate
(``make model`` prints them).

The sampled input first passes a tracking stage. Each side's plates follow
the input through the 100 Ohm source and its two input gates, so that
C dv/dt = (vs - v)/(100 Ohm + Ron(v)/2) over the sample phase. Ron(v) is the
inverse of a sixth-order polynomial fitted to the on-conductance of one
bootstrapped gate at 15 levels over vdd/2 plus and minus 0.175 V (bench
sampling_gate). C is the plate capacitance of one side, about 3.1 pF, that is
C1, C2 and about 1 pF of switch junctions and channels. The stage is checked
on a network bench of the input gates, sources, array, top-plate switches,
clock and references built with the former transmission gates, where the
term is large: at ss_cold the network reads an SFDR of 40.0 dB and the model
differs in its third harmonic by 0.726 dB at ss_cold. The model figures are listed in
the following table (the sign-off run of commit e80de73), with the SFDR of the long record (79 cycles in
1024 samples) and of the 2.34 MHz record of the sine bench.

======= ========== ========== ===== ========= ============= =========
Corner  Model miss Ideal miss Ratio SFDR long SFDR 2.34 MHz 10 MS/s
======= ========== ========== ===== ========= ============= =========
tt      0.072 mV   0.588 mV   0.123 109.2 dB  109.0 dB      5.2e-09 %
ss_cold 0.040 mV   0.493 mV   0.082 109.1 dB  105.1 dB      1.6e-07 %
ss_hot  0.066 mV   0.742 mV   0.089 97.1 dB   97.0 dB       0.0018 %
ff_hot  0.092 mV   0.704 mV   0.130 105.2 dB  105.1 dB      0.0030 %
======= ========== ========== ===== ========= ============= =========

The two-pole fit leaves out a slow tail of about 5 ns in the block step, so
the model reads less settling error at 10 MS/s than the transistors (for
example 5.2e-09 % against 0.0035 % at tt), both far inside 0.05 %. Records too
long for CI, a 1024-point linearity sweep, a long spectrum near fs/2 and the
settling against the sample rate from 5 to 20 MS/s, are in
doc/model_records.rst. They were made before the model had its tracking stage
and have not been run again.

10 Layout
=========

Six of the nine leaf blocks are drawn, each by its own Magic script under
layout/ that places the PDK's generated devices and types its own wires. They
are listed in the following table, with areas from the block sign-off runs of commit e80de73.

=========== ============ =====================================================
Block       Area         Placement and matching
=========== ============ =====================================================
ota         26,515 um2   input pair as a common-centroid quad with dummies, sinks and second stage interdigitated
cmfb        958 um2      one cell drawn once, used for both stages
caparray    17,392 um2   C1P C2P over C2N C1N at the centre of a 4 x 4 array, twelve dummies on vss
clkgen      5,587 um2    five phase drivers along one edge, each phase leaving on a 2 um Metal4 strap, with the logic and the three RC delays behind them
switches    14,092 um2   both sides mirrored about the centre line, each boost capacitor beside its own switch, bottom-plate ports facing the array and clock straps on the far edge
topplate    167 um2      top plates on the array edge between vcmi strips, p1a on Metal2 between two vss lines, reset on the OTA edge
=========== ============ =====================================================

The row of each drawn block is met on its extracted layout, as the following
table shows (the block sign-off runs of commit e80de73, worst of the four corners). The switches and the
top-plate cell are extracted with wire resistance for their on-resistance
rows.

=========== ============================== ================== ============
Block       Row                            Limit              Worst figure
=========== ============================== ================== ============
ota         pm_ota, OTA phase margin       at least 55 deg    61.0 deg
cmfb        cm_error, common-mode error    within 20 mV       -2.45 mV
caparray    cap_ratio, C2/C1 error         within 0.3 %       0.122 %
clkgen      nonoverlap, p1 and p2 gap      at least 0.5 ns    1.29 ns
switches    ron_amp, amplify gate Ron      at most 500 Ohm    487.6 Ohm
topplate    ron_top, top-plate switch Ron  at most 1000 Ohm   596.8 Ohm
=========== ============================== ================== ============

In the macro the blocks are simulated with capacitance only. clkgen's wiring
lengthens its RC-timed edges, so the output hold at ff_hot reads
2.35 ns with clkgen drawn, against 1.93 ns with its schematic in the sign-off
run of commit 8200ff7. The drawn
switches reach their boost one sample phase later after the clock starts from
discharged capacitors (the fourth phase at ss_cold), because the wiring of the
pump nodes shares the charge of their 20 fF capacitors.

Two rules of the PDK are measured by the project's own script
(``python3 -m moorgainstage.rules``) on the built GDS, as margins. The results
are listed in the following table (the GDS of commit d2a3236 for the first
three blocks and of commit 570be62 for the others).

=========== ============================= ===================================
Block       LU.b, farthest N+ from a tie  Smallest margin beside a wide line
=========== ============================= ===================================
ota         6.54 um, margin 13.46 um      0.36 um (Metal4)
cmfb        2.45 um, margin 17.55 um      0.16 um (Metal5)
caparray    no N+ area                    0.80 um (Metal5, 10 um lines)
clkgen      4.66 um, margin 15.34 um      0.06 um (Metal3)
switches    13.41 um, margin 6.59 um      0.16 um (Metal4)
topplate    3.65 um, margin 16.35 um      5.53 um (Metal1)
=========== ============================= ===================================

The wiring coupling of each top plate inside the top-plate cell is listed in
the following table, read from the cell's extracted netlist with wire
resistance and summed over the segments of each net (commit 77c7336). The
budget is 0.3 fF for each net, and the gate overlap inside the device model is
not included.

=================== ========= =========
Net                 topp      topn
=================== ========= =========
p1a                 0.081 fF  0.081 fF
topn, topp          0.013 fF  0.013 fF
o1p, o1n, p1, p1b   none      none
=================== ========= =========

The blocks are shown below, rendered by doc/plots/layout_plot.py from the GDS
built in the CI run of commit e80de73.

.. image:: plots/layout_ota.png

.. image:: plots/layout_cmfb.png

.. image:: plots/layout_caparray.png

.. image:: plots/layout_clkgen.png

.. image:: plots/layout_switches.png

.. image:: plots/layout_topplate.png
