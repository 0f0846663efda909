# ---------------------------------------------------------------------------
# crossings.py  short benches at the crossings of the ranges
# ---------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "moorgainstage.toml"
LIMITS = ROOT / "signoff" / "moorgainstage.limits.toml"
BENCHES = ["ramp", "settle", "loop", "startup"]

# process, supply, temperature and passives that the four locked corners leave out
CROSSINGS = [
    {"name": "ss_cold_high",      "process": "ss", "vdd": 1.32, "temp": -40, "passives": "wcs"},
    {"name": "ff_hot_low",        "process": "ff", "vdd": 1.08, "temp": 125, "passives": "wcs"},
    {"name": "ff_cold_high",      "process": "ff", "vdd": 1.32, "temp": -40, "passives": "bcs"},
    {"name": "ss_hot_high_fast",  "process": "ss", "vdd": 1.32, "temp": 125, "passives": "bcs"},
]


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(v) for v in item) + "]"
    if isinstance(item, dict):
        return "{ " + ", ".join(f"{k} = {value(v)}" for k, v in item.items()) + " }"
    return repr(item)


def table(header, entries):
    return [f"[[{header}]]"] + [f"{key} = {value(item)}" for key, item in entries.items()] + [""]


def rows_for(benches, *configs):
    """Rows of the given benches that hold at every corner, with their limits unchanged."""
    rows = []
    for config in configs:
        for row in config.get("spec", []):
            if row["figure"].split(".")[0] not in benches:
                continue
            if "corners" in row or "samples" in row or row.get("stretch"):
                continue
            rows.append({k: row[k] for k in ("name", "figure", "min", "max", "unit", "at")
                         if k in row})
    return rows


def write_config(path, benches=BENCHES):
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(CONFIG.read_text())
    lines = ["# written by moorgainstage.crossings from the sign-off configuration", "",
             f"kind = {value(limits['kind'])}", f"kit  = {value(limits['kit'])}", "",
             "[models]"]
    lines += [f"{k} = {value(v)}" for k, v in limits["models"].items()] + ["", "[spice]"]
    lines += [f"{k} = {value(v)}" for k, v in project["spice"].items()] + [""]
    for crossing in CROSSINGS:
        corner = {k: crossing[k] for k in ("name", "process", "vdd", "temp")}
        corner.update(res=crossing["passives"], cap=crossing["passives"], hbt=crossing["passives"])
        lines += table("corner", corner)
    for cell in project["cell"]:
        lines += table("cell", cell)
    for bench in project["bench"]:
        if bench["name"] in benches:
            lines += table("bench", bench)
    for row in rows_for(benches, limits, project):
        lines += table("spec", row)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def verdicts(output):
    """Row lines of signoff sim, as printed, one per row and corner."""
    found = [line.strip() for line in output.splitlines() if re.match(r"^row \w+,", line)]
    if not found:
        raise ValueError("signoff sim printed no row")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="short benches at the crossings")
    parser.add_argument("--record", type=Path, help="reStructuredText file for the results")
    parser.add_argument("-j", "--cores", default="4")
    args = parser.parse_args(argv)

    config = write_config(ROOT / "build" / "crossings" / "crossings.toml")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "-j", args.cores,
               "--out", "build/crossings/runs"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (ROOT / "build" / "crossings" / "sim.log").write_text(output)
    try:
        found = verdicts(output)
    except ValueError as error:
        sys.stdout.write(output)
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    netlist = next((line for line in output.splitlines() if "Schematic of" in line
                    or "xtracted" in line), "netlist not stated")
    for line in found:
        print(line)
    if args.record:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        state = " with uncommitted changes" if dirty else ""
        text = ["..  written by moorgainstage.crossings (make crossings); do not edit", "",
                "Rows at the crossings", "=====================", "",
                f"Run of ``make crossings`` on commit {commit}{state}, "
                f"{datetime.date.today().isoformat()}, exit status {run.returncode}. "
                "Each line is the verdict that signoff sim printed.", "",
                f"Netlists: {netlist.strip()}", "", "::", ""]
        text += [f"   {line}" for line in found] + [""]
        args.record.write_text("\n".join(text))
    return 0 if run.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
