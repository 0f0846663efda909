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

@dataclass(frozen=True)
class SpectrumFigures:
    sfdr_db: float
    signal_bin: int
    spur_bin: int


def sfdr(samples, signal_bin=None):
    """SFDR of a coherently sampled record, in dB below the carrier.

    The record must hold an integer number of signal periods, so no window is
    applied.  DC is excluded from both the carrier and the spur search.
    """
    samples = _vector("samples", samples)
    if samples.size < 16:
        raise MeasurementError("samples: at least 16 are needed")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not 0 < signal_bin < power.size:
        raise MeasurementError(f"signal bin {signal_bin} lies outside the spectrum")
    carrier = power[signal_bin]
    if carrier == 0:
        raise MeasurementError("samples: no signal")

    leakage = power[[b for b in (signal_bin - 1, signal_bin + 1) if 0 < b < power.size]]
    if leakage.size and leakage.max() > 1e-6 * carrier:
        raise MeasurementError("samples: the record is not coherent with the signal")

    others = power.copy()
    others[signal_bin] = 0.0
    spur_bin = int(np.argmax(others))
    spur = max(others[spur_bin], carrier * 1e-30)
    return SpectrumFigures(float(10 * np.log10(carrier / spur)), signal_bin, spur_bin)
