# ---------------------------------------------------------------------------
# modelrecords.py  long model records at every corner, outside CI
# ---------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasurementError, sfdr
from .modelfit import LIMITS, ROOT, BenchError, fit_at

LINEARITY_POINTS = 1024
LSB = 1.0 / 1024                 # V, one step of the 10-bit ADC over the 1 V output
INL_LIMIT_LSB = 0.5
SPECTRUM_SAMPLES = 16384
SPECTRUM_CYCLES = 8191           # odd and prime, just below fs/2
SFDR_GOAL_DB = 70.0
RATES_MSPS = [5.0, 7.5, 10.0, 12.5, 15.0, 17.5, 20.0]
SETTLE_LIMIT_PCT = 0.05
RECORDS = ["linearity", "spectrum", "rate"]
TITLES = {
    "linearity": "1 Full-scale linearity",
    "spectrum": "2 Spectrum near half the sample rate",
    "rate": "3 Settling error against sample rate",
}


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def linearity(params):
    vin = np.linspace(-0.25, 0.25, LINEARITY_POINTS)
    vout = model.sample(params, vin)
    slope, intercept = np.polyfit(vin, vout, 1)
    inl = vout - (slope * vin + intercept)
    worst = float(np.max(np.abs(inl)))
    ideal = float(np.max(np.abs(vout - model.NOMINAL_GAIN * vin)))
    return {"inl_mv": worst * 1e3, "inl_lsb": worst / LSB, "ideal_mv": ideal * 1e3,
            "gain_error_pct": (slope / model.NOMINAL_GAIN - 1) * 100,
            "met": worst / LSB <= INL_LIMIT_LSB}


def spectrum(params):
    samples = model.sine_samples(params, 0.25, SPECTRUM_CYCLES, SPECTRUM_SAMPLES)
    figures = sfdr(samples, signal_bin=SPECTRUM_CYCLES)
    return {"sfdr_db": figures.sfdr_db, "spur_bin": figures.spur_bin,
            "met": figures.sfdr_db >= SFDR_GOAL_DB}


def rate(params):
    errors = [model.settle_error_pct(params, 1e-6 / msps) for msps in RATES_MSPS]

    # A ringing loop can meet the limit again at a higher rate, so the fastest
    # rate is the last of an unbroken run from 5 MS/s.
    fastest = None
    for msps, error in zip(RATES_MSPS, errors):
        if error > SETTLE_LIMIT_PCT:
            break
        fastest = msps
    return {"errors_pct": errors, "fastest_msps": fastest,
            "met": errors[RATES_MSPS.index(10.0)] <= SETTLE_LIMIT_PCT}


RUNNERS = {"linearity": linearity, "spectrum": spectrum, "rate": rate}


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return lines + [rule]


