# ---------------------------------------------------------------------------
# test_simcli.py  corner choice and figure reading of make sim
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from moorgainstage import runlog, simcli

CASE = Path(__file__).parent / "cases" / "sim_ramp_ss_hot.txt"
RUN  = Path(__file__).parent / "cases" / "sim_ramp"


@pytest.mark.parametrize("process, temp, corner", [
    ("tt", 27, "tt"), ("ss", 125, "ss_hot"), ("ss", -40, "ss_cold"), ("ff", 125, "ff_hot"),
    ("ss", 100, "ss_hot"), ("ss", 0, "ss_cold"),
])
def test_corner_of_a_process(process, temp, corner):
    assert simcli.pick_corner(process, temp)["name"] == corner


def test_unknown_process_fails():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        simcli.pick_corner("nokit", 27)


def test_figures_of_a_recorded_run():
    assert simcli.read_kind(CASE.read_text()) == "schematic"
    figures = simcli.check_figures(runlog.figures(runlog.bench_folder(RUN, "ramp")))
    assert figures["error_mv"] == "0.2284"
    assert figures["lead_ns"] == "1.158"
    assert figures["hold_ns"] == "2.481"


def test_a_missing_reported_figure_fails():
    figures = runlog.figures(runlog.bench_folder(RUN, "ramp"))
    del figures["power_mw"]
    with pytest.raises(ValueError, match="power_mw"):
        simcli.check_figures(figures)


def test_an_unreadable_figure_fails():
    figures = runlog.figures(runlog.bench_folder(RUN, "ramp"))
    with pytest.raises(ValueError, match="unreadable"):
        simcli.check_figures(dict(figures, gain="nan?"))


def test_drawn_and_schematic_blocks_of_a_configuration(tmp_path):
    config = tmp_path / "macro.toml"
    config.write_text('[[cell]]\nname = "ota"\nlayout = "build/ota.gds"\n'
                      '[[cell]]\nname = "bias"\n'
                      '[[cell]]\nname = "cmfb"\nlayout = ""\n')
    assert simcli.netlists(config) == (["ota"], ["bias", "cmfb"])


def test_extracted_run_is_marked_so():
    text = CASE.read_text().replace("Schematic of", "Extracted layout of")
    assert simcli.read_kind(text) == "extracted"


@pytest.mark.parametrize("text", ["", "ramp tt: error_mv=0.3\n"])
def test_a_run_of_unknown_netlist_fails(text):
    with pytest.raises(ValueError):
        simcli.read_kind(text)


@pytest.mark.parametrize("temp", ["130", "-41", "hot"])
def test_temperature_outside_the_range_fails(temp):
    with pytest.raises(SystemExit):
        simcli.main(["--corner", "tt", "--temp", temp])
