"""Data patterns and cycle schedules of the whole-macro testbenches."""

from dataclasses import dataclass

WORDS = 64
BITS = 4
ROWS = 16
COLUMNS = 4                 # words per row, picked by A[1:0]
PHYSICAL_COLUMNS = BITS * COLUMNS

PERIOD_NS = 20.0
HIGH_NS = 10.0
FIRST_EDGE_NS = 100.0       # first clock edge after power-up or PD falling
EDGE_NS = 0.2               # input and clock edges, 0 to 100 %
HOLD_NS = 0.5
SETUP_NS = 0.5
SOURCE_OHM = 50.0

# Sense window after a read edge, where the simulation time step is held short. SAE comes 1.5 to
# 2.2 ns after the edge at the high supply and 3.5 to 5.8 ns at 1.4 V.
LOW_SUPPLY_V = 1.6
SENSE_WINDOW_NS = {"high": (1.2, 3.8), "low": (3.0, 7.4)}
GRID_INTERVALS = 16         # breakpoints a window, 0.16 ns apart at the high supply and 0.28 ns at the low
DECISION_NS = 1.0           # of the window left after SAE


def supply_class(supply):
    return "low" if supply < LOW_SUPPLY_V else "high"


def grid_step_ns(window):
    return (window[1] - window[0]) / GRID_INTERVALS


def row_of(address):
    return address >> 2


def column_of(address):
    return address & 3


def checkerboard_word(address):
    """Physical checkerboard: 0xF where row plus column is odd."""
    return 0xF if (row_of(address) + column_of(address)) % 2 else 0x0


def address_coded_word(address):
    """D = A[3:0] xor {A5, A4, A5, A4}, so that aliased rows and swapped bits show."""
    a4 = (address >> 4) & 1
    a5 = (address >> 5) & 1
    return (address & 0xF) ^ (a4 | a5 << 1 | a4 << 2 | a5 << 3)


def cell_of(address, bit):
    """Physical (row, column) of one bit of one word."""
    return row_of(address), bit * COLUMNS + column_of(address)


def bit_of(word, bit):
    return (word >> bit) & 1


def cells_from_words(words):
    """Map {address: word} to {(row, physical column): bit}."""
    cells = {}
    for address, word in words.items():
        for bit in range(BITS):
            cells[cell_of(address, bit)] = bit_of(word, bit)
    return cells


@dataclass(frozen=True)
class Cycle:
    kind: str               # write, read, idle (CE low), cal_idle (CE low, CAL high) or cal
    address: int = 0
    data: int = 0


def edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def read_edges(schedule):
    """Clock edges (ns) of the read cycles, where the sense window lies."""
    return [edge_ns(i) for i, cycle in enumerate(schedule) if cycle.kind == "read"]


# SCHEDULES

def checkerboard_schedule():
    writes = [Cycle("write", a, checkerboard_word(a)) for a in range(WORDS)]
    reads = [Cycle("read", a) for a in range(WORDS)]
    return writes + reads


def energy_schedule():
    writes = [Cycle("write", a, address_coded_word(a)) for a in range(WORDS)]
    reads = [Cycle("read", a) for a in range(WORDS)]
    return writes + reads


def access_schedule():
    """Unequal bits in the near and far rows, every Q bit toggling both ways.

    The write of word 63 followed by the reads of words 0 and 3 is the stale-write-enable case:
    cell (0, 3) holds a 1 and would flip if column 3 were still driven low. The reads after 1 us of
    idle cycles and the closing CAL cycle, whose CSA stays on for the whole clock-high time, give
    the current-source current at SAE and its settled value.
    """
    writes = [Cycle("write", 0, 0x5), Cycle("write", 3, 0xF),
              Cycle("write", 60, 0xA), Cycle("write", 63, 0x0)]
    reads = [Cycle("read", a) for a in (0, 3, 60, 0, 60, 63, 3)]
    idle = [Cycle("idle")] * 50
    calibration = [Cycle("cal_idle"), Cycle("cal_idle"), Cycle("cal")]
    return writes + reads + idle + [Cycle("read", 0), Cycle("read", 60)] + calibration


def expected_reads(schedule, initial=None):
    """Expected Q word of every read cycle, from the writes before it."""
    memory = dict(initial or {})
    expected = {}
    for index, cycle in enumerate(schedule):
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            if cycle.address not in memory:
                raise ValueError(f"cycle {index} reads word {cycle.address}, which was never written")
            expected[index] = memory[cycle.address]
    return expected


# POWER-DOWN PLAN

@dataclass(frozen=True)
class PowerdownPlan:
    """Absolute times in ns. PD is high from 0 to wake_ns and inside each window."""
    wake_ns: float
    edges: tuple            # (time, Cycle, parked) for every rising clock edge
    windows: tuple          # (start, stop) of PD high after the first wake
    current_window: tuple   # where the power-down current is averaged
    initial: dict           # {(row, physical column): bit}


def diagonal_cells():
    """One 1 in every physical column, on the diagonal, so each floating bitline has a clear majority."""
    return {(row, column): int(row == column) for row in range(ROWS) for column in range(PHYSICAL_COLUMNS)}


