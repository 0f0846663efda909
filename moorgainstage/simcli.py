# ---------------------------------------------------------------------------
# simcli.py  ramp of the whole macro at a chosen corner
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/moorgainstage.toml"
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


def read_figures(output):
    """Netlist kind and figures of the ramp from the output of signoff sim."""
    if re.search(r"\bSchematic of\b", output):
        kind = "schematic"
    elif re.search(r"\b[Ee]xtracted\b", output):
        kind = "extracted"
    else:
        raise ValueError("the run does not say whether it used the schematic or the extracted netlist")
    figures = []
    for line in output.splitlines():
        match = re.match(r"^ramp [^:]+: (.*)$", line)
        if match:
            figures += [item.strip() for item in match.group(1).split(",")]
    if not figures:
        raise ValueError("the ramp gave no figures")
    values = {}
    for figure in figures:
        match = re.fullmatch(r"(\w+)=(\S+)", figure)
        if not match:
            raise ValueError(f"unreadable figure '{figure}'")
        values[match.group(1)] = match.group(2)
    missing = [name for name, _, _ in REPORTED if name not in values]
    if missing:
        raise ValueError(f"the ramp did not print {', '.join(missing)}")
    for name, _, _ in REPORTED:
        try:
            float(values[name])
        except ValueError:
            raise ValueError(f"unreadable figure '{name}={values[name]}'") from None
    return kind, values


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
    command = ["signoff", "sim", CONFIG, "ramp", "--corner", corner["name"],
               "--at", f"temp={temp:g}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr
    try:
        kind, figures = read_figures(output)
    except ValueError as error:
        sys.stdout.write(output)
        print(f"sim: {error}", file=sys.stderr)
        return 1
    if run.returncode != 0:
        sys.stdout.write(output)
        print(f"sim: signoff sim exited with {run.returncode}", file=sys.stderr)
        return 1
    drawn, schematic = netlists()
    print(f"extracted: {', '.join(drawn) or 'none'}; schematic: {', '.join(schematic) or 'none'}")
    for name, label, unit in REPORTED:
        value = f"{float(figures[name]):.4g} {unit}".rstrip()
        print(f"  {label:34s} {value:14s} ({kind})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
