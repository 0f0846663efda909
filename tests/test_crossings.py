# ---------------------------------------------------------------------------
# test_crossings.py  configuration of the crossing runs
# ---------------------------------------------------------------------------

import tomllib

import pytest

from moorgainstage import crossings


def test_configuration_holds_the_crossings_and_unchanged_limits(tmp_path):
    config = tomllib.loads(crossings.write_config(tmp_path / "crossings.toml").read_text())
    corners = {c["name"]: c for c in config["corner"]}
    assert corners["ss_cold_high"]["vdd"] == 1.32 and corners["ss_cold_high"]["temp"] == -40
    assert corners["ff_hot_low"]["res"] == "wcs" and corners["ss_hot_high_fast"]["cap"] == "bcs"
    locked = {r["name"]: r for r in tomllib.loads(crossings.LIMITS.read_text())["spec"]}
    rows = {r["name"]: r for r in config["spec"]}
    for name in ("function", "settling", "pm_diff", "pm_cm", "startup"):
        for bound in ("min", "max"):
            assert rows[name].get(bound) == locked[name].get(bound)
    assert "function_tt" not in rows and "power" not in rows
    assert {b["name"] for b in config["bench"]} == set(crossings.BENCHES)


def test_row_lines_are_collected():
    output = ("loop ss_cold_high: pm_diff_deg=61.2\n"
              "row pm_diff, met on the schematic: 61.2 deg (at least 55) at ss_cold_high\n"
              "row settling, missed on the schematic: 0.07 % (at most 0.05) at ff_hot_low\n")
    assert crossings.verdicts(output) == [
        "row pm_diff, met on the schematic: 61.2 deg (at least 55) at ss_cold_high",
        "row settling, missed on the schematic: 0.07 % (at most 0.05) at ff_hot_low"]


@pytest.mark.parametrize("output", ["", "loop ss_cold_high: pm_diff_deg=61.2\n", "rows are fine"])
def test_output_without_rows_fails(output):
    with pytest.raises(ValueError):
        crossings.verdicts(output)
