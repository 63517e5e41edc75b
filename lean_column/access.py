"""Read access and its stages, from the waveforms of the access testbench.

Access is taken from the 50 % point of the address edge at the source to the Q pin crossing half the
supply. Every Q bit that changes between consecutive reads gives one figure, rising or falling; the worst
is reported with the stages of that read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import netlist
from . import ngspice
from . import patterns as pat
from . import waves
from .readback import ReadbackError, latest_sense_ns

STALE_WINDOW_NS = 0.2       # the wordline must be this far up before the bitline watch ends
SETTLED_BEFORE_FALL_NS = 0.5

# BENCH DECK
DECK = Path("benches/access.sp")
TOP = Path("spice/lean_column.sp")
OTHER_CELLS = ("lean_column_array", "lean_column_rowdec", "lean_column_ctrl", "lean_column_col", "lean_column_slice")
SLICE = "xmac.xslice0"
SCHEMATIC_PROBE = f"@m.{SLICE}.xsource_so.m{netlist.SOURCE_MODEL}[id]"
# signoff's own start-up lines for a deck run, which a command run does not get
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def launch_ns(index):
    return pat.edge_ns(index) - pat.SETUP_NS


def q_transitions(schedule):
    """(cycle, bit, direction) for every Q bit that must change, from the second read on."""
    expected = pat.expected_reads(schedule)
    reads = sorted(expected)
    result = []
    for before, after in zip(reads, reads[1:]):
        changed = expected[before] ^ expected[after]
        for bit in range(pat.BITS):
            if changed >> bit & 1:
                result.append((after, bit, "rise" if expected[after] >> bit & 1 else "fall"))
    return result


def first_crossing(data, name, level, start_ns, direction):
    time = waves.vector(data, "time")
    stop = min(start_ns + pat.PERIOD_NS, time[-1] * 1e9)
    found = waves.crossing(time, waves.vector(data, name), level, start_ns * 1e-9, stop * 1e-9, direction)
    if found is None:
        raise ReadbackError(f"{name} never {direction}s after {start_ns:.2f} ns")
    return found * 1e9


def access_times(data, schedule):
    """[(access ns, cycle, bit, direction)] for every expected Q change."""
    time = waves.vector(data, "time")
    supply = waves.vector(data, "v(vdd)")
    result = []
    for index, bit, direction in q_transitions(schedule):
        start = launch_ns(index)
        level = waves.value_at(time, supply, start * 1e-9) / 2
        crossed = first_crossing(data, f"v(q{bit})", level, start, direction)
        result.append((crossed - start, index, bit, direction))
    return result


def stages(data, schedule, index, bit):
    """Address edge to wordline, wordline to SAE and SAE to DONE of one bit, for one read."""
    time = waves.vector(data, "time")
    supply = waves.value_at(time, waves.vector(data, "v(vdd)"), launch_ns(index) * 1e-9)
    row = pat.row_of(schedule[index].address)
    start = launch_ns(index)
    wordline = first_crossing(data, f"wl{row}", supply / 2, start, "rise")
    sense = first_crossing(data, "sae", supply / 2, start, "rise")
    done = first_crossing(data, f"done{bit}", supply / 2, start, "rise")
    return {"address_to_wordline_ns": wordline - start, "wordline_to_sae_ns": sense - wordline,
            "sae_to_done_ns": done - sense}


def stale_write_drop_mv(data, schedule):
    """Drop of the column-3 bitlines before the wordline of the read that follows the write of word 63."""
    after = [i for i in range(1, len(schedule))
             if schedule[i].kind == "read" and schedule[i - 1] == pat.Cycle("write", 63, 0x0)]
    if not after:
        raise ReadbackError("the schedule has no read after the write of word 63")
    index = after[0]
    time = waves.vector(data, "time")
    supply = waves.value_at(time, waves.vector(data, "v(vdd)"), pat.edge_ns(index) * 1e-9)
    row = pat.row_of(schedule[index].address)
    rise = first_crossing(data, f"wl{row}", supply / 2, pat.edge_ns(index), "rise")
    inside = (time >= pat.edge_ns(index) * 1e-9) & (time <= (rise - STALE_WINDOW_NS) * 1e-9)
    if not inside.any():
        raise ReadbackError("no points between the clock edge and the wordline")
    lowest = min(waves.vector(data, f"{side}{column}")[inside].min()
                 for side in ("bl", "blb") for column in (3, 7, 11, 15))
    return (supply - lowest) * 1e3


def source_current(data, schedule):
    """Current-source current at SAE in the first read after a write and after idle cycles,
    against its value at the end of the closing CAL cycle."""
    time = waves.vector(data, "time")
    current = waves.vector(data, "i_source")
    supply = waves.vector(data, "v(vdd)")

    def at_sae(index):
        level = waves.value_at(time, supply, pat.edge_ns(index) * 1e-9) / 2
        return waves.value_at(time, current, first_crossing(data, "sae", level, pat.edge_ns(index), "rise") * 1e-9)

    after_write = next(i for i in range(1, len(schedule))
                       if schedule[i].kind == "read" and schedule[i - 1].kind == "write")
    after_idle = next(i for i in range(1, len(schedule))
                      if schedule[i].kind == "read" and schedule[i - 1].kind == "idle")
    calibration = next(i for i, cycle in enumerate(schedule) if cycle.kind == "cal")
    settled = waves.value_at(time, current, (pat.edge_ns(calibration) + pat.HIGH_NS - SETTLED_BEFORE_FALL_NS) * 1e-9)
    if settled <= 0:
        raise ReadbackError(f"settled source current {settled} A is not positive")
    figures = {"source_ua_settled": settled * 1e6}
    for name, index in (("after_write", after_write), ("after_idle", after_idle)):
        value = at_sae(index)
        figures[f"source_ua_{name}"] = value * 1e6
        figures[f"source_error_pct_{name}"] = abs(value / settled - 1) * 100
    return figures


def sense_signal_mv(data, schedule):
    """Smallest latch-input differential |SO - SOB| at SAE's half-supply point over every read and bit."""
    time = waves.vector(data, "time")
    supply = waves.vector(data, "v(vdd)")
    smallest = None
    for edge in pat.read_edges(schedule):
        level = waves.value_at(time, supply, edge * 1e-9) / 2
        sense = first_crossing(data, "sae", level, edge, "rise") * 1e-9
        for bit in range(pat.BITS):
            signal = abs(waves.value_at(time, waves.vector(data, f"so{bit}"), sense)
                         - waves.value_at(time, waves.vector(data, f"sob{bit}"), sense)) * 1e3
            smallest = signal if smallest is None else min(smallest, signal)
    if smallest is None:
        raise ReadbackError("the schedule has no read")
    return smallest


