"""Latch input kept through the decision, with SAE on time and moved about 100 ps each way.

python3 -m lean_column.saeskew runs in $SIGNOFF_DIR with the corner that signoff set, on the one-slice
read fixture at offset code 8 and the production load code.
"""

import os
import sys
from dataclasses import dataclass

from . import ngspice
from . import rin_select
from . import slicebench as sb
from . import waves

TITLE = "* lean-column SAE skew"
VECTORS = ("v(sae)", "v(xslice.so)", "v(xslice.sob)", "v(xslice.x)", "v(xslice.y)",
           "v(q)", "v(done)", "v(bl0)", "v(blb0)")
TARGET_PS = 100.0
WINDOW_PS = (70.0, 130.0)
SIZE_TOLERANCE_PS = 10.0      # sizing stops this close to the target
SIZE_RUNS = 5
CURRENT_TOLERANCE = 0.01
CURRENT_RUNS = 8


class SkewError(RuntimeError):
    pass


# SKEW ELEMENTS
# Both sit in the fixture's copy of the SAE driver and are sized at the corner, because the same
# element moves SAE about twice as far at ss, 1.4 V, 0 C as at sf, 1.4 V, 85 C.

def early_lines(ratio):
    """A PMOS beside the detector's own raises its switch point, so it trips earlier on the falling RBL.
    The skew follows w/l almost linearly, so the search runs on that ratio."""
    # 0.42 um wide down to the minimum length, wider beyond it: the RBL falls fastest at the high
    # supply, where w/l = 2.8 gave only 60 to 80 ps.
    length = max(0.42 / ratio, 0.15)
    width = ratio * length
    return [
        "* SAE EARLY",
        f"xskew_early rbld RBL VDDG VDD sky130_fd_pr__pfet_01v8 w={width:.4g} l={length:.4g} "
        f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}",
    ]


def late_lines(width):
    return [
        "* SAE LATE: a MIM capacitor on the node between the SAE gates",
        f"xskew_late sae_x 0 sky130_fd_pr__cap_mim_m3_1 w={width:.4g} l=1",
    ]


@dataclass(frozen=True)
class Element:
    name: str
    size: str                 # name of the swept size in the printed figures
    lines: object
    first: float
    second: float
    low: float
    high: float


EARLY = Element("early", "w_over_l", early_lines, first=1.6, second=2.4, low=1.0, high=8.0)
LATE = Element("late", "w_um", late_lines, first=1.2, second=2.2, low=1.0, high=8.0)


# MEASUREMENTS

@dataclass(frozen=True)
class Read:
    data: int
    sae: float                # SAE at half the supply, s
    sense_mv: float           # so - sob at SAE, towards the data (> 0 for a right sign)
    split_mv: float           # the same when the latch outputs are half the supply apart
    decision: object          # 0, 1 or None

    @property
    def kept_pct(self):
        """A signal of the wrong sign at SAE keeps nothing of the right one."""
        if self.sense_mv <= 0:
            return 0.0
        return 100.0 * self.split_mv / self.sense_mv

    @property
    def right(self):
        return self.decision == self.data


def first_crossing(time, values, level, start, direction, name):
    found = waves.crossing(time, values, level, start, time[-1], direction)
    if found is None:
        raise waves.WaveError(f"{name} never {direction}s through {level:.3g} V after {start:.3g} s")
    return found


def split_time(time, x, y, supply, start):
    """First time after `start` that the latch outputs are half the supply apart.

    Both outputs rise together before they split, so one output passing half the supply is not yet
    a decision."""
    return first_crossing(time, abs(x - y), supply / 2, start, "rise", "|x - y|")


