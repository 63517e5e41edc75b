"""Searches that steer a latch decision: the flip point of an input and the SAR trim search."""

import math
from dataclasses import dataclass

CODE_BITS = 4
CODE_MAX = (1 << CODE_BITS) - 1
CAL_VOTES = 3             # CAL decisions per bit in the production trim
GUIDED_PROBES = 4         # probes of a guided search before the walk and bisection go on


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


@dataclass(frozen=True)
class Guide:
    """What earlier searches of the same sample say about the next one."""
    trip: float         # level at the flip of a search without offset
    slope: float        # level per unit input
    drift: float = 0.0  # rise of the level at the flip per unit of offset

    def trip_from(self, zero_level):
        """Level at the flip of a search whose zero point has zero_level."""
        return (self.trip - self.drift * zero_level) / (1 - self.drift)


def guide_from(flips, drift=0.0):
    """Guide from earlier results (zero, lo, hi) of walk_and_bisect, or None without a usable one."""
    trips, chords = [], []
    for zero, lo, hi in flips:
        level = flip_level(lo, hi)
        trips.append(level - drift * (level - zero.level))
        value = (lo.value + hi.value) / 2
        if value != 0 and (level - zero.level) / value > 0:
            chords.append((abs(value), (level - zero.level) / value))
    if not chords:
        return None
    return Guide(sum(trips) / len(trips), max(chords)[1], drift)


def walk_and_bisect(decide, stride, limit, steps, guide=None):
    """Find where decide(value) changes from 0 (below) to 1 (above), starting from zero input.

    decide returns (decision, level). The search walks out in strides towards the flip and then
    halves the last stride `steps` times. It returns the zero point, whose level is the reference
    of an offset, and the two points that bracket the flip. A point where the latch does not
    decide (None) sits on the flip within the latch's own resolution and ends the search.

    With a guide, the first GUIDED_PROBES probes go where the measured level is expected to reach
    the guide's level at the flip. The walk and the bisection then go on from the nearest points
    on either side. Every probe lies on the grid of the last halving, so the bracket is the same
    grid cell as without a guide.
    """
    cell = stride / 2 ** steps
    cells = 2 ** steps
    last = int(limit / stride + 1e-9) * cells
    zero = Point(0.0, *decide(0.0))
    if zero.decision is None:
        # Undecided on zero only if it decides both ways one stride out; a dead latch raises.
        below, above = decide(-stride)[0], decide(stride)[0]
        if (below, above) != (0, 1):
            raise SearchError(f"no decision at zero, and {below} and {above} one stride out")
        return zero, zero, zero
    direction = 1 if check_decision(zero.decision) == 0 else -1
    inner, outer = (0, zero), None          # (grid position, point) nearest the flip on either side
    points = [zero]

    def probe(position):
        """Probe a grid position; the point is returned only when the latch left it undecided."""
        nonlocal inner, outer
        value = direction * position * cell
        point = Point(value, *decide(value))
        points.append(point)
        if point.decision is None:
            return point
        if check_decision(point.decision) == zero.decision:
            inner = max(inner, (position, point), key=lambda item: item[0])
        elif outer is None or position < outer[0]:
            outer = (position, point)
        return None

    # GUIDED PROBES
    # Each probe goes to the edge of the grid cell where the flip is expected, but a probe that
    # lands on the same side as the one before it sets the next one at least twice as far away.
    if guide is not None:
        gap, side = 1, None
        for _ in range(GUIDED_PROBES):
            if outer is None and inner[0] >= last or outer is not None and outer[0] - inner[0] == 1:
                break
            guess = predict(points, guide) / (direction * cell)
            if not math.isfinite(guess):
                guess = last
            if side is None:
                position = round(guess)
            elif side == "inner":
                position = max(math.ceil(guess), inner[0] + gap)
            else:
                position = min(math.floor(guess), outer[0] - gap)
            position = min(max(position, inner[0] + 1), last if outer is None else outer[0] - 1)
            undecided = probe(position)
            if undecided:
                return zero, undecided, undecided
            now = "inner" if inner[0] == position else "outer"
            gap = min(2 * gap, cells) if now == side else 1
            side = now

    # WALK
    while outer is None:
        if inner[0] >= last:
            raise SearchError(f"no flip within {limit:g} of zero")
        undecided = probe(min(inner[0] + cells, last))
        if undecided:
            return zero, undecided, undecided

    # BISECTION
    while outer[0] - inner[0] > 1:
        undecided = probe((inner[0] + outer[0]) // 2)
        if undecided:
            return zero, undecided, undecided
    lo, hi = (inner[1], outer[1]) if direction > 0 else (outer[1], inner[1])
    return zero, lo, hi


def predict(points, guide):
    """Input at which the level is expected to reach the guide's level at the flip.

    points start with the zero point. Between two of them the level is interpolated, beyond them
    it is extended from the two outermost, and with the zero point alone the guide's slope is used.
    """
    ordered = sorted(points, key=lambda point: point.value)
    trip = guide.trip_from(points[0].level)
    pairs = list(zip(ordered, ordered[1:]))
    for a, b in pairs:
        if min(a.level, b.level) <= trip <= max(a.level, b.level) and a.level != b.level:
            return a.value + (trip - a.level) * (b.value - a.value) / (b.level - a.level)
    if pairs:
        a, b = pairs[0] if abs(trip - ordered[0].level) < abs(trip - ordered[-1].level) else pairs[-1]
        slope = (b.level - a.level) / (b.value - a.value)
        if slope * guide.slope > 0:
            near = a if abs(trip - a.level) < abs(trip - b.level) else b
            return near.value + (trip - near.level) / slope
    near = min(ordered, key=lambda point: abs(trip - point.level))
    return near.value + (trip - near.level) / guide.slope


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
