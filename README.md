# moorgainstage

moorgainstage is a fully differential switched-capacitor sample-and-amplify
stage with a gain of 2 for IHP SG13G2. It drives the 10-bit SAR ADC of a sensor
interface at 5 MS/s from a 1.08 to 1.32 V supply over -40 to 125 C. Each side
samples the input on the bottom plates of two 1 pF cap_cmim units and feeds back
through one of them, so the gain is set by a capacitor ratio. The top plates are
released on an advanced phase before the input gates open, so the signal-dependent
channel charge of the input gates is not sampled. A 6-bit current trim on pins
trim[5:0] corrects the input-referred offset in steps of about 0.4 mV.

## 1 Block diagram

The macro is built from the following leaf blocks, each a hand-written SPICE
subcircuit under `spice/`. The top level `spice/moorgainstage.spice` wires them
together.

```
              ┌──────────┐ bottom ┌──────────┐  top   ┌──────────┐   ┌─────────┐
 vinp, vinn ──┤ switches ├───────►│ caparray ├───────►│ topplate ├──►│   ota   ├──┬──► voutp, voutn
              └────┬─────┘ plates └──────────┘ plates └────┬─────┘   └─┬──┬──┬─┘  │
                   └──── C2 flipped onto the outputs in p2 ─┼──────────┼──┼──┼────┘
                                               vcmi, p1a ───┘          │  │  └── trimdac ◄── trim[5:0]
 clk ───► clkgen ──► p1a p1 p1b p2 p2b                       cmfb (1) ─┘  └─ cmfb (2)
 ibias ─► bias ────► ota, trimdac
 refgen ──────────► vocm (vdd/2), vcmi (vdd/4)
```

| Block    | Contents                                                                 |
|----------|--------------------------------------------------------------------------|
| ota      | PMOS-input folded cascode, NMOS common-source second stage, Miller capacitors |
| cmfb     | switched-capacitor common-mode feedback, used for both stages           |
| bias     | mirrors from the 10 uA ibias input                                      |
| refgen   | rppd divider for vocm and vcmi with cap_cmim decoupling                 |
| clkgen   | cross-coupled NOR non-overlap generator with the advanced phase p1a and the output hold delay |
| switches | four bootstrapped input gates, the three amplify gates and the output reset, on the bottom-plate side of the array |
| topplate | the two top-plate switches to vcmi and the first-stage reset, at the OTA's input edge |
| caparray | the four 1 pF units at the centre of a 4 x 4 array, twelve dummies around them |
| trimdac  | 6-bit binary-weighted current DAC with a gm-tracking unit current       |
| trim_sar | successive-approximation trim controller in SystemVerilog (rtl/), not placed in the macro |

## 2 Pins

The pins of the macro are listed in the following table.

| Pin           | Direction | Description |
|---------------|-----------|-------------|
| vdd, vss      | supply    | 1.08 to 1.32 V |
| vinp, vinn    | input     | 0.5 Vpp differential, common mode vdd/2 |
| voutp, voutn  | output    | 1.0 Vpp differential into 1 pF per side, common mode vdd/2 |
| clk           | input     | 5 MS/s, 50 % duty cycle, CMOS levels. clk high is the sample phase p1, clk low the amplify phase p2 |
| ibias         | input     | 10 uA sunk by the macro |
| trim5 ... trim0 | input   | static offset trim code, CMOS levels, a higher code moves the output offset up |

The output is valid at the end of p2, which is the rising edge of clk, and the
ADC samples on that edge. p2 stays closed for a fixed delay after the edge,
and voutp - voutn stays within half an LSB (0.49 mV) of its value at the edge
for at least 1.5 ns at every corner (row output_hold, measured on the output
at both full-scale samples; 2.35 ns at ff_hot in the sign-off run of commit
e80de73). The input gates are bootstrapped, so a moving input near fs/2 is
sampled linearly (row sfdr_nyquist, worst 95.2 dB at ss_hot in the same run).