def measure_read(data, vectors, supply, stop):
    """A read of stored value `data` from its wrdata vectors, the run ending at `stop`."""
    if data not in (0, 1):
        raise ValueError(f"data {data!r}")
    time = waves.vector(vectors, "time")
    sae = first_crossing(time, waves.vector(vectors, "v(sae)"), supply / 2, sb.STROBE, "rise", "SAE")
    differential = waves.vector(vectors, "v(xslice.so)") - waves.vector(vectors, "v(xslice.sob)")
    split = split_time(time, waves.vector(vectors, "v(xslice.x)"), waves.vector(vectors, "v(xslice.y)"), supply, sae)
    sign = 1.0 if data else -1.0
    ends = {"q_end": waves.value_at(time, waves.vector(vectors, "v(q)"), stop - 10e-12),
            "done_end": waves.value_at(time, waves.vector(vectors, "v(done)"), stop - sb.Q_SETTLE)}
    return Read(data, sae,
                sign * waves.value_at(time, differential, sae) * 1e3,
                sign * waves.value_at(time, differential, split) * 1e3,
                sb.decision(ends, supply))


def skew_ps(base, moved, direction):
    """How far `moved` SAE lies from `base` in the named direction, ps."""
    shift = (moved.sae - base.sae) * 1e12
    return -shift if direction == "early" else shift


def check_skew(name, value):
    if not WINDOW_PS[0] <= value <= WINDOW_PS[1]:
        raise SkewError(f"SAE {name} by {value:.1f} ps, outside {WINDOW_PS[0]:g} to {WINDOW_PS[1]:g} ps")


def worst_skew(values):
    """The skew farthest from the target."""
    return max(values, key=lambda value: abs(value - TARGET_PS))


def figures(reads, skews):
    """reads: {skew: [Read]} with skew none, early and late; skews: {early, late: [ps]}."""
    every = [read for group in reads.values() for read in group]
    out = {}
    for name, group in reads.items():
        for read in group:
            tag = f"{name}_q{read.data}"
            out[f"sae_ns_{tag}"] = read.sae * 1e9
            out[f"sense_mv_{tag}"] = read.sense_mv
            out[f"split_mv_{tag}"] = read.split_mv
            out[f"kept_pct_{tag}"] = read.kept_pct
            out[f"right_{tag}"] = int(read.right)
    out["kept_pct"] = min(read.kept_pct for read in every)
    out["wrong_reads"] = sum(not read.right for read in every)
    out["sense_mv"] = min(read.sense_mv for read in reads["none"])
    out["early_ps"] = worst_skew(skews["early"])
    out["late_ps"] = worst_skew(skews["late"])
    return out


# SEARCHES

def settle_current(cell_at, read_at, start, tolerance=CURRENT_TOLERANCE, runs=CURRENT_RUNS):
    """Cell current consistent with the bitline level that it gives in a read.

    cell_at(level) is the cell's current with its bitline at `level`; read_at(current) returns a read
    drawing `current` and its bitline level at SAE. Returns the current and that read.
    """
    current = cell_at(start)
    for _ in range(runs):
        read, level = read_at(current)
        following = cell_at(level)
        if abs(following - current) <= tolerance * abs(current):
            return current, read
        # The bitline level swings the other way at each step, so the step is halved.
        current = (current + following) / 2
    raise SkewError(f"cell current not settled after {runs} reads (last {current * 1e6:.2f} uA)")


def size_for(skew_at, element, target=TARGET_PS, tolerance=SIZE_TOLERANCE_PS, runs=SIZE_RUNS):
    """Secant search of the element's size for a skew of `target` ps.

    skew_at(size) returns the skew in ps and a result to keep; returns the size and that result.
    """
    tried = []
    size = element.first
    for index in range(runs):
        skew, result = skew_at(size)
        if abs(skew - target) <= tolerance:
            return size, result
        tried.append((size, skew))
        if index == 0:
            size = element.second
            continue
        (a, skew_a), (b, skew_b) = tried[-2:]
        if skew_b == skew_a:
            break
        size = min(max(b + (target - skew_b) * (b - a) / (skew_b - skew_a), element.low), element.high)
        if size == b:
            break
    steps = ", ".join(f"{size:.3g}: {skew:.0f} ps" for size, skew in tried)
    raise SkewError(f"SAE {element.name}: no {element.size} from {element.low:g} to {element.high:g} "
                    f"gives {target:g} ps ({steps})")


