"""Read-back check of the whole-macro testbenches.

python3 -m lean_column.readback BENCH reads what the deck wrote into $SIGNOFF_DIR (or the folder given
as a second argument) and prints its figures as `name = value` lines.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import patterns as pat
from . import waves

SAMPLE_BEFORE_EDGE_NS = 1.0      # Q is sampled this long before the next rising edge
INITIAL_CHECK_NS = pat.FIRST_EDGE_NS - 1.0
PD_SETTLE_NS = 10.0              # from PD rising to the start of the wordline watch
WORDLINE_ON_V = 0.3              # below the access device's threshold at every corner


class ReadbackError(RuntimeError):
    pass


def sample_words(data, times_ns):
    """Q word at each time, against half the supply at that time."""
    time = waves.vector(data, "time")
    supply = waves.vector(data, "v(vdd)")
    q = [waves.vector(data, f"v(q{bit})") for bit in range(pat.BITS)]
    words = []
    for at_ns in times_ns:
        at = at_ns * 1e-9
        threshold = waves.value_at(time, supply, at) / 2
        words.append(sum(1 << bit for bit in range(pat.BITS) if waves.value_at(time, q[bit], at) > threshold))
    return words


def q_words(data, schedule):
    """Q word sampled at the end of every read cycle."""
    reads = [i for i, cycle in enumerate(schedule) if cycle.kind == "read"]
    times = [pat.edge_ns(i) + pat.PERIOD_NS - SAMPLE_BEFORE_EDGE_NS for i in reads]
    return dict(zip(reads, sample_words(data, times)))


def latest_sense_ns(data, edges_ns):
    """Latest edge-to-SAE delay over the reads; SAE must rise inside the time-step grid of the bench.

    Outside the grid ngspice may take steps too long for the latch to resolve, and a read would be
    decided by the simulator.
    """
    time = waves.vector(data, "time")
    sae = waves.vector(data, "sae")
    supply = waves.vector(data, "v(vdd)")
    latest = 0.0
    for edge in edges_ns:
        level = waves.value_at(time, supply, edge * 1e-9) / 2
        first, last = pat.SENSE_WINDOW_NS[pat.supply_class(2 * level)]
        found = waves.crossing(time, sae, level, edge * 1e-9, (edge + pat.HIGH_NS) * 1e-9, "rise")
        if found is None:
            raise ReadbackError(f"SAE never rises after the edge at {edge:g} ns")
        delay = found * 1e9 - edge
        if not first <= delay <= last - pat.DECISION_NS:
            raise ReadbackError(f"SAE rises {delay:.2f} ns after the edge at {edge:g} ns, outside "
                                f"{first:g} to {last - pat.DECISION_NS:g} ns of the time-step grid")
        latest = max(latest, delay)
    return latest


def bits_right(expected, read):
    """Count of bits read right; a read missing from `read` counts as four wrong bits."""
    count = 0
    for index, word in expected.items():
        if index in read:
            count += pat.BITS - bin((word ^ read[index]) & 0xF).count("1")
    return count


def load_initial(path):
    """Lines 'row column v(q) v(qb)' written by the deck before the first write."""
    cells = {}
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ReadbackError(f"{path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row, column, q, qb = int(fields[0]), int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError) as error:
            raise ReadbackError(f"{path}:{number}: cannot read {line!r}") from error
        if len(fields) != 4:
            raise ReadbackError(f"{path}:{number}: {len(fields)} fields")
        cells[(row, column)] = (q, qb)
    return cells


def initial_wrong(measured, wanted, supply):
    """Cells whose storage nodes are not both at the wanted rails (within 20 % of the supply)."""
    if set(measured) != set(wanted):
        missing = len(set(wanted) - set(measured))
        raise ReadbackError(f"initial state: {missing} cells missing, {len(measured)} measured")
    wrong = 0
    for cell, value in wanted.items():
        q, qb = measured[cell]
        for volts in (q, qb):
            if not -0.2 * supply <= volts <= 1.2 * supply:
                raise ReadbackError(f"initial state of cell {cell}: {volts} V is no measurement")
        high, low = (q, qb) if value else (qb, q)
        if high < 0.8 * supply or low > 0.2 * supply:
            wrong += 1
    return wrong


def read_energy_pj(data, schedule):
    """Supply energy per read word, over the read cycles of the schedule."""
    time = waves.vector(data, "time")
    power = -waves.vector(data, "v(vdd)") * waves.vector(data, "i(vdd)")
    start, stop, count = read_window(schedule)
    return waves.integral(time, power, start, stop) / count * 1e12


BLOCKS = {"array": ["array"], "rowdec": ["rowdec"], "ctrl": ["ctrl"],
          "slices": ["slice0", "slice1", "slice2", "slice3"]}
SLICE_PARTS = ["precharge", "csa", "latch"]
SPLIT_SLACK_PJ = 0.01            # a share below minus this is a sign or wiring error


def read_window(schedule):
    reads = [i for i, cycle in enumerate(schedule) if cycle.kind == "read"]
    if not reads or reads != list(range(reads[0], reads[-1] + 1)):
        raise ReadbackError("the read cycles of the schedule are not one block")
    return pat.edge_ns(reads[0]) * 1e-9, pat.edge_ns(reads[-1] + 1) * 1e-9, len(reads)


def energy_split_pj(data, schedule):
    """Energy per read word drawn from VDD by each block, and by slice 0's precharge, CSA and latch.

    The deck writes each share as a supply current into the block (positive when drawn).
    """
    start, stop, count = read_window(schedule)
    time = waves.vector(data, "time")
    supply = waves.vector(data, "v(vdd)")

    def energy(names):
        power = supply * sum(waves.vector(data, name) for name in names)
        return waves.integral(time, power, start, stop) / count * 1e12

    split = {f"{block}_pj": energy(names) for block, names in BLOCKS.items()}
    split |= {f"slice_{part}_pj": energy([part]) for part in SLICE_PARTS}
    negative = [name for name, value in split.items() if value < -SPLIT_SLACK_PJ]
    if negative:
        raise ReadbackError(f"negative energy share {', '.join(negative)}: meter sign or wiring")
    parts = sum(split[f"slice_{part}_pj"] for part in SLICE_PARTS)
    if parts > split["slices_pj"] / len(BLOCKS["slices"]) + SPLIT_SLACK_PJ:
        raise ReadbackError(f"slice 0 parts {parts:.3f} pJ exceed the slice share")
    return split


def powerdown(folder):
    """Supply current in power-down, wordlines in and after it, Q through it and the data after it."""
    plan = pat.powerdown_plan()
    data = waves.load(Path(folder) / "powerdown.txt")
    time = waves.vector(data, "time")
    figures = {}

    start, stop = plan.current_window
    supply_current = -waves.vector(data, "i(vdd)")
    figures["current_ua"] = waves.average(time, supply_current, start * 1e-9, stop * 1e-9) * 1e6

    # A wordline that is up when PD rises has PD_SETTLE_NS to fall.
    watch = [(PD_SETTLE_NS, plan.wake_ns + pat.FIRST_EDGE_NS)]
    watch += [(begin + PD_SETTLE_NS, end + pat.FIRST_EDGE_NS - pat.SETUP_NS - pat.EDGE_NS)
              for begin, end in plan.windows]
    highest = 0.0
    for row in range(pat.ROWS):
        wordline = waves.vector(data, f"wl{row}")
        for begin, end in watch:
            inside = (time >= begin * 1e-9) & (time <= end * 1e-9)
            if not inside.any():
                raise ReadbackError(f"no points between {begin} and {end} ns")
            highest = max(highest, float(wordline[inside].max()))
    figures["wl_max_mv"] = highest * 1e3

    words = pat.words_from_cells(plan.initial)
    first_read = plan.edges[0][1]
    held_at = [plan.windows[1][0] + 10.0, plan.windows[1][1] - 10.0, plan.windows[1][1] + 50.0]
    held = sample_words(data, held_at)
    figures["q_held_bits"] = min(pat.BITS - bin(word ^ words[first_read.address]).count("1") for word in held)

    figures["sae_latest_ns"] = latest_sense_ns(data, pat.completed_read_edges(plan))

    reads = [(time_ns, cycle) for time_ns, cycle, _ in plan.edges[3:]]
    read = sample_words(data, [t + pat.PERIOD_NS - SAMPLE_BEFORE_EDGE_NS for t, _ in reads])
    expected = {i: words[cycle.address] for i, (_, cycle) in enumerate(reads)}
    figures["bits_held"] = bits_right(expected, dict(enumerate(read)))
    return figures


def backstop(folder):
    """Wordline and CSA after the edge that follows the stuck read, and the reads after it."""
    plan = pat.backstop_plan()
    schedule = list(plan.schedule)
    data = waves.load(Path(folder) / "backstop.txt")
    time = waves.vector(data, "time")
    supply = waves.vector(data, "v(vdd)")
    stuck_row, _ = plan.rows
    start = pat.edge_ns(plan.stuck)
    next_edge = pat.edge_ns(plan.stuck + 1)

    sae = waves.vector(data, "sae")
    level = waves.value_at(time, supply, start * 1e-9) / 2
    if waves.crossing(time, sae, level, start * 1e-9, next_edge * 1e-9, "rise") is not None:
        raise ReadbackError("SAE rose in the read whose replica is held, so the hazard was not planted")

    # from just before the next edge to the end of the cycle it starts
    inside = (time >= (next_edge - pat.SETUP_NS) * 1e-9) & (time <= (next_edge + pat.PERIOD_NS - 1.0) * 1e-9)
    if inside.sum() < 2:
        raise ReadbackError("no points after the edge that follows the stuck read")
    figures = {"wordline_mv": float(waves.vector(data, f"wl{stuck_row}")[inside].max()) * 1e3,
               "csa_en_mv": float(waves.vector(data, "csa_en")[inside].max()) * 1e3}

    wordline = waves.vector(data, f"wl{stuck_row}")
    fall = waves.crossing(time, wordline, level, (start + pat.HIGH_NS) * 1e-9, (next_edge + pat.PERIOD_NS) * 1e-9, "fall")
    if fall is None:
        raise ReadbackError("the stuck wordline did not fall within the next cycle")
    figures["end_after_clk_fall_ns"] = fall * 1e9 - start - pat.HIGH_NS

    expected = {i: word for i, word in pat.expected_reads(schedule, pat.words_from_cells(pat.checkerboard_cells())).items()
                if i != plan.stuck}
    figures["bits_right"] = bits_right(expected, q_words(data, schedule))
    figures["sae_latest_ns"] = latest_sense_ns(data, [pat.edge_ns(i) for i in expected])
    return figures


def wordline_window(time, wordline, edge):
    """(start, stop) in s where the wordline of the cycle at edge (ns) is above WORDLINE_ON_V."""
    start, next_edge = edge * 1e-9, (edge + pat.PERIOD_NS) * 1e-9
    rise = waves.crossing(time, wordline, WORDLINE_ON_V, start, next_edge, "rise")
    if rise is None:
        raise ReadbackError(f"no wordline in the cycle at {edge:g} ns")
    fall = waves.crossing(time, wordline, WORDLINE_ON_V, rise, next_edge, "fall")
    if fall is None:
        raise ReadbackError(f"the wordline of the cycle at {edge:g} ns is still up at the next edge")
    return rise, fall


def largest_rise(time, values, start, stop):
    """Largest v(t) less the lowest value before t, over [start, stop] in s."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(grid, time, values)
    return float(np.max(sampled - np.minimum.accumulate(sampled)))


