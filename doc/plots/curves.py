#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves.py  settling, loop, noise and trim plots for the datasheet
# ---------------------------------------------------------------------------

"""Writes settle_tt.png, loop_tt.png, noise_tt.png and trim_residuals.png.

The first three come from copies of the settle, loop and noise decks with
wrdata lines added, run by signoff sim at tt in build/plots. The last reads
the trim command logs of a sign-off run, by default build/signoff/moorgainstage.
"""

import argparse
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from moorgainstage.crossings import table as toml_table, value as toml_value  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "plots"
CONFIG = ROOT / "signoff" / "moorgainstage.toml"
LIMITS = ROOT / "signoff" / "moorgainstage.limits.toml"
SIGNOFF_RUN = Path("build/signoff/moorgainstage")
CORNER = "tt"
NOISE_TEMP = 125
SIZE = (6, 3.5)
DPI = 100
FULL_SCALE = 1.0

# figures of one trimmed die, as trimrun prints them
TRIM_FIGURES = ["code", "untrimmed_mv", "offset_mv", "offset_cold_mv", "offset_hot_mv",
                "offset_vdd0_mv", "offset_vdd1_mv"]

# limit rows of the trim residuals
TRIM_LIMITS = {"offset_mv": "offset_trimmed", "offset_cold_mv": "offset_cold",
               "offset_hot_mv": "offset_hot", "offset_vdd0_mv": "offset_supply"}


class CurveError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck copies
# ---------------------------------------------------------------------------

# The settle marks are the start of p2 and the normal and long sample
# instants. The constant plot of the loop deck has no scale until freq is
# made one. .noise leaves its totals plot current, after its spectrum plot,
# and numbers both after every earlier plot.
ADDED = {
    "settle": [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settle_wave.txt vod",
        'echo "$&tposstart $&tpos $&tposlong" > settle_marks.txt',
    ],
    "loop": [
        "setplot const",
        "let curve_gain_db = db(t_diff)",
        "let curve_phase_deg = 180/pi*cph(t_diff)",
        "setscale freq",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop_diff.txt curve_gain_db curve_phase_deg",
    ],
    "noise": [
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise_spectrum.txt onoise_spectrum",
    ],
}

DATA = {"settle": ["settle_wave.txt", "settle_marks.txt"], "loop": ["loop_diff.txt"],
        "noise": ["noise_spectrum.txt"]}


def inline(text, root=ROOT):
    """Deck text with each .include of a bench file replaced by that file."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(benches/\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines += inline((root / match.group(1)).read_text(), root).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def add_before_endc(text, added):
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise CurveError("the deck has no .endc line")
    last = ends[-1]
    return "\n".join(lines[:last] + added + lines[last:]) + "\n"


def write_deck(bench, folder):
    # settle keeps its control section in an included file
    source = ROOT / "benches" / f"{bench}.sp"
    deck = folder / f"{bench}.sp"
    deck.write_text(add_before_endc(inline(source.read_text()), ADDED[bench]))
    return deck


# ---------------------------------------------------------------------------
# Scratch configuration
# ---------------------------------------------------------------------------

def write_config(path, decks):
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(CONFIG.read_text())
    lines = ["# scratch configuration of the datasheet curves", "",
             f"kind = {toml_value(limits['kind'])}", f"kit  = {toml_value(limits['kit'])}", "",
             "[models]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in limits["models"].items()]
    lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
    lines += [""]
    for corner in limits["corner"]:
        lines += toml_table("corner", corner)
    for cell in project["cell"]:
        lines += toml_table("cell", cell)
    minutes = {bench["name"]: bench.get("minutes") for bench in project["bench"]}
    for bench, deck in decks.items():
        entry = {"name": bench, "deck": str(deck.relative_to(ROOT))}
        if minutes.get(bench):
            entry["minutes"] = minutes[bench]
        lines += toml_table("bench", entry)

    # the specification's rows of these benches, so the run also prints their
    # verdicts; the project's rows are left out, because noise_codes would add
    # runs at codes 0 and 63 beside the plotted one at code 32
    for row in limits.get("spec", []):
        if row["figure"].split(".")[0] not in decks:
            continue
        if "samples" in row or row.get("stretch"):
            continue
        lines += toml_table("spec", {key: row[key] for key in
                                     ("name", "figure", "min", "max", "unit", "at", "corners", "reason")
                                     if key in row})
    path.write_text("\n".join(lines))
    return path


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def netlist_kind(output):
    """Whether the drawn cells ran from their extracted netlists, from the run's note."""
    match = re.search(r"\bSchematic of ([^;\n]+)", output)
    if not match:
        raise CurveError("signoff sim does not say which cells ran from their schematics")
    schematic = {name.strip() for name in match.group(1).split(",")}
    drawn = [cell["name"] for cell in tomllib.loads(CONFIG.read_text())["cell"] if "layout" in cell]
    return "schematic core" if schematic & set(drawn) else "extracted core"


