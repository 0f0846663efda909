# ---------------------------------------------------------------------------
# test_model.py  model, fit and comparison on known signals
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from moorgainstage import model, modelfit, modelrun, runlog
from moorgainstage.measure import sine_figures, sine_fit
from moorgainstage.modelfit import BenchError

CASES = Path(__file__).parent / "cases"

# synthetic macro
RATIO = 1.01                  # C1/C2
C2_FF = 1000.0
TOP_FF = 2300.0
OTA_GAIN = 10 ** (70 / 20)
OTA_OFFSET = 50e-6            # V at the OTA input
OTA_EVEN = 3e-5               # 1/V
OTA_CUBIC = 2e-4              # 1/V^2
DAC_CURRENT = 100e-9          # A, code 32 above the DAC centre
GM1 = 0.5e-3                  # S
SLEW = 50.0                   # V/us
CROSSOVER = 40.0              # MHz
MARGIN = 65.0                 # deg
GON_MID = 2.5                 # mS, plain-gate-like dip at vdd/2
GON_CURVE = 400.0             # mS/V^2
PLATE_FF = 2100.0             # fF of one side's plates


def synthetic_outputs(**changes):
    values = {"c1p_ff": RATIO * C2_FF, "c2p_ff": C2_FF, "c1n_ff": RATIO * C2_FF, "c2n_ff": C2_FF}
    values.update(changes)
    caparray = "\n".join(f"{name} = {value}" for name, value in values.items())
    lines = []
    for sign, direction in (("pos", 1), ("neg", -1)):
        for k in range(modelfit.OTA_POINTS):
            level = direction * 0.0625 * k
            vid = OTA_OFFSET + level / OTA_GAIN + OTA_EVEN * level ** 2 + OTA_CUBIC * level ** 3
            lines.append(f"point {sign}{k} vod_v {level:.9g} vid_uv {vid * 1e6:.9g}")
    ota = "\n".join(lines)
    trimdac = (f"diff0_na = -6300\ndiff31_na = {(-DAC_CURRENT) * 1e9}\n"
               f"diff32_na = {DAC_CURRENT * 1e9}\ndiff63_na = 6300\ngm1_ms = {GM1 * 1e3}")
    loop = "ugf_mhz = 55\npm_deg = 72\nloop_gain_10k_db = 60"
    amplify = (f"top_plate_p_ff = {TOP_FF}\ntop_plate_n_ff = {TOP_FF}\noutput_density_nv = 20\n"
               "op_vod_mv = 0.001\nop_cm_mv = 0.4\nop_cm1_mv = -0.3")
    network = network_text()
    return {"caparray_ratio": caparray, "model_ota": ota, "trimdac_step": trimdac,
            "ota_loop": loop, "model_amplify": amplify, "sampling_gate": network}


def network_text(ron=lambda level: 1e3 / (GON_MID + GON_CURVE * level ** 2), builds=("boot", "plain")):
    lines = [f"plate_cap_boot_ff = {PLATE_FF}", f"plate_cap_plain_ff = {PLATE_FF}"]
    for j in range(modelfit.RON_POINTS):
        level = (j - 7) * 0.025
        for build in builds:
            lines.append(f"ron {build} {j} level_v {level:.6g} ohm {ron(level):.9g}")
    return "\n".join(lines)


def synthetic_wave(slew=SLEW, crossover=CROSSOVER, margin=MARGIN, size=0.5):
    time = np.arange(0, 202e-9, 0.05e-9)
    output = np.zeros_like(time)
    steps, errors = model.step_response(size, 110e-9, slew * 1e6, crossover * 1e6, margin)
    rise = modelfit.STEP_START
    fall = rise + modelfit.STEP_SPACING
    up = time >= rise
    output[up] = size + np.interp(time[up] - rise, steps, errors)
    down = time >= fall
    output[down] = -np.interp(time[down] - fall, steps, errors)
    return time, output


def fitted(**changes):
    return modelfit.fit_parameters(synthetic_outputs(**changes), synthetic_wave())[0]


# ---------------------------------------------------------------------------
# Fit of a synthetic macro
# ---------------------------------------------------------------------------

