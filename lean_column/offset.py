"""Sense offset of one slice and one mismatch sample, before trim and at the code the CAL search finds.

python3 -m lean_column.offset runs in $SIGNOFF_DIR with the corner and sample that signoff set. One
ngspice session holds the sample through the CAL search at the production condition and the read
bisections at the corner's own supply and temperature.
"""

import os
import sys
from dataclasses import dataclass

from . import ngspice
from . import rin_select
from . import search
from . import slicebench as sb

STRIDE = 8e-6             # walk from zero injection towards the flip, A
LIMIT = 80e-6             # largest injection tried, A
STEPS = 5                 # halvings of the last stride, 0.25 uA or about 0.3 mV at the latch input
RANGE_STEPS = 3           # 1 uA, enough for the end of the trim range
# From code 8 to the end of the range, the latch-input level at the flip moved by 3.6 to 7.4 % of
# the change in offset (3 samples at each of tt, ss and sf). It only places the first probes of a
# guided search.
TRIP_DRIFT = 0.055
TITLE = "* lean-column slice offset sample"


@dataclass
class Offset:
    code: int
    mv: float             # latch-input differential at the flip less that at zero injection


class OffsetBench:
    """Drives one ngspice session; every call is one transient of the fixture."""

    def __init__(self, session, supply, temp, load_code=0):
        self.session = session
        self.supply = supply
        self.temp = temp
        self.load_code = load_code
        self.current_temp = temp
        self.sae = {}             # SAE time by mode, supply and temperature, from the first run
        self.flips = []           # (zero, lo, hi) of every read search at the corner

    def set_temp(self, temp):
        if temp != self.current_temp:
            self.session.command(f"option temp={temp:g}")
            self.current_temp = temp

    def transient(self, state):
        key = (state.mode, state.supply, self.current_temp)
        known = self.sae.get(key)
        out = self.session.command("\n".join(sb.alter_lines(state) + sb.transient_lines(state, known)))
        values = ngspice.parse(out, sb.TRANSIENT_NAMES)
        sb.check_sae(values, state, known)
        self.sae.setdefault(key, values["t_sae"])
        return values, values["so_sae"] - values["sob_sae"]

    def read(self, state):
        values, level = self.transient(state)
        return sb.decision(values, state.supply), level

    def offset(self, code, steps=STEPS):
        """Offset in the read configuration at the corner's own supply and temperature.

        The searches after the first start where the earlier ones place the flip."""
        self.set_temp(self.temp)
        state = sb.State(self.supply, mode="read", code=code, load_code=self.load_code)
        guide = search.guide_from(self.flips, TRIP_DRIFT)
        zero, lo, hi = search.walk_and_bisect(lambda current: self.read(state.with_(inject=current)),
                                              STRIDE, LIMIT, steps, guide)
        self.flips.append((zero, lo, hi))
        return Offset(code, (search.flip_level(lo, hi) - zero.level) * 1e3)

    def cal_decision(self, code):
        """Majority of CAL_VOTES CAL cycles at the trial code, as the production trim takes it."""
        state = sb.State(sb.PRODUCTION[0], mode="cal", code=code, load_code=self.load_code)
        votes = []
        while max(votes.count(0), votes.count(1)) <= search.CAL_VOTES // 2:
            decision, _ = self.read(state)
            # A latch still undecided at the end of the window has not said Q = 0, so it votes 1.
            votes.append(1 if decision is None else decision)
        # The cycles left once a majority stands cannot change it and are not simulated.
        return search.majority(votes + [votes[-1]] * (search.CAL_VOTES - len(votes)))

    def trim_code(self):
        """SAR search in CAL at the production supply and temperature."""
        self.set_temp(sb.PRODUCTION[1])
        return search.sar(self.cal_decision)


def figures(untrimmed, trimmed, extreme):
    """Printed figures from the offsets at code 8, at the found code and at the end of the range."""
    steps = abs(extreme.code - 8)
    span = abs(untrimmed.mv - extreme.mv)
    return {
        "untrimmed_mv": abs(untrimmed.mv),
        "trimmed_mv": abs(trimmed.mv),
        "trim_headroom_mv": span - abs(untrimmed.mv),
        "code": trimmed.code,
        "step_mv": span / steps,
        "range_mv": span,
    }


def extreme_code(untrimmed):
    """A positive offset needs a higher code, which favours Q = 1."""
    return search.CODE_MAX if untrimmed.mv >= 0 else 0


def run():
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    # The load code is set first in production, from the die's skew class.
    load_code = rin_select.select(os.environ["SIGNOFF_PROCESS"])
    folder = ngspice.work_dir()
    state = sb.State(supply, load_code=load_code)
    deck = "\n".join([TITLE, ngspice.includes(sb.FIXTURE_CELLS)] + sb.fixture(state) + [".end", ""])
    with ngspice.Session(deck, folder / "offset.sp") as session:
        sb.check_bias(session, supply)
        bench = OffsetBench(session, supply, temp, load_code)
        code = bench.trim_code()
        untrimmed = bench.offset(8)
        trimmed = untrimmed if code == 8 else bench.offset(code)
        extreme = bench.offset(extreme_code(untrimmed), RANGE_STEPS)
    return {**figures(untrimmed, trimmed, extreme), "load_code": load_code}


def main():
    return ngspice.print_figures("offset", run, (KeyError, ngspice.SimulationError, search.SearchError, sb.DecisionError))


if __name__ == "__main__":
    sys.exit(main())
