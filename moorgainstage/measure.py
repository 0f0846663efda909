# ---------------------------------------------------------------------------
# measure.py  ramp and spectrum measurements of the stage
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

NOMINAL_GAIN = 2.0


class MeasurementError(ValueError):
    pass


def _vector(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a list of numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name}: {array.size} values, expected {length}")
    return array


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RampFigures:
    gain: float
    offset: float
    error: float
    worst_index: int


def ramp_figures(vin, vout, gain=NOMINAL_GAIN):
    """Gain, offset and largest deviation of vout from gain x vin.

    The offset is the mean of vout - gain x vin, and the error is the largest
    magnitude of that residual once the offset is removed.  Units follow the
    inputs (differential volts in, differential volts out).
    """
    vin = _vector("input", vin)
    vout = _vector("output", vout, vin.size)
    if vin.size < 3:
        raise MeasurementError("a ramp needs at least three points")
    if np.ptp(vin) == 0:
        raise MeasurementError("input: the ramp does not move")

    residual = vout - gain * vin
    offset = float(residual.mean())
    deviation = residual - offset
    worst = int(np.argmax(np.abs(deviation)))
    slope = float(np.polyfit(vin, vout, 1)[0])
    return RampFigures(slope, offset, float(abs(deviation[worst])), worst)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

# Both neighbours of the carrier above this power ratio mark a record that
# does not hold a whole number of signal periods. One alone may be the own
# bin of a harmonic, as orders 14 and 16 are for 15 cycles in 32 samples.
LEAKAGE = 1e-6
SPUR_FLOOR = 1e-30


@dataclass(frozen=True)
class Harmonic:
    order: int
    bin: int
    amplitude: float
    dbc: float


@dataclass(frozen=True)
class SineFigures:
    amplitude: float
    signal_bin: int
    sfdr_db: float
    spur_bin: int
    spur_order: int
    sinad_db: float
    harmonics: tuple
    largest: Harmonic
    fit_residual: float


@dataclass(frozen=True)
class SpectrumFigures:
    sfdr_db: float
    signal_bin: int
    spur_bin: int


def harmonic_bin(order, cycles, samples):
    """Bin that harmonic order of a tone of cycles in samples aliases to."""
    position = (order * cycles) % samples
    return min(position, samples - position)


def sine_fit(samples, cycles):
    """Amplitude, phase, offset and residual of a sine of known frequency.

    The record is fitted by least squares as a cos(w k) + b sin(w k) + offset
    with w = 2 pi cycles / samples (the three-parameter fit of IEEE 1057).
    """
    samples = _vector("samples", samples)
    phase = 2 * np.pi * cycles * np.arange(samples.size) / samples.size
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(samples.size)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(a, b)), float(offset), samples - basis @ (a, b, offset)


def sine_figures(samples, cycles, orders=None):
    """Carrier, spurs, harmonics and fit residual of a coherent sine record.

    The record must hold exactly cycles signal periods, with cycles coprime
    to the number of samples, so every harmonic up to half the record length
    lands in a bin of its own and no window is needed. Amplitudes are peak
    values in the units of the record, and DC is left out of every figure.
    """
    samples = _vector("samples", samples)
    count = samples.size
    if count < 16:
        raise MeasurementError(f"samples: {count} values, at least 16 are needed")
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise MeasurementError(f"cycles: {cycles} does not lie between 0 and {count / 2:g}")
    cycles = int(cycles)
    if np.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles share a factor with {count} samples, "
                               "so harmonics fall on each other")
    top = count // 2
    orders = top if orders is None else min(int(orders), top)
    if orders < 2:
        raise MeasurementError("at least the second harmonic must be asked for")

    # peak amplitude in every bin, the Nyquist bin holding its cosine alone
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / count
    if count % 2 == 0:
        spectrum[top] /= 2
    spectrum[0] = 0.0
    carrier = spectrum[cycles]
    if carrier == 0:
        raise MeasurementError("samples: no signal")
    if int(np.argmax(spectrum)) != cycles:
        raise MeasurementError(f"samples: the largest tone lies in bin {int(np.argmax(spectrum))}, "
                               f"not in bin {cycles}")
    neighbours = spectrum[[cycles - 1, cycles + 1]] if cycles > 1 else spectrum[[cycles + 1]]
    if np.min(neighbours) ** 2 > LEAKAGE * carrier ** 2:
        raise MeasurementError("samples: the record is not coherent with the signal")

    others = spectrum.copy()
    others[cycles] = 0.0
    spur_bin = int(np.argmax(others))
    spur = max(others[spur_bin], carrier * SPUR_FLOOR)
    order_of_bin = {harmonic_bin(order, cycles, count): order for order in range(2, top + 1)}

    harmonics = []
    for order in range(2, orders + 1):
        where = harmonic_bin(order, cycles, count)
        amplitude = float(spectrum[where])
        dbc = 20 * np.log10(max(amplitude, carrier * SPUR_FLOOR) / carrier)
        harmonics.append(Harmonic(order, where, amplitude, float(dbc)))
    largest = max(harmonics, key=lambda harmonic: harmonic.amplitude)

    # SINAD from the whole record, so the Nyquist bin needs no special case
    amplitude, _, _, residual = sine_fit(samples, cycles)
    signal_power = amplitude ** 2 / 2
    rest_power = max(float(np.mean(residual ** 2)), signal_power * SPUR_FLOOR)
    return SineFigures(amplitude=float(carrier), signal_bin=cycles,
                       sfdr_db=float(20 * np.log10(carrier / spur)), spur_bin=spur_bin,
                       spur_order=order_of_bin.get(spur_bin, 0),
                       sinad_db=float(10 * np.log10(signal_power / rest_power)),
                       harmonics=tuple(harmonics), largest=largest,
                       fit_residual=float(np.max(np.abs(residual))))


def sfdr(samples, signal_bin=None):
    """SFDR of a coherently sampled record, in dB below the carrier.

    Without a signal bin the carrier is taken as the largest tone.
    """
    samples = _vector("samples", samples)
    if signal_bin is None and samples.size >= 16:
        spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
        spectrum[0] = 0.0
        signal_bin = int(np.argmax(spectrum))
    figures = sine_figures(samples, signal_bin if signal_bin is not None else 1, orders=2)
    return SpectrumFigures(figures.sfdr_db, figures.signal_bin, figures.spur_bin)
