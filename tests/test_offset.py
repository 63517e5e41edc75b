import os
import re
from pathlib import Path

import pytest

from lean_column import ngspice, search
from lean_column import offset as ofs
from lean_column import slicebench as sb

ROOT = Path(__file__).parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SHIFT_MV = 5.0


def latch(trip, transresistance=1.4e3):
    """Latch that decides 1 above `trip` and reports the latch-input level of its input current."""
    def decide(current):
        return (1 if current > trip else 0), transresistance * current
    return decide


def cal_latch(offset_steps):
    """Latch in CAL: a higher code favours 1, the half-step finger favours 0."""
    def decide(code):
        return 1 if (code - 8) - offset_steps - 0.5 > 0 else 0
    return decide


# FLIP SEARCH

STRIDE, LIMIT, STEPS = 8e-6, 80e-6, 6
RESOLUTION = STRIDE / 2 ** STEPS


@pytest.mark.parametrize("trip", [7.3e-6, -21.9e-6, 0.2e-6, -0.05e-6, 61.0e-6])
def test_flip_search_brackets_the_trip(trip):
    zero, lo, hi = search.walk_and_bisect(latch(trip), STRIDE, LIMIT, STEPS)
    assert zero.value == 0.0 and zero.level == 0.0
    assert lo.value <= trip < hi.value
    assert hi.value - lo.value == pytest.approx(RESOLUTION)
    assert search.flip_level(lo, hi) == pytest.approx(1.4e3 * trip, abs=1.4e3 * RESOLUTION / 2)


def test_flip_search_walks_no_further_than_needed():
    calls = []

    def decide(current):
        calls.append(current)
        return latch(-21.9e-6)(current)
    search.walk_and_bisect(decide, STRIDE, LIMIT, STEPS)
    assert calls[:4] == [0.0, -8e-6, -16e-6, -24e-6]
    assert len(calls) == 4 + STEPS


def test_flip_search_needs_a_flip():
    with pytest.raises(search.SearchError, match="no flip"):
        search.walk_and_bisect(latch(90e-6), STRIDE, LIMIT, STEPS)
    with pytest.raises(search.SearchError, match="no flip"):
        search.walk_and_bisect(lambda current: (0, 0.0), STRIDE, LIMIT, STEPS)


def test_flip_search_rejects_a_dead_latch():
    with pytest.raises(search.SearchError, match="no decision"):
        search.walk_and_bisect(lambda current: (None, 0.0), STRIDE, LIMIT, STEPS)


def test_flip_search_stops_where_the_latch_cannot_decide():
    def decide(current):
        if abs(current - 3e-6) < 0.1e-6:
            return None, 42.0
        return (1 if current > 3e-6 else 0), 0.0
    zero, lo, hi = search.walk_and_bisect(decide, STRIDE, LIMIT, STEPS)
    assert lo is hi and lo.level == 42.0 and zero.value == 0.0


def test_flip_search_undecided_at_zero():
    def decide(current):
        return (None if current == 0 else int(current > 0)), 5.0
    zero, lo, hi = search.walk_and_bisect(decide, STRIDE, LIMIT, STEPS)
    assert zero is lo is hi


def test_flip_search_rejects_a_garbled_decision():
    with pytest.raises(search.SearchError):
        search.walk_and_bisect(lambda current: (0.5, 0.0), STRIDE, LIMIT, STEPS)


# GUIDED FLIP SEARCH

def offset_latch(trip_level, zero_level, transresistance=1.4e3, calls=None):
    """Latch that decides 1 once its input level, zero_level at no input, passes trip_level."""
    def decide(current):
        if calls is not None:
            calls.append(current)
        level = zero_level + transresistance * current
        return (1 if level > trip_level else 0), level
    return decide


def guide_for(trip_level, drift=0.0):
    return search.Guide(trip_level, 1.4e3, drift)


