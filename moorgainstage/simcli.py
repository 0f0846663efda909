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
    for figure in figures:
        if not re.fullmatch(r"\w+=\S+", figure):
            raise ValueError(f"unreadable figure '{figure}'")
    return kind, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="ramp of the whole macro")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    args = parser.parse_args(argv)

    try:
        temp = float(args.temp)
    except ValueError:
        parser.error(f"TEMP must be a number of degrees C, not '{args.temp}'")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        parser.error(f"TEMP {temp:g} C lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    try:
        corner = pick_corner(args.corner, temp)
    except ValueError as error:
        parser.error(str(error))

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
    for figure in figures:
        print(f"  {figure:40s} ({kind})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