def test_synthetic_macro_is_fitted_back():
    params = fitted()
    gain_error, offset, even, cubic = model.transfer_terms(params)
    beta = C2_FF / TOP_FF
    closed = 1 / (1 + 1 / (beta * OTA_GAIN))
    assert gain_error == pytest.approx((1 + RATIO) / 2 * closed - 1, rel=1e-3)
    assert offset == pytest.approx((DAC_CURRENT / GM1 - OTA_OFFSET) / beta * closed, rel=1e-3)
    assert even == pytest.approx(-OTA_EVEN / beta * closed, rel=1e-3)
    assert cubic == pytest.approx(-OTA_CUBIC / beta * closed, rel=1e-3)
    assert params["slew_v_per_us"] == pytest.approx(SLEW, rel=0.05)
    assert params["crossover_mhz"] == pytest.approx(CROSSOVER, rel=0.05)
    assert params["phase_margin_deg"] == pytest.approx(MARGIN, abs=2)
    assert params["loop_crossover_mhz"] == 55 and params["loop_margin_deg"] == 72


def test_block_step_error_is_read_at_the_instant():
    time, output = synthetic_wave()
    instant = model.amplify_time(100e-9)
    expected = abs(model.step_error(0.5, instant, SLEW * 1e6, CROSSOVER * 1e6, MARGIN))
    assert modelfit.step_error_at(time, output, instant) == pytest.approx(expected, rel=0.02)
    checks = modelfit.fit_parameters(synthetic_outputs(), (time, output))[1]
    assert checks["block_step10_error_pct"] == pytest.approx(expected * 100, rel=0.02)


def test_gain_error_follows_the_ratio_in_sign():
    low = model.transfer_terms(fitted(c1p_ff=0.99 * C2_FF, c1n_ff=0.99 * C2_FF))[0]
    high = model.transfer_terms(fitted())[0]
    assert low < -0.004 and high > 0.004


def test_slower_step_is_fitted_slower():
    outputs = synthetic_outputs()
    slow = modelfit.fit_parameters(outputs, synthetic_wave(slew=25, crossover=20))[0]
    assert slow["slew_v_per_us"] == pytest.approx(25, rel=0.05)
    assert slow["crossover_mhz"] == pytest.approx(20, rel=0.05)
    assert model.settle_error_pct(slow, 100e-9) > 10 * model.settle_error_pct(fitted(), 100e-9)


def test_transfer_reproduces_the_charge_equation():
    params = fitted()
    vin = np.linspace(-0.25, 0.25, 11)
    beta = C2_FF / TOP_FF
    vout = model.transfer(params, vin)
    vid = (OTA_OFFSET + vout / OTA_GAIN + OTA_EVEN * vout ** 2 + OTA_CUBIC * vout ** 3
           - DAC_CURRENT / GM1)
    exact = (1 + RATIO) * vin - vid / beta
    assert np.max(np.abs(vout - exact)) < 2e-6


def test_offset_signs():
    params = fitted()
    params["ota_offset_uv"] = 0.0
    assert model.transfer_terms(params)[1] > 0
    params["dac_offset_uv"], params["ota_offset_uv"] = 0.0, 100.0
    assert model.transfer_terms(params)[1] < 0


# ---------------------------------------------------------------------------
# Missing and garbled bench output
# ---------------------------------------------------------------------------

def test_missing_figure_fails():
    outputs = synthetic_outputs()
    outputs["caparray_ratio"] = outputs["caparray_ratio"].replace("c2n_ff", "c2x_ff")
    with pytest.raises(BenchError, match="c2n_ff"):
        modelfit.fit_parameters(outputs, synthetic_wave())


@pytest.mark.parametrize("text", ["gm1_ms = abc", "gm1_ms = nan", "gm1_ms = 0.5\ngm1_ms = 0.6"])
def test_garbled_figure_fails(text):
    with pytest.raises(BenchError, match="gm1_ms"):
        modelfit.figures(text, ["gm1_ms"], "trimdac_step")


def test_missing_transfer_point_fails():
    outputs = synthetic_outputs()
    outputs["model_ota"] = "\n".join(line for line in outputs["model_ota"].splitlines()
                                     if not line.startswith("point neg4 "))
    with pytest.raises(BenchError, match="missing"):
        modelfit.fit_parameters(outputs, synthetic_wave())