## 3 Results

The datasheet, `doc/datasheet.rst`, states every figure with its corner and
the run that made it. The rows of the whole macro are judged on the extracted
netlists of the drawn OTA, CMFB cells, capacitor array, clock generator,
bottom-plate switches and top-plate cell, with bias, references and trim DAC
from their schematics. The wires between the blocks are estimated loads at the
top level until the top level is drawn. Each drawn block also has a row of its
own on its extracted layout. A mismatch row takes |mean| + 3 sigma of its samples, and
any other row the worst of the four corners of the following table.

| Corner  | Process | vdd    | Temperature | Passives |
|---------|---------|--------|-------------|----------|
| tt      | tt      | 1.20 V | 27 C        | typical  |
| ss_cold | ss      | 1.08 V | -40 C       | wcs      |
| ss_hot  | ss      | 1.08 V | 125 C       | wcs      |
| ff_hot  | ff      | 1.32 V | 125 C       | bcs      |

The rows are listed in the following table.

<!-- results: written by doc/results.py, do not edit -->

The figures below come from the sign-off run of commit e80de73.

| Row | Kind | Limit | Worst figure | Where | Netlist | Status |
|-----|------|-------|--------------|-------|---------|--------|
| function_tt | specification | at most 2 mV | 0.2276 mV | tt | 6 of 9 leaves extracted | met |
| function | specification | at most 2 mV | 0.3881 mV | ss_hot | 6 of 9 leaves extracted | met |
| settling | specification | at most 0.05 % | 0.0037 % | ss_cold | 6 of 9 leaves extracted | met |
| gain_error | specification | at least -0.3, at most 0.3 % | -0.1131 % | ss_hot, 3 sigma of 10 samples | 6 of 9 leaves extracted | met |
| noise | specification | at most 180 uV | 152.3 uV | ff_hot at 125 | 6 of 9 leaves extracted | met |
| offset_trimmed | specification | at least -0.5, at most 0.5 mV | -0.3711 mV | tt, 3 sigma of 12 samples | 6 of 9 leaves extracted | met |
| offset_untrimmed | specification | no limit | -2.542 mV | tt, 3 sigma of 12 samples | 6 of 9 leaves extracted | reported |
| offset_cold | specification | at least -1.5, at most 1.5 mV | 0.3351 mV | tt sample 7 | 6 of 9 leaves extracted | met |
| offset_hot | specification | at least -1.5, at most 1.5 mV | -0.5662 mV | tt sample 3 | 6 of 9 leaves extracted | met |
| pm_diff | specification | at least 55 deg | 61.5 deg | ff_hot | 6 of 9 leaves extracted | met |
| pm_cm | specification | at least 55 deg | 120.5 deg | ff_hot | 6 of 9 leaves extracted | met |
| power | specification | at most 1.5 mW | 0.8282 mW | tt | 6 of 9 leaves extracted | met |
| startup | specification | at least -20, at most 20 mV | 6.157 mV | ss_cold | 6 of 9 leaves extracted | met |
| model_match | specification | at most 1 mV | 0.09186 mV | ff_hot | model | met |
| logic_bench | specification | at most 0 | 0 | tt | logic (Icarus) | met |
| logic_reset | specification | at most 0 | 0 | tt | logic (Icarus) | met |
| flow_setup_slack | specification | at least 0 ns | 12.9 ns | tt | routed trim_sar | met |
| flow_hold_slack | specification | at least 0 ns | 0.1146 ns | tt | routed trim_sar | met |
| flow_violations | specification | at most 0 | 0 | tt | routed trim_sar | met |
| sfdr | specification | at least 70 dB | 97.1 dB | ss_hot | model | reported |
| settling_10msps | specification | at most 0.05 % | 0.00346 % | tt | 6 of 9 leaves extracted | reported |
| tracking_plain | project | at most 3 dB | 0.7262 dB | ss_cold | 6 of 9 leaves extracted | met |
| sfdr_nyquist | project | at least 70 dB | 95.2 dB | ss_hot | 6 of 9 leaves extracted | met |
| model_harmonic | project | at most 3 dB | 0 dB | tt | 6 of 9 leaves extracted | met |
| switch_ron | project | at most 500 Ohm | 486.5 Ohm | ss_cold | 6 of 9 leaves extracted | met |
| chord_gain_pos | project | at least 70 dB | 70.6 dB | ss_hot | 6 of 9 leaves extracted | met |
| chord_gain_neg | project | at least 70 dB | 70.6 dB | ss_hot | 6 of 9 leaves extracted | met |
| output_cm | project | at least -20, at most 20 mV | 19.0 mV | ss_cold, 3 sigma of 10 samples | 6 of 9 leaves extracted | met |
| settling_codes | project | at most 0.05 % | 0.0041 % | ss_cold code 0 | 6 of 9 leaves extracted | met |
| cmfb1_kick | project | at most 10 % | 1.024 % | ss_cold | 6 of 9 leaves extracted | met |
| cmfb1_kick_later | project | at most 10 % | 0.5096 % | ss_cold | 6 of 9 leaves extracted | met |
| startup_cold_high | project | at least -20, at most 20 mV | 1.486 mV | ff_hot at -40 | 6 of 9 leaves extracted | met |
| clock_lead | project | at least 0 ns | 1.508 ns | ff_hot | 6 of 9 leaves extracted | met |
| input_release | project | at least 0 ns | 0.877 ns | ff_hot | 6 of 9 leaves extracted | met |
| output_hold | project | at least 1.5 ns | 2.347 ns | ff_hot | 6 of 9 leaves extracted | met |
| boost_level | project | at least 0.65 V | 0.816 V | ss_hot | 6 of 9 leaves extracted | met |
| boost_pairs | project | at most 0 mV | 104.2 mV | ss_cold | 6 of 9 leaves extracted | missed, listed |
| boost_junctions | project | at most 0 mV | 99.5 mV | ss_hot | 6 of 9 leaves extracted | missed, listed |
| boost_oxide | project | at most 0 mV | 0 mV | tt | 6 of 9 leaves extracted | met |
| trim_step_temp | project | at most 10 % | 6.637 % | ss_cold | 6 of 9 leaves extracted | met |
| noise_codes | project | at most 180 uV | 153.8 uV | ff_hot code 63 at 125 | 6 of 9 leaves extracted | met |
| offset_supply | project | at least -0.5, at most 0.5 mV | -0.5093 mV | tt, 3 sigma of 12 samples | 6 of 9 leaves extracted | missed, listed |
| trim_step_spread | project | at most 10 % | 8.931 % | tt sample 7 | 6 of 9 leaves extracted | met |
| model_match_ratio | project | at most 0.5 | 0.1305 | ff_hot | model | met |
| model_settle10 | project | at most 0.05 % | 0.00303 % | ff_hot | 6 of 9 leaves extracted | met |
| pm_ota | block | at least 55 deg | 61.0 deg | ss_cold | extracted block | met |
| cm_error | block | at least -20, at most 20 mV | -2.453 mV | ss_cold | extracted block | met |
| cap_ratio | block | at least -0.3, at most 0.3 % | 0.1224 % | ss_hot, 3 sigma of 10 samples | extracted block | met |
| nonoverlap | block | at least 0.5 ns | 1.292 ns | ff_hot | extracted block | met |
| ron_amp | block | at most 500 Ohm | 487.6 Ohm | ss_cold | extracted block | met |
| ron_top | block | at most 1000 Ohm | 596.8 Ohm | ss_cold | extracted block | met |

