# ---------------------------------------------------------------------------
# test_flowrun.py  report parsers and worst corners of the flow run
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from moorgainstage import flowrun
from moorgainstage.flowrun import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Timing at one corner
# ---------------------------------------------------------------------------

def test_slow_corner_slacks_and_counts():
    result = flowrun.parse_timing(case("flow_check_slow.txt"), "slow")
    assert result["setup"] == pytest.approx(12.8577)
    assert result["hold"] == pytest.approx(0.3624)
    assert (result["slew"], result["capacitance"], result["fanout"]) == (0, 0, 1)


def test_fast_corner_slacks_and_counts():
    result = flowrun.parse_timing(case("flow_check_fast.txt"), "fast")
    assert result["setup"] == pytest.approx(14.5820)
    assert result["hold"] == pytest.approx(0.1237)
    assert (result["slew"], result["capacitance"], result["fanout"]) == (0, 2, 0)


def test_log_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="corner fast"):
        flowrun.parse_timing(case("flow_check_slow.txt"), "fast")


def test_negative_slack_keeps_its_sign():
    text = case("flow_check_slow.txt").replace("worst slack min 0.3624", "worst slack min -0.0412")
    assert flowrun.parse_timing(text, "slow")["hold"] == pytest.approx(-0.0412)


def test_untimed_design_fails():
    with pytest.raises(FlowError, match="no path was timed"):
        flowrun.parse_timing(case("flow_check_untimed.txt"), "slow")


def test_unconstrained_endpoints_fail():
    with pytest.raises(FlowError, match="output ports missing"):
        flowrun.parse_timing(case("flow_check_unconstrained.txt"), "slow")


def test_crashed_check_fails():
    with pytest.raises(FlowError, match="flowrun done"):
        flowrun.parse_timing(case("flow_check_crashed.txt"), "slow")


def test_repeated_slack_line_fails():
    text = case("flow_check_fast.txt").replace("worst slack max 14.5820",
                                               "worst slack max 14.5820\nworst slack max 9.1000")
    with pytest.raises(FlowError, match="found 2"):
        flowrun.parse_timing(text, "fast")


def test_empty_log_fails():
    with pytest.raises(FlowError):
        flowrun.parse_timing("", "slow")


# ---------------------------------------------------------------------------
# Worst over the corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_and_corner_in_both_orders(order):
    results = [flowrun.parse_timing(case(f"flow_check_{corner}.txt"), corner) for corner in order]
    assert flowrun.worst(results, "setup") == (pytest.approx(12.8577), "slow")
    assert flowrun.worst(results, "hold") == (pytest.approx(0.1237), "fast")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_follows_the_value_not_the_name(order):
    results = [{"corner": "slow", "setup": 3.0, "hold": -0.2},
               {"corner": "fast", "setup": -1.5, "hold": 0.4}]
    results = [results[index] for index in order]
    assert flowrun.worst(results, "setup") == (-1.5, "fast")
    assert flowrun.worst(results, "hold") == (-0.2, "slow")


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError):
        flowrun.worst([], "setup")


# ---------------------------------------------------------------------------
# Layout counts
# ---------------------------------------------------------------------------

def test_layout_counts():
    counts = flowrun.parse_layout(case("flow_layout.txt"))
    assert counts == {"antenna_nets": 1, "antenna_pins": 2, "unrouted": 2}


def test_layout_without_antenna_report_fails():
    text = case("flow_layout.txt").replace("[INFO ANT-0002] Found 1 net violations.\n", "")
    with pytest.raises(FlowError, match="antenna nets"):
        flowrun.parse_layout(text)


def test_timing_log_is_no_layout_log():
    with pytest.raises(FlowError, match="flowrun layout"):
        flowrun.parse_layout(case("flow_check_slow.txt"))


def test_drc_report_count():
    assert flowrun.count_drc(case("flow_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flowrun.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="line 3"):
        flowrun.count_drc(case("flow_drc_garbled.rpt"))


def test_drc_violation_without_box_fails():
    text = case("flow_drc.rpt").rsplit("\tbbox", 1)[0]
    with pytest.raises(FlowError, match="without its box"):
        flowrun.count_drc(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="can't be read"):
        flowrun.read_report(tmp_path / "5_route_drc.rpt", "routing DRC report")


# ---------------------------------------------------------------------------
# Flow calls
# ---------------------------------------------------------------------------

def test_failing_flow_target_fails(tmp_path):
    (tmp_path / "Makefile").write_text("finish:\n\texit 3\n")
    with pytest.raises(FlowError, match="exited with 2"):
        flowrun.make(tmp_path, tmp_path, "finish", tmp_path / "flow.log")


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="no OpenROAD-flow-scripts Makefile"):
        flowrun.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(FlowError, match="unset"):
        flowrun.flow_home()


def test_calling_make_variables_stay_out_of_the_flow(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text('finish:\n\ttest -z "$(CORNER)"\n')
    monkeypatch.setenv("MAKEFLAGS", " -- CORNER=ss")
    flowrun.make(tmp_path, tmp_path, "finish", tmp_path / "flow.log")


# ---------------------------------------------------------------------------
# Derate as timed
# ---------------------------------------------------------------------------

def test_five_percent_derate_is_read():
    assert flowrun.parse_derate(case("flow_timed.sdc")) == (pytest.approx(0.95), pytest.approx(1.05))


@pytest.mark.parametrize("old, new, message", [
    ("-early 0.9500", "-early 0.9700", "early derate 0.97 is short"),
    ("-late 1.0500", "-late 1.0300", "late derate 1.03 is short"),
    ("-late 1.0500", "-early 1.0500", "is short"),
    ("set_timing_derate -late 1.0500\n", "", "no late derate"),
    ("-late 1.0500", "-late -cell_delay 1.0500", "no late derate on every delay"),
    ("-early 0.9500", "-early 0.95x", "not a number"),
])
def test_weak_or_missing_derate_fails(old, new, message):
    text = case("flow_timed.sdc").replace(old, new)
    with pytest.raises(FlowError, match=message):
        flowrun.parse_derate(text)


def test_sdc_without_derates_fails():
    with pytest.raises(FlowError, match="no early derate"):
        flowrun.parse_derate("create_clock -name clk -period 20.0000 [get_ports {clk}]\n")
