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

The table below lists the figures of the typical corner on the schematic
netlist (every block in transistors, junction areas from the kit's device
wrapper, estimated wire loads). Each figure names the run that made it.

RESULTS_TABLE

The whole list of rows, with the figures still unmet, is printed by
`make check`, and the rows not yet met stand in `signoff/pending`.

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
