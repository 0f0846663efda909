# ---------------------------------------------------------------------------
# sfdrrun.py  transistor and model spectrum of a coherent sine
# ---------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from . import CELLS, model
from .measure import MeasurementError, sine_figures
from .modelfit import (BUILDS, BenchError, FitError, capacitances, environment, figures,
                       fit_corner, network_parameters, network_samples, numbered_samples, run_deck)

SINE_DECK     = "benches/sfdr.sp"
NETWORK_DECK  = "benches/blocks/sampling_network.sp"
CAPS_DECK     = "benches/blocks/caparray_ratio.sp"
NETWORK_CELLS = ["refgen", "clkgen", "switches", "topplate", "caparray"]

POINTS        = 32
CYCLES        = 15
AMPLITUDE     = 0.25             # V, differential input peak
MISS_FLOOR    = 5e-6             # V at the output, below which two harmonics agree
SHOWN_ORDERS  = 9

# The model is compared on orders 2 to 9. After the bench's 30 warm-up
# periods the references still settle, and the carrier's slow movement puts a
# pair of sidebands into the bins of orders 14 and 16 beside it, which the
# SFDR counts but no harmonic of the stage explains.
COMPARED_ORDERS = 9

# reltol, truncation tolerance and step limit of the deck, and the halved set
# it is compared with once
TOLERANCES = {"stated": {"reltol": 1.5e-4, "trtol": 15, "tmax": "1n"},
              "halved": {"reltol": 7.5e-5, "trtol": 7.5, "tmax": "0.5n"}}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def sine_record(path):
    """Differential input and output of the sine samples, in order."""
    return numbered_samples(path, "sfdr", POINTS)


def harmonic_miss_db(model_amplitude, transistor_amplitude, floor=MISS_FLOOR):
    """Distance of two harmonic amplitudes in dB, zero within floor volts.

    Two amplitudes within floor of each other agree whatever their ratio, so a
    comparison far below the benches' tolerances never reads as a miss.
    """
    if not (math.isfinite(model_amplitude) and math.isfinite(transistor_amplitude)):
        raise MeasurementError("a harmonic amplitude is not finite")
    if model_amplitude < 0 or transistor_amplitude < 0:
        raise MeasurementError("a harmonic amplitude is negative")
    if abs(model_amplitude - transistor_amplitude) <= floor:
        return 0.0
    if model_amplitude == 0 or transistor_amplitude == 0:
        return math.inf
    return abs(20 * math.log10(model_amplitude / transistor_amplitude))


def spectrum_figures(samples, prefix=""):
    """Printed figures of one record, amplitudes in uV of the record."""
    spectrum = sine_figures(samples, CYCLES, COMPARED_ORDERS)
    return spectrum, {
        f"{prefix}sfdr_db": spectrum.sfdr_db,
        f"{prefix}sinad_db": spectrum.sinad_db,
        f"{prefix}fit_residual_uv": spectrum.fit_residual * 1e6,
        f"{prefix}largest_order": spectrum.largest.order,
        f"{prefix}largest_uv": spectrum.largest.amplitude * 1e6,
        f"{prefix}largest_dbc": spectrum.largest.dbc,
    }


def harmonic_lines(label, first, second, names):
    """One line per harmonic order: bin, both levels in dBc and their difference."""
    lines = []
    for one, two in list(zip(first.harmonics, second.harmonics))[:SHOWN_ORDERS - 1]:
        lines.append(f"{label} harmonic {one.order} bin {one.bin:2d} {names[0]} {one.dbc:8.2f} dBc "
                     f"{names[1]} {two.dbc:8.2f} dBc difference {two.dbc - one.dbc:+7.2f} dB")
    return lines


def model_record(params):
    return model.sine_samples(params, AMPLITUDE, CYCLES, POINTS)


# ---------------------------------------------------------------------------
# Tracking check on the network
# ---------------------------------------------------------------------------

