"""Searches that steer a latch decision: bisection on an input and the SAR trim search."""

from dataclasses import dataclass

CODE_BITS = 4
CODE_MAX = (1 << CODE_BITS) - 1


class SearchError(RuntimeError):
    pass


@dataclass
class Point:
    value: float        # input applied
    decision: object    # 1, 0, or None when the latch did not decide in time
    level: float        # what is measured beside the decision (latch-input differential)


def check_decision(decision):
    if decision not in (0, 1):
        raise SearchError(f"decision {decision!r} is neither 0 nor 1")
    return decision


def bisect(decide, low, high, steps):
    """Find where decide(value) changes from 0 (at low) to 1 (at high).

    decide returns (decision, level). Returns the two points that bracket the flip after `steps`
    halvings. Both ends are simulated first and must decide 0 and 1. An inner point where the
    latch does not decide (None) sits on the flip within the latch's own resolution, so it ends the
    search as both ends of the bracket.
    """
    if not low < high:
        raise SearchError(f"empty bracket {low} .. {high}")
    lo = Point(low, *decide(low))
    hi = Point(high, *decide(high))
    if lo.decision != 0 or hi.decision != 1:
        raise SearchError(f"no flip between {low} ({lo.decision}) and {high} ({hi.decision})")
    for _ in range(steps):
        middle = (lo.value + hi.value) / 2
        point = Point(middle, *decide(middle))
        if point.decision is None:
            return point, point
        if check_decision(point.decision):
            hi = point
        else:
            lo = point
    return lo, hi


def flip_level(lo, hi):
    """Measured level at the flip, taken midway between the bracketing points."""
    return (lo.level + hi.level) / 2


def sar(decide_code):
    """MSB-first search that keeps a bit whenever the decision at the trial code is 0."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if check_decision(decide_code(trial)) == 0:
            code = trial
    return code