def run(folder):
    schedule = pat.access_schedule()
    data = waves.load(Path(folder) / "access.txt")
    times = access_times(data, schedule)
    worst = max(times)
    figures = {"access_ns": worst[0]}
    for direction in ("rise", "fall"):
        figures[f"access_{direction}_ns"] = max(t for t, _, _, d in times if d == direction)
    figures.update(stages(data, schedule, worst[1], worst[2]))
    figures["done_to_q_ns"] = worst[0] - sum(figures[k] for k in
                                                ("address_to_wordline_ns", "wordline_to_sae_ns", "sae_to_done_ns"))
    figures["stale_write_drop_mv"] = stale_write_drop_mv(data, schedule)
    figures.update(source_current(data, schedule))
    figures["sae_latest_ns"] = latest_sense_ns(data, pat.read_edges(schedule))
    figures["sense_mv"] = sense_signal_mv(data, schedule)
    return figures


def probe(name):
    return f"@m.{SLICE}.{name.lower()}.m{netlist.SOURCE_MODEL}[id]"


def bench_deck(template, includes, fingers, root):
    """The access deck with the cells that signoff made, and the source probe on every finger."""
    lines = template.splitlines()
    include = [i for i, line in enumerate(lines) if line.split()[:2] == [".include", str(TOP)]]
    save = [i for i, line in enumerate(lines) if line.strip().lower() == f"save {SCHEMATIC_PROBE}".lower()]
    let = [i for i, line in enumerate(lines) if line.strip().lower() == f"let i_source = {SCHEMATIC_PROBE}".lower()]
    if len(include) != 1 or len(save) != 1 or len(let) != 1:
        raise ReadbackError("the access deck lacks its top-level include or its source probe")
    total = " ".join(f"+ {probe(name)}" for name, _ in fingers)
    lines[include[0]] = includes.rstrip("\n")
    lines[save[0]] = "save " + " ".join(probe(name) for name, _ in fingers)
    lines[let[0]] = f"let i_source = 0 {total}"
    return "\n".join(lines).replace("$ROOT", str(root)) + "\n"


def simulate():
    """Run the access deck at the corner signoff set, on the netlist it made, in $SIGNOFF_DIR."""
    folder = ngspice.work_dir()
    _, cells = ngspice.signoff_files()
    root = Path.cwd().resolve()
    includes = ngspice.includes(OTHER_CELLS) + f".include {(root / TOP)}\n"
    fingers = netlist.source_fingers(cells.read_text())
    deck = bench_deck((root / DECK).read_text(), includes, fingers, root)
    path = folder / "access.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=ngspice.ENVIRONMENT)
    text = result.stdout + result.stderr
    path.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"ngspice exit {result.returncode}, see {path.with_suffix('.log')}")
    ngspice.check(text, str(path))
    print(f"source_fingers = {len(fingers)}")
    return folder


def main(argv):
    if argv[1:2] == ["--simulate"]:
        try:
            folder = simulate()
        except (ngspice.SimulationError, netlist.NetlistError, ReadbackError, OSError) as error:
            print(f"access: {error}", file=sys.stderr)
            return 1
        argv = argv[:1] + [str(folder)]
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("access: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = run(folder)
    except (ReadbackError, waves.WaveError, ValueError, StopIteration) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