def test_garbled_transfer_point_fails():
    outputs = synthetic_outputs()
    outputs["model_ota"] = outputs["model_ota"].replace("point pos3 vod_v 0.1875", "point pos3 vod_v 0.18x5")
    with pytest.raises(BenchError, match="unreadable"):
        modelfit.fit_parameters(outputs, synthetic_wave())


def test_garbled_and_short_waveforms_fail(tmp_path):
    with pytest.raises(BenchError):
        modelfit.step_wave(CASES / "model_wave_garbled.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack(synthetic_wave())[:1500])
    with pytest.raises(BenchError, match="ends at"):
        modelfit.step_wave(short)
    with pytest.raises(BenchError):
        modelfit.step_wave(tmp_path / "absent.txt")


def test_a_step_that_does_not_move_fails():
    time, _ = synthetic_wave()
    with pytest.raises(BenchError, match="moved"):
        modelfit.fit_parameters(synthetic_outputs(), (time, np.zeros_like(time)))


def test_unusable_parameters_fail():
    params = fitted()
    with pytest.raises(model.ModelError, match="missing"):
        model.check_parameters({k: v for k, v in params.items() if k != "c2_ff"})
    with pytest.raises(model.ModelError, match="positive"):
        model.check_parameters(dict(params, slew_v_per_us=-5))
    with pytest.raises(model.ModelError, match="number"):
        model.check_parameters(dict(params, ota_gain_db="fast"))


def test_parameters_from_the_fit_log(tmp_path):
    summary = (CASES / "model_fit_summary.txt").read_text().splitlines()[0]
    pairs = [item.strip().split("=") for item in summary.split(": ", 1)[1].split(",")]
    pairs += [("plate_extra_ff", "95.0"), ("gon0_ms", "5.0")]
    pairs += [(name, "0.0") for name in model.GON_NAMES[1:]]
    folder = tmp_path / "spec" / "model_fit" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in pairs))
    values = runlog.figures(runlog.bench_folder(tmp_path, "model_fit"))
    assert float(values["c1_ff"]) == pytest.approx(1002.6)
    assert model.check_parameters(values)["phase_margin_deg"] == pytest.approx(68.027)


def test_deck_drops_the_cells_and_resolves_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include spice/bias.spice\n.include benches/common/fixture.spice\nR1 a 0 1k\n")
    text = modelfit.deck_text(deck, "/run/header.spice", "/run/cells.spice", ["bias"])
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include spice/bias.spice" not in text
    assert lines[3] == f".include {modelfit.ROOT / 'benches/common/fixture.spice'}"


def test_ramp_samples_must_be_complete(tmp_path):
    with pytest.raises(BenchError):
        modelrun.ramp_samples(CASES / "model_ramp_garbled.txt")
    short = tmp_path / "ramp_samples.txt"
    short.write_text("".join(f"{k} {k * 0.03} {k * 0.06}\n" for k in range(15)))
    with pytest.raises(BenchError, match="15 rows"):
        modelrun.ramp_samples(short)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_single_pole_without_slew_decays_with_its_time_constant():
    tau = 1 / (2 * math.pi * 50e6)
    for time in (5e-9, 20e-9):
        error = model.step_error(0.5, time, 1e12, 50e6, 90)
        assert error == pytest.approx(-0.5 * math.exp(-time / tau), rel=1e-9)


def test_single_pole_slews_first():
    tau = 1 / (2 * math.pi * 50e6)
    slew = 50e6
    assert model.step_error(0.5, 4e-9, slew, 50e6, 90) == pytest.approx(-(0.5 - slew * 4e-9))
    slewing = (0.5 - slew * tau) / slew
    late = model.step_error(0.5, slewing + 10e-9, slew, 50e6, 90)
    assert late == pytest.approx(-slew * tau * math.exp(-10e-9 / tau), rel=1e-9)
    assert model.step_error(-0.5, slewing + 10e-9, slew, 50e6, 90) == pytest.approx(-late)


