# ---------------------------------------------------------------------------
# test_fingers.py  merging of extracted MOS fingers
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from moorgainstage import fingers

CASES = Path(__file__).parent / "cases"
CASE = CASES / "fingers_small.spice"
SCHEMATIC = CASES / "fingers_small_schematic.spice"
PARALLEL = CASES / "fingers_parallel.spice"
PARALLEL_SCHEMATIC = CASES / "fingers_parallel_schematic.spice"


def devices(text):
    found = {}
    for line in fingers.joined_lines(text):
        device = fingers.read_mos(line)
        if device:
            name, terminals, model, parameters = device
            found[name] = (terminals, model, parameters)
    return found


def test_three_parallel_fingers_become_one_device():
    merged = devices(fingers.merge(CASE.read_text(), SCHEMATIC.read_text()))
    assert sorted(merged) == ["X0", "X3", "X4"]
    terminals, model, parameters = merged["X0"]
    assert terminals == ["out", "in", "vss", "vss"]
    assert fingers.number(parameters["w"]) == pytest.approx(6e-6)
    assert parameters["ng"] == "3"
    assert parameters["l"] == "0.13u"


def test_a_flipped_finger_gives_its_areas_to_the_right_side():
    _, _, parameters = devices(fingers.merge(CASE.read_text(), SCHEMATIC.read_text()))["X0"]
    assert fingers.number(parameters["ad"]) == pytest.approx(1.5e-12)
    assert fingers.number(parameters["as"]) == pytest.approx(0.9e-12)
    assert fingers.number(parameters["pd"]) == pytest.approx(9e-6)
    assert fingers.number(parameters["ps"]) == pytest.approx(6e-6)


def test_other_length_and_type_stay_apart():
    merged = devices(fingers.merge(CASE.read_text(), SCHEMATIC.read_text()))
    assert merged["X4"][2]["l"] == "0.5u" and merged["X4"][2]["ng"] == "1"
    assert merged["X3"][1] == "sg13_lv_pmos"


def test_capacitors_and_other_devices_are_kept():
    text = fingers.merge(CASE.read_text(), SCHEMATIC.read_text())
    for line in ("Cw0 out vss 1.5e-15", "Cw1 in out 2e-16", "X5 out vss cap_cmim w=5u l=5u",
                 ".subckt pair out in vdd vss", ".ends pair"):
        assert line in text


BARE = "XM0 d g s b sg13_lv_nmos w=1u l=0.13u\n"


def test_missing_area_fails():
    with pytest.raises(ValueError, match="without ad"):
        fingers.merge("X0 d g s b sg13_lv_nmos w=1u l=0.13u as=1p pd=1u ps=1u\n", BARE)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unreadable value"):
        fingers.merge("X0 d g s b sg13_lv_nmos w=1x l=0.13u ad=1p as=1p pd=1u ps=1u\n", BARE)


