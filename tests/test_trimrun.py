# ---------------------------------------------------------------------------
# test_trimrun.py  transient checks and die names of the trim run
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from moorgainstage import trimrun
from moorgainstage.ngspice import Session, SimulationError

DECK = Path(__file__).parent / "cases" / "rc_deck.sp"


@pytest.fixture(scope="module")
def bench():
    return trimrun.TrimBench(Session(), DECK, 1.2)


def test_whole_transient_passes(bench):
    time = bench.transient(2)
    assert time[-1] == pytest.approx(2 * trimrun.PERIOD)


def test_cut_short_transient_fails(bench):
    bench.session.command("stop when time > 100n")
    with pytest.raises(SimulationError, match="stopped at"):
        bench.transient(2)
    bench.session.command("delete all")


def test_longer_earlier_run_does_not_hide_a_cut_short_one(bench):
    bench.transient(3)
    bench.session.command("stop when time > 100n")
    with pytest.raises(SimulationError, match="stopped at"):
        bench.transient(1)
    bench.session.command("delete all")


def test_missing_vector_fails(bench):
    bench.transient(1)
    with pytest.raises(SimulationError):
        bench.session.vector("v(nonexistent)")


def test_interpolation_at_an_instant():
    assert trimrun._at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    with pytest.raises(SimulationError):
        trimrun._at([0.0, 1.0], [0.0, 1.0], 3.0)


@pytest.mark.parametrize("die, seed", [("mc07", 7), ("mc12", 12)])
def test_die_names(die, seed):
    assert trimrun.die_seed(die) == seed


@pytest.mark.parametrize("die", ["", "mc7", "mc00", "mc007", "MC07", "nokit07", None])
def test_malformed_die_names(die):
    with pytest.raises(ValueError):
        trimrun.die_seed(die)
