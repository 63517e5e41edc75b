import re

import pytest

from lean_column import patterns as pat
from lean_column import stimulus as st


def grid_times(line):
    body = re.search(r"pwl\((.*)\)", line.replace("\n+", " ")).group(1).split()
    return [float(body[i].rstrip("n")) for i in range(0, len(body), 2)]


def grids(edges):
    """Times of the low-supply and high-supply grid sources."""
    lines = st.step_grid(edges)
    assert lines[1] == f".if (vdd < {pat.LOW_SUPPLY_V:g})" and lines[3] == ".else" and lines[5] == ".endif"
    return {"low": grid_times(lines[2]), "high": grid_times(lines[4])}


@pytest.mark.parametrize("supply", ["low", "high"])
def test_grid_covers_each_window(supply):
    times = grids([100.0, 140.0])[supply]
    first, last = pat.SENSE_WINDOW_NS[supply]
    per_window = round((last - first) / st.GRID_NS) + 1
    assert len(times) == 2 * per_window
    assert times[0] == pytest.approx(100.0 + first)
    assert times[per_window - 1] == pytest.approx(100.0 + last)
    assert times[per_window] == pytest.approx(140.0 + first)
    steps = [b - a for a, b in zip(times[:per_window], times[1:per_window])]
    assert max(steps) == pytest.approx(st.GRID_NS)
    assert min(steps) == pytest.approx(st.GRID_NS)


def test_windows_follow_the_supply():
    assert pat.supply_class(1.4) == "low"
    assert pat.supply_class(1.8) == "high" and pat.supply_class(1.95) == "high"
    assert pat.SENSE_WINDOW_NS["low"][0] > pat.SENSE_WINDOW_NS["high"][0]


def test_grid_only_in_read_cycles():
    schedule = [pat.Cycle("write", 0, 0xF), pat.Cycle("read", 0), pat.Cycle("cal"), pat.Cycle("read", 1)]
    assert st.sense_edges(schedule) == [pat.edge_ns(1), pat.edge_ns(3)]


def test_grid_edges_out_of_order_are_sorted():
    assert grids([140.0, 100.0]) == grids([100.0, 140.0])


def test_overlapping_windows_fail():
    with pytest.raises(ValueError):
        st.step_grid([100.0, 102.0])


def test_no_reads_no_grid():
    assert st.step_grid([]) == []


def test_committed_stimulus_has_the_grid():
    text = st.checkerboard()
    assert sum(line.startswith("vgrid") for line in text) == 2
    assert sum(line.startswith(".if") for line in text) == 1