def test_missing_or_empty_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(SCHEMATIC), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert fingers.main([str(empty), str(SCHEMATIC), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# ---------------------------------------------------------------------------
# Parallel schematic instances
# ---------------------------------------------------------------------------

def test_two_parallel_instances_stay_two_devices():
    merged = devices(fingers.merge(PARALLEL.read_text(), PARALLEL_SCHEMATIC.read_text()))
    sources = {name: parameters for name, (terminals, model, parameters) in merged.items()
               if terminals[1] == "bias" and model == "sg13_lv_pmos"}
    assert sorted(sources) == ["X0", "X1"]
    for parameters in sources.values():
        assert parameters["ng"] == "2"
        assert fingers.number(parameters["w"]) == pytest.approx(2e-6)
        assert fingers.number(parameters["ad"]) == pytest.approx(0.5e-12)
        assert fingers.number(parameters["as"]) == pytest.approx(0.6e-12)
        assert fingers.number(parameters["pd"]) == pytest.approx(3.5e-6)
        assert fingers.number(parameters["ps"]) == pytest.approx(4.2e-6)


def test_kit_default_length_and_dummies():
    merged = devices(fingers.merge(PARALLEL.read_text(), PARALLEL_SCHEMATIC.read_text()))
    assert sorted(merged) == ["X0", "X1", "X4", "X5"]
    assert merged["X4"][2]["ng"] == "1"
    assert merged["X5"][0] == ["vdd"] * 4 and merged["X5"][2]["ng"] == "2"


def test_command_writes_the_split_devices(tmp_path):
    out = tmp_path / "units.spice"
    assert fingers.main([str(PARALLEL), str(PARALLEL_SCHEMATIC), str(out)]) == 0
    assert "Cw0 out vss 2e-15" in out.read_text()
    assert len(devices(out.read_text())) == 4


def test_files_in_reverse_order_fail(tmp_path):
    out = tmp_path / "units.spice"
    assert fingers.main([str(PARALLEL_SCHEMATIC), str(PARALLEL), str(out)]) == 1
    assert not out.exists()


def test_group_missing_from_schematic_fails():
    schematic = PARALLEL_SCHEMATIC.read_text().replace("XMD bias bias vss vss sg13_lv_nmos w=1u\n", "")
    with pytest.raises(ValueError, match="between bias and vss .* not in the schematic"):
        fingers.merge(PARALLEL.read_text(), schematic)


def test_group_missing_from_layout_fails():
    schematic = PARALLEL_SCHEMATIC.read_text().replace(".ends", "XME out bias vss vss sg13_lv_nmos w=1u l=1u\n.ends")
    with pytest.raises(ValueError, match="has no extracted fingers"):
        fingers.merge(PARALLEL.read_text(), schematic)


def test_uneven_split_fails():
    schematic = PARALLEL_SCHEMATIC.read_text().replace(".ends", "XMC out bias vdd vdd sg13_lv_pmos w=2u l=2u ng=2\n.ends")
    with pytest.raises(ValueError, match="4 fingers, which do not divide among 3"):
        fingers.merge(PARALLEL.read_text(), schematic)


def test_multiplier_fails():
    multiplied = PARALLEL_SCHEMATIC.read_text().replace("ng=2\nXMB", "ng=2 m=2\nXMB")
    with pytest.raises(ValueError, match="m=2"):
        fingers.merge(PARALLEL.read_text(), multiplied)


def test_instances_of_a_subcircuit_are_flattened():
    schematic = (".subckt pair in out gate vss\n"
                 "XMA in gate mid vss sg13_lv_nmos w=2u l=0.13u ng=2\n"
                 "XMB mid gate out vss sg13_lv_nmos w=1u l=0.13u\n"
                 ".ends pair\n"
                 ".subckt top a b c g vss\n"
                 "XP1 a b g vss pair\n"
                 "XP2 b c g vss pair\n"
                 ".ends top\n")
    extracted = (".subckt top a b c g vss\n"
                 + "".join(f"X{index} {drain} g {source} vss sg13_lv_nmos w=1e-06 l=1.3e-07 "
                           f"ad=1e-13 as=1e-13 pd=1e-06 ps=1e-06\n"
                           for index, (drain, source) in enumerate(
                               [("a", "XP1_mid"), ("XP1_mid", "a"), ("xp1_mid", "b"),
                                ("b", "xp2_mid"), ("b", "xp2_mid"), ("xp2_mid", "c")]))
                 + ".ends top\n")
    merged = devices(fingers.merge(extracted, schematic))
    assert len(merged) == 4
    widths = sorted(fingers.number(parameters["w"]) for _, _, parameters in merged.values())
    assert widths == pytest.approx([1e-6, 1e-6, 2e-6, 2e-6])


def test_a_subcircuit_with_parameters_or_wrong_nets_fails():
    nested = PARALLEL_SCHEMATIC.read_text() + ".subckt leaf a b\n.ends leaf\n"
    with pytest.raises(ValueError, match="passes parameters"):
        fingers.merge(PARALLEL.read_text(), nested.replace(".ends units", "XL out bias leaf w=1\n.ends units"))
    with pytest.raises(ValueError, match="1 nets for the 2 ports"):
        fingers.merge(PARALLEL.read_text(), nested.replace(".ends units", "XL out leaf\n.ends units"))


def test_expressions_of_subcircuit_parameters():
    parameters = {"itail": "150u", "scale": "32"}
    assert fingers.evaluate("{8u*itail/(scale*10u)}", parameters) == pytest.approx(3.75e-6)
    assert fingers.evaluate("'2meg - 1k'", parameters) == pytest.approx(1.999e6)
    with pytest.raises(ValueError, match="unknown parameter 'wpair'"):
        fingers.evaluate("{wpair/scale}", parameters)
    with pytest.raises(ValueError, match="unreadable expression"):
        fingers.evaluate("{scale % 2}", parameters)


def test_small_inner_couplings_fold_to_vss():
    text = (".subckt cell a b vss\n"
            "Cw0 a inner 5e-17\n"
            "Cw1 inner other 2e-17\n"
            "Cw2 inner vss 1e-17\n"
            "Cw3 inner other 3e-16\n"
            ".ends cell\n")
    folded = fingers.fold_couplings(text).splitlines()
    assert "Cw0 a inner 5e-17" in folded
    assert "Cw3 inner other 3e-16" in folded
    assert "Cw1_0 inner vss 2e-17" in folded and "Cw1_1 other vss 2e-17" in folded
    assert "Cw2 inner vss 1e-17" in folded
    assert not any(line.startswith("Cw1 ") for line in folded)
    assert folded[-1] == ".ends cell"