def discharged_bitline(time, data, column, start, stop):
    """Name of the bitline of a column that its cell or the write driver pulls down in [start, stop].

    Only that side can flip the cell when precharge pulls it up through the access device. The other
    side sits next to the cell's high node, and its own recovery and the coupling of the column
    select do it no harm.
    """
    inside = (time > start) & (time < stop)
    lowest = {name: float(np.min(waves.vector(data, name)[inside])) for name in (f"bl{column}", f"blb{column}")}
    return min(lowest, key=lowest.get)


def bitline_rises_mv(data, schedule):
    """Worst rise in mV of a discharged bitline while the wordline is on, for each kind of column.

    The half-selected columns count in reads and in writes, the written column in writes.
    """
    time = waves.vector(data, "time")
    worst = {"read": None, "write_halfselected": None, "write_column": None}
    for index, cycle in enumerate(schedule):
        if cycle.kind not in ("read", "write"):
            continue
        row, selected = pat.row_of(cycle.address), pat.column_of(cycle.address)
        start, stop = wordline_window(time, waves.vector(data, f"wl{row}"), pat.edge_ns(index))
        half = [bit * pat.COLUMNS + column for bit in range(pat.BITS) for column in range(pat.COLUMNS)
                if column != selected]
        groups = {"read": half} if cycle.kind == "read" else {
            "write_halfselected": half, "write_column": [bit * pat.COLUMNS + selected for bit in range(pat.BITS)]}
        for kind, columns in groups.items():
            for column in columns:
                name = discharged_bitline(time, data, column, start, stop)
                rise = largest_rise(time, waves.vector(data, name), start, stop) * 1e3
                worst[kind] = rise if worst[kind] is None else max(worst[kind], rise)
    missing = [kind for kind, value in worst.items() if value is None]
    if missing:
        raise ReadbackError(f"no cycle for {', '.join(missing)}")
    return {f"{kind}_rise_mv": value for kind, value in worst.items()}