@pytest.mark.parametrize("zero_level", [-12.3e-3, -3.1e-3, -0.2e-3, 0.4e-3, 5.3e-3, 30.7e-3])
@pytest.mark.parametrize("guess_error", [0.0, 0.4e-3, -1.1e-3, 6.0e-3])
def test_guided_search_ends_in_the_same_cell(zero_level, guess_error):
    trip_level = 1.3e-3
    plain = search.walk_and_bisect(offset_latch(trip_level, zero_level), STRIDE, LIMIT, STEPS)
    guided = search.walk_and_bisect(offset_latch(trip_level, zero_level), STRIDE, LIMIT, STEPS,
                                    guide_for(trip_level + guess_error))
    assert [p.value for p in guided] == pytest.approx([p.value for p in plain], abs=1e-12)
    assert guided[2].value - guided[1].value == pytest.approx(RESOLUTION)
    assert guided[1].decision == 0 and guided[2].decision == 1


@pytest.mark.parametrize("zero_level", [-20.0e-3, 20.0e-3])
def test_guide_on_the_flip_needs_two_probes_after_zero(zero_level):
    calls = []
    zero, lo, hi = search.walk_and_bisect(offset_latch(1.0e-3, zero_level, calls=calls), STRIDE, LIMIT,
                                          STEPS, guide_for(1.0e-3))
    assert len(calls) == 3
    assert lo.value < (1.0e-3 - zero_level) / 1.4e3 < hi.value


def test_guide_that_misses_falls_back_to_the_walk():
    plain, calls = [], []
    search.walk_and_bisect(offset_latch(1.0e-3, -84.0e-3, calls=plain), STRIDE, LIMIT, STEPS)
    decide = offset_latch(1.0e-3, -84.0e-3, calls=calls)          # flip at 60.7 uA
    zero, lo, hi = search.walk_and_bisect(decide, STRIDE, LIMIT, STEPS, guide_for(-70.0e-3))
    assert lo.value < 60.7e-6 < hi.value and hi.value - lo.value == pytest.approx(RESOLUTION)
    walk = calls[1 + search.GUIDED_PROBES:-STEPS]
    assert walk and all(b - a == pytest.approx(STRIDE) for a, b in zip(calls[search.GUIDED_PROBES:], walk))
    assert len(calls) <= len(plain) + search.GUIDED_PROBES


def test_guided_search_needs_a_flip():
    calls = []
    with pytest.raises(search.SearchError, match="no flip"):
        search.walk_and_bisect(offset_latch(1.0e-3, -200e-3, calls=calls), STRIDE, LIMIT, STEPS,
                               guide_for(1.0e-3))
    assert max(calls) == pytest.approx(LIMIT) and len(calls) < 20


def test_guided_search_stops_where_the_latch_cannot_decide():
    def decide(current):
        if abs(current - 3.1e-6) < 0.2e-6:
            return None, 42.0
        return (1 if current > 3.1e-6 else 0), 1.4e3 * current
    zero, lo, hi = search.walk_and_bisect(decide, STRIDE, LIMIT, STEPS, guide_for(1.4e3 * 3.1e-6))
    assert lo is hi and lo.level == 42.0


def test_guided_search_rejects_a_garbled_decision():
    def decide(current):
        return (0.5 if current else 0), 1.4e3 * current
    with pytest.raises(search.SearchError):
        search.walk_and_bisect(decide, STRIDE, LIMIT, STEPS, guide_for(2.0e-3))


def test_guided_search_rejects_a_dead_latch():
    with pytest.raises(search.SearchError, match="no decision"):
        search.walk_and_bisect(lambda current: (None, 0.0), STRIDE, LIMIT, STEPS, guide_for(2.0e-3))


def test_guide_follows_the_drift_of_the_level_at_the_flip():
    # 2 mV at the flip with no offset, rising by 5 % of the offset
    guide = search.Guide(2.0e-3, 1.4e3, 0.05)
    trip = guide.trip_from(-20.0e-3)
    assert trip == pytest.approx((2.0e-3 + 0.05 * 20.0e-3) / 0.95)
    assert trip - 0.05 * (trip + 20.0e-3) == pytest.approx(2.0e-3)
    assert search.Guide(2.0e-3, 1.4e3).trip_from(-20.0e-3) == 2.0e-3


