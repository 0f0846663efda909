# ---------------------------------------------------------------------------
# test_rules.py  latch-up and wide-metal margins on small layouts
# ---------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from moorgainstage import rules


def write(tmp_path, shapes, name="cell.gds"):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("TOP")
    for layer, *box in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def loaded(path):
    return rules.load(path)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def tie(left, right):
    return [(rules.ACTIV, left, 0, right, 1), (rules.PSD, left - 0.1, -0.1, right + 0.1, 1.1)]


def nplus(left, right):
    return [(rules.ACTIV, left, 0, right, 1)]


@pytest.mark.parametrize("gap, margin_sign", [(18.9, 1), (19.1, -1)])
def test_latchup_distance_on_either_side(tmp_path, gap, margin_sign):
    # the far edge of the N+ box lies gap + 1 um from the tie
    right = write(tmp_path, tie(0, 1) + nplus(1 + gap, 2 + gap), "right.gds")
    left = write(tmp_path, nplus(-1 - gap, -gap) + tie(0, 1), "left.gds")
    for path in (right, left):
        distance = rules.latchup_distance_um(*loaded(path))
        assert distance == pytest.approx(gap + 1, abs=0.02)
        assert (rules.LATCHUP_UM - distance) * margin_sign > 0


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path, nplus(30, 31) + [(rules.NWELL, 29, -1, 32, 2)] + tie(0, 1))
    assert rules.latchup_distance_um(*loaded(path)) is None


def test_nplus_without_any_tie_is_infinitely_far(tmp_path):
    path = write(tmp_path, nplus(0, 1))
    assert rules.latchup_distance_um(*loaded(path)) == float("inf")


# ---------------------------------------------------------------------------
# Wide lines
# ---------------------------------------------------------------------------

def metal(name, left, bottom, right, top):
    return (rules.METALS[name], left, bottom, right, top)


def rule(name):
    return next(r for r in rules.WIDE_RULES if r.name == name)


@pytest.mark.parametrize("name, width, run, space, margin_sign", [
    ("Metal1 wide", 0.5, 5, 0.23, 1), ("Metal1 wide", 0.5, 5, 0.21, -1),
    ("Metal3 wide", 0.5, 5, 0.25, 1), ("Metal3 wide", 0.5, 5, 0.23, -1),
    ("Metal2 10 um", 12, 20, 0.61, 1), ("Metal2 10 um", 12, 20, 0.59, -1),
    ("TopMetal2 wide", 6, 60, 5.1, 1), ("TopMetal2 wide", 6, 60, 4.9, -1),
])
def test_space_beside_a_wide_line_on_either_side(tmp_path, name, width, run, space, margin_sign):
    checked = rule(name)
    layer = checked.layer
    neighbour = max(0.2, checked.wider_than / 4)
    right = write(tmp_path, [metal(layer, 0, 0, width, run),
                             metal(layer, width + space, 0, width + space + neighbour, run)],
                  "right.gds")
    left = write(tmp_path, [metal(layer, -space - neighbour, 0, -space, run),
                            metal(layer, 0, 0, width, run)], "left.gds")
    for path in (right, left):
        found = rules.wide_spacing_um(*loaded(path), checked)
        assert found == pytest.approx(space, abs=0.006)
        assert (found - checked.space) * margin_sign > 0


def test_narrow_lines_and_short_runs_are_not_wide_pairs(tmp_path):
    narrow = write(tmp_path, [metal("Metal1", 0, 0, 0.25, 5), metal("Metal1", 0.45, 0, 0.65, 5)],
                   "narrow.gds")
    assert rules.wide_spacing_um(*loaded(narrow), rule("Metal1 wide")) is None
    short = write(tmp_path, [metal("Metal1", 0, 0, 0.5, 0.8), metal("Metal1", 0.7, 0, 0.9, 0.8)],
                  "short.gds")
    assert rules.wide_spacing_um(*loaded(short), rule("Metal1 wide")) is None


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="no layout"):
        rules.load(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(ValueError, match="unreadable"):
        rules.load(path)
    assert rules.main([str(path)]) == 1


def test_margins_of_a_small_layout_are_printed(tmp_path, capsys):
    path = write(tmp_path, tie(0, 1) + nplus(5, 6) + [metal("Metal1", 0, 0, 0.5, 5),
                                                      metal("Metal1", 0.8, 0, 1.0, 5)])
    assert rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "farthest N+     5.00 um" in out
    assert "margin    0.080 um" in out
