# ---------------------------------------------------------------------------
# modelfit.py  model parameters from the block benches
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import CELLS, model, runlog
from .crossings import value as _toml
from .simcli import corner_from_arguments

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "moorgainstage.toml"
LIMITS = ROOT / "signoff" / "moorgainstage.limits.toml"
RUNS   = Path("build") / "model"

# block benches in the order they run, and the cells that they instantiate
BENCHES = [
    ("caparray_ratio", "benches/blocks/caparray_ratio.sp"),
    ("model_ota",      "benches/blocks/model_ota.sp"),
    ("trimdac_step",   "benches/blocks/trimdac_step.sp"),
    ("ota_loop",       "benches/blocks/ota_loop.sp"),
    ("model_amplify",  "benches/blocks/model_amplify.sp"),
    ("sampling_gate",  "benches/blocks/sampling_gate.sp"),
]

# steps of model_amplify.sp, timed from the middle of the first 1 ns edge
STEP_START   = 2.5e-9
STEP_SPACING = 100e-9
STEP_LENGTH  = 95e-9

# The first 4 ns are left out of the step fit, because the step first couples
# straight through C1 and C2 into the output before the OTA answers.
FIT_FROM     = 4e-9
FIT_SPACING  = 0.25e-9

OTA_POINTS   = 9
OP_LIMIT_MV  = 10.0

RON_POINTS   = 15
RON_FIT_PCT  = 5.0
BUILDS       = ("boot", "plain")


class BenchError(RuntimeError):
    pass


class FitError(BenchError):
    """A bench ran, but its output does not take the model's form."""


# ---------------------------------------------------------------------------
# Reading bench output
# ---------------------------------------------------------------------------

def figures(text, names, bench):
    """Values printed as 'name = number' for each of names, as floats."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{bench}: no figure {name}")
        try:
            numbers = {float(item) for item in found[name]}
        except ValueError:
            raise BenchError(f"{bench}: unreadable figure {name} = {found[name][-1]}") from None
        if len(numbers) != 1:
            raise BenchError(f"{bench}: figure {name} printed with different values")
        value = numbers.pop()
        if not math.isfinite(value):
            raise BenchError(f"{bench}: figure {name} is not finite")
        values[name] = value
    return values


def transfer_points(text):
    """Output and input of the OTA at every level of model_ota, both sweeps."""
    points = {}
    for line in text.splitlines():
        match = re.match(r"^point (pos|neg)(\d+) vod_v (\S+) vid_uv (\S+)\s*$", line)
        if match:
            try:
                level, vid = float(match.group(3)), float(match.group(4)) * 1e-6
            except ValueError:
                raise BenchError(f"model_ota: unreadable point '{line.strip()}'") from None
            points[(match.group(1), int(match.group(2)))] = (level, vid)
    expected = {(sign, k) for sign in ("pos", "neg") for k in range(OTA_POINTS)}
    if set(points) != expected:
        missing = len(expected - set(points))
        raise BenchError(f"model_ota: {missing} of {len(expected)} transfer points missing")
    data = np.array([points[key] for key in sorted(points)])
    if not np.all(np.isfinite(data)):
        raise BenchError("model_ota: a transfer point is not finite")
    return data[:, 0], data[:, 1]


def step_wave(path):
    """Time and output difference written by model_amplify."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"model_amplify: cannot read the step waveform ({error})") from None
    if data.shape[1] < 2 or data.shape[0] < 100:
        raise BenchError(f"model_amplify: the step waveform holds {data.shape[0]} rows")
    time, output = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(time) < 0):
        raise BenchError("model_amplify: the step waveform is garbled")
    if time[-1] < STEP_START + STEP_SPACING + STEP_LENGTH:
        raise BenchError(f"model_amplify: the step waveform ends at {time[-1]:.3e} s")
    return time, output