def run_bench(config, bench, extra=()):
    """Runs one bench at tt and returns its ngspice log, netlist kind and data files."""
    folder = RUNS / f"{bench}_run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", CORNER,
               "-j", "1", "--out", str(folder.relative_to(ROOT)), *extra]
    print(" ".join(command), flush=True)
    cpu, wall = child_cpu_seconds(), time.monotonic()
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CurveError("signoff is not installed") from None
    cpu, wall = child_cpu_seconds() - cpu, time.monotonic() - wall
    output = run.stdout + run.stderr
    (RUNS / f"{bench}_sim.log").write_text(output)
    print(f"{bench}: CPU time {cpu:.1f} s, wall time {wall:.1f} s", flush=True)
    if run.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise CurveError(f"signoff sim of {bench} exited with {run.returncode}, "
                         f"log in {RUNS / (bench + '_sim.log')}:\n{tail}")
    files = {name: find_data(folder, bench, name) for name in DATA[bench]}
    log = find_data(folder, bench, "run.log").read_text()
    return log, netlist_kind(output), files


def find_data(folder, bench, name):
    found = sorted((folder / "spec" / bench).glob(f"*/{name}"))
    if len(found) != 1:
        raise CurveError(f"{bench}: expected one {name} under {folder / 'spec' / bench}, "
                         f"found {len(found)}")
    if found[0].stat().st_size == 0:
        raise CurveError(f"{bench}: {found[0]} is empty")
    return found[0]


def load_columns(path, columns, header=True, least=2):
    try:
        data = np.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: unreadable data, {error}") from None
    if data.shape[0] < least or data.shape[1] != columns:
        raise CurveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected at least {least} rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: holds values that are not finite")
    return data