def words_from_cells(cells):
    words = {}
    for address in range(WORDS):
        words[address] = sum(cells[cell_of(address, bit)] << bit for bit in range(BITS))
    return words


def completed_read_edges(plan):
    """Clock edges (ns) of the power-down bench's reads that PD does not interrupt."""
    return [time for time, cycle, parked in plan.edges if cycle.kind == "read" and not parked]


def powerdown_plan(window_ns=10000.0, second_window_ns=1000.0):
    initial = diagonal_cells()
    words = words_from_cells(initial)
    first_read, written, second_read = 5, 10, 0
    if words[first_read] != words[second_read]:
        raise ValueError("the interrupted read must target a word equal to the one read before")
    wake = 50.0
    edge0 = wake + FIRST_EDGE_NS
    edges = [(edge0, Cycle("read", first_read), False),
             (edge0 + PERIOD_NS, Cycle("write", written, words[written]), True)]
    window1 = (edges[-1][0] + 3.0, edges[-1][0] + 3.0 + window_ns)
    edge2 = window1[1] + FIRST_EDGE_NS
    edges.append((edge2, Cycle("read", second_read), True))
    window2 = (edge2 + 1.0, edge2 + 1.0 + second_window_ns)
    start = window2[1] + FIRST_EDGE_NS
    edges += [(start + i * PERIOD_NS, Cycle("read", a), False) for i, a in enumerate(range(WORDS))]
    current = (window1[1] - 2000.0, window1[1])
    return PowerdownPlan(wake, tuple(edges), (window1, window2), current, initial)


# BACKSTOP

@dataclass(frozen=True)
class BackstopPlan:
    """A read whose replica never fires, between writes and reads that must come out right."""
    schedule: tuple
    stuck: int              # index of the read cycle whose RBL is held high
    hold_ns: tuple          # (start, stop) of the hold on RBL
    rows: tuple             # wordlines saved by the bench


def backstop_plan():
    stuck_word, other_word = 5, 42
    schedule = (Cycle("write", stuck_word, 0xA), Cycle("write", other_word, 0x3), Cycle("read", stuck_word),
                Cycle("write", other_word, 0xC), Cycle("read", other_word), Cycle("read", stuck_word),
                Cycle("read", 4), Cycle("read", 41))
    stuck = 2
    # The hold lasts into the next cycle, so only the backstop can have ended the stuck one.
    hold = (edge_ns(stuck) - 2.0, edge_ns(stuck) + PERIOD_NS + 7.0)
    return BackstopPlan(schedule, stuck, hold, (row_of(stuck_word), row_of(other_word)))


def checkerboard_cells():
    """Checkerboard in every cell, so that a short run starts from clean rails."""
    return cells_from_words({a: checkerboard_word(a) for a in range(WORDS)})


# PRECHARGE AFTER THE WORDLINE

def overlap_schedule():
    """Words 30 (0xF) and 31 (0x0) of row 7 read, word 30 written with its complement, both read again.

    Every cycle ends with one bitline of each half-selected column pulled down by its cell, and the
    write also with one bitline of the written column driven low, while the wordline falls.
    """
    first, second = 30, 31
    return [Cycle("read", first), Cycle("read", second),
            Cycle("write", first, 0xF ^ checkerboard_word(first)),
            Cycle("read", first), Cycle("read", second)]


# CAL THROUGH THE INPUT LATCHES

CAL_CYCLES = 3


def cal_entry_schedule():
    """CAL raised and dropped on the hold side of the edges around a read and around a write.

    The words lie in different rows and columns and none has four equal bits, so a read that becomes
    a CAL decision shows in Q. The written word gets the complement of its pattern word, so a lost
    write shows in all four bits of the last read.
    """
    calibration = [Cycle("cal")] * CAL_CYCLES
    written = 23
    return ([Cycle("read", 9)] + calibration
            + [Cycle("read", 46), Cycle("write", written, 0xF ^ address_coded_word(written))]
            + calibration + [Cycle("read", written)])


def cal_entry_initial():
    return cells_from_words({a: address_coded_word(a) for a in range(WORDS)})


# START-UP CLOCK

# The startup bench clocks the control block at the datasheet cycle from 200 ns after its supply
# ramp. The clock runs through each event's settling and final-value windows (the supply ramp ends
# at 200 ns, PD rises at 4 us and falls at 5 us, the run ends at 9 us) and is parked low while
# the boost copies fade, where its edges only cost time steps.
STARTUP_CLOCK_START_NS = 400.0
STARTUP_CLOCK_WINDOWS_NS = ((400.0, 1400.0), (3400.0, 6000.0), (8400.0, 9000.0))


def startup_clock_edges():
    """Rising edges (ns) of the startup bench's clock, on the cycle grid from its first edge."""
    edges = []
    for start, stop in STARTUP_CLOCK_WINDOWS_NS:
        if (start - STARTUP_CLOCK_START_NS) % PERIOD_NS or (stop - STARTUP_CLOCK_START_NS) % PERIOD_NS:
            raise ValueError(f"clock window {start:g} to {stop:g} ns is off the cycle grid")
        edges += [start + k * PERIOD_NS for k in range(int((stop - start) / PERIOD_NS))]
    if sorted(set(edges)) != edges:
        raise ValueError("clock windows overlap")
    return edges
