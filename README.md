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
              ┌─────────┐ bottom ┌──────────┐  top   ┌─────────┐
 vinp, vinn ──┤ tgate p1├───────►│ caparray ├───────►│   ota   ├──┬──► voutp, voutn
              └─────────┘        └──┬────┬──┘ plates └─┬──┬──┬─┘  │
                       vcmi, p1a ───┘    └── C2 in p2 ─┼──┼──┼────┘
                                                       │  │  └── trimdac ◄── trim[5:0]
 clk ───► clkgen ──► p1a p1 p1b p2 p2b        cmfb (1) ┘  └ cmfb (2)
 ibias ─► bias ────► ota, trimdac
 refgen ──────────► vocm (vdd/2), vcmi (vdd/4)
```

| Block    | Contents                                                                 |
|----------|--------------------------------------------------------------------------|
| ota      | PMOS-input folded cascode, NMOS common-source second stage, Miller capacitors |
| cmfb     | switched-capacitor common-mode feedback, used for both stages           |
| bias     | mirrors from the 10 uA ibias input                                      |
| refgen   | rppd divider for vocm and vcmi with cap_cmim decoupling                 |
| clkgen   | cross-coupled NOR non-overlap generator with the advanced phase p1a     |
| tgate    | transmission gate with parameters wn and wp                             |
| caparray | the eight 1 pF units with a ring of dummies                             |
| trimdac  | 6-bit binary-weighted current DAC with a gm-tracking unit current       |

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

The output is valid at the end of p2, which is the rising edge of clk. The ADC
must sample on that edge. The output is held for at least 1.0 ns after the
edge (row output_hold), until the reset of p1 starts to pull voutp and voutn
together.

## 3 Results

Every figure below comes from one run, the sign-off of `make check` on
commit c646603 (2026-12-24), on the schematic netlist: every block in
transistors, junction areas from the kit's device wrapper and estimated wire
loads. A figure is the worst over the four corners of the following table
unless a corner is named, and a mismatch row takes |mean| + 3 sigma of its
samples.

| Corner  | Process | vdd    | Temperature |
|---------|---------|--------|-------------|
| tt      | tt      | 1.20 V | 27 C        |
| ss_cold | ss      | 1.08 V | -40 C       |
| ss_hot  | ss      | 1.08 V | 125 C       |
| ff_hot  | ff      | 1.32 V | 125 C       |

The rows of the specification are listed in the following table.

| Row              | Limit            | Figure        | Where                    | Status |
|------------------|------------------|---------------|--------------------------|--------|
| function_tt      | at most 2 mV     | 0.29 mV       | tt                       | met |
| function         | at most 2 mV     | 0.50 mV       | ss_hot                   | met |
| settling         | at most 0.05 %   | 0.0017 %      | ss_cold                  | met |
| gain_error       | within 0.3 %     | -0.147 %      | ss_hot, 10 samples       | met |
| noise (estimate) | at most 180 uV   | 158 uV        | ff_hot at 125 C          | met |
| offset_trimmed   | within 0.5 mV    | 0.31 mV       | tt, 12 samples           | met |
| offset_untrimmed | reported         | -2.62 mV      | tt, 12 samples           | reported |
| offset_cold      | within 1.5 mV    | 0.35 mV       | worst of 12 samples      | met |
| offset_hot       | within 1.5 mV    | -0.44 mV      | worst of 12 samples      | met |
| pm_diff          | at least 55 deg  | 71.9 deg      | ss_cold                  | met |
| pm_cm            | at least 55 deg  | 113.2 deg     | ff_hot                   | met |
| power            | at most 1.5 mW   | 0.86 mW       | tt                       | met |
| startup          | within 20 mV     | 12.4 mV       | ss_hot                   | met |
| settling_10msps  | at most 0.05 %   | 0.00017 %     | tt                       | met (stretch) |
| model_match, sfdr | at most 1 mV, at least 70 dB | | | model not built yet |

The project adds rows of its own for the design review, listed in the
following table.

| Row              | Limit            | Figure        | Where                    | Status |
|------------------|------------------|---------------|--------------------------|--------|
| switch_ron       | at most 500 Ohm  | 488 Ohm       | ss_cold                  | met |
| chord_gain_pos, chord_gain_neg | at least 70 dB | 68.9 dB | ss_hot          | missed, pending |
| clock_lead       | at least 0 ns    | 0.70 ns       | ff_hot                   | met |
| output_hold      | at least 1.0 ns  | 1.65 ns       | ff_hot                   | met |
| offset_supply    | within 0.5 mV    | 0.44 mV       | tt, 12 samples           | met |
| trim_step_spread | at most 10 %     | 20.4 %        | worst of 12 samples      | missed, pending |

The ramp at the typical corner is plotted below (`doc/plots/ramp_plot.py`
writes the plot from the samples of that run). The deviation from 2 x input
is the gain error of about -0.06 %, and the deviation from the fitted line
is below 0.01 mV.

![Ramp at the typical corner](doc/plots/ramp_tt.png)

The whole list of rows is printed by `make check`, and every row not yet met
or not yet built stands in `signoff/pending` with its reason. The noise figure
is an estimate from .noise in the held amplify configuration and kT/C, because
ngspice has no periodic noise analysis. In the run above the operating point
of some gain and noise runs converged only by ngspice's transient fallback,
which sign-off notes. The held operating point of the noise bench does not
converge at ss_cold at -40 C, which the noise row (run at 125 C) does not
reach, and the first-stage CMFB loop shows a large return ratio at 180 degrees
from 10 to 300 kHz whose stability is not checked yet. Both are listed as
pending.

## 4 Use

Two commands set the design up and check it:

```
make sim CORNER=ss TEMP=125     # 16-point ramp through the whole macro
make check                      # tests, sign-off of every configuration, pending list
```

`make sim` takes a process (tt, ss or ff) and runs the locked corner of that
process with its supply at the given temperature (-40 to 125 C, default tt and
27 C). Each figure is marked schematic or extracted. `make trim DIE=mc07` runs
the production trim on the mismatch instance of seed 7 and writes the code and
the residual offset to `build/trim/mc07.txt`. `make layout` and
`make model` are not built yet and say so.

## 5 Sign-off

`signoff` is the project's sign-off tool and must be installed for
`make check`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`.
The configuration `signoff/moorgainstage.toml` includes
`signoff/moorgainstage.limits.toml`, which is a locked copy of the
specification's limits and is never edited.

The benches are plain ngspice decks under `benches/`, and the trim is a
command bench run by `python3 -m moorgainstage.trimrun`. The ramp, FFT and trim
search measurements are product code in `moorgainstage/`, tested by pytest.

Python 3.11 with numpy, scipy, pytest and matplotlib is needed
(`requirements.txt`), together with ngspice 45 and its shared library.