def test_two_pole_step_matches_its_closed_form():
    unity, second = model.two_pole_loop(40e6, 60)
    natural = math.sqrt(unity * second)
    damping = second / (2 * natural)
    ringing = natural * math.sqrt(1 - damping ** 2)
    for time in (10e-9, 25e-9, 60e-9):
        exact = -math.exp(-damping * natural * time) * (
            math.cos(ringing * time) + damping / math.sqrt(1 - damping ** 2) * math.sin(ringing * time))
        assert model.step_error(1.0, time, 1e12, 40e6, 60) == pytest.approx(exact, rel=1e-6, abs=1e-12)


def test_two_pole_loop_crosses_over_with_its_margin():
    unity, second = model.two_pole_loop(40e6, 65)
    w = 2 * math.pi * 40e6
    loop = unity / (1j * w) / (1 + 1j * w / second)
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(65, rel=1e-9)


def test_time_constant_of_the_loop():
    assert model.time_constant(50e6, 90) == pytest.approx(1 / (2 * math.pi * 50e6))
    unity, second = model.two_pole_loop(50e6, 60)
    assert model.time_constant(50e6, 60) == pytest.approx(2 / second)
    assert model.time_constant(25e6, 60) == pytest.approx(2 * model.time_constant(50e6, 60))


def test_two_pole_slew_approaches_the_single_pole_case():
    near = model.step_error(0.5, 30e-9, 40e6, 30e6, 89.5)
    single = model.step_error(0.5, 30e-9, 40e6, 30e6, 90)
    assert near == pytest.approx(single, rel=0.1)


def test_settling_error_grows_with_rate_and_slower_loop():
    params = fitted()
    assert model.settle_error_pct(params, 50e-9) > model.settle_error_pct(params, 100e-9) \
        > model.settle_error_pct(params, 200e-9)
    slower = dict(params, crossover_mhz=params["crossover_mhz"] / 2)
    assert model.settle_error_pct(slower, 100e-9) > 10 * model.settle_error_pct(params, 100e-9)
    with pytest.raises(model.ModelError):
        model.amplify_time(5e-9)


def test_sampled_output_carries_the_settling_error():
    params = dict(fitted(), crossover_mhz=5.0, phase_margin_deg=90.0, slew_v_per_us=1e6)
    vin = np.array([-0.25, 0.1, 0.25])
    tau = 1 / (2 * math.pi * 5e6)
    expected = model.transfer(params, vin) * (1 - math.exp(-model.amplify_time(200e-9) / tau))
    assert model.sample(params, vin) == pytest.approx(expected, rel=1e-6)


# ---------------------------------------------------------------------------
# Spectrum, comparison and noise
# ---------------------------------------------------------------------------

def quiet(**changes):
    params = fitted()
    params.update(ota_even_per_v=0.0, ota_cubic_per_v2=0.0, slew_v_per_us=1e6,
                  crossover_mhz=500.0, phase_margin_deg=90.0)
    params.update({name: 0.0 for name in model.GON_NAMES[1:]})
    params.update(changes)
    return params


@pytest.mark.parametrize("sign", [1, -1])
def test_sfdr_of_a_known_cubic_term(sign):
    params = quiet(ota_cubic_per_v2=sign * 4e-4)
    _, _, _, cubic = model.transfer_terms(params)
    amplitude = 2 * (1 + model.transfer_terms(params)[0]) * modelrun.FULL_SCALE_INPUT
    expected = 20 * math.log10(amplitude / (abs(cubic) * amplitude ** 3 / 4))
    assert modelrun.sine_sfdr(params) == pytest.approx(expected, abs=0.05)
    doubled = quiet(ota_cubic_per_v2=sign * 8e-4)
    assert modelrun.sine_sfdr(doubled) == pytest.approx(expected - 20 * math.log10(2), abs=0.05)


def test_sfdr_of_a_known_even_term():
    params = quiet(ota_even_per_v=2e-4)
    _, _, even, _ = model.transfer_terms(params)
    amplitude = 2 * (1 + model.transfer_terms(params)[0]) * modelrun.FULL_SCALE_INPUT
    expected = 20 * math.log10(amplitude / (abs(even) * amplitude ** 2 / 2))
    assert modelrun.sine_sfdr(params) == pytest.approx(expected, abs=0.05)


