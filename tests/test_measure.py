# ---------------------------------------------------------------------------
# test_measure.py  ramp and spectrum measurements on known signals
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from moorgainstage.measure import (MeasurementError, harmonic_bin, ramp_figures, sfdr,
                                   sine_figures, sine_fit)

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


# ---------------------------------------------------------------------------
# Short coherent record
# ---------------------------------------------------------------------------

def record(harmonics=(), n=32, cycles=15, amplitude=0.5, offset=0.0):
    """Sine of cycles in n samples plus (order, dBc, phase) harmonics."""
    k = np.arange(n)
    samples = offset + amplitude * np.sin(2 * np.pi * cycles * k / n)
    for order, dbc, phase in harmonics:
        samples += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * cycles * k / n + phase)
    return samples


def test_aliased_bins_of_the_macro_record():
    assert [harmonic_bin(order, 15, 32) for order in (2, 3, 4, 5, 6, 7, 9)] == [2, 13, 4, 11, 6, 9, 7]
    figures = sine_figures(record(), 15)
    assert [(h.order, h.bin) for h in figures.harmonics[:4]] == [(2, 2), (3, 13), (4, 4), (5, 11)]
    assert len({h.bin for h in figures.harmonics}) == 15


def test_third_harmonic_is_read_back():
    figures = sine_figures(record([(3, -60.0, 0.0)], offset=0.6), 15)
    third = figures.harmonics[1]
    assert third.order == 3 and third.bin == 13
    assert third.dbc == pytest.approx(-60.0, abs=0.5)
    assert third.amplitude == pytest.approx(0.5e-3, rel=1e-6)
    assert figures.amplitude == pytest.approx(0.5, rel=1e-9)
    assert figures.sfdr_db == pytest.approx(60.0, abs=0.5)
    assert figures.spur_bin == 13 and figures.spur_order == 3
    assert figures.largest.order == 3

    # everything but the carrier is the harmonic, so SINAD equals SFDR here
    assert figures.sinad_db == pytest.approx(60.0, abs=1e-6)

    # sin(2 pi 45 k / 32) reaches exactly 1 at k = 8
    assert figures.fit_residual == pytest.approx(0.5e-3, rel=1e-6)


def test_third_is_not_taken_for_the_fifth():
    figures = sine_figures(record([(3, -50.0, 0.3)]), 15)
    by_order = {h.order: h for h in figures.harmonics}
    assert by_order[3].dbc == pytest.approx(-50.0, abs=0.01)
    assert by_order[5].dbc < -200
    figures = sine_figures(record([(5, -50.0, 0.3)]), 15)
    assert figures.largest.order == 5 and figures.largest.bin == 11 and figures.spur_order == 5


@pytest.mark.parametrize("third, fifth, order", [(-55.0, -65.0, 3), (-65.0, -55.0, 5)])
def test_largest_harmonic_in_either_order(third, fifth, order):
    figures = sine_figures(record([(3, third, 0.0), (5, fifth, 1.0)]), 15)
    assert figures.largest.order == order
    assert figures.largest.dbc == pytest.approx(-55.0, abs=0.01)
    assert figures.sfdr_db == pytest.approx(55.0, abs=0.01)
    assert figures.sinad_db == pytest.approx(-10 * np.log10(10 ** -5.5 + 10 ** -6.5), abs=0.01)


def test_harmonic_at_the_nyquist_bin():
    k = np.arange(32)
    samples = record() + 1e-3 * np.cos(2 * np.pi * 16 * 15 * k / 32)
    figures = sine_figures(samples, 15)
    assert figures.spur_bin == 16 and figures.spur_order == 16
    assert figures.largest.amplitude == pytest.approx(1e-3, rel=1e-9)


def test_three_parameter_fit():
    k = np.arange(32)
    samples = 0.3 * np.sin(2 * np.pi * 15 * k / 32 + 0.4) + 0.01
    amplitude, phase, offset, residual = sine_fit(samples, 15)
    assert amplitude == pytest.approx(0.3)
    assert phase == pytest.approx(0.4)
    assert offset == pytest.approx(0.01)
    assert np.max(np.abs(residual)) < 1e-12


@pytest.mark.parametrize("samples, cycles", [
    (record(n=8, cycles=3), 3),
    (0.5 * np.sin(2 * np.pi * 15.2 * np.arange(32) / 32), 15),
    (np.where(np.arange(32) == 4, np.nan, record()), 15),
    (["a"] * 32, 15),
    (record(n=32, cycles=12), 12),
    (record(n=30, cycles=9), 9),
    (record(), 13),
    (record(), 16),
    (np.zeros(32), 15),
])
def test_sine_figures_refuse_bad_records(samples, cycles):
    with pytest.raises(MeasurementError):
        sine_figures(samples, cycles)