def printed(log, name):
    """A figure that the deck printed as name = number."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if not values:
        raise CurveError(f"the ngspice log holds no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise CurveError(f"unreadable {name} = {values[-1]}") from None


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def plot_settle(log, kind, files, png):
    wave = load_columns(files["settle_wave.txt"], 2, least=100)
    start, sample, long_end = load_columns(files["settle_marks.txt"], 3, header=False, least=1)[0]
    seconds, vod = wave[:, 0], wave[:, 1]

    # echo keeps six digits, so the levels are read from the wave
    if not seconds[0] < start < sample < long_end <= seconds[-1]:
        raise CurveError("the settle wave does not cover the marked amplify phase")
    sampled, final = np.interp([sample, long_end], seconds, vod)
    inside = (seconds >= start - 5e-9) & (seconds <= sample + 5e-9)
    if inside.sum() < 20:
        raise CurveError("the settle wave holds too few points in the amplify phase")
    nanoseconds = (seconds[inside] - start) * 1e9
    error_pct = np.abs(vod[inside] - final) / FULL_SCALE * 100
    limit = limit_of("settling")
    figures = {"settled_v": final, "sampled_v": sampled,
               "error_pct": abs(sampled - final) / FULL_SCALE * 100,
               "deck_error_pct": printed(log, "error_pct")}

    figure, (step, error) = plt.subplots(1, 2, figsize=SIZE)
    step.plot(nanoseconds, vod[inside], linewidth=1)
    step.axhline(final, color="0.5", linestyle="--", linewidth=0.8,
                 label=f"final {final:.5f} V")
    step.axvline((sample - start) * 1e9, color="C3", linestyle=":", linewidth=0.8,
                 label="end of p2")
    step.set_xlabel("time in p2 (ns)")
    step.set_ylabel("differential output (V)")
    step.grid(True, alpha=0.3)
    step.legend(fontsize=7, loc="lower right")
    error.semilogy(nanoseconds, np.maximum(error_pct, 1e-6), linewidth=1)
    error.axhline(limit, color="C3", linestyle="--", linewidth=0.8, label=f"limit {limit:g} %")
    error.axvline((sample - start) * 1e9, color="C3", linestyle=":", linewidth=0.8)
    error.set_xlabel("time in p2 (ns)")
    error.set_ylabel("error from final (% of 1 V)")
    error.set_ylim(1e-5, 200)
    error.grid(True, which="both", alpha=0.3)
    error.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"settle bench, {CORNER}, {kind}: full-scale step at code 32", fontsize=10)
    caption(figure, f"error at the end of p2 {figures['error_pct']:.5f} %, final value from "
            f"a p2 one period longer ({(long_end - sample) * 1e9:.0f} ns more)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return figures


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def crossover(frequency, gain_db, phase_deg):
    """Worst falling unity crossing, interpolated as the loop deck does."""
    best = None
    for index in range(1, len(frequency)):
        if gain_db[index - 1] >= 0 > gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            logf = math.log10(frequency[index - 1]) + share * (
                math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            lag = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            margin = 180 + lag - 360 * math.ceil(lag / 360)
            if best is None or margin < best[1]:
                best = (10 ** logf, margin, lag)
    if best is None:
        raise CurveError("the loop gain has no unity-gain crossing in the sweep")
    return best


def plot_loop(log, kind, files, png):
    data = load_columns(files["loop_diff.txt"], 3, least=20)
    frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 2]
    unity, margin, lag = crossover(frequency, gain_db, phase_deg)

    # whole turns moved so the crossing lies between -360 and 0 degrees
    turns = 360 * math.ceil(lag / 360)
    phase_deg = phase_deg - turns
    lag -= turns
    figures = {"crossover_mhz": unity / 1e6, "margin_deg": margin,
               "deck_margin_deg": printed(log, "pm_diff_deg"),
               "deck_crossover_mhz": printed(log, "ugf_diff_mhz")}

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.semilogx(frequency, gain_db, linewidth=1)
    upper.axhline(0, color="0.5", linewidth=0.8)
    upper.axvline(unity, color="C3", linestyle=":", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.grid(True, which="both", alpha=0.3)
    upper.annotate(f"crossover {unity / 1e6:.1f} MHz", (unity, 0), xytext=(6, 8),
                   textcoords="offset points", fontsize=7, color="C3")
    lower.semilogx(frequency, phase_deg, linewidth=1)
    lower.axhline(-180, color="0.5", linewidth=0.8)
    lower.axvline(unity, color="C3", linestyle=":", linewidth=0.8)
    lower.plot([unity, unity], [-180, lag], color="C3", linewidth=2)
    lower.annotate(f"margin {margin:.1f} deg", (unity, lag), xytext=(6, -4),
                   textcoords="offset points", fontsize=7, color="C3")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("phase (deg)")
    lower.yaxis.set_major_locator(MultipleLocator(90))
    lower.grid(True, which="both", alpha=0.3)
    upper.set_title(f"loop bench, {CORNER}, {kind}: amplify-phase differential loop gain",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return figures


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def plot_noise(log, kind, files, png):
    data = load_columns(files["noise_spectrum.txt"], 2, least=20)
    frequency, density = data[:, 0], data[:, 1] / 2
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise CurveError("the noise spectrum holds a frequency or density that is not positive")
    if not frequency[0] <= 1e6 <= frequency[-1]:
        raise CurveError("the noise spectrum does not reach 1 MHz")
    at_megahertz = 10 ** np.interp(6.0, np.log10(frequency), np.log10(density))
    figures = {"density_1mhz_nv": at_megahertz * 1e9,
               "amplify_uvrms": printed(log, "amplify_uvrms"),
               "input_uvrms": printed(log, "input_uvrms")}

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density * 1e9, linewidth=1)
    axes.plot([1e6], [at_megahertz * 1e9], "o", color="C3", markersize=4)
    axes.annotate(f"{at_megahertz * 1e9:.1f} nV/\u221aHz at 1 MHz", (1e6, at_megahertz * 1e9),
                  xytext=(8, 6), textcoords="offset points", fontsize=7, color="C3")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/\u221aHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"noise bench, {CORNER} at {NOISE_TEMP} C, {kind}: held amplify phase",
                   fontsize=10)
    caption(figure, "estimate from .noise of the held p2 configuration, output density / 2; "
            f"amplify {figures['amplify_uvrms']:.1f} uV rms, with kT/C "
            f"{figures['input_uvrms']:.1f} uV rms")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return figures


# ---------------------------------------------------------------------------
# Trim residuals
# ---------------------------------------------------------------------------

def read_trim_log(path):
    """Figures of one trimmed die from its command log."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no trim log at {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in TRIM_FIGURES:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in figures:
            raise CurveError(f"{path}:{number}: {name} printed twice")
        try:
            value = int(text) if name == "code" else float(text)
        except ValueError:
            raise CurveError(f"{path}:{number}: garbled line '{line.strip()}'") from None
        if not math.isfinite(value) or (name == "code" and not 0 <= value < 64):
            raise CurveError(f"{path}:{number}: garbled line '{line.strip()}'")
        figures[name] = value
    missing = [name for name in TRIM_FIGURES if name not in figures]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    return figures