def test_comparison_picks_the_worst_point_in_either_order():
    params = quiet(dac_offset_uv=0.0, ota_offset_uv=0.0)
    vin = np.linspace(-0.25, 0.25, 16)
    base = model.sample(params, vin)
    for first, second in ((1e-3, -2e-3), (-2e-3, 1e-3)):
        vout = base.copy()
        vout[2] += first
        vout[13] += second
        model_error, ideal_error = modelrun.compare(params, vin, vout)
        assert model_error == pytest.approx(2e-3, rel=1e-9)
        assert ideal_error == pytest.approx(np.max(np.abs(2 * vin - vout)), rel=1e-12)


def test_sampling_noise_is_kt_over_c():
    params = fitted()
    params.update(c1_ff=1000.0, c2_ff=1000.0)
    sampling, _, _ = model.noise_uvrms(params, 125)
    assert sampling == pytest.approx(math.sqrt(2 * model.BOLTZMANN * 398.15 / 2e-12), rel=1e-9)
    assert sampling * 1e6 == pytest.approx(74, abs=1)


@pytest.mark.parametrize("margin", [60, 90])
def test_noise_bandwidth_integrates_the_closed_loop(margin):
    unity, second = model.two_pole_loop(40e6, margin)
    frequency = np.linspace(0, 40e9, 4_000_001)
    s = 2j * np.pi * frequency
    if math.isinf(second):
        closed = unity / (s + unity)
    else:
        closed = unity * second / (s * s + second * s + unity * second)
    integral = np.trapezoid(np.abs(closed) ** 2, frequency)
    assert model.noise_bandwidth(40e6, margin) == pytest.approx(integral, rel=2e-3)


# ---------------------------------------------------------------------------
# Long records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_record_of_a_known_cubic_term(sign):
    from moorgainstage import modelrecords
    params = quiet(ota_cubic_per_v2=sign * 4e-3)
    _, _, _, cubic = model.transfer_terms(params)
    amplitude = 2 * (1 + model.transfer_terms(params)[0]) * 0.25
    record = modelrecords.linearity(params)
    assert record["inl_mv"] == pytest.approx(0.4 * abs(cubic) * amplitude ** 3 * 1e3, rel=0.01)
    assert record["inl_lsb"] == pytest.approx(record["inl_mv"] * 1e-3 / modelrecords.LSB)
    assert modelrecords.linearity(quiet())["inl_mv"] < 1e-6


def test_rate_record_finds_the_fastest_rate_met():
    from moorgainstage import modelrecords
    single = dict(fitted(), phase_margin_deg=90.0, crossover_mhz=30.0)
    record = modelrecords.rate(single)
    errors = record["errors_pct"]
    assert all(later > earlier for earlier, later in zip(errors, errors[1:]))
    met = [rate for rate, error in zip(modelrecords.RATES_MSPS, errors) if error <= 0.05]
    assert met and record["fastest_msps"] == max(met)
    slow = modelrecords.rate(dict(single, crossover_mhz=2.0, slew_v_per_us=2.0))
    assert slow["fastest_msps"] is None and not slow["met"]


def test_rate_record_stops_at_the_first_rate_missed(monkeypatch):
    from moorgainstage import modelrecords
    ringing = {200: 1e-6, 133: 1e-4, 100: 1e-3, 80: 1e-2, 67: 0.06, 57: 0.02, 50: 0.3}
    monkeypatch.setattr(model, "settle_error_pct",
                        lambda params, period: ringing[round(period * 1e9)])
    record = modelrecords.rate({})
    assert record["fastest_msps"] == 12.5 and record["met"]


def test_records_document_keeps_the_other_sections(tmp_path):
    from moorgainstage import modelrecords
    path = tmp_path / "records.rst"
    params = fitted()
    modelrecords.write_document(path, "rate", modelrecords.section(
        "rate", {"tt": modelrecords.rate(params), "ss_hot": "signoff sim exited with 1"}, "Run one."))
    modelrecords.write_document(path, "linearity", modelrecords.section(
        "linearity", {"tt": modelrecords.linearity(params)}, "Run two."))
    text = path.read_text()
    assert "Run one." in text and "Run two." in text
    assert text.index("Full-scale linearity") < text.index("Settling error against sample rate")
    assert "The fit at ss_hot failed" in text
    modelrecords.write_document(path, "rate", modelrecords.section(
        "rate", {"tt": modelrecords.rate(params)}, "Run three."))
    text = path.read_text()
    assert "Run one." not in text and "Run three." in text and "Run two." in text