<!-- end of results -->

Every row not yet met or not yet built stands in `signoff/pending` with its
reason, and `make check` prints that list. The noise figure is an estimate
from .noise in the held amplify configuration and kT/C, because ngspice has
no periodic noise analysis. The crossings of the ranges outside the four
corners are recorded in `doc/crossings.rst`, the review findings in
`doc/design_review.rst` and the design failures in `doc/failures.rst`.

## 4 Use

A new checkout needs two commands first. `make sim` draws the OTA, the CMFB
cell, the capacitor array, clkgen, the switches and the top-plate cell in
Magic, extracts them, merges the fingers of the OTA, clkgen, switches and
top-plate cell and runs the 16-point ramp through the whole macro at tt and
27 C.
`make test` runs the pytest tests of the measurements, parsers and fit in a
few seconds. Every command that simulates the macro builds the layouts and
the merged netlists first when they are missing or older than their sources.
CI runs `make check` and, beside it, `make sim` at tt, `make trim` for one
die, `make model` at tt, `make logic` and `make flow` once each, and fails if
any of them fails. `make crossings` and the model records are too long for CI
and are not run by it.

The main commands are listed in the following table.

| Command | Action |
|---------|--------|
| `make sim CORNER=ss TEMP=125` | 16-point ramp through the whole macro, figures marked schematic or extracted |
| `make trim DIE=mc07` | production trim of the mismatch instance of seed 7, code and residual in `build/trim/mc07.txt` |
| `make layout` | draws the OTA, CMFB, capacitor array, clock generator, switches and top-plate cell in Magic, then DRC, LVS and extraction of each |
| `make model CORNER=ss TEMP=125` | fits the error-and-noise model from that corner's block benches |
| `make logic` | trim controller testbench and reset test in Icarus |
| `make flow` | trim controller through the OpenROAD flow at the slow and fast corners |
| `make crossings` | short benches at the crossings of the ranges, recorded in `doc/crossings.rst` |
| `make test` | pytest tests of the product code |
| `make check` | tests, sign-off of every configuration, pending list |