def network_check(text, params):
    """Network transient against the model's tracking stage, each build.

    Each build gets its own Ron fit from its own points, and the model tracks
    the bench's sine at the bench's sampling instants. The plate capacitance
    is the plain build's for both (see network_parameters).
    """
    lines, values = [], {}
    for build in BUILDS:
        network, miss = network_parameters(text, build, params)
        fitted = dict(params, **network)
        model.check_tracking(fitted)
        times, _, plates = network_samples(text, build)
        if times.size != POINTS:
            raise BenchError(f"sampling_network: {times.size} samples of the {build} build, expected {POINTS}")
        # The clock is periodic, so the instants are taken on their straight
        # line, which leaves out the timing noise of the edge search.
        count = np.arange(POINTS)
        instants = np.polyval(np.polyfit(count, times, 1), count)
        frequency = CYCLES / POINTS / model.PERIOD
        tracked = model.track_sine(fitted, AMPLITUDE, frequency, instants)
        bench, bench_values = spectrum_figures(plates, f"network_{build}_")
        ours, model_values = spectrum_figures(tracked, f"model_{build}_")
        lines += harmonic_lines(build, bench, ours, ("network", "model"))
        bench_third = bench.harmonics[1].amplitude
        model_third = ours.harmonics[1].amplitude
        values.update(bench_values)
        values.update(model_values)
        values[f"{build}_ron_mid_ohm"] = float(model.on_resistance(fitted, 0.0))
        values[f"{build}_ron_fit_worst_pct"] = miss
        values[f"{build}_hd3_miss_db"] = harmonic_miss_db(model_third, bench_third, floor=0.0)
        values[f"{build}_largest_miss_db"] = harmonic_miss_db(ours.largest.amplitude,
                                                              bench.largest.amplitude, floor=0.0)
    return lines, values


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def run_sine(folder, header, netlist, tolerance):
    (folder / "sfdr_samples.txt").unlink(missing_ok=True)
    run_deck("sfdr", SINE_DECK, folder, header, netlist, CELLS, TOLERANCES[tolerance])
    return sine_record(folder / "sfdr_samples.txt")


def sine_main(tolerance):
    folder, header, netlist, temp, corner = environment()
    _, vout = run_sine(folder, header, netlist, tolerance)
    transistors, values = spectrum_figures(vout)
    settings = TOLERANCES[tolerance]
    print(f"corner {corner} at {temp:g} C, {POINTS} samples of {CYCLES} cycles at 5 MS/s, "
          f"{AMPLITUDE:g} V differential input peak; transistors from the whole macro at reltol "
          f"{settings['reltol']:g}, trtol {settings['trtol']:g} and a {settings['tmax']} step limit, "
          "model fitted at the corner")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    # A gate whose on-resistance the model cannot take leaves the model's
    # figures unprinted, so their rows fail, while the transistors' stand.
    try:
        params, _ = fit_corner(folder, header, netlist)
    except FitError as error:
        print(f"sfdr: the model was not fitted at this corner: {error}", file=sys.stderr)
        return
    fitted, model_values = spectrum_figures(model_record(params), "model_")
    model_values["harmonic_miss_db"] = harmonic_miss_db(fitted.largest.amplitude,
                                                        transistors.largest.amplitude)
    for line in harmonic_lines("output", transistors, fitted, ("transistors", "model")):
        print(line)
    for name, value in model_values.items():
        print(f"{name} = {value:.6g}")


def network_main():
    folder, header, netlist, temp, corner = environment()
    caps = run_deck("caparray_ratio", CAPS_DECK, folder, header, netlist, NETWORK_CELLS)
    text = run_deck("sampling_network", NETWORK_DECK, folder, header, netlist, NETWORK_CELLS)
    params = capacitances(figures(caps, ["c1p_ff", "c2p_ff", "c1n_ff", "c2n_ff"], "caparray_ratio"))
    lines, values = network_check(text, params)
    print(f"corner {corner} at {temp:g} C, plates of the input network at the fall of p1a against "
          f"the model's tracking stage, each build with its own Ron fit")
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="coherent sine through transistors and model")
    parser.add_argument("--halved", action="store_true",
                        help="run the macro at half the stated reltol and step limit")
    parser.add_argument("--network", action="store_true",
                        help="check the model's tracking stage on the input network, both builds")
    args = parser.parse_args(argv)
    try:
        if args.network:
            network_main()
        else:
            sine_main("halved" if args.halved else "stated")
    except (BenchError, MeasurementError, model.ModelError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
