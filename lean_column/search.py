"""Searches that steer a latch decision: the flip point of an input and the SAR trim search."""

from dataclasses import dataclass

CODE_BITS = 4
CODE_MAX = (1 << CODE_BITS) - 1
CAL_VOTES = 3             # CAL decisions per bit in the production trim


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


def walk_and_bisect(decide, stride, limit, steps):
    """Find where decide(value) changes from 0 (below) to 1 (above), starting from zero input.

    decide returns (decision, level). The search walks out in strides towards the flip and then
    halves the last stride `steps` times. It returns the zero point, whose level is the reference
    of an offset, and the two points that bracket the flip. A point where the latch does not
    decide (None) sits on the flip within the latch's own resolution and ends the search.
    """
    zero = Point(0.0, *decide(0.0))
    if zero.decision is None:
        # Undecided on zero only if it decides both ways one stride out; a dead latch raises.
        below, above = decide(-stride)[0], decide(stride)[0]
        if (below, above) != (0, 1):
            raise SearchError(f"no decision at zero, and {below} and {above} one stride out")
        return zero, zero, zero
    direction = 1 if check_decision(zero.decision) == 0 else -1
    last = zero
    while True:
        value = last.value + direction * stride
        if abs(value) > limit:
            raise SearchError(f"no flip within {limit:g} of zero")
        point = Point(value, *decide(value))
        if point.decision is None:
            return zero, point, point
        if check_decision(point.decision) != zero.decision:
            break
        last = point
    lo, hi = (last, point) if direction > 0 else (point, last)
    for _ in range(steps):
        middle = (lo.value + hi.value) / 2
        point = Point(middle, *decide(middle))
        if point.decision is None:
            return zero, point, point
        if check_decision(point.decision):
            hi = point
        else:
            lo = point
    return zero, lo, hi


def flip_level(lo, hi):
    """Measured level at the flip, taken midway between the bracketing points."""
    return (lo.level + hi.level) / 2


def majority(decisions):
    """Decision taken by most of an odd number of CAL decisions."""
    decisions = [check_decision(d) for d in decisions]
    if len(decisions) % 2 == 0:
        raise SearchError(f"{len(decisions)} decisions cannot give a majority")
    return 1 if 2 * sum(decisions) > len(decisions) else 0


def sar(decide_code):
    """MSB-first search that keeps a bit whenever the decision at the trial code is 0."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if check_decision(decide_code(trial)) == 0:
            code = trial
    return code