def overlap(folder):
    """Bitline rise through an open access device at the end of each cycle, and the reads."""
    schedule = pat.overlap_schedule()
    data = waves.load(Path(folder) / "overlap.txt")
    rises = bitline_rises_mv(data, schedule)
    figures = {"bitline_rise_mv": max(rises.values()), **rises}
    expected = pat.expected_reads(schedule, pat.words_from_cells(pat.checkerboard_cells()))
    figures["bits_right"] = bits_right(expected, q_words(data, schedule))
    figures["sae_latest_ns"] = latest_sense_ns(data, pat.read_edges(schedule))
    return figures


def cal_entry(folder):
    """Reads and a write next to CAL cycles, with CAL launched on the hold side of the edges."""
    schedule = pat.cal_entry_schedule()
    data = waves.load(Path(folder) / "cal_entry.txt")
    expected = pat.expected_reads(schedule, pat.words_from_cells(pat.cal_entry_initial()))
    return {"bits_right": bits_right(expected, q_words(data, schedule)),
            "sae_latest_ns": latest_sense_ns(data, pat.read_edges(schedule))}


def run(bench, folder):
    folder = Path(folder)
    figures = {}
    if bench == "powerdown":
        return powerdown(folder)
    if bench == "backstop":
        return backstop(folder)
    if bench == "overlap":
        return overlap(folder)
    if bench == "cal_entry":
        return cal_entry(folder)
    if bench == "checkerboard":
        schedule = pat.checkerboard_schedule()
        words = {a: pat.checkerboard_word(a) for a in range(pat.WORDS)}
    elif bench in ("energy", "energy_split"):
        schedule = pat.energy_schedule()
        words = {a: pat.address_coded_word(a) for a in range(pat.WORDS)}
    else:
        raise ReadbackError(f"unknown bench {bench!r}")

    data = waves.load(folder / "read.txt")
    supply = waves.value_at(data["time"], waves.vector(data, "v(vdd)"), INITIAL_CHECK_NS * 1e-9)
    opposite = {cell: 1 - value for cell, value in pat.cells_from_words(words).items()}
    wrong = initial_wrong(load_initial(folder / "initial.txt"), opposite, supply)
    if wrong:
        raise ReadbackError(f"{wrong} cells did not start opposite to the pattern")
    figures["initial_cells_opposite"] = len(opposite)

    expected = pat.expected_reads(schedule)
    figures["bits_right"] = bits_right(expected, q_words(data, schedule))
    figures["sae_latest_ns"] = latest_sense_ns(data, pat.read_edges(schedule))
    if bench in ("energy", "energy_split"):
        figures["read_pj"] = read_energy_pj(data, schedule)
    if bench == "energy_split":
        split = energy_split_pj(waves.load(folder / "split.txt"), schedule)
        figures |= split
        blocks = sum(split[f"{block}_pj"] for block in BLOCKS)
        figures["outside_blocks_pj"] = figures["read_pj"] - blocks
    return figures


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m lean_column.readback BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("readback: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = run(argv[1], folder)
    except (ReadbackError, waves.WaveError, ValueError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
