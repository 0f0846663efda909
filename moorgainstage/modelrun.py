# ---------------------------------------------------------------------------
# modelrun.py  model fit against the transistor ramp, per corner
# ---------------------------------------------------------------------------

import sys

import numpy as np

from . import CELLS, model
from .measure import MeasurementError, sfdr
from .modelfit import (BENCHES, BenchError, derived, environment, fit_corner,
                       numbered_samples, run_deck)

RAMP_DECK = "benches/ramp.sp"
RAMP_POINTS = 16
# 15 warm-up periods instead of the ramp bench's 30, compared once at tt
RAMP_WARM = 15

# coherent full-scale sines for the SFDR, a long record at 0.39 MHz and the
# short record of the sine bench at 2.34 MHz
SINE_SAMPLES = 1024
SINE_CYCLES = 79
NYQUIST_SAMPLES = 32
NYQUIST_CYCLES = 15
FULL_SCALE_INPUT = 0.25          # V, differential input amplitude


def ramp_samples(path):
    """Differential input and output of the 16 ramp samples."""
    return numbered_samples(path, "ramp", RAMP_POINTS)


def compare(params, vin, vout):
    """Largest difference of the model and of the ideal stage from the transistors, in V."""
    fitted = model.sample(params, vin)
    return (float(np.max(np.abs(fitted - vout))),
            float(np.max(np.abs(model.NOMINAL_GAIN * np.asarray(vin) - vout))))


def sine_sfdr(params, samples=SINE_SAMPLES, cycles=SINE_CYCLES, period=model.PERIOD):
    output = model.sine_samples(params, FULL_SCALE_INPUT, cycles, samples, period)
    return sfdr(output, signal_bin=cycles).sfdr_db


def main():
    try:
        folder, header, netlist, temp, corner = environment()
        params, checks = fit_corner(folder, header, netlist)
        (folder / "ramp_samples.txt").unlink(missing_ok=True)
        run_deck("ramp", RAMP_DECK, folder, header, netlist, CELLS, {"warm": RAMP_WARM})
        vin, vout = ramp_samples(folder / "ramp_samples.txt")
        model_error, ideal_error = compare(params, vin, vout)
        spectrum = sine_sfdr(params)
        nyquist = sine_sfdr(params, NYQUIST_SAMPLES, NYQUIST_CYCLES)
    except (BenchError, MeasurementError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if ideal_error <= 0:
        print("model: the transistor ramp equals the ideal stage exactly, no ratio", file=sys.stderr)
        return 1

    print(f"corner {corner} at {temp:g} C, model fitted from {', '.join(name for name, _ in BENCHES)}; "
          "the ramp is the whole macro in transistors, every other figure comes from the model, "
          "and the noise is an estimate from .noise and kT/C")
    for index, (level, measured, fitted) in enumerate(zip(vin, vout, model.sample(params, vin))):
        print(f"ramp point {index:2d} input {level:+.6f} V transistors {measured:+.6f} V "
              f"model {fitted:+.6f} V difference {(fitted - measured) * 1e3:+.4f} mV")
    figures = dict(params)
    figures.update(checks)
    figures.update(derived(params, temp))
    figures.update({
        "ramp_error_mv": model_error * 1e3,
        "ideal_error_mv": ideal_error * 1e3,
        "match_ratio": model_error / ideal_error,
        "sfdr_db": spectrum,
        "sfdr_nyquist_db": nyquist,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
