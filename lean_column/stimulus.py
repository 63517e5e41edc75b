"""Write the pin stimulus and initial cell states of the whole-macro testbenches.

python3 -m lean_column.stimulus [OUTPUT_FOLDER] writes one include file per bench.
"""

import sys
from pathlib import Path

from . import patterns as pat
from .rin_select import TABLE as LOAD_CODES

MACRO = "xmac"
PINS = ["CE", "WE", "CAL"] + [f"A{i}" for i in range(6)] + [f"D{i}" for i in range(4)]


def ns(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


class Waveform:
    """Piecewise-linear logic level with 50 % points at the requested times."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def set(self, at_ns, level):
        if level == self.level:
            return
        start = at_ns - pat.EDGE_NS / 2
        if start <= self.points[-1][0]:
            raise ValueError(f"edge at {at_ns} ns overlaps the previous one")
        self.points.append((start, self.level))
        self.points.append((at_ns + pat.EDGE_NS / 2, level))

    def spice(self):
        pairs = [f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in self.points]
        lines = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
        return "pwl(" + "\n+ ".join(lines) + ")"


def pin_levels(cycle, previous):
    """Levels of CE, WE, A and D for one cycle; idle cycles keep the bus still."""
    if cycle.kind in ("idle", "cal_idle"):
        levels = dict(previous)
        levels["CE"] = 0
        levels["CAL"] = int(cycle.kind == "cal_idle")
        return levels
    levels = {"CE": 1, "WE": int(cycle.kind == "write"), "CAL": int(cycle.kind == "cal")}
    for i in range(6):
        levels[f"A{i}"] = (cycle.address >> i) & 1
    for i in range(4):
        levels[f"D{i}"] = (cycle.data >> i) & 1 if cycle.kind == "write" else previous.get(f"D{i}", 0)
    return levels


def input_waves(schedule, launch):
    """launch is 'hold' (change 0.5 ns after the previous edge) or 'setup' (0.5 ns before own edge)."""
    waves = {pin: Waveform() for pin in PINS}
    previous = {pin: 0 for pin in PINS}
    for index, cycle in enumerate(schedule):
        levels = pin_levels(cycle, previous)
        if launch == "hold":
            at = pat.edge_ns(index - 1) + pat.HOLD_NS if index else pat.EDGE_NS
        elif launch == "setup":
            at = pat.edge_ns(index) - pat.SETUP_NS
        else:
            raise ValueError(launch)
        for pin in PINS:
            waves[pin].set(at, levels[pin])
        previous = levels
    return waves


def clock_wave(cycles, parked=()):
    """Rising edges at edge_ns(k); cycles listed in parked keep the clock high after their edge."""
    wave = Waveform()
    for index in range(cycles):
        wave.set(pat.edge_ns(index), 1)
        if index not in parked:
            wave.set(pat.edge_ns(index) + pat.HIGH_NS, 0)
    return wave


def sources(waves, pd=None):
    lines = [f"vpd pd_source 0 {pd.spice() if pd else 0}", f"rpd pd_source PD {pat.SOURCE_OHM:g}"]
    for pin, wave in waves.items():
        lines.append(f"v{pin.lower()} {pin.lower()}_source 0 {wave.spice()}")
        lines.append(f"r{pin.lower()} {pin.lower()}_source {pin} {pat.SOURCE_OHM:g}")
    return lines


def grid_times(edges, window):
    """Breakpoint times (ns) of the windows after each edge, for one supply class."""
    step = pat.grid_step_ns(window)
    times = []
    for edge in sorted(edges):
        if times and edge + window[0] <= times[-1]:
            raise ValueError(f"sense window after {edge} ns overlaps the previous one")
        times += [edge + window[0] + k * step for k in range(pat.GRID_INTERVALS + 1)]
    return times


def step_grid(edges):
    """Breakpoint grid through the sense window after each clock edge in edges (ns).

    ngspice's truncation-error control lets steps grow to 0.3 ns while the sense latch regenerates,
    because its outputs first rise together and the deciding difference is too small to count.
    Every corner of this source is a breakpoint, which holds the step to a fraction of the grid
    there. The source drives nothing. Where the window starts and how far apart its corners lie
    follow the supply, and the read-back checks that SAE fell inside it.
    """
    edges = sorted(edges)
    if not edges:
        return []
    for window in pat.SENSE_WINDOW_NS.values():
        grid_times(edges, window)   # raises where windows overlap
    low, high = pat.SENSE_WINDOW_NS["low"], pat.SENSE_WINDOW_NS["high"]
    threshold = f"vdd < {pat.LOW_SUPPLY_V:g}"
    points = []
    for edge in edges:
        for k in range(pat.GRID_INTERVALS + 1):
            points.append(f"{{{edge * 1e-9:.6g}+sense_grid_start+{k}*sense_grid_step}} {len(points) % 2}m")
    lines = [" ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return ["* time-step grid of the sense windows",
            f".param sense_grid_start = {{{threshold} ? {low[0] * 1e-9:g} : {high[0] * 1e-9:g}}}",
            f".param sense_grid_step = {{{threshold} ? {pat.grid_step_ns(low) * 1e-9:g} : "
            f"{pat.grid_step_ns(high) * 1e-9:g}}}",
            "vgrid grid 0 pwl(" + "\n+ ".join(lines) + ")"]


def initial_cells(cells):
    """.ic lines for every storage node, both sides of each cell."""
    lines = []
    for (row, column), value in sorted(cells.items()):
        node = f"{MACRO}.xarray.xr{row}c{column}"
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        lines.append(f".ic v({node}.q)={high} v({node}.qb)={low}")
    return lines


def header(name, source="lean_column/patterns.py"):
    return [f"* Generated by `python3 -m lean_column.stimulus` from {source} ({name}).",
            "* Edit the generator, not this file."]


def opposite(cells):
    return {cell: 1 - value for cell, value in cells.items()}


def pattern_bench(name, schedule, word):
    """All 64 words written and read back, every cell starting opposite to its pattern value."""
    waves = {"CLK": clock_wave(len(schedule))}
    waves.update(input_waves(schedule, "hold"))
    target = pat.cells_from_words({a: word(a) for a in range(pat.WORDS)})
    return (header(name) + sources(waves) + step_grid(pat.read_edges(schedule))
            + initial_cells(opposite(target)))


def checkerboard():
    return pattern_bench("checkerboard", pat.checkerboard_schedule(), pat.checkerboard_word)


def energy():
    return pattern_bench("energy", pat.energy_schedule(), pat.address_coded_word)


def access():
    schedule = pat.access_schedule()
    waves = {"CLK": clock_wave(len(schedule))}
    waves.update(input_waves(schedule, "setup"))
    return header("access") + sources(waves) + step_grid(pat.read_edges(schedule))


def backstop():
    plan = pat.backstop_plan()
    schedule = list(plan.schedule)
    waves = {"CLK": clock_wave(len(schedule))}
    waves.update(input_waves(schedule, "hold"))
    # gate of the bench's hold device on RBL, low (on) inside the hold window
    hold = Waveform(level=1)
    hold.set(plan.hold_ns[0], 0)
    hold.set(plan.hold_ns[1], 1)
    lines = sources(waves) + [f"vhold hold_source 0 {hold.spice()}",
                              f"rhold hold_source hold_gate {pat.SOURCE_OHM:g}"]
    return (header("backstop") + lines + step_grid(pat.read_edges(schedule))
            + initial_cells(pat.checkerboard_cells()))


def short_bench(name, schedule, cells):
    """Every pin launched 0.5 ns after the previous edge, cells set by .ic."""
    waves = {"CLK": clock_wave(len(schedule))}
    waves.update(input_waves(schedule, "hold"))
    return header(name) + sources(waves) + step_grid(pat.read_edges(schedule)) + initial_cells(cells)


def overlap():
    return short_bench("overlap", pat.overlap_schedule(), pat.checkerboard_cells())


def cal_entry():
    return short_bench("cal_entry", pat.cal_entry_schedule(), pat.cal_entry_initial())


def startup_clock():
    wave = Waveform()
    for edge in pat.startup_clock_edges():
        # 0 to 100 % from the edge, as the pulse source that this replaces
        wave.set(edge + pat.EDGE_NS / 2, 1)
        wave.set(edge + pat.HIGH_NS - pat.EDGE_NS / 2 + pat.EDGE_NS, 0)
    return header("startup clock") + [f"Vclk clksrc 0 {wave.spice()}", f"Rclk clksrc CLK {pat.SOURCE_OHM:g}"]


def powerdown():
    plan = pat.powerdown_plan()
    clock = Waveform()
    pd = Waveform(level=1)
    pd.set(plan.wake_ns, 0)
    for start, stop in plan.windows:
        pd.set(start, 1)
        pd.set(stop, 0)
    inputs = {pin: Waveform() for pin in PINS}
    previous = {pin: 0 for pin in PINS}
    launch = pat.EDGE_NS
    for time, cycle, parked in plan.edges:
        levels = pin_levels(cycle, previous)
        for pin in PINS:
            inputs[pin].set(launch, levels[pin])
        previous = levels
        clock.set(time, 1)
        if parked:
            # the clock stays high through the power-down window that this cycle runs into
            stop = next(stop for start, stop in plan.windows if start > time)
            clock.set(stop + pat.PERIOD_NS, 0)
        else:
            clock.set(time + pat.HIGH_NS, 0)
        launch = time + pat.HOLD_NS
    waves = {"CLK": clock}
    waves.update(inputs)
    # the cycle state starts set, as after a supply glitch, and PD must clear it
    state = [".ic v(xmac.xctrl.xlogic.busy)={vdd} v(xmac.xctrl.xlogic.busy_n)=0"]
    grid = step_grid(pat.completed_read_edges(plan))
    return header("powerdown") + sources(waves, pd) + grid + initial_cells(plan.initial) + state


# Skew class of each kit section, N then P (-1 fast, 0 typical, 1 slow). The kit's sf section makes
# the NMOS fast and the PMOS slow.
SKEW_CLASSES = {"tt": (0, 0), "ss": (1, 1), "ff": (-1, -1), "sf": (-1, 1), "fs": (1, -1)}
SHIFT_PARAMS = ("sw_vth0_sky130_fd_pr__nfet_01v8", "sw_vth0_sky130_fd_pr__pfet_01v8")
SHIFT_V = 0.005             # below the smallest threshold shift of a kit section (10 mV)
LOAD_BITS = 3


def load_code_expression(table=LOAD_CODES, classes=SKEW_CLASSES):
    """Ternary chain from the skew class to the load code, -1 for a class the table lacks."""
    terms = []
    for process, code in sorted(table.items()):
        if process not in classes:
            raise KeyError(f"no skew class for process {process!r}")
        n, p = classes[process]
        terms.append(f"skew_n == {n} && skew_p == {p} ? {code}")
    return "{" + " : ".join(terms + ["-1"]) + "}"


def trims(table=LOAD_CODES):
    """Load trim pins of the production table, picked by the threshold shifts of the corner's models.

    A deck learns its corner only from the models that signoff includes, so the skew class is read
    from the kit's threshold shifts, as production reads it from the process monitor. An unknown
    class gives -1 on every bit, which the decks refuse.
    """
    n, p = SHIFT_PARAMS
    lines = header("trims", "the production table of lean_column/rin_select.py")
    lines += ["* SKEW CLASS AND LOAD CODE",
              f".param skew_n = {{{n} > {SHIFT_V:g} ? 1 : {n} < -{SHIFT_V:g} ? -1 : 0}}",
              f".param skew_p = {{{p} < -{SHIFT_V:g} ? 1 : {p} > {SHIFT_V:g} ? -1 : 0}}",
              f".param load_code = {load_code_expression(table)}"]
    for bit in range(LOAD_BITS):
        lines.append(f".param load_bit{bit} = {{load_code < 0 ? -1 : floor(load_code / {2 ** bit}) - "
                     f"2 * floor(load_code / {2 ** (bit + 1)})}}")
    lines.append("* LOAD TRIM PINS")
    for bit in range(LOAD_BITS):
        lines.append(f"vload{bit} load{bit}_source 0 {{vdd * load_bit{bit}}}")
        lines.append(f"rload{bit} load{bit}_source LOAD_TRIM{bit} {pat.SOURCE_OHM:g}")
    return lines


TOP_LEVEL = Path(__file__).resolve().parent.parent / "spice" / "lean_column.sp"
METERED = {"lean_column_array": ("VDD",), "lean_column_rowdec": ("VDD", "VDDG"),
           "lean_column_ctrl": ("VDD",), "lean_column_col": ("VDD", "VDDG"),
           "lean_column_slice": ("VDD", "VDDG")}


def metered_top(text=None):
    """The top level with a zero-volt meter in each block's VDD and VDDG pins.

    The control block makes VDDG from VDD, so its own share is its VDD meter less the VDDG meters of
    the others. Instance and node names stay as in the top level, so the benches' .ic lines and
    probes still reach every node.
    """
    text = TOP_LEVEL.read_text() if text is None else text
    lines = text.replace("\n+", " ").split("\n")
    out, meters, found = [], [], set()
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in METERED:
            instance, block = words[0].lower(), words[-1]
            nodes = words[1:-1]
            for pin in METERED[block]:
                if nodes.count(pin) != 1:
                    raise ValueError(f"{instance}: {nodes.count(pin)} nodes named {pin}")
                nodes[nodes.index(pin)] = f"{pin}_{instance}"
                meters.append(f"vmeter_{pin.lower()}_{instance} {pin} {pin}_{instance} 0")
            found.add(block)
            line = " ".join([words[0]] + nodes + [block])
        if words and words[0].lower() == ".ends":
            out += ["* supply meters"] + meters
        out.append(line)
    if found != set(METERED):
        raise ValueError(f"blocks not found in the top level: {sorted(set(METERED) - found)}")
    return header("metered top level", "spice/lean_column.sp") + out


BENCHES = {"checkerboard": checkerboard, "energy": energy, "access": access, "powerdown": powerdown,
           "backstop": backstop, "overlap": overlap, "cal_entry": cal_entry, "startup_clock": startup_clock,
           "trims": trims, "metered_top": metered_top}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in BENCHES.items():
        (folder / f"{name}.inc").write_text("\n".join(build()) + "\n")


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "benches/stimulus")
