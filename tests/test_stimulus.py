import math
import os
import re
from pathlib import Path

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


# LOAD TRIMS

TOP = Path(__file__).resolve().parent.parent / "spice" / "lean_column.sp"
KIT_PARAMETERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


def code_for(expression, n, p):
    """Evaluate the generated ternary chain for one skew class."""
    for term in expression.strip("{}").split(" : "):
        if " ? " not in term:
            return int(term)
        condition, code = term.split(" ? ")
        if eval(condition.replace("&&", "and"), {"skew_n": n, "skew_p": p}):
            return int(code)
    raise AssertionError("chain without a default")


def kit_shift(process, device):
    text = (KIT_PARAMETERS / f"parameters_fet_{process}.spice").read_text()
    found = re.search(rf"\.param sw_vth0_sky130_fd_pr__{device}_01v8 = \{{0\.0\+corner_factor\*([-\d.e]+)\}}", text)
    assert found, f"{process}: no threshold shift of {device}"
    return float(found[1])


def skew_class(n_shift, p_shift):
    """As the generated skew_n and skew_p parameters: 1 slow, -1 fast."""
    n = 1 if n_shift > st.SHIFT_V else -1 if n_shift < -st.SHIFT_V else 0
    p = 1 if p_shift < -st.SHIFT_V else -1 if p_shift > st.SHIFT_V else 0
    return n, p


def test_every_table_entry_gets_its_code():
    table = {"tt": 2, "ss": 6, "ff": 1, "fs": 3, "sf": 5}
    expression = st.load_code_expression(table)
    for process, code in table.items():
        assert code_for(expression, *st.SKEW_CLASSES[process]) == code


def test_sf_is_fast_n_slow_p_in_the_kit():
    for process, expected in st.SKEW_CLASSES.items():
        assert skew_class(kit_shift(process, "nfet"), kit_shift(process, "pfet")) == expected, process


def test_unknown_class_gives_minus_one():
    expression = st.load_code_expression({"tt": 2, "ss": 6})
    assert code_for(expression, 0, 1) == -1
    assert code_for(expression, -1, -1) == -1


def test_process_without_class_fails():
    with pytest.raises(KeyError):
        st.load_code_expression({"tt": 2, "nokit": 4})


def test_trim_pins_follow_the_code_bits():
    lines = st.trims()
    bits = [line for line in lines if line.startswith(".param load_bit")]
    assert len(bits) == st.LOAD_BITS
    for code in range(8):
        values = []
        for line in bits:
            expression = re.search(r"\{(.*)\}", line)[1].replace("load_code", str(code))
            python = re.sub(r"(.*?) \? (.*?) : (.*)", r"(\3) if not (\1) else (\2)", expression)
            values.append(eval(python.replace("floor", "math.floor"), {"math": math}))
        assert values == [(code >> k) & 1 for k in range(st.LOAD_BITS)]
    assert sum(line.startswith("vload") for line in lines) == st.LOAD_BITS


# METERED TOP LEVEL

def test_every_block_supply_gets_a_meter():
    lines = st.metered_top()
    meters = [line.split() for line in lines if line.startswith("vmeter_")]
    assert len(meters) == 1 + 2 + 1 + 4 * 2 + 4 * 2
    assert all(words[3] == "0" for words in meters)
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert "VDD_xarray" in instances["xarray"] and "VDD" not in instances["xarray"]
    assert "VDDG_xslice2" in instances["xslice2"] and "VDD_xslice2" in instances["xslice2"]
    assert "VDDG_xcol3" in instances["xcol3"] and "VDD_xcol3" in instances["xcol3"]
    # the control block makes VDDG, so its VDDG pin stays on the net
    assert "VDDG" in instances["xctrl"] and "VDD_xctrl" in instances["xctrl"]
    assert lines.index("* supply meters") < lines.index(".ends lean_column")