def numbered_samples(path, bench, points):
    """Second and third column of a file of rows 'k input output', k = 0 .. points - 1."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{bench}: cannot read {path.name} ({error})") from None
    if data.shape != (points, 3) or not np.all(np.isfinite(data)):
        raise BenchError(f"{bench}: {path.name} holds {data.shape[0]} rows, expected "
                         f"{points} of three numbers")
    if list(data[:, 0]) != list(range(points)):
        raise BenchError(f"{bench}: {path.name} does not hold samples 0 to {points - 1} in order")
    return data[:, 1], data[:, 2]


def numbered_rows(text, pattern, what):
    """Numbers of every line matching pattern, keyed by its first group, an index."""
    rows = {}
    for line in text.splitlines():
        match = re.match(pattern, line)
        if match:
            try:
                rows[int(match.group(1))] = tuple(float(value) for value in match.groups()[1:])
            except ValueError:
                raise BenchError(f"sampling_network: unreadable {what} '{line.strip()}'") from None
    return rows


def ron_points(text, build):
    """Level from vdd/2 and on-resistance of one input gate of a build."""
    points = numbered_rows(text, rf"^ron {build} (\d+) level_v (\S+) ohm (\S+)\s*$", "point")
    if sorted(points) != list(range(RON_POINTS)):
        raise BenchError(f"sampling_network: {RON_POINTS - len(points)} of {RON_POINTS} "
                         f"on-resistance points of the {build} build missing")
    data = np.array([points[k] for k in range(RON_POINTS)])
    if not np.all(np.isfinite(data)):
        raise BenchError(f"sampling_network: an on-resistance point of the {build} build is not finite")
    return data[:, 0], data[:, 1]


def network_samples(text, build):
    """Instant, differential input and plate difference of each sine sample of a build."""
    rows = numbered_rows(text, rf"^sample {build} (\d+) time_s (\S+) input_v (\S+) plates_v (\S+)\s*$",
                         "sample")
    if not rows or sorted(rows) != list(range(len(rows))):
        raise BenchError(f"sampling_network: the sine samples of the {build} build are missing or out of order")
    data = np.array([rows[k] for k in range(len(rows))])
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"sampling_network: the sine samples of the {build} build are garbled")
    return data[:, 0], data[:, 1], data[:, 2]


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def fit_transfer(level, vid):
    """OTA input against output as offset + vout/A + even vout^2 + cubic vout^3."""
    if np.ptp(level) < 0.5:
        raise BenchError("model_ota: the output sweep spans less than 0.5 V")
    offset, slope, even, cubic = np.polynomial.polynomial.polyfit(level, vid, 3)
    if slope <= 0:
        raise BenchError(f"model_ota: the OTA gain reads {slope:g} V/V at its input")
    return {"ota_gain_db": 20 * math.log10(1 / slope), "ota_even_per_v": even,
            "ota_cubic_per_v2": cubic, "ota_offset_uv": offset * 1e6}


def fit_ron(level, ohm):
    """Polynomial of the on-conductance against the level from vdd/2, in mS.

    The points must span the fit's range and be positive, and the polynomial
    must meet every point's resistance within RON_FIT_PCT.
    """
    level, ohm = np.asarray(level, dtype=float), np.asarray(ohm, dtype=float)
    if level.size < model.GON_DEGREE + 3 or level.size != ohm.size:
        raise BenchError(f"sampling_network: {level.size} on-resistance points are too few")
    if not np.all(np.isfinite(ohm)) or np.min(ohm) <= 0:
        raise BenchError("sampling_network: an on-resistance point is not positive")
    if level.min() > -model.RON_RANGE + 1e-6 or level.max() < model.RON_RANGE - 1e-6:
        raise BenchError(f"sampling_network: the levels do not span +-{model.RON_RANGE:g} V")
    coefficients = np.polynomial.polynomial.polyfit(level, 1e3 / ohm, model.GON_DEGREE)
    fitted = 1e3 / np.polynomial.polynomial.polyval(level, coefficients)
    worst = float(np.max(np.abs(fitted / ohm - 1)))
    if worst * 100 > RON_FIT_PCT:
        raise FitError(f"sampling_network: the on-resistance fit misses a point by {worst * 100:.2g} %")
    return dict(zip(model.GON_NAMES, (float(c) for c in coefficients))), worst * 100


def capacitances(values):
    c1 = (values["c1p_ff"] + values["c1n_ff"]) / 2
    c2 = (values["c2p_ff"] + values["c2n_ff"]) / 2
    if c1 <= 0 or c2 <= 0:
        raise BenchError(f"caparray_ratio: C1 {c1:g} fF and C2 {c2:g} fF must be positive")
    return {"c1_ff": c1, "c2_ff": c2}


def dac_offset(values):
    """OTA input offset of code 32, from its current against the centre of the DAC.

    The pins are defined so that a higher code moves the output up, so the
    current is taken with the sign of code 63 against code 0.
    """
    span = values["diff63_na"] - values["diff0_na"]
    if span == 0 or values["gm1_ms"] <= 0:
        raise BenchError("trimdac_step: the DAC does not move or gm1 is not positive")
    centre = (values["diff63_na"] + values["diff0_na"]) / 2
    current = math.copysign(1.0, span) * (values["diff32_na"] - centre) * 1e-9
    return {"dac_offset_uv": current / (values["gm1_ms"] * 1e-3) * 1e6}


def fit_step(time, output, crossover, margin):
    """Slew, crossover and phase margin of the step of model_amplify.

    The rising and the falling full-scale step are fitted together by least
    squares, starting from the AC loop's crossover and margin.
    """
    grid = np.arange(FIT_FROM, STEP_LENGTH, FIT_SPACING)
    rise_start, fall_start = STEP_START, STEP_START + STEP_SPACING
    high = np.interp(fall_start - 0.5e-9, time, output)
    low = np.interp(time[-1], time, output)
    start = np.interp(rise_start - 0.5e-9, time, output)
    size = high - start
    if abs(size) < 0.1:
        raise BenchError(f"model_amplify: the step moved the output by {size:g} V only")
    rising = np.interp(rise_start + grid, time, output) - high
    falling = np.interp(fall_start + grid, time, output) - low
    measured = np.concatenate([rising, -falling * size / (high - low)])

    def residual(trial):
        slew, fc, pm = trial
        steps, errors = model.step_response(size, STEP_LENGTH, slew * 1e6, fc * 1e6, pm)
        shape = np.interp(grid, steps, errors)
        return np.concatenate([shape, shape]) - measured

    guess = [max(1.0, abs(size) / 10e-9 / 1e6), crossover, min(margin, 89.0)]
    result = least_squares(residual, guess, bounds=([1, 1, 20], [2000, 2000, 89.9]),
                           x_scale=[10, 10, 5], max_nfev=200)
    if not result.success:
        raise BenchError(f"model_amplify: the step fit did not converge ({result.message})")
    slew, fc, pm = result.x
    worst = float(np.max(np.abs(result.fun)))
    return {"slew_v_per_us": slew, "crossover_mhz": fc, "phase_margin_deg": pm}, worst


def step_error_at(time, output, instant):
    """Largest error of the two block steps at one time after their start, in V."""
    high = np.interp(STEP_START + STEP_SPACING - 0.5e-9, time, output)
    low = np.interp(time[-1], time, output)
    rising = np.interp(STEP_START + instant, time, output) - high
    falling = np.interp(STEP_START + STEP_SPACING + instant, time, output) - low
    return float(max(abs(rising), abs(falling)))


# ---------------------------------------------------------------------------
# Running the benches
# ---------------------------------------------------------------------------

def deck_text(path, header, netlist, cells=CELLS, params=None):
    """The bench with the corner's header and cells, its own includes resolved."""
    lines = Path(path).read_text().splitlines()
    body = []
    unset = dict(params or {})
    for line in lines[1:]:
        match = re.match(r"^\.param\s+(\w+)\s*=", line, flags=re.I)
        if match and match.group(1) in unset:
            line = f".param {match.group(1)} = {unset.pop(match.group(1))}"
        match = re.match(r"^\.include\s+(\S+)\s*$", line, flags=re.I)
        if match:
            name = Path(match.group(1))
            if name.parent == Path("spice") and name.stem in cells:
                continue
            line = f".include {ROOT / name}"
        body.append(line)
    if unset:
        raise BenchError(f"{Path(path).name} has no .param line for {', '.join(unset)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(name, path, folder, header, netlist, cells=CELLS, params=None):
    """Run one deck in folder with ngspice and return what it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(ROOT / path, header, netlist, cells, params))
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                             capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: ngspice did not start ({error})") from None
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if run.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {run.returncode}"
        raise BenchError(f"{name}: ngspice failed: {reason}")
    return text


def fit_parameters(outputs, wave):
    """Model parameters from the printed output of each block bench."""
    params = {}
    params.update(capacitances(figures(outputs["caparray_ratio"],
                                       ["c1p_ff", "c2p_ff", "c1n_ff", "c2n_ff"],
                                       "caparray_ratio")))
    params.update(fit_transfer(*transfer_points(outputs["model_ota"])))
    params.update(dac_offset(figures(outputs["trimdac_step"],
                                     ["diff0_na", "diff32_na", "diff63_na", "gm1_ms"],
                                     "trimdac_step")))
    loop = figures(outputs["ota_loop"], ["ugf_mhz", "pm_deg"], "ota_loop")
    params["loop_crossover_mhz"] = loop["ugf_mhz"]
    params["loop_margin_deg"] = loop["pm_deg"]
    amplify = figures(outputs["model_amplify"],
                      ["top_plate_p_ff", "top_plate_n_ff", "output_density_nv",
                       "op_vod_mv", "op_cm_mv", "op_cm1_mv"], "model_amplify")
    for name in ("op_vod_mv", "op_cm_mv", "op_cm1_mv"):
        if abs(amplify[name]) > OP_LIMIT_MV:
            raise BenchError(f"model_amplify: the held operating point lies {amplify[name]:g} mV "
                             f"off ({name}), more than {OP_LIMIT_MV:g} mV")
    params["top_plate_ff"] = (amplify["top_plate_p_ff"] + amplify["top_plate_n_ff"]) / 2
    params["output_density_nv"] = amplify["output_density_nv"]
    step, worst = fit_step(*wave, loop["ugf_mhz"], loop["pm_deg"])
    params.update(step)
    block10 = step_error_at(*wave, model.amplify_time(100e-9))
    network, ron_miss = network_parameters(outputs["sampling_gate"], "boot", params)
    params.update(network)
    return model.check_parameters(params), {"step_fit_worst_mv": worst * 1e3,
                                            "block_step10_error_pct": block10 / model.FULL_SCALE * 100,
                                            "ron_fit_worst_pct": ron_miss}


def network_parameters(text, build, params):
    """Ron polynomial and extra plate capacitance of one build of the network.

    The bootstrapped gate is open at the operating point, because its boost
    exists only while the clock runs, so the plate capacitance is read on the
    plain build, whose gates conduct there, for both builds.
    """
    ron, miss = fit_ron(*ron_points(text, build))
    plate = figures(text, ["plate_cap_plain_ff"], "sampling_network")["plate_cap_plain_ff"]
    extra = plate - params["c1_ff"] - params["c2_ff"]
    if not -0.05 * plate < extra < 0.5 * plate:
        raise BenchError(f"sampling_network: the plates read {plate:g} fF against C1 + C2 of "
                         f"{params['c1_ff'] + params['c2_ff']:g} fF")
    return dict(ron, plate_extra_ff=extra), miss


def fit_corner(folder, header, netlist, cells=CELLS):
    folder = Path(folder)
    (folder / "model_step_wave.txt").unlink(missing_ok=True)
    outputs = {name: run_deck(name, path, folder, header, netlist, cells)
               for name, path in BENCHES}
    return fit_parameters(outputs, step_wave(folder / "model_step_wave.txt"))


def derived(params, temp):
    """Figures of the model that follow from the parameters."""
    gain_error, offset, even, cubic = model.transfer_terms(params)
    sampling, amplify, total = model.noise_uvrms(params, temp)
    return {
        "beta": model.feedback_factor(params),
        "settle_tau_ns": model.time_constant(params["crossover_mhz"] * 1e6,
                                             params["phase_margin_deg"]) * 1e9,
        "gain_error_pct": gain_error * 100,
        "offset_mv": offset * 1e3,
        "even_per_v": even,
        "cubic_per_v2": cubic,
        "noise_sample_uvrms": sampling * 1e6,
        "noise_amplify_uvrms": amplify * 1e6,
        "noise_uvrms": total * 1e6,
        "settle5_error_pct": model.settle_error_pct(params, model.PERIOD),
        "settle10_error_pct": model.settle_error_pct(params, model.FAST_PERIOD),
        "ron_mid_ohm": float(model.on_resistance(params, 0.0)),
        "track_tau_ns": float(model.tracking_tau(params, 0.0)) * 1e9,
    }


# ---------------------------------------------------------------------------
# make model
# ---------------------------------------------------------------------------

def write_config(path):
    """Configuration with the locked corners, the project's cells and the fit as a bench."""
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(CONFIG.read_text())
    lines = [f"# written by moorgainstage.modelfit for make model from {CONFIG.name}", "",
             f"kind = {_toml(limits['kind'])}", f"kit  = {_toml(limits['kit'])}", "", "[models]"]
    lines += [f"{key} = {_toml(value)}" for key, value in limits["models"].items()]
    lines += ["", "[spice]"] + [f"{key} = {_toml(value)}" for key, value in project["spice"].items()]
    sections = [("corner", corner) for corner in limits["corner"]]
    sections += [("cell", cell) for cell in project["cell"]]
    sections.append(("bench", {"name": "model_fit", "command": "python3 -m moorgainstage.modelfit --bench",
                               "cell": CELLS, "minutes": 10}))
    for title, entries in sections:
        lines += ["", f"[[{title}]]"] + [f"{key} = {_toml(value)}" for key, value in entries.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def fit_at(corner, temp=None, runs=RUNS):
    """Run the fit through signoff sim at a locked corner, at its own or another temperature."""
    config = write_config(ROOT / runs / "model.toml")
    out = runs / "runs"
    shutil.rmtree(ROOT / out, ignore_errors=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "model_fit",
               "--corner", corner["name"], "--out", str(out)]
    if temp is not None:
        command += ["--at", f"temp={temp:g}"]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"signoff did not start ({error})") from None
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise BenchError(f"signoff sim exited with {run.returncode}:\n{output.strip()}")
    try:
        values = runlog.figures(runlog.bench_folder(ROOT / out, "model_fit"))
    except runlog.RunLogError as error:
        raise BenchError(str(error)) from None
    return model.check_parameters(values), output


def write_parameters(path, corner, temp, params):
    lines = [f"# written by moorgainstage.modelfit (make model), corner {corner['name']} "
             f"at {temp:g} C", "# name value unit source"]
    for parameter in model.PARAMETERS:
        lines.append(f"{parameter.name:20s} {params[parameter.name]:.6g} {parameter.unit} "
                     f"{parameter.source}")
    path.write_text("\n".join(lines) + "\n")


def environment():
    """Run folder, header, netlist, temperature and corner that signoff sets."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]),
                os.environ["SIGNOFF_CORNER"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"sign-off environment incomplete: {error}") from None


def bench_main():
    """The fit as a command bench: block benches in $SIGNOFF_DIR, parameters printed."""
    try:
        folder, header, netlist, temp, _ = environment()
        params, checks = fit_corner(folder, header, netlist)
    except (BenchError, model.ModelError) as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    for name, value in list(params.items()) + list(checks.items()) + list(derived(params, temp).items()):
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit of the error-and-noise model")
    parser.add_argument("--bench", action="store_true", help="run as the sign-off command bench")
    parser.add_argument("--corner", default="tt", help="process: tt, ss or ff")
    parser.add_argument("--temp", default="27", help="temperature in C")
    args = parser.parse_args(argv)
    if args.bench:
        return bench_main()

    corner, temp = corner_from_arguments(parser, args.corner, args.temp)

    target = ROOT / RUNS / f"parameters_{corner['name']}_{temp:g}C.txt"
    print(f"corner {corner['name']}: process {corner['process']}, vdd {corner['vdd']} V, "
          f"temperature {temp:g} C")
    try:
        params, _ = fit_at(corner, None if temp == corner["temp"] else temp)
    except (BenchError, model.ModelError) as error:
        print(f"model: the fit failed, no parameters written: {error}", file=sys.stderr)
        if target.exists():
            target.unlink()
            print(f"model: the earlier {target.relative_to(ROOT)} was removed", file=sys.stderr)
        return 1

    for parameter in model.PARAMETERS:
        value = f"{params[parameter.name]:.5g} {parameter.unit}"
        print(f"  {parameter.name:20s} {value:18s} {parameter.source:15s} {parameter.text}")
    for name, value in derived(params, temp).items():
        print(f"  {name:20s} {value:.5g}")
    write_parameters(target, corner, temp, params)
    print(f"parameters written to {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