def test_amplify_bench_switches_follow_the_top_level():
    def instances(path, names):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        found = {}
        for line in lines:
            words = line.split()
            if words and words[0] in names:
                found[words[0]] = words[1:]
        return found

    # the bench drives the C1 short through its step source, on net short
    names = {"XSW", "XTOP"}
    product = instances(modelfit.ROOT / "spice" / "moorgainstage.spice", names)
    bench = instances(modelfit.ROOT / "benches" / "blocks" / "model_amplify.sp", names)
    bench = {name: ["botn1" if node == "short" else node for node in nodes] for name, nodes in bench.items()}
    assert set(product) == names and bench == product


def test_deck_parameter_override(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param period = 200n\n.param warm   = 30\n.end\n")
    text = modelfit.deck_text(deck, tmp_path / "header.spice", tmp_path / "cells.spice",
                              params={"warm": 15})
    assert ".param warm = 15" in text and "= 30" not in text and ".param period = 200n" in text
    with pytest.raises(modelfit.BenchError):
        modelfit.deck_text(deck, tmp_path / "header.spice", tmp_path / "cells.spice",
                           params={"settle": 3})


# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------

FREQUENCY = 15 / 32 / model.PERIOD
OMEGA = 2 * math.pi * FREQUENCY
INSTANTS = np.arange(32) * model.PERIOD
SIDE = 0.125                  # V, peak of one side
CAPACITANCE = 2e-12           # F, one side's plates
RON = 800.0                   # Ohm, so 100 + 800/2 Ohm into 2 pF is 1 ns


def tracking(linear=0.0, square=0.0):
    """Tracking parameters with G = G0 (1 + linear x + square x^2)."""
    g0 = 1e3 / RON
    params = {"c1_ff": 1000.0, "c2_ff": 1000.0, "plate_extra_ff": 0.0}
    params.update({name: 0.0 for name in model.GON_NAMES})
    params.update(gon0_ms=g0, gon1_ms_per_v=g0 * linear, gon2_ms_per_v2=g0 * square)
    return params


def projection(samples, order, kind):
    basis = {"sin": np.sin, "cos": np.cos}[kind](order * OMEGA * INSTANTS)
    return 2 / samples.size * float(np.sum(samples * basis))


def one_side(params):
    return model.track(params, lambda time: SIDE * np.sin(OMEGA * time), INSTANTS,
                       model.sample_phase(model.PERIOD))


def test_constant_tau_is_a_linear_lag():
    params = tracking()
    tau = 1e-9
    assert model.tracking_tau(params, 0.1) == pytest.approx(tau)
    plates = model.track_sine(params, 2 * SIDE, FREQUENCY, INSTANTS)
    amplitude, phase, offset, residual = sine_fit(plates, 15)
    assert phase == pytest.approx(-math.atan(OMEGA * tau), rel=1e-3)
    assert amplitude == pytest.approx(2 * SIDE / math.hypot(1, OMEGA * tau), rel=1e-5)
    assert np.max(np.abs(residual)) < 1e-9 and abs(offset) < 1e-9


def test_steady_input_is_met_exactly():
    params = tracking(linear=2.0)
    level = model.track(params, lambda time: np.full_like(time, 0.1), INSTANTS[:3], 97e-9)
    assert level == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("linear", [-1.0, 1.0])
def test_tau_growing_with_level_gives_second_harmonic_per_side(linear):
    # The plate lags by tau(x) dx/dt to first order in tau. With
    # Ron = R0 / (1 + g x), tau = tau0 - (C R0 / 2) g x + ..., and
    # x dx/dt = B^2 w sin(2wt) / 2 for x = B sin(wt), so the plate carries
    # +(C R0 / 2) g B^2 w / 2 of sin(2wt). Higher terms of Ron give odd
    # harmonics, or enter sin(2wt) at (g B)^2 / 4 of this, under 0.5 %. The
    # lag of the fundamental turns the harmonic by about 3 w tau, 0.04 rad.
    params = tracking(linear=linear)
    expected = CAPACITANCE * RON / 2 * linear * SIDE ** 2 * OMEGA / 2
    plates = one_side(params)
    assert projection(plates, 2, "sin") == pytest.approx(expected, rel=0.03)
    assert abs(projection(plates, 2, "cos")) < 0.08 * abs(expected)


@pytest.mark.parametrize("square", [-8.0, 8.0])
def test_square_term_gives_differential_third_harmonic(square):
    # Ron = R0 / (1 + q x^2) = R0 (1 - q x^2 + q^2 x^4 - ...), and with
    # x^2 dx/dt = B^3 w (cos wt - cos 3wt) / 4 and
    # x^4 dx/dt = B^5 w (2 cos wt - 3 cos 3wt + cos 5wt) / 16, one side's
    # plate carries -(C R0 / 2) (q B^3 w / 4 - 3 q^2 B^5 w / 16) of cos(3wt).
    # The other side's x is negated, so the difference doubles it and the
    # second harmonic cancels. A gate that conducts more away from vdd/2
    # (q > 0) leads the third harmonic by 180 degrees.
    params = tracking(square=square)
    side = -CAPACITANCE * RON / 2 * (square * SIDE ** 3 * OMEGA / 4
                                     - 3 * square ** 2 * SIDE ** 5 * OMEGA / 16)
    plates = model.track_sine(params, 2 * SIDE, FREQUENCY, INSTANTS)
    assert projection(plates, 3, "cos") == pytest.approx(2 * side, rel=0.03)
    assert abs(projection(plates, 2, "sin")) < 1e-9
    third = sine_figures(plates, 15).harmonics[1]
    assert third.order == 3 and third.bin == 13
    assert third.amplitude == pytest.approx(abs(2 * side), rel=0.03)


def test_tracking_reaches_the_sampled_output():
    params = quiet(plate_extra_ff=0.0, gon0_ms=1e3 / RON, gon2_ms_per_v2=8e3 / RON)
    capacitance = (params["c1_ff"] + params["c2_ff"]) * 1e-15
    side = -capacitance * RON / 2 * (8 * SIDE ** 3 * OMEGA / 4 - 3 * 64 * SIDE ** 5 * OMEGA / 16)
    gain = 2 * (1 + model.transfer_terms(params)[0])
    output = model.sine_samples(params, 2 * SIDE, 15, 32)
    third = sine_figures(output, 15).harmonics[1].amplitude
    assert third == pytest.approx(gain * abs(2 * side), rel=0.05)
    flat = model.sine_samples(dict(params, gon2_ms_per_v2=0.0), 2 * SIDE, 15, 32)
    assert sine_figures(flat, 15).sfdr_db > 150


def test_ron_fit_reads_back_the_polynomial():
    level, ohm = modelfit.ron_points(network_text(), "plain")
    gon, worst = modelfit.fit_ron(level, ohm)
    assert gon["gon0_ms"] == pytest.approx(GON_MID)
    assert gon["gon2_ms_per_v2"] == pytest.approx(GON_CURVE)
    assert abs(gon["gon1_ms_per_v"]) < 1e-6 and worst < 1e-6
    params = fitted()
    assert params["plate_extra_ff"] == pytest.approx(PLATE_FF - params["c1_ff"] - params["c2_ff"])
    assert model.on_resistance(params, 0.1) == pytest.approx(1e3 / (GON_MID + GON_CURVE * 0.01))


@pytest.mark.parametrize("ron", [
    lambda level: 300 + 150 * (level > 0.06),
    lambda level: 1 / (level - 0.2),
    lambda level: float("nan") if level > 0.1 else 300.0,
])
def test_unusable_ron_fit_fails(ron):
    with pytest.raises(BenchError):
        modelfit.fit_ron(*modelfit.ron_points(network_text(ron), "boot"))


def test_negative_conductance_or_missing_points_fail():
    with pytest.raises(model.ModelError, match="Ron"):
        model.check_tracking(tracking(linear=-8.0))
    text = "\n".join(line for line in network_text().splitlines() if not line.startswith("ron boot 4 "))
    with pytest.raises(BenchError, match="missing"):
        modelfit.ron_points(text, "boot")
    with pytest.raises(BenchError, match="span"):
        modelfit.fit_ron(np.linspace(-0.1, 0.1, 15), np.full(15, 300.0))