`make sim` takes a process (tt, ss or ff) and runs the locked corner of that
process with its supply at the given temperature (-40 to 125 C, default tt and
27 C). `make model-linearity`, `make model-spectrum` and `make model-rate`
run records too long for CI through the model and write them to
`doc/model_records.rst`.

## 5 Sign-off

`signoff` is the project's sign-off tool and must be installed for
`make check`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`.
The configuration `signoff/moorgainstage.toml` holds the whole macro and
includes `signoff/moorgainstage.limits.toml`, a locked copy of the
specification's limits that is never edited. `signoff/ota.toml`,
`signoff/cmfb.toml`, `signoff/caparray.toml`, `signoff/clkgen.toml`,
`signoff/switches.toml` and `signoff/topplate.toml` hold the drawn blocks,
each with its own locked limits. `signoff/bias.toml`, `refgen.toml`,
`trimdac.toml` and `macro.toml` hold the blocks and the top level that are not
drawn yet, each with its locked limits and its row in the pending list until
its layout exists. The block configurations run beside the macro's in
`make check`. `signoff/extract.toml` is never run: it only extracts the drawn
blocks with capacitance alone for the macro's merged netlists, because the
switches and the top-plate cell extract wire resistance for their own rows.

The benches are plain ngspice decks under `benches/`. The trim search, the
model, the trim controller testbenches and the flow are command benches run
by `python3 -m moorgainstage.trimrun`, `modelrun`, `sfdrrun`, `logicrun`
and `flowrun`.
The measurements, the fit and the parsers are product code in
`moorgainstage/`, tested by pytest, and `doc/results.py` writes the results
tables from a sign-off run.

Python 3.11 with numpy, scipy, pytest, matplotlib and klayout is needed
(`requirements.txt`), together with ngspice 45 and its shared library, Magic,
Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD-flow-scripts with the
IHP SG13G2 PDK under `$PDK_ROOT`.
