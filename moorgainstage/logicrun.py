# ---------------------------------------------------------------------------
# logicrun.py  Icarus testbench and reset test of trim_sar
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DESIGN = "trim_sar.sv"

DIES = 102
RESET_CHECKS = 7


class LogicError(Exception):
    pass


# ---------------------------------------------------------------------------
# Result lines
# ---------------------------------------------------------------------------

INTEGER = r"-?\d+"
REAL = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

BENCH_FIGURES = {
    "dies": INTEGER,
    "longest_search_cycles": INTEGER,
    "worst_residual_mv": REAL,
    "failures": INTEGER,
}

RESET_FIGURES = {
    "reset_checks": INTEGER,
    "unknown_outputs": INTEGER,
}


def parse_figures(text, figures):
    """Read each named figure from exactly one 'name = value' line."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        for name, pattern in figures.items():
            if not re.match(rf"{name}\b", stripped):
                continue
            match = re.fullmatch(rf"{name}\s*=\s*({pattern})", stripped)
            if not match:
                raise LogicError(f"garbled result line '{stripped}'")
            if name in found:
                raise LogicError(f"result '{name}' is printed twice")
            value = match.group(1)
            found[name] = int(value) if pattern == INTEGER else float(value)
    missing = [name for name in figures if name not in found]
    if missing:
        raise LogicError(f"simulation ended without {', '.join(missing)}")
    return found


def judge_bench(text, dies=DIES):
    figures = parse_figures(text, BENCH_FIGURES)
    if figures["dies"] != dies:
        raise LogicError(f"testbench checked {figures['dies']} dies, not {dies}")
    if figures["failures"] < 0 or figures["longest_search_cycles"] <= 0:
        raise LogicError("testbench printed an impossible count")
    reported = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if reported and figures["failures"] == 0:
        raise LogicError(f"testbench printed {reported} FAIL lines but failures = 0")
    return figures


def judge_reset(text, checks=RESET_CHECKS):
    figures = parse_figures(text, RESET_FIGURES)
    if figures["reset_checks"] != checks:
        raise LogicError(f"reset test sampled {figures['reset_checks']} times, not {checks}")
    if figures["unknown_outputs"] < 0:
        raise LogicError("reset test printed a negative count")
    return figures


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def simulate(rtl, folder, top):
    sources = [rtl / DESIGN, rtl / f"{top}.sv"]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {top}:\n{compiled.stderr.strip()}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode} on {top}")
    return ran.stdout


def run(rtl, folder):
    rtl, folder = rtl.resolve(), folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = judge_bench(simulate(rtl, folder, "trim_sar_tb"))
    reset = judge_reset(simulate(rtl, folder, "trim_sar_reset_tb"))
    return bench, reset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logicrun")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    folder = args.out
    if folder is None:
        folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
            else ROOT / "build" / "logic"
    try:
        bench, reset = run(args.rtl, folder)
    except (LogicError, OSError) as error:
        print(f"logicrun: {error}", file=sys.stderr)
        return 1

    print(f"dies = {bench['dies']}")
    print(f"longest_search_cycles = {bench['longest_search_cycles']}")
    print(f"worst_residual_mv = {bench['worst_residual_mv']:.3f}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
