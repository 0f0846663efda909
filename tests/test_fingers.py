# ---------------------------------------------------------------------------
# test_fingers.py  merging of extracted MOS fingers
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from moorgainstage import fingers

CASE = Path(__file__).parent / "cases" / "fingers_small.spice"


def devices(text):
    found = {}
    for line in fingers.joined_lines(text):
        device = fingers.read_mos(line)
        if device:
            name, terminals, model, parameters = device
            found[name] = (terminals, model, parameters)
    return found


def test_three_parallel_fingers_become_one_device():
    merged = devices(fingers.merge(CASE.read_text()))
    assert sorted(merged) == ["X0", "X3", "X4"]
    terminals, model, parameters = merged["X0"]
    assert terminals == ["out", "in", "vss", "vss"]
    assert fingers.number(parameters["w"]) == pytest.approx(6e-6)
    assert parameters["ng"] == "3"
    assert parameters["l"] == "0.13u"


def test_a_flipped_finger_gives_its_areas_to_the_right_side():
    _, _, parameters = devices(fingers.merge(CASE.read_text()))["X0"]
    assert fingers.number(parameters["ad"]) == pytest.approx(1.5e-12)
    assert fingers.number(parameters["as"]) == pytest.approx(0.9e-12)
    assert fingers.number(parameters["pd"]) == pytest.approx(9e-6)
    assert fingers.number(parameters["ps"]) == pytest.approx(6e-6)


def test_other_length_and_type_stay_apart():
    merged = devices(fingers.merge(CASE.read_text()))
    assert merged["X4"][2]["l"] == "0.5u" and merged["X4"][2]["ng"] == "1"
    assert merged["X3"][1] == "sg13_lv_pmos"


def test_capacitors_and_other_devices_are_kept():
    text = fingers.merge(CASE.read_text())
    for line in ("Cw0 out vss 1.5e-15", "Cw1 in out 2e-16", "X5 out vss cap_cmim w=5u l=5u",
                 ".subckt pair out in vdd vss", ".ends pair"):
        assert line in text


def test_missing_area_fails():
    with pytest.raises(ValueError, match="without ad"):
        fingers.merge("X0 d g s b sg13_lv_nmos w=1u l=0.13u as=1p pd=1u ps=1u\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable value"):
        fingers.merge("X0 d g s b sg13_lv_nmos w=1x l=0.13u ad=1p as=1p pd=1u ps=1u\n")


def test_missing_or_empty_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