def test_guide_from_earlier_searches():
    near = (search.Point(0.0, 0, -1.0e-3), search.Point(1.0e-6, 0, 0.5e-3), search.Point(1.25e-6, 1, 0.7e-3))
    far = (search.Point(0.0, 1, 20.0e-3), search.Point(-30.0e-6, 0, 0.8e-3), search.Point(-29.0e-6, 1, 1.4e-3))
    guide = search.guide_from([near, far], drift=0.05)
    flips = [(0.6e-3, 1.6e-3), (1.1e-3, -18.9e-3)]                 # (level at the flip, offset)
    assert guide.trip == pytest.approx(sum(level - 0.05 * offset for level, offset in flips) / 2)
    assert guide.slope == pytest.approx(18.9e-3 / 29.5e-6)            # chord of the farther flip
    assert guide.drift == 0.05
    assert search.guide_from([]) is None
    undecided = search.Point(0.0, None, 0.3e-3)
    assert search.guide_from([(undecided, undecided, undecided)]) is None


def test_predict_interpolates_then_extends():
    guide = search.Guide(1.0e-3, 1.0e3)
    zero = search.Point(0.0, 0, -2.0e-3)
    assert search.predict([zero], guide) == pytest.approx(3.0e-6)
    points = [zero, search.Point(4.0e-6, 0, 0.0), search.Point(8.0e-6, 1, 2.0e-3)]
    assert search.predict(points, guide) == pytest.approx(6.0e-6)
    points = [zero, search.Point(2.0e-6, 0, -1.5e-3)]
    assert search.predict(points, guide) == pytest.approx(12.0e-6)


def test_offset_bench_guides_the_searches_after_the_first():
    def model(state):
        """Linear CSA and trim; the level at the flip drifts with the offset as the bench expects."""
        zero_level = 3.7e-3 * (state.code - 8) - 4.4e-3
        trip = (0.8e-3 - ofs.TRIP_DRIFT * zero_level) / (1 - ofs.TRIP_DRIFT)
        level = zero_level + 1.4e3 * state.inject
        return (1 if level > trip else 0), level
    reads = {"plain": [], "guided": []}
    benches = {}
    for name in reads:
        benches[name] = ofs.OffsetBench(None, 1.4, 0.0)
        benches[name].read = lambda state, name=name: reads[name].append(state) or model(state)
    plain, guided = [], []
    for code, steps in ((8, ofs.STEPS), (9, ofs.STEPS), (15, ofs.RANGE_STEPS)):
        benches["plain"].flips.clear()
        plain.append(benches["plain"].offset(code, steps))
        guided.append(benches["guided"].offset(code, steps))
    assert [o.mv for o in guided] == pytest.approx([o.mv for o in plain], abs=1e-9)
    assert len(benches["guided"].flips) == 3
    for code in (9, 15):
        assert sum(s.code == code for s in reads["guided"]) == 3
        assert sum(s.code == code for s in reads["plain"]) >= 6


# SAR SEARCH

@pytest.mark.parametrize("steps, code", [
    (0.0, 8), (0.4, 8), (0.6, 9), (1.3, 9), (1.6, 10), (-0.4, 8), (-0.6, 7), (-2.4, 6), (-2.6, 5),
    (6.9, 15), (20.0, 15), (-7.6, 0), (-20.0, 0),
])
def test_sar_rounds_to_the_nearest_code(steps, code):
    assert search.sar(cal_latch(steps)) == code


def test_sar_keeps_a_bit_only_on_zero():
    asked = []

    def decide(code):
        asked.append(code)
        return 0
    assert search.sar(decide) == 15
    assert asked == [8, 12, 14, 15]


@pytest.mark.parametrize("votes, decision", [
    ([0, 0, 0], 0), ([1, 1, 1], 1), ([0, 1, 1], 1), ([1, 1, 0], 1), ([1, 0, 0], 0), ([0, 0, 1], 0),
])
def test_majority_of_three_cal_decisions(votes, decision):
    assert search.majority(votes) == decision


@pytest.mark.parametrize("votes", [[0, 1], [], [0, None, 1], [0, 2, 1]])
def test_majority_rejects_an_even_count_or_a_garbled_vote(votes):
    with pytest.raises(search.SearchError):
        search.majority(votes)


def test_cal_decision_takes_three_cycles_at_the_production_supply():
    bench = ofs.OffsetBench(None, 1.4, 0.0, load_code=6)
    results = iter([(0, 0.0), (1, 0.0), (None, 0.0)])
    states = []

    def read(state):
        states.append(state)
        return next(results)
    bench.read = read
    assert bench.cal_decision(12) == 1
    assert len(states) == search.CAL_VOTES == 3
    assert all(s.mode == "cal" and s.code == 12 and s.supply == sb.PRODUCTION[0] for s in states)


