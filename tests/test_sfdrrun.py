# ---------------------------------------------------------------------------
# test_sfdrrun.py  sine bench figures and the tracking check
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from moorgainstage import model, sfdrrun
from moorgainstage.measure import MeasurementError, sine_fit
from moorgainstage.modelfit import BenchError

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Harmonic agreement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("model_uv, transistor_uv, miss", [
    (200.0, 100.0, 20 * math.log10(2)),
    (100.0, 200.0, 20 * math.log10(2)),
    (141.25, 100.0, 3.0),
    (100.0, 141.25, 3.0),
])
def test_harmonic_miss_in_either_order(model_uv, transistor_uv, miss):
    assert sfdrrun.harmonic_miss_db(model_uv * 1e-6, transistor_uv * 1e-6) == pytest.approx(miss, abs=0.01)


@pytest.mark.parametrize("model_uv, transistor_uv", [(7.0, 2.0), (2.0, 7.0), (0.0, 5.0), (3.0, 3.0)])
def test_harmonics_within_five_microvolts_agree(model_uv, transistor_uv):
    assert sfdrrun.harmonic_miss_db(model_uv * 1e-6, transistor_uv * 1e-6) == 0.0


def test_just_outside_the_floor_counts_in_db():
    assert sfdrrun.harmonic_miss_db(11.01e-6, 6e-6) == pytest.approx(20 * math.log10(11.01 / 6))
    assert sfdrrun.harmonic_miss_db(0.0, 5.1e-6) == math.inf


@pytest.mark.parametrize("pair", [(float("nan"), 1e-6), (1e-6, -1e-6)])
def test_unusable_amplitudes_fail(pair):
    with pytest.raises(MeasurementError):
        sfdrrun.harmonic_miss_db(*pair)


# ---------------------------------------------------------------------------
# Sample file
# ---------------------------------------------------------------------------

def test_sample_file_is_read_in_order(tmp_path):
    path = tmp_path / "sfdr_samples.txt"
    k = np.arange(32)
    vin = 0.25 * np.sin(2 * np.pi * 15 * k / 32)
    path.write_text("".join(f"{i} {a:.9g} {2 * a:.9g}\n" for i, a in zip(k, vin)))
    read_in, read_out = sfdrrun.sine_record(path)
    assert read_out == pytest.approx(2 * vin)
    path.write_text("".join(f"{i} {a:.9g} {2 * a:.9g}\n" for i, a in zip(k[::-1], vin)))
    with pytest.raises(BenchError, match="order"):
        sfdrrun.sine_record(path)
    path.write_text("".join(f"{i} {a:.9g} {2 * a:.9g}\n" for i, a in zip(k[:31], vin)))
    with pytest.raises(BenchError, match="31 rows"):
        sfdrrun.sine_record(path)
    with pytest.raises(BenchError):
        sfdrrun.sine_record(CASES / "spectrum_garbled.txt")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert sfdrrun.main([]) == 1
    assert sfdrrun.main(["--network"]) == 1


# ---------------------------------------------------------------------------
# Tracking check
# ---------------------------------------------------------------------------

def network_output(ron, plate_ff, scale=1.0):
    """Bench text whose sine samples come from the model, the plain build's harmonics scaled."""
    lines = [f"plate_cap_boot_ff = 60", f"plate_cap_plain_ff = {plate_ff}"]
    params = {"c1_ff": 1000.0, "c2_ff": 1000.0}
    for j in range(15):
        level = (j - 7) * 0.025
        for build in ("boot", "plain"):
            lines.append(f"ron {build} {j} level_v {level:.6g} ohm {ron[build](level):.9g}")
    times = (10 + np.arange(32)) * model.PERIOD + model.PERIOD / 2 + 1e-9
    frequency = 15 / 32 / model.PERIOD
    for build in ("boot", "plain"):
        conductance = [1e3 / ron[build](level) for level in np.linspace(-0.175, 0.175, 15)]
        gon = np.polynomial.polynomial.polyfit(np.linspace(-0.175, 0.175, 15), conductance, model.GON_DEGREE)
        fitted = dict(params, plate_extra_ff=plate_ff - 2000.0, **dict(zip(model.GON_NAMES, gon)))
        plates = model.track_sine(fitted, 0.25, frequency, times)
        if build == "plain":
            residual = sine_fit(plates, 15)[3]
            plates = plates + (scale - 1) * residual
        for k in range(32):
            lines.append(f"sample {build} {k} time_s {times[k]:.12g} input_v 0 plates_v {plates[k]:.12g}")
    return "\n".join(lines), params


RON = {"boot": lambda level: 40 - 50 * level,
       "plain": lambda level: 1e3 / (0.6 + 120 * level ** 2)}


def test_network_check_agrees_with_itself():
    text, params = network_output(RON, 3100.0)
    lines, values = sfdrrun.network_check(text, params)
    assert values["plain_hd3_miss_db"] == pytest.approx(0.0, abs=0.05)
    assert values["network_plain_largest_order"] == 3
    assert values["network_plain_sfdr_db"] < 60
    assert any(line.startswith("plain harmonic 3 bin 13") for line in lines)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_network_check_sees_harmonics_scaled(scale):
    text, params = network_output(RON, 3100.0, scale)
    _, values = sfdrrun.network_check(text, params)
    assert values["plain_hd3_miss_db"] == pytest.approx(6.02, abs=0.05)
    assert values["boot_hd3_miss_db"] == pytest.approx(0.0, abs=0.05)


def _sine_environment(monkeypatch, tmp_path, fit):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header"),
                        ("SIGNOFF_NETLIST", "netlist"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    phase = 2 * np.pi * 15 * np.arange(32) / 32
    vout = 0.5 * np.sin(phase) + 1e-4 * np.sin(3 * phase)
    monkeypatch.setattr(sfdrrun, "run_sine", lambda *args: (vout / 2, vout))
    monkeypatch.setattr(sfdrrun, "fit_corner", fit)


def test_an_unfitted_model_leaves_the_transistor_figures(monkeypatch, tmp_path, capsys):
    def refuse(*args):
        raise sfdrrun.FitError("sampling_network: the on-resistance fit misses a point")
    _sine_environment(monkeypatch, tmp_path, refuse)
    assert sfdrrun.main([]) == 0
    printed = capsys.readouterr()
    assert "sfdr_db = 73.9794" in printed.out
    assert "harmonic_miss_db" not in printed.out and "not fitted" in printed.err


def test_a_failed_simulation_in_the_fit_fails_the_run(monkeypatch, tmp_path):
    def crash(*args):
        raise BenchError("model_ota: ngspice failed: timestep too small")
    _sine_environment(monkeypatch, tmp_path, crash)
    assert sfdrrun.main([]) == 1
