# ---------------------------------------------------------------------------
# test_measure.py  ramp and spectrum measurements on known signals
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from moorgainstage.measure import MeasurementError, ramp_figures, sfdr

CASES = Path(__file__).parent / "cases"


def load_ramp(name):
    data = np.loadtxt(CASES / name, comments="#")
    return data[:, 0], data[:, 1]


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

def test_ideal_ramp_has_no_error():
    vin = np.linspace(-0.25, 0.25, 16)
    figures = ramp_figures(vin, 2 * vin + 3e-3)
    assert figures.error == pytest.approx(0, abs=1e-12)
    assert figures.offset == pytest.approx(3e-3)
    assert figures.gain == pytest.approx(2.0)


def test_ramp_case_with_one_bad_point():
    vin, vout = load_ramp("ramp_bump.txt")
    figures = ramp_figures(vin, vout)
    assert figures.worst_index == 9
    assert figures.error == pytest.approx(1.5e-3 * 15 / 16, rel=1e-6)
    assert figures.offset == pytest.approx(-1e-3 + 1.5e-3 / 16, rel=1e-6)


def test_ramp_gain_error_shows_as_end_point_error():
    vin = np.linspace(-0.25, 0.25, 16)
    figures = ramp_figures(vin, 2.004 * vin)
    assert figures.gain == pytest.approx(2.004)
    assert figures.error == pytest.approx(0.004 * 0.25)
    assert figures.worst_index in (0, 15)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_picks_the_larger_deviation_in_either_order(sign):
    vin = np.linspace(-0.25, 0.25, 16)
    bumps = np.zeros(16)
    bumps[3], bumps[12] = sign * 1e-3, -sign * 2e-3
    figures = ramp_figures(vin, 2 * vin + bumps)
    assert figures.worst_index == 12
    bumps[3], bumps[12] = sign * 2e-3, -sign * 1e-3
    figures = ramp_figures(vin, 2 * vin + bumps)
    assert figures.worst_index == 3


def test_ramp_sign_of_offset():
    vin = np.linspace(-0.25, 0.25, 16)
    assert ramp_figures(vin, 2 * vin - 5e-3).offset == pytest.approx(-5e-3)


def test_swapped_output_is_not_hidden():
    vin = np.linspace(-0.25, 0.25, 16)
    figures = ramp_figures(vin, -2 * vin)
    assert figures.gain == pytest.approx(-2.0)
    assert figures.error == pytest.approx(1.0)


@pytest.mark.parametrize("vin, vout", [
    ([], []),
    ([0.1, 0.2, 0.3], [0.2, 0.4]),
    ([0.1, 0.2, float("nan")], [0.2, 0.4, 0.6]),
    (["a", "b", "c"], [0.2, 0.4, 0.6]),
    ([0.1, 0.1, 0.1], [0.2, 0.2, 0.2]),
])
def test_ramp_refuses_bad_input(vin, vout):
    with pytest.raises(MeasurementError):
        ramp_figures(vin, vout)


def test_garbled_case_file_fails():
    with pytest.raises(ValueError):
        load_ramp("ramp_garbled.txt")


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def tone(n=1024, cycles=67, spur_db=-75.0, harmonic=3, amplitude=0.5):
    t = np.arange(n)
    signal = amplitude * np.sin(2 * np.pi * cycles * t / n)
    spur = amplitude * 10 ** (spur_db / 20) * np.sin(2 * np.pi * harmonic * cycles * t / n)
    return signal + spur


def test_sfdr_of_a_known_harmonic():
    figures = sfdr(tone(spur_db=-75.0))
    assert figures.sfdr_db == pytest.approx(75.0, abs=0.01)
    assert figures.signal_bin == 67
    assert figures.spur_bin == 201


def test_sfdr_takes_the_largest_spur_in_either_order():
    n, cycles = 1024, 67
    t = np.arange(n)
    base = 0.5 * np.sin(2 * np.pi * cycles * t / n)
    second = np.sin(2 * np.pi * 2 * cycles * t / n)
    third = np.sin(2 * np.pi * 3 * cycles * t / n)
    a = sfdr(base + 0.5e-4 * second + 0.5e-3 * third)
    b = sfdr(base + 0.5e-3 * second + 0.5e-4 * third)
    assert a.spur_bin == 201 and b.spur_bin == 134
    assert a.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert b.sfdr_db == pytest.approx(60.0, abs=0.01)


def test_sfdr_amplitude_factor_of_two():
    assert sfdr(tone(spur_db=-69.0)).sfdr_db == pytest.approx(69.0, abs=0.01)


def test_sfdr_ignores_dc():
    assert sfdr(tone(spur_db=-80.0) + 0.3).sfdr_db == pytest.approx(80.0, abs=0.01)


def test_sfdr_refuses_incoherent_record():
    t = np.arange(1024)
    with pytest.raises(MeasurementError):
        sfdr(np.sin(2 * np.pi * 67.3 * t / 1024))


@pytest.mark.parametrize("samples", [[], np.zeros(64), [1.0] * 8, [0.0, float("inf")] * 16])
def test_sfdr_refuses_bad_records(samples):
    with pytest.raises(MeasurementError):
        sfdr(samples)
