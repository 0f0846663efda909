# ---------------------------------------------------------------------------
# test_trimrun.py  transient checks and die names of the trim run
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from moorgainstage import trimrun
from moorgainstage.ngspice import Session, SimulationError

DECK = Path(__file__).parent / "cases" / "rc_deck.sp"


class CutShort(Session):
    """Session that plants a breakpoint before the run goes on, as a crash would."""

    def __init__(self, at):
        super().__init__()
        self.at = at

    def command(self, text):
        if text.startswith("tran") or text == "resume":
            super().command(f"stop when time > {self.at}")
        super().command(text)


@pytest.fixture(scope="module")
def bench():
    return trimrun.TrimBench(Session(), DECK, 1.2)


def test_warm_up_and_advance_reach_their_end(bench):
    time = bench.start(32)
    assert time[-1] >= trimrun.WARM_PERIODS * trimrun.PERIOD
    time = bench.advance(2)
    assert time[-1] >= (trimrun.WARM_PERIODS + 2) * trimrun.PERIOD
    assert bench.periods == trimrun.WARM_PERIODS + 2


def test_cut_short_warm_up_fails():
    bench = trimrun.TrimBench(CutShort("100n"), DECK, 1.2)
    with pytest.raises(SimulationError, match="stopped at"):
        bench.start(32)


def test_cut_short_advance_fails():
    at = (trimrun.WARM_PERIODS + 0.5) * trimrun.PERIOD
    bench = trimrun.TrimBench(CutShort(f"{at:.6e}"), DECK, 1.2)
    bench.start(32)
    with pytest.raises(SimulationError, match="stopped at"):
        bench.advance(2)


def test_new_warm_up_clears_the_longer_run_before_it(bench):
    bench.start(32)
    bench.advance(5)
    time = bench.start(31)
    assert time[-1] < (trimrun.WARM_PERIODS + 1) * trimrun.PERIOD


def test_offset_before_any_run_fails():
    bench = trimrun.TrimBench(Session(), DECK, 1.2)
    with pytest.raises(SimulationError, match="no transient"):
        bench.offset_mv(32)


def test_missing_vector_fails(bench):
    bench.start(32)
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