def section(record, results, run_line):
    title = TITLES[record]
    lines = [title, "-" * len(title), ""] + textwrap.wrap(run_line, 79) + [""]
    failed = {name: result for name, result in results.items() if isinstance(result, str)}
    done = {name: result for name, result in results.items() if not isinstance(result, str)}
    if record == "linearity":
        lines += [f"A ramp of {LINEARITY_POINTS} points from -0.25 to +0.25 V goes through the "
                  f"model at 5 MS/s. The INL is the largest deviation from the best-fit line, in "
                  f"LSB of the 10-bit ADC over the 1 V output, against {INL_LIMIT_LSB} LSB.", ""]
        rows = [[name, f"{r['inl_mv']:.4f}", f"{r['inl_lsb']:.4f}", f"{r['ideal_mv']:.4f}",
                 f"{r['gain_error_pct']:+.4f}", "met" if r["met"] else "missed"]
                for name, r in done.items()]
        header = ["Corner", "INL (mV)", "INL (LSB)", "From 2 x input (mV)", "Gain error (%)", "Status"]
    elif record == "spectrum":
        lines += [f"A coherent full-scale sine of {SPECTRUM_CYCLES} cycles in {SPECTRUM_SAMPLES} "
                  f"samples at 5 MS/s, just below half the sample rate, goes through the model. "
                  f"The SFDR is held against the stretch goal of {SFDR_GOAL_DB:g} dB.", ""]
        rows = [[name, f"{r['sfdr_db']:.2f}", str(r["spur_bin"]), "met" if r["met"] else "missed"]
                for name, r in done.items()]
        header = ["Corner", "SFDR (dB)", "Largest spur (bin)", "Status"]
    else:
        lines += [f"The settling error of a full-scale step at the end of the amplify phase, in % "
                  f"of full scale, is held against {SETTLE_LIMIT_PCT} %. The fastest rate met is "
                  f"the last of an unbroken run from 5 MS/s, and the status is that of 10 MS/s.", ""]
        rows = [[name] + [f"{error:.2e}" for error in r["errors_pct"]]
                + [f"{r['fastest_msps']:g}" if r["fastest_msps"] else "none",
                   "met" if r["met"] else "missed"] for name, r in done.items()]
        header = ["Corner"] + [f"{msps:g} MS/s" for msps in RATES_MSPS] + ["Fastest met", "Status"]
    paragraph = lines[-2]
    lines[-2:] = textwrap.wrap(paragraph, 79) + [""]
    if done:
        lines += ["The results are listed in the following table.", ""]
        lines += table(header, rows) + [""]
    for name, error in failed.items():
        lines += [f"The fit at {name} failed, so this record has no result there:", "", "::", ""]
        lines += ["   " + line for line in error.splitlines()[:20]] + [""]
    return lines


def write_document(path, record, body):
    """Replace the section of one record and keep the others."""
    sections = {}
    if path.exists():
        text = path.read_text()
        for name in RECORDS:
            match = re.search(rf"^\.\. record {name}$\n(.*?)(?=^\.\. record |\Z)", text, re.M | re.S)
            if match:
                sections[name] = match.group(1).rstrip("\n").splitlines()
    sections[record] = body
    title = "moorgainstage model records"
    lines = [".. " + "-" * 75, ".. model_records.rst  long model records at every corner", ".. " + "-" * 75,
             "", ".. written by moorgainstage.modelrecords (make model-linearity, model-spectrum and",
             "   model-rate); do not edit", "", "=" * len(title), title, "=" * len(title), "",
             "These records are too long for CI, so they use the error-and-noise model, fitted",
             "at each corner from that corner's block benches on the extracted core. Every",
             "figure here comes from the model. A record that has not been run has no section.", ""]
    for name in RECORDS:
        if name in sections:
            lines += [f".. record {name}"] + sections[name] + [""]
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


def commit():
    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True)
        # the record file itself is rewritten between records
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!doc/model_records.rst"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        return "an unknown commit"
    if run.returncode != 0:
        return "an unknown commit"
    return f"commit {run.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="long model records at every corner")
    parser.add_argument("--record", required=True, choices=RECORDS)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "model_records.rst")
    args = parser.parse_args(argv)

    corners = tomllib.loads(LIMITS.read_text())["corner"]
    results = {}
    for corner in corners:
        print(f"{args.record}: fitting the model at {corner['name']}", flush=True)
        try:
            params, _ = fit_at(corner)
            results[corner["name"]] = RUNNERS[args.record](params)
        except (BenchError, MeasurementError, model.ModelError) as error:
            results[corner["name"]] = str(error)
            print(f"{args.record}: {corner['name']} failed: {error}", file=sys.stderr)

    failures = sum(isinstance(result, str) for result in results.values())
    missed = sum(not isinstance(result, str) and not result["met"] for result in results.values())
    status = 1 if failures else 0
    day = datetime.date.today().isoformat()
    run_line = (f"Run of ``make model-{args.record}`` on {commit()}, {day}, exit status {status}: "
                f"{len(results) - failures} of {len(results)} corners fitted, {missed} missed.")
    write_document(args.doc, args.record, section(args.record, results, run_line))
    for line in section(args.record, results, run_line):
        print(line)
    print(f"record written to {args.doc}")
    return status


if __name__ == "__main__":
    sys.exit(main())