# BENCH

def deck(state, extra=()):
    lines = [TITLE, ngspice.includes(sb.FIXTURE_CELLS)] + sb.fixture(state) + list(extra)
    lines += [
        "* CELL CURRENT PROBE: a replica cell, wordline high, its bitline held by the bench",
        "xcell_probe cell_probe_bl VDD VDD 0 lean_column_array_replica",
        f"vcell_probe cell_probe_bl 0 dc {state.supply:.6g}",
    ]
    return "\n".join(lines + [".end", ""])


class SkewBench:
    """One ngspice session on the fixture with one set of skew elements."""

    def __init__(self, session, folder, state, tag):
        self.session = session
        self.folder = folder
        self.state = state
        self.tag = tag
        sb.check_bias(session, state.supply)
        # The probe's current is read by op, which keeps only the saved vectors once a save is given.
        session.command(f"set wr_vecnames\nset wr_singlescale\nsave {' '.join(VECTORS)} i(vcell_probe)")

    def cell_current(self, level):
        out = self.session.command(f"alter vcell_probe dc={level:.6g}\nop\nprint i(vcell_probe)")
        current = -ngspice.parse(out, ["i(vcell_probe)"])["i(vcell_probe)"]
        if not 1e-6 < current < 1e-3:
            raise ngspice.SimulationError(f"cell current {current:.3g} A with the bitline at {level:.3g} V")
        return current

    def read(self, data, current):
        state = self.state.with_(inject=current if data else -current)
        stop = sb.stop_time(state)
        name = f"{self.tag}_q{data}.txt"
        self.session.command("\n".join(sb.alter_lines(state) + [
            f"tran {sb.TSTEP} {stop:.6g}", f"wrdata {name} {' '.join(VECTORS)}"]))
        vectors = waves.load(self.folder / name)
        read = measure_read(data, vectors, state.supply, stop)
        if not sb.STROBE < read.sae <= sb.sae_time(state) + sb.GATES:
            raise ngspice.SimulationError(f"SAE at {read.sae:.3g} s, outside the read window")
        time = waves.vector(vectors, "time")
        bitline = waves.vector(vectors, "v(blb0)" if data else "v(bl0)")
        return read, waves.value_at(time, bitline, read.sae)


def run():
    supply = float(os.environ["SIGNOFF_VDD"])
    load_code = rin_select.select(os.environ["SIGNOFF_PROCESS"])
    folder = ngspice.work_dir()
    state = sb.State(supply, load_code=load_code)

    with ngspice.Session(deck(state), folder / "saeskew_none.sp") as session:
        bench = SkewBench(session, folder, state, "saeskew_none")
        current, first = settle_current(bench.cell_current, lambda amps: bench.read(0, amps), supply)
        reads = {"none": [first, bench.read(1, current)[0]]}

    def skewed(element, size):
        tag = f"saeskew_{element.name}_{size:.3g}"
        with ngspice.Session(deck(state, element.lines(size)), folder / f"{tag}.sp") as session:
            bench = SkewBench(session, folder, state, tag)
            group = [bench.read(data, current)[0] for data in (0, 1)]
        skews = [skew_ps(base, moved, element.name) for base, moved in zip(reads["none"], group)]
        return worst_skew(skews), (group, skews)

    skews = {}
    sizes = {}
    for element in (EARLY, LATE):
        size, (group, values) = size_for(lambda value: skewed(element, value), element)
        for value in values:
            check_skew(element.name, value)
        reads[element.name] = group
        skews[element.name] = values
        sizes[f"{element.name}_{element.size}"] = size

    return {**figures(reads, skews), **sizes, "cell_ua": current * 1e6, "load_code": load_code}


def main():
    return ngspice.print_figures("saeskew", run, (KeyError, ValueError, ngspice.SimulationError, waves.WaveError,
                                                  sb.DecisionError, SkewError))


if __name__ == "__main__":
    sys.exit(main())
