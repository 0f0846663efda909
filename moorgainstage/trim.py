# ---------------------------------------------------------------------------
# trim.py  successive-approximation offset trim search
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

BITS = 6


@dataclass
class TrimResult:
    code: int
    residual: float
    trials: list = field(default_factory=list)


def search(measure, bits=BITS, rising=True):
    """Find the trim code with the smallest residual offset.

    measure(code) returns the signed offset at that code.  With rising set,
    the offset grows with the code.  Each bit is kept while the offset is
    still on the side that needs more code, which ends on the last code
    before the zero crossing, so the code and its upper neighbour are then
    compared and the smaller residual wins.
    """
    top = (1 << bits) - 1
    seen = {}

    def at(code):
        if code not in seen:
            value = float(measure(code))
            if value != value:
                raise ValueError(f"offset at code {code} is not a number")
            seen[code] = value
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        below = at(trial) < 0
        if below == rising:
            code = trial

    candidates = [code] + ([code + 1] if code < top else [])
    best = min(candidates, key=lambda c: (abs(at(c)), c))
    return TrimResult(best, seen[best], list(seen.items()))
