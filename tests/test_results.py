# ---------------------------------------------------------------------------
# test_results.py  results tables from a sign-off report
# ---------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_item_with_samples():
    value, unit, limit, where = results.parse_item(
        "-0.1304839 % (at least -0.3, at most 0.3) at ss_hot, 3sigma of 10 samples; 8 values from -0.13 to 0.01")
    assert value == pytest.approx(-0.1304839)
    assert unit == "%"
    assert limit == "at least -0.3, at most 0.3"
    assert where == "ss_hot, 3 sigma of 10 samples"


def test_item_with_temperature():
    value, unit, _, where = results.parse_item("151.109 uV (at most 180) at ff_hot temp=125; 4 values")
    assert (value, unit, where) == (151.109, "uV", "ff_hot at 125")


def test_garbled_item_fails():
    for text in ["mV (at most 2) at tt", "0.2 mV at tt", ""]:
        with pytest.raises(results.ReportError):
            results.parse_item(text)


def test_figure_text():
    assert results.figure_text(0.00362, "%") == "0.00362 %"
    assert results.figure_text(60.7494, "deg") == "60.7 deg"
    assert results.figure_text(-0.3366, "mV") == "-0.3366 mV"


def test_missing_report_fails(tmp_path):
    with pytest.raises(results.ReportError):
        results.table_rows(tmp_path)


def write_reports(folder, first_macro_item=None):
    """A passing report for every configuration, the macro's first item replaced if given."""
    for config in results.CONFIGS:
        (folder / config).mkdir(parents=True)
        items = [{"name": row["name"], "status": "pass", "text": "1.0 mV (at most 2) at tt"}
                 for row, _ in results.load_rows(config)]
        if config == "moorgainstage" and first_macro_item:
            items[0] = {"name": items[0]["name"], **first_macro_item}
        (folder / config / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))


def test_readme_without_markers_fails(tmp_path):
    folder = tmp_path / "signoff"
    write_reports(folder)
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    assert results.main(["--run", "a test run", "--folder", str(folder), "--readme", str(readme),
                         "--rst", str(tmp_path / "results.rst")]) == 1
    readme.write_text(f"head\n{results.MARK_BEGIN}\nstale table\n{results.MARK_END}\ntail\n")
    assert results.main(["--run", "a test run", "--folder", str(folder), "--readme", str(readme),
                         "--rst", str(tmp_path / "results.rst")]) == 0
    text = readme.read_text()
    assert "stale table" not in text and "| function_tt | specification |" in text and text.endswith("tail\n")


def test_item_without_unit():
    value, unit, limit, where = results.parse_item("0.1504 (at most 0.5) at ff_hot; 4 values from 0.09 to 0.15")
    assert (value, unit, limit, where) == (0.1504, "", "at most 0.5", "ff_hot")
    assert results.figure_text(0.0, "") == "0"


def test_failed_run_is_shown(tmp_path):
    folder = tmp_path / "signoff"
    failed = ("1 of 16 runs gave no value: at ff_hot code=24, ngspice: doAnalyses: TRAN:  "
              "Timestep too small; see run.log")
    write_reports(folder, {"status": "fail", "text": failed})
    entries = results.table_rows(folder)
    first = entries[0]
    assert (first["figure"], first["where"], first["status"]) == ("a run failed", "at ff_hot code=24", "run failed")
    assert all(entry["status"] in ("met", "reported") for entry in entries[1:])


def test_macro_netlist_counts_the_drawn_leaves(tmp_path):
    config = tmp_path / "macro.toml"
    config.write_text('[[cell]]\nname = "ota"\nlayout = "build/ota.gds"\n'
                      '[[cell]]\nname = "bias"\n'
                      '[[cell]]\nname = "cmfb"\nlayout = ""\n')
    assert results.macro_netlist(config) == "1 of 3 leaves extracted"
