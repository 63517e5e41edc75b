import re

import pytest

from lean_column import patterns as pat
from lean_column import stimulus as st


def grid(edges, supply):
    """Breakpoint times (ns) of the grid source as ngspice evaluates it at `supply`."""
    lines = st.step_grid(edges)
    params = {}
    for line in lines[1:3]:
        name, cond, low, high = re.match(r"\.param (\w+) = \{vdd < ([\d.]+) \? (\S+) : (\S+)\}", line).groups()
        params[name] = float(low) if supply < float(cond) else float(high)
    body = lines[3].replace("\n+", " ")
    terms = re.findall(r"\{([\d.e+-]+)\+sense_grid_start\+(\d+)\*sense_grid_step\}", body)
    assert len(terms) == body.count("{")
    return [(float(t) + params["sense_grid_start"] + int(k) * params["sense_grid_step"]) * 1e9 for t, k in terms]


@pytest.mark.parametrize("supply, name", [(1.4, "low"), (1.8, "high"), (1.95, "high")])
def test_grid_covers_each_window(supply, name):
    times = grid([100.0, 140.0], supply)
    first, last = pat.SENSE_WINDOW_NS[name]
    count = pat.GRID_INTERVALS + 1
    assert len(times) == 2 * count
    assert times[0] == pytest.approx(100.0 + first)
    assert times[count - 1] == pytest.approx(100.0 + last)
    assert times[count] == pytest.approx(140.0 + first)
    steps = [b - a for a, b in zip(times[:count], times[1:count])]
    assert max(steps) == pytest.approx((last - first) / pat.GRID_INTERVALS)
    assert min(steps) == pytest.approx((last - first) / pat.GRID_INTERVALS)
    assert times == pytest.approx(st.grid_times([100.0, 140.0], pat.SENSE_WINDOW_NS[name]))


def test_windows_follow_the_supply():
    assert pat.supply_class(1.4) == "low"
    assert pat.supply_class(1.8) == "high" and pat.supply_class(1.95) == "high"
    assert grid([100.0], 1.4)[0] > grid([100.0], 1.8)[0]


def test_grid_only_in_read_cycles():
    schedule = [pat.Cycle("write", 0, 0xF), pat.Cycle("read", 0), pat.Cycle("cal"), pat.Cycle("read", 1)]
    assert pat.read_edges(schedule) == [pat.edge_ns(1), pat.edge_ns(3)]


def test_grid_edges_out_of_order_are_sorted():
    assert grid([140.0, 100.0], 1.4) == grid([100.0, 140.0], 1.4)


def test_overlapping_windows_fail():
    with pytest.raises(ValueError):
        st.step_grid([100.0, 102.0])


def test_no_reads_no_grid():
    assert st.step_grid([]) == []


def test_committed_stimulus_has_the_grid():
    text = st.checkerboard()
    assert sum(line.startswith("vgrid") for line in text) == 1
    assert len(grid(pat.read_edges(pat.checkerboard_schedule()), 1.8)) == 64 * (pat.GRID_INTERVALS + 1)