@pytest.mark.parametrize("decisions, decision", [([0, 0], 0), ([1, None], 1)])
def test_cal_decision_stops_once_two_agree(decisions, decision):
    bench = ofs.OffsetBench(None, 1.4, 0.0, load_code=6)
    results = iter([(d, 0.0) for d in decisions])
    bench.read = lambda state: next(results)
    assert bench.cal_decision(8) == decision


def test_sar_rejects_a_garbled_decision():
    with pytest.raises(search.SearchError):
        search.sar(lambda code: None)


# FIGURES

def test_figures_for_an_offset_that_needs_a_higher_code():
    untrimmed = ofs.Offset(8, 9.0)
    assert ofs.extreme_code(untrimmed) == 15
    result = ofs.figures(untrimmed, ofs.Offset(11, -0.6), ofs.Offset(15, -19.0))
    assert result["untrimmed_mv"] == 9.0
    assert result["trimmed_mv"] == 0.6
    assert result["range_mv"] == 28.0
    assert result["step_mv"] == pytest.approx(4.0)
    assert result["trim_headroom_mv"] == pytest.approx(19.0)
    assert result["code"] == 11


def test_figures_for_an_offset_that_needs_a_lower_code():
    untrimmed = ofs.Offset(8, -9.0)
    assert ofs.extreme_code(untrimmed) == 0
    result = ofs.figures(untrimmed, ofs.Offset(6, 0.3), ofs.Offset(0, 23.0))
    assert result["untrimmed_mv"] == 9.0
    assert result["step_mv"] == pytest.approx(4.0)
    assert result["trim_headroom_mv"] == pytest.approx(23.0)


def test_figures_show_a_range_too_short():
    result = ofs.figures(ofs.Offset(8, 30.0), ofs.Offset(15, 2.0), ofs.Offset(15, 2.0))
    assert result["trim_headroom_mv"] == pytest.approx(-2.0)


# DECISIONS

def test_decision_from_q_once_done():
    assert sb.decision({"done_end": 1.79, "q_end": 1.78}, 1.8) == 1
    assert sb.decision({"done_end": 1.79, "q_end": 0.01}, 1.8) == 0
    assert sb.decision({"done_end": 0.02, "q_end": 0.9}, 1.8) is None
    with pytest.raises(sb.DecisionError):
        sb.decision({"done_end": 1.79, "q_end": 0.9}, 1.8)


# FIXTURE

def ports(cell):
    text = (ROOT / "spice" / f"{cell}.sp").read_text().replace("\n+", " ")
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M)[1].split()


