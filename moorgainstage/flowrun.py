# ---------------------------------------------------------------------------
# flowrun.py  stock OpenROAD flow on trim_sar, slack and violations
# ---------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CHECK = ROOT / "flow" / "final_check.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_sar"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsers
# ---------------------------------------------------------------------------

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is {text}, so no path was timed")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def _done(text, opening):
    if not re.search(rf"^flowrun {opening}$", text, re.M):
        raise FlowError(f"the check log has no line 'flowrun {opening}'")
    if not re.search(r"^flowrun done$", text, re.M):
        raise FlowError("the check log stops before 'flowrun done'")


def parse_timing(text, corner):
    """Worst slacks in ns and electrical violation counts from one corner's check log."""
    _done(text, f"corner {corner}")
    result = {"corner": corner}
    for key, side in [("setup", "max"), ("hold", "min")]:
        word = _one(rf"^worst slack {side} (\S+)$", text, f"{side} slack at {corner}")
        result[key] = _number(word, f"the {side} slack at {corner}")
    for key in ["slew", "capacitance", "fanout"]:
        word = _one(rf"^flowrun max {key} violations (\S+)$", text, f"max {key} at {corner}")
        result[key] = int(_number(word, f"the max {key} count at {corner}"))

    block = re.search(r"^flowrun check_setup\n(.*?)^flowrun check_setup end$", text, re.M | re.S)
    if not block:
        raise FlowError(f"the check log has no check_setup section at {corner}")
    problems = [line for line in block[1].splitlines() if line.startswith("Warning")]
    if problems:
        raise FlowError(f"check_setup at {corner}: {problems[0]}")
    return result


def parse_derate(text, percent=5.0):
    """Early and late derates on every delay in the SDC as timed, each at least the percentage."""
    every = {}
    for line in re.findall(r"^set_timing_derate\s+(.*)$", text, re.M):
        words = line.split()
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        if len(sides) != 1:
            raise FlowError(f"'set_timing_derate {line}' is not understood")
        side = sides[0]
        factor = _number(words[-1], f"the derate of 'set_timing_derate {line}'")
        if side == "early":
            short = factor > 1 - percent / 100 + 1e-9
        else:
            short = factor < 1 + percent / 100 - 1e-9
        if short:
            raise FlowError(f"the {side} derate {factor} is short of {percent:g} %")
        if len(words) == 2:
            every[side] = factor
    for side in ("early", "late"):
        if side not in every:
            raise FlowError(f"the SDC as timed has no {side} derate on every delay")
    return every["early"], every["late"]


def parse_layout(text):
    """Antenna and unrouted net counts from the layout check log."""
    _done(text, "layout")
    nets = _one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "antenna nets")
    pins = _one(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, "antenna pins")
    unrouted = _one(r"^flowrun unrouted nets (\d+)$", text, "unrouted nets")
    return {"antenna_nets": int(nets), "antenna_pins": int(pins), "unrouted": int(unrouted)}


NUMBER = r"-?\d+(?:\.\d*)?"
DRC_LINE = re.compile(rf"\s*(?:violation type: .+|srcs:.*|comment:.*|"
                      rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+)")


def count_drc(text):
    """Violations in the detailed router's final DRC report. An empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise FlowError(f"DRC report line {number} is not understood: {line.strip()[:80]}")
        count += line.lstrip().startswith("violation type:")
    if count != text.count("bbox = "):
        raise FlowError("DRC report has a violation without its box, or a box without its type")
    return count


def read_report(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"the {what} {path} can't be read: {error.strerror}") from None


def worst(results, key):
    """The smallest slack of one kind over the corners, with its corner."""
    if not results:
        raise FlowError("no corner was timed")
    pick = min(results, key=lambda result: result[key])
    return pick[key], pick["corner"]


# ---------------------------------------------------------------------------
# Flow runs
# ---------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    return Path(home)


def make(home, work, target, log, extra=()):
    """Run one target of the stock flow with its output in the log. Returns CPU and wall seconds."""
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", *extra, target]

    # A calling make's flags would carry its command-line variables (such as
    # CORNER) into the stock flow, so they are dropped.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=work, env=environment)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise FlowError(f"make {target} exited with {done.returncode}; see {log}")
    return cpu, wall


def check(home, work, name):
    log = work / f"check_{name}.log"
    make(home, work, "run", log, [f"RUN_SCRIPT={CHECK}", f"FLOWRUN_CHECK={name}",
                                  f"RUN_LOG_NAME_STEM=flowrun_{name}"])
    return read_report(log, f"{name} check log")


def run_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) if base else ROOT / "build" / "flow"


def main():
    home = flow_home()
    work = run_folder() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    cpu, wall = make(home, work, "finish", work / "flow.log")
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    drc = count_drc(read_report(reports / "5_route_drc.rpt", "routing DRC report"))

    timing = [parse_timing(check(home, work, corner), corner) for corner in CORNERS]
    for corner in CORNERS:
        parse_derate(read_report(reports / f"flowrun_{corner}.sdc", f"SDC as timed at {corner}"))
    layout = parse_layout(check(home, work, "layout"))

    setup, setup_corner = worst(timing, "setup")
    hold, hold_corner = worst(timing, "hold")
    electrical = sum(result[key] for result in timing for key in ("slew", "capacitance", "fanout"))
    violations = drc + layout["antenna_nets"] + layout["unrouted"] + electrical

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner")
    for result in timing:
        print(f"{result['corner']} corner: setup {result['setup']:.4f} ns, hold {result['hold']:.4f} ns, "
              f"max slew {result['slew']}, max capacitance {result['capacitance']}, "
              f"max fanout {result['fanout']} violations")
    print(f"routing DRC violations {drc}, antenna violations {layout['antenna_nets']} nets "
          f"({layout['antenna_pins']} pins), unrouted nets {layout['unrouted']}")
    print("both corners timed one at a time on the flow's own OpenRCX extraction (one nominal RC set), "
          "with the 5 % early and late derate of the SDC")
    print(f"flow run {cpu:.0f} CPU seconds, {wall:.0f} s wall, logs in {work}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flowrun: {error}", file=sys.stderr)
        sys.exit(1)