def test_metered_top_keeps_the_other_nodes():
    lines = TOP.read_text().replace("\n+", " ").split("\n")
    plain = " ".join(" ".join(line for line in lines if not line.startswith("*")).split())
    metered = " ".join(line for line in st.metered_top() if not line.startswith(("*", "vmeter_")))
    for pin in ("VDDG_", "VDD_"):
        metered = re.sub(rf"\b{pin}x\w+", pin[:-1], metered)
    assert " ".join(metered.split()) == plain


def test_block_missing_from_the_top_fails():
    text = TOP.read_text().replace("lean_column_rowdec", "nokit_rowdec")
    with pytest.raises(ValueError):
        st.metered_top(text)


def test_supply_pin_twice_fails():
    text = TOP.read_text().replace("RBL VDD VSS lean_column_array", "VDD VDD VSS lean_column_array")
    with pytest.raises(ValueError):
        st.metered_top(text)


# TOP LEVEL

def subckt_ports(cell):
    text = (TOP.parent / f"{cell}.sp").read_text().replace("\n+", " ")
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M)[1].split()


def top_instances():
    lines = TOP.read_text().replace("\n+", " ").splitlines()
    return {line.split()[0]: line.split() for line in lines if line.startswith("x")}


@pytest.mark.parametrize("slice_index", range(4))
def test_each_column_cell_feeds_its_own_sense_cell(slice_index):
    instances = top_instances()
    column, sense = instances[f"xcol{slice_index}"], instances[f"xslice{slice_index}"]
    column_nodes = dict(zip(subckt_ports(column[-1]), column[1:-1], strict=True))
    sense_nodes = dict(zip(subckt_ports(sense[-1]), sense[1:-1], strict=True))
    for side in ("io", "iob"):
        assert column_nodes[side] == sense_nodes[side] == f"{side}{slice_index}"
    assert [column_nodes[f"BL{c}"] for c in range(4)] == [f"BL{4 * slice_index + c}" for c in range(4)]
    assert column_nodes["DI"] == f"DI{slice_index}" and column_nodes["CAL"] == sense_nodes["CAL"] == "CALS"
    assert sense_nodes["Q"] == f"Q{slice_index}" and sense_nodes["OFFSET_TRIM3"] == f"OFFSET_TRIM{slice_index}_3"


def test_io_wire_of_each_tier():
    loads = {}
    for line in TOP.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("cw") and words[2] == "VSS":
            loads[words[1]] = words[3]
    for index, wire in ((0, "5f"), (1, "5f"), (2, "28f"), (3, "28f")):
        assert loads[f"io{index}"] == loads[f"iob{index}"] == wire


# START-UP CLOCK

def test_startup_clock_on_the_cycle_grid():
    edges = pat.startup_clock_edges()
    assert edges[0] == pat.STARTUP_CLOCK_START_NS
    assert all((edge - edges[0]) % pat.PERIOD_NS == 0 for edge in edges)
    assert len(edges) == (1000 + 2600 + 600) / pat.PERIOD_NS


@pytest.mark.parametrize("event_end_ns", [4000.0, 9000.0])
def test_startup_clock_runs_through_each_final_window(event_end_ns):
    edges = pat.startup_clock_edges()
    inside = [edge for edge in edges if event_end_ns - 500.0 <= edge < event_end_ns]
    assert len(inside) == 500.0 / pat.PERIOD_NS


def test_startup_clock_matches_the_pulse_it_replaces():
    body = " ".join(st.startup_clock()[2].replace("\n+", " ").split())
    assert "400n 0 400.2n {vdd} 410n {vdd} 410.2n 0" in body
    assert "1380n 0 1380.2n {vdd} 1390n {vdd} 1390.2n 0" in body
    assert "1400n" not in body and "3400n 0 3400.2n {vdd}" in body


def test_startup_clock_window_off_the_grid_fails(monkeypatch):
    monkeypatch.setattr(pat, "STARTUP_CLOCK_WINDOWS_NS", ((400.0, 1410.0),))
    with pytest.raises(ValueError):
        pat.startup_clock_edges()
