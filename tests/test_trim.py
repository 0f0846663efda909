# ---------------------------------------------------------------------------
# test_trim.py  trim search against dies of known offset
# ---------------------------------------------------------------------------

import pytest

from moorgainstage.trim import search

STEP = 0.4


def die(offset, step=STEP, rising=True):
    sign = 1 if rising else -1

    def measure(code):
        return offset + sign * step * (code - 31.5)

    return measure


@pytest.mark.parametrize("offset, code, residual", [
    (+0.3, 31, +0.1),
    (-0.3, 32, -0.1),
    (+12.7, 0, +0.1),
    (-12.7, 63, -0.1),
    (0.0, 31, -0.2),
])
def test_known_offsets(offset, code, residual):
    result = search(die(offset))
    assert result.code == code
    assert result.residual == pytest.approx(residual, abs=1e-9)


def test_neighbour_compare_beats_sign_only():
    result = search(die(+0.3))
    below = [c for c, v in result.trials if v < 0]
    assert max(below) == 30
    assert result.code == 31


@pytest.mark.parametrize("offset, code", [(+0.3, 32), (-0.3, 31), (+12.7, 63), (-12.7, 0)])
def test_falling_transfer(offset, code):
    result = search(die(offset, rising=False), rising=False)
    assert result.code == code
    assert abs(result.residual) <= STEP / 2 + 1e-9


@pytest.mark.parametrize("offset", [x / 10 for x in range(-120, 121, 7)])
def test_residual_within_half_step(offset):
    result = search(die(offset))
    assert abs(result.residual) <= STEP / 2 + 1e-9
    assert len(result.trials) <= 8


def test_out_of_range_die_ends_on_the_rail():
    assert search(die(+20.0)).code == 0
    assert search(die(-20.0)).code == 63


def test_failed_measure_stops_the_search():
    def measure(code):
        return float("nan")

    with pytest.raises(ValueError):
        search(measure)
