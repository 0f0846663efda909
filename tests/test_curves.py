# ---------------------------------------------------------------------------
# test_curves.py  trim-log reader of the datasheet curves
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "curves.py"
spec = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

# trimrun output of one die, with the progress lines around the figures
LOG = """\
code 32 at 1.6998 us: output common mode 0.41 mV from vdd/2
code 32 at 1.8998 us: output common mode 0.40 mV from vdd/2
code = 29
offset_mv = 0.1234
untrimmed_mv = -1.2500
step_mv = 0.4100
witness_mv = 612.0000
offset_cold_mv = 0.3300
witness_cold_mv = 700.0000
step_cold_mv = 0.4000
offset_hot_mv = -0.7100
witness_hot_mv = 520.0000
step_hot_mv = 0.4300
step_spread_pct = 4.8780
offset_vdd0_mv = 0.2000
offset_vdd1_mv = -0.0500
offset_supply_mv = 0.2000
transients = 5
"""

KNOWN = {"code": 29, "offset_mv": 0.1234, "untrimmed_mv": -1.25, "offset_cold_mv": 0.33,
         "offset_hot_mv": -0.71, "offset_vdd0_mv": 0.2, "offset_vdd1_mv": -0.05}


def write_run(folder, logs):
    for number, text in logs.items():
        sample = folder / "spec" / "trim" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        if text is not None:
            (sample / "command.log").write_text(text)
    return folder


# ---------------------------------------------------------------------------
# One log
# ---------------------------------------------------------------------------

def test_known_values_come_back(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = curves.read_trim_log(path)
    assert figures == pytest.approx(KNOWN)
    assert isinstance(figures["code"], int)


@pytest.mark.parametrize("name", curves.TRIM_FIGURES)
def test_a_missing_value_fails(tmp_path, name):
    path = tmp_path / "command.log"
    path.write_text("".join(line + "\n" for line in LOG.splitlines()
                            if not line.startswith(f"{name} =")))
    with pytest.raises(curves.CurveError, match=f"no {name}"):
        curves.read_trim_log(path)


@pytest.mark.parametrize("line", ["offset_hot_mv = -0.71 mV", "offset_hot_mv = ", "offset_hot_mv = nan",
                                  "code = 29.5", "code = 64"])
def test_a_garbled_line_fails(tmp_path, line):
    path = tmp_path / "command.log"
    name = line.split()[0]
    path.write_text("".join((line if text.startswith(f"{name} =") else text) + "\n"
                            for text in LOG.splitlines()))
    with pytest.raises(curves.CurveError, match="garbled"):
        curves.read_trim_log(path)


def test_a_value_printed_twice_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG + "offset_mv = 0.2000\n")
    with pytest.raises(curves.CurveError, match="twice"):
        curves.read_trim_log(path)


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

def test_every_die_of_a_run_in_sample_order(tmp_path):
    count = curves.trim_samples()
    folder = write_run(tmp_path, {number: LOG.replace("code = 29", f"code = {number}")
                                  for number in range(count)})
    dies = curves.read_trim_run(folder)
    assert list(dies) == list(range(count))
    assert [die["code"] for die in dies.values()] == list(range(count))


def test_a_missing_log_fails(tmp_path):
    count = curves.trim_samples()
    logs = {number: LOG for number in range(count)}
    logs[3] = None
    with pytest.raises(curves.CurveError, match="no trim log"):
        curves.read_trim_run(write_run(tmp_path, logs))


def test_a_short_set_of_dies_fails(tmp_path):
    folder = write_run(tmp_path, {number: LOG for number in range(curves.trim_samples() - 1)})
    with pytest.raises(curves.CurveError, match="dies"):
        curves.read_trim_run(folder)


def test_a_run_without_the_trim_bench_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no tt_sample"):
        curves.read_trim_run(tmp_path)
    assert curves.main([str(tmp_path), "--only", "trim"]) == 1