def read_trim_run(folder):
    """Figures of every die of a sign-off run's trim bench, by sample number."""
    trim = Path(folder) / "spec" / "trim"
    samples = [path for path in trim.glob(f"{CORNER}_sample_*") if path.is_dir()]
    if not samples:
        raise CurveError(f"no {CORNER}_sample_* folders under {trim}")
    dies = {}
    for sample in samples:
        match = re.fullmatch(rf"{CORNER}_sample_(\d+)", sample.name)
        if not match:
            raise CurveError(f"unexpected sample folder {sample}")
        dies[int(match.group(1))] = read_trim_log(sample / "command.log")
    expected = trim_samples()
    if len(dies) != expected:
        raise CurveError(f"{trim} holds {len(dies)} dies, the trim rows take {expected}")
    return dict(sorted(dies.items()))


def trim_rows():
    rows = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(CONFIG.read_text())["spec"]
    return {row["name"]: row for row in rows}


def trim_samples():
    return trim_rows()["offset_trimmed"]["samples"]


def limit_of(name):
    row = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry["max"] for entry in row if entry["name"] == name)


def plot_trim(dies, folder, png):
    rows = trim_rows()
    numbers = list(dies)
    positions = np.arange(len(numbers))
    series = [("offset_mv", "27 C", "o"), ("offset_cold_mv", "-40 C", "v"),
              ("offset_hot_mv", "125 C", "^"), ("offset_vdd0_mv", "1.08 V", "s"),
              ("offset_vdd1_mv", "1.32 V", "D")]

    figure, (before, after) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 2]})
    before.bar(positions, [dies[n]["untrimmed_mv"] for n in numbers], color="0.6")
    before.set_xticks(positions, [str(n) for n in numbers], fontsize=6)
    before.set_xlabel("sample")
    before.set_ylabel("offset before trim (mV)")
    before.grid(True, axis="y", alpha=0.3)
    for index, (name, label, marker) in enumerate(series):
        shift = (index - 2) * 0.12
        after.plot(positions + shift, [dies[n][name] for n in numbers], marker, markersize=3,
                   label=label)
    tight = rows[TRIM_LIMITS["offset_mv"]]["max"]
    wide = rows[TRIM_LIMITS["offset_hot_mv"]]["max"]
    for level, style, label in ((tight, "--", f"\u00b1{tight:g} mV, 27 C and supply, 3 sigma"),
                                (wide, ":", f"\u00b1{wide:g} mV, -40 and 125 C")):
        after.axhline(level, color="C3", linestyle=style, linewidth=0.8, label=label)
        after.axhline(-level, color="C3", linestyle=style, linewidth=0.8)
    after.set_xticks(positions, [str(n) for n in numbers], fontsize=6)
    after.set_xlabel("sample")
    after.set_ylabel("residual offset (mV)")
    # room below the lower limit for the legend
    reach = max([1.25 * wide] + [1.1 * abs(dies[n][name]) for n in numbers for name, _, _ in series])
    after.set_ylim(-1.8 * reach, reach)
    after.grid(True, axis="y", alpha=0.3)
    after.legend(fontsize=6, ncol=3, loc="lower center")
    figure.suptitle(f"trim bench, {CORNER} mismatch samples, code found at 27 C and 1.2 V",
                    fontsize=10)
    caption(figure, f"input-referred, from {folder}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

PLOTTERS = {"settle": (plot_settle, "settle_tt.png", ()),
            "loop": (plot_loop, "loop_tt.png", ()),
            "noise": (plot_noise, "noise_tt.png", ("--at", f"temp={NOISE_TEMP}"))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves of the settle, loop, "
                                     "noise and trim benches")
    parser.add_argument("folder", nargs="?", type=Path, default=SIGNOFF_RUN,
                        help="sign-off run that holds the trim bench")
    parser.add_argument("--only", nargs="+", choices=["settle", "loop", "noise", "trim"],
                        default=["settle", "loop", "noise", "trim"], help="these plots alone")
    parser.add_argument("--run", help="words that name the sign-off run, for the trim caption")
    args = parser.parse_args(argv)
    folder = args.folder if args.folder.is_absolute() else ROOT / args.folder

    try:
        # trim logs first, before any long run
        if "trim" in args.only:
            dies = read_trim_run(folder)

        benches = [name for name in PLOTTERS if name in args.only]
        if benches:
            RUNS.mkdir(parents=True, exist_ok=True)
            decks = {bench: write_deck(bench, RUNS) for bench in benches}
            config = write_config(RUNS / "curves.toml", decks)
        for bench in benches:
            plotter, png, extra = PLOTTERS[bench]
            log, kind, files = run_bench(config, bench, extra)
            figures = plotter(log, kind, files, PLOTS / png)
            print(f"{bench}: " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()))
            print(f"wrote {PLOTS / png}", flush=True)

        if "trim" in args.only:
            plot_trim(dies, args.run or folder, PLOTS / "trim_residuals.png")
            print(f"trim: {len(dies)} dies from {folder}")
            print(f"wrote {PLOTS / 'trim_residuals.png'}")
    except (CurveError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
