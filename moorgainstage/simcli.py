# ---------------------------------------------------------------------------
# simcli.py  ramp of the whole macro at a chosen corner
# ---------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import runlog

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/moorgainstage.toml"
RUNS   = Path("build") / "sim"
LIMITS = ROOT / "signoff" / "moorgainstage.limits.toml"
TEMP_RANGE = (-40.0, 125.0)

# ramp figures that make sim reports
REPORTED = [
    ("error_mv",  "ramp error from the fitted line", "mV"),
    ("gain",      "gain",                            ""),
    ("offset_mv", "output offset",                   "mV"),
    ("power_mw",  "supply power",                    "mW"),
    ("lead_ns",   "top-plate switch lead",           "ns"),
    ("hold_ns",   "output hold after the clk edge",  "ns"),
]


def pick_corner(process, temp):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    matching = [c for c in corners if c["process"] == process]
    if not matching:
        known = sorted({c["process"] for c in corners})
        raise ValueError(f"unknown corner '{process}', expected one of {', '.join(known)}")
    return min(matching, key=lambda c: (abs(c["temp"] - temp), c["name"]))


def read_kind(output):
    """Whether signoff sim ran the schematic or the extracted netlist."""
    if re.search(r"\bSchematic of\b", output):
        return "schematic"
    if re.search(r"\b[Ee]xtracted\b", output):
        return "extracted"
    raise ValueError("the run does not say whether it used the schematic or the extracted netlist")


def check_figures(values):
    """The reported ramp figures, each a number."""
    missing = [name for name, _, _ in REPORTED if name not in values]
    if missing:
        raise ValueError(f"the ramp did not print {', '.join(missing)}")
    for name, _, _ in REPORTED:
        try:
            float(values[name])
        except ValueError:
            raise ValueError(f"unreadable figure '{name}={values[name]}'") from None
    return values


def netlists(config=ROOT / CONFIG):
    """Blocks simulated from their extracted layout and from their schematic."""
    cells = tomllib.loads(Path(config).read_text())["cell"]
    drawn = [c["name"] for c in cells if c.get("layout")]
    schematic = [c["name"] for c in cells if not c.get("layout")]
    return drawn, schematic


def corner_from_arguments(parser, process, temp_text):
    """Locked corner and temperature from make's CORNER and TEMP, or a usage error."""
    try:
        temp = float(temp_text)
    except ValueError:
        parser.error(f"TEMP must be a number of degrees C, not '{temp_text}'")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        parser.error(f"TEMP {temp:g} C lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    try:
        return pick_corner(process, temp), temp
    except ValueError as error:
        parser.error(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ramp of the whole macro")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    args = parser.parse_args(argv)
    corner, temp = corner_from_arguments(parser, args.corner, args.temp)

    print(f"corner {corner['name']}: process {corner['process']}, vdd {corner['vdd']} V, "
          f"temperature {temp:g} C")
    out = ROOT / RUNS
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "ramp", "--corner", corner["name"],
               "--at", f"temp={temp:g}", "--out", str(out.relative_to(ROOT))]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        sys.stdout.write(output)
        print(f"sim: signoff sim exited with {run.returncode}", file=sys.stderr)
        return 1
    try:
        kind = read_kind(output)
        figures = check_figures(runlog.figures(runlog.bench_folder(out, "ramp")))
    except (ValueError, runlog.RunLogError) as error:
        sys.stdout.write(output)
        print(f"sim: {error}", file=sys.stderr)
        return 1
    drawn, schematic = netlists()
    print(f"extracted: {', '.join(drawn) or 'none'}; schematic: {', '.join(schematic) or 'none'}")
    for name, label, unit in REPORTED:
        value = f"{float(figures[name]):.4g} {unit}".rstrip()
        print(f"  {label:34s} {value:14s} ({kind})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