def instance(lines, name):
    found = [line.split() for line in "\n".join(lines).replace("\n+", " ").splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_fixture_joins_the_column_and_sense_cells_by_the_io_lines():
    lines = sb.fixture(sb.State(1.4))
    column, sense = instance(lines, "xcol"), instance(lines, "xslice")
    assert column[-1] == "lean_column_col" and sense[-1] == "lean_column_slice"
    column_nodes = dict(zip(ports("lean_column_col"), column[1:-1], strict=True))
    sense_nodes = dict(zip(ports("lean_column_slice"), sense[1:-1], strict=True))
    for side in ("io", "iob"):
        assert column_nodes[side] == sense_nodes[side] == side
        assert f"c{side} {side} 0 28f" in lines
    assert column_nodes["BL0"] == "BL0" and column_nodes["CAL"] == sense_nodes["CAL"] == "CAL"
    assert "lean_column_col" in sb.FIXTURE_CELLS


def test_offset_needs_the_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert ofs.main() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# CIRCUIT

def header(path, process="tt", temp=27, vdd=1.8):
    lines = [
        "* test header",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {PDK}/continuous/parameters_fet_{process}.spice",
        f".include {PDK}/continuous/parameters_res_nom.spice",
        f".include {PDK}/continuous/parameters_cap_nom.spice",
        f".include {PDK}/continuous/models_global.spice",
        f".include {PDK}/continuous/models_fet.spice",
        f".include {PDK}/continuous/models_resistors.spice",
        f".include {PDK}/continuous/models_capacitors.spice",
        f".include {PDK}/corners/{process}.spice",
        f".include {PDK}/rescap/res_typical__cap_typical.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    path.write_text("\n".join(lines) + "\n")


def stand_in_bias_lines():
    """Test stand-in for the reference: the unit device at 5 uA, and VDDG on VDD."""
    return [
        "iref VDD VBN 5u",
        "xref VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cvbn VBN 0 1p",
        "vgated VDDG VDD 0",
    ]


def shifted_slice(shift_mv):
    """The slice with a series source that raises the SO gate of every X-side latch input device.

    The offset trim now sits in the CSA, so the X side of the latch has only its input units."""
    text = (ROOT / "spice/lean_column_slice.sp").read_text()
    pattern = re.compile(r"^(X(?:in_x\d+|trim_x\d+_\d+|trim_fixed|trim_half)\s+\S+\s+)so(\s)", re.M)
    text, count = pattern.subn(r"\1so_shifted\2", text)
    source = f"Vtest_shift so_shifted so dc {shift_mv / 1e3:g} $ deliberate test offset, not part of the design\n"
    return text.replace("\n* DECISION DETECT", f"\n{source}* DECISION DETECT", 1), count


def open_bench(tmp_path, netlist_text, name):
    header(tmp_path / f"{name}_header.spice")
    (tmp_path / f"{name}_cells.spice").write_text(netlist_text)
    deck = "\n".join([
        ofs.TITLE,
        f".include {tmp_path / f'{name}_header.spice'}",
        f".include {tmp_path / f'{name}_cells.spice'}",
    ] + [f".include {ROOT / 'spice' / f'{cell}.sp'}" for cell in sb.FIXTURE_CELLS] + sb.fixture(sb.State(1.8)) + [".end", ""])
    session = ngspice.Session(deck, tmp_path / f"{name}.sp")
    return session, ofs.OffsetBench(session, 1.8, 27.0)


@pytest.fixture
def stand_in_bias(monkeypatch):
    monkeypatch.setattr(sb, "bias_lines", stand_in_bias_lines)


def test_shift_patch_reaches_the_latch():
    text, count = shifted_slice(SHIFT_MV)
    assert "Vtest_shift so_shifted so dc 0.005" in text
    assert count == 8


def test_known_shift_moves_the_offset(tmp_path, stand_in_bias):
    """A 5 mV rise of the SO gates of the latch favours Q = 1, so the offset must fall by 5 mV."""
    plain = (ROOT / "spice/lean_column_slice.sp").read_text()
    shifted, _ = shifted_slice(SHIFT_MV)
    results = []
    for name, text in (("plain", plain), ("shifted", shifted)):
        session, bench = open_bench(tmp_path, text, name)
        with session:
            results.append(bench.offset(8, steps=9).mv)
    assert results[1] - results[0] == pytest.approx(-SHIFT_MV, abs=0.1 * SHIFT_MV)


def trim_residual(tmp_path, shift_mv, name):
    text, _ = shifted_slice(shift_mv)
    session, bench = open_bench(tmp_path, text, name)
    with session:
        code = bench.trim_code()
        trimmed = bench.offset(code, steps=8)
        near = bench.offset(code + 1 if code < 15 else code - 1, steps=8)
    return code, trimmed.mv, abs(near.mv - trimmed.mv)


@pytest.mark.parametrize("shift_mv", [-4.6, 2.2])
def test_search_trims_a_known_offset(tmp_path, stand_in_bias, shift_mv):
    code, residual, step = trim_residual(tmp_path, shift_mv, "short")
    assert code != 8
    assert abs(residual) <= 0.5 * step + 1.0


@pytest.mark.skipif(not os.environ.get("LEAN_COLUMN_SLOW"), reason="slow sweep, set LEAN_COLUMN_SLOW=1")
def test_search_over_two_steps(tmp_path, stand_in_bias):
    """Sweeps a known offset over two trim steps in 0.25 mV increments (about 10 minutes of CPU).

    Runs only with LEAN_COLUMN_SLOW=1. Every residual must stay within half a step plus 1 mV of
    step error.
    """
    shift = 0.0
    while shift <= 8.0:
        code, residual, step = trim_residual(tmp_path, shift, f"sweep{int(shift * 100)}")
        assert abs(residual) <= 0.5 * step + 1.0, (shift, code, residual, step)
        shift += 0.25
