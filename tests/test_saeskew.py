import re
from pathlib import Path

import numpy as np
import pytest

from lean_column import waves
from lean_column import saeskew as sk
from lean_column import slicebench as sb

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.4
STOP = 8.5e-9


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def read_vectors(data=0, q=None, done=SUPPLY, together=False):
    """A read with known answers at 1.4 V.

    SAE crosses 0.7 V at 4.1 ns with 30 mV towards the data at the latch input. The latch input loses
    6 mV linearly from 4.3 to 4.9 ns, and x rises 0.2 V every 100 ps from 4.2 ns while y stays low,
    so the outputs are 0.7 V apart at 4.55 ns, with 27.5 mV left (91.67 %).
    """
    time = np.linspace(0, STOP, 851)
    sign = 1 if data else -1
    differential = sign * (30e-3 - ramp(time, 4.3e-9, 4.9e-9, 0, 6e-3))
    x = ramp(time, 4.2e-9, 4.9e-9, 0, SUPPLY)
    y = np.zeros_like(time)
    if together:
        # both outputs rise to 1.0 V first, then y falls back
        x = ramp(time, 4.2e-9, 4.7e-9, 0, 1.0) + ramp(time, 4.7e-9, 4.9e-9, 0, 0.4)
        y = ramp(time, 4.2e-9, 4.7e-9, 0, 1.0) - ramp(time, 4.7e-9, 4.9e-9, 0, 1.0)
    if data:
        x, y = y, x
    q_level = (SUPPLY if data else 0.0) if q is None else q
    return {
        "time": time,
        "v(sae)": ramp(time, 4.0e-9, 4.2e-9, 0, SUPPLY),
        "v(xslice.so)": 0.35 + differential / 2,
        "v(xslice.sob)": 0.35 - differential / 2,
        "v(xslice.x)": x,
        "v(xslice.y)": y,
        "v(q)": np.full_like(time, q_level),
        "v(done)": ramp(time, 4.9e-9, 5.1e-9, 0, done),
    }


def read(data, sae_ns=4.1, sense=30.0, split=27.5, decision="right"):
    return sk.Read(data, sae_ns * 1e-9, sense, split, data if decision == "right" else decision)


# ONE READ

@pytest.mark.parametrize("data", [0, 1])
def test_read_with_a_known_answer(data):
    result = sk.measure_read(data, read_vectors(data), SUPPLY, STOP)
    assert result.sae == pytest.approx(4.1e-9, abs=1e-13)
    assert result.sense_mv == pytest.approx(30.0, abs=0.01)
    assert result.split_mv == pytest.approx(27.5, abs=0.01)
    assert result.kept_pct == pytest.approx(91.667, abs=0.01)
    assert result.right


def test_split_waits_for_the_outputs_to_part():
    vectors = read_vectors(together=True)
    time = vectors["time"]
    # x and y pass 0.7 V at 4.55 ns, but they are 0.7 V apart only at 4.8 ns
    assert sk.split_time(time, vectors["v(xslice.x)"], vectors["v(xslice.y)"], SUPPLY, 4.1e-9) == \
        pytest.approx(4.8e-9, abs=1e-12)
    assert sk.measure_read(0, vectors, SUPPLY, STOP).split_mv == pytest.approx(25.0, abs=0.01)


def test_a_wrong_sign_at_sae_keeps_nothing():
    result = sk.measure_read(1, read_vectors(0, q=SUPPLY), SUPPLY, STOP)
    assert result.sense_mv == pytest.approx(-30.0, abs=0.01)
    assert result.kept_pct == 0.0


def test_wrong_and_missing_decisions():
    assert not sk.measure_read(0, read_vectors(0, q=SUPPLY), SUPPLY, STOP).right
    assert sk.measure_read(1, read_vectors(1, done=0.5), SUPPLY, STOP).decision is None
    assert not sk.measure_read(1, read_vectors(1, done=0.5), SUPPLY, STOP).right
    with pytest.raises(sb.DecisionError):
        sk.measure_read(1, read_vectors(1, q=0.7), SUPPLY, STOP)


def test_a_read_needs_every_edge_and_vector():
    vectors = read_vectors()
    vectors["v(sae)"] = vectors["v(sae)"][::-1].copy()      # falls instead of rising
    with pytest.raises(waves.WaveError, match="SAE"):
        sk.measure_read(0, vectors, SUPPLY, STOP)
    vectors = read_vectors()
    vectors["v(xslice.x)"] = np.zeros_like(vectors["time"])
    with pytest.raises(waves.WaveError, match="x - y"):
        sk.measure_read(0, vectors, SUPPLY, STOP)
    vectors = read_vectors()
    del vectors["v(xslice.sob)"]
    with pytest.raises(waves.WaveError, match="sob"):
        sk.measure_read(0, vectors, SUPPLY, STOP)
    with pytest.raises(ValueError):
        sk.measure_read(2, read_vectors(), SUPPLY, STOP)
    with pytest.raises(waves.WaveError):
        waves.load(CASES / "garbled_wrdata.txt")


# SKEW

def test_skew_sign_follows_the_direction():
    base = read(0, sae_ns=4.2)
    assert sk.skew_ps(base, read(0, sae_ns=4.1), "early") == pytest.approx(100.0)
    assert sk.skew_ps(base, read(0, sae_ns=4.3), "late") == pytest.approx(100.0)
    assert sk.skew_ps(base, read(0, sae_ns=4.3), "early") == pytest.approx(-100.0)


def test_skew_window():
    for value in (70.0, 100.0, 130.0):
        sk.check_skew("late", value)
    for value in (69.9, 130.1, -100.0, 200.0):
        with pytest.raises(sk.SkewError):
            sk.check_skew("early", value)


def test_worst_skew_is_the_farthest_from_100_ps():
    assert sk.worst_skew([95.0, 128.0]) == 128.0
    assert sk.worst_skew([128.0, 95.0]) == 128.0
    assert sk.worst_skew([72.0, 110.0]) == 72.0
    assert sk.worst_skew([110.0, 72.0]) == 72.0


# FIGURES

def test_figures_take_the_worst_of_every_read():
    reads = {
        "none": [read(0, sense=26.0, split=24.2), read(1, sense=26.3, split=24.6)],
        "early": [read(0, sense=25.9, split=23.0), read(1, sense=26.4, split=24.7)],
        "late": [read(0, sense=26.1, split=24.2), read(1, sense=26.2, split=24.6, decision=0)],
    }
    out = sk.figures(reads, {"early": [95.0, 96.0], "late": [103.0, 104.0]})
    assert out["kept_pct"] == pytest.approx(100 * 23.0 / 25.9)
    assert out["wrong_reads"] == 1
    assert out["right_late_q1"] == 0 and out["right_none_q0"] == 1
    assert out["sense_mv"] == pytest.approx(26.0)       # the early read's 25.9 mV is not unskewed
    assert out["early_ps"] == 95.0 and out["late_ps"] == 104.0
    assert out["split_mv_early_q0"] == pytest.approx(23.0)
    assert out["sae_ns_late_q1"] == pytest.approx(4.1)


def test_figures_in_the_other_order():
    reads = {
        "none": [read(0, sense=26.3, split=24.6), read(1, sense=26.0, split=24.2)],
        "early": [read(0, sense=26.4, split=24.7), read(1, sense=25.9, split=23.0, decision=None)],
        "late": [read(0, sense=26.2, split=22.0, decision=1), read(1, sense=26.1, split=24.2)],
    }
    out = sk.figures(reads, {"early": [96.0, 95.0], "late": [104.0, 103.0]})
    assert out["kept_pct"] == pytest.approx(100 * 22.0 / 26.2)
    assert out["wrong_reads"] == 2
    assert out["sense_mv"] == pytest.approx(26.0)
    assert out["early_ps"] == 95.0 and out["late_ps"] == 104.0


# SEARCHES

def test_cell_current_settles_on_its_own_bitline_level():
    # cell: 40 uA + 5 uA/V of bitline; bitline: 1.4 V less 20 kohm times the current
    current, result = sk.settle_current(lambda level: 40e-6 + 5e-6 * level,
                                        lambda amps: (("read", amps), 1.4 - 2e4 * amps), 1.4)
    assert current == pytest.approx(47e-6 / 1.1, rel=0.01)
    assert result == ("read", current)


def test_cell_current_that_never_settles_fails():
    with pytest.raises(sk.SkewError, match="not settled"):
        sk.settle_current(lambda level: 40e-6 + 5e-4 * level, lambda amps: (None, 1.4 - 2e4 * amps), 1.4)


def test_size_search_finds_the_target():
    size, result = sk.size_for(lambda width: (60.0 * width + 10.0, width), sk.LATE)
    assert abs(60.0 * size + 10.0 - 100.0) <= sk.SIZE_TOLERANCE_PS
    assert result == size
    # the early skew grows with w/l, but not in proportion
    size, _ = sk.size_for(lambda ratio: (46.0 * (ratio - 1.0) ** 1.2 + 10.0, None), sk.EARLY)
    assert abs(46.0 * (size - 1.0) ** 1.2 + 10.0 - 100.0) <= sk.SIZE_TOLERANCE_PS


def test_size_search_out_of_reach_fails():
    with pytest.raises(sk.SkewError, match="no w_um"):
        sk.size_for(lambda width: (5.0 * width, None), sk.LATE)
    with pytest.raises(sk.SkewError):
        sk.size_for(lambda ratio: (40.0, None), sk.EARLY)


# DECK

def test_skew_elements_are_kit_devices_in_the_sae_driver():
    early = sk.EARLY.lines(2.1)[-1].split()
    assert early[:5] == ["xskew_early", "rbld", "RBL", "VDDG", "VDD"]
    assert early[5] == "sky130_fd_pr__pfet_01v8"
    assert "l=0.2" in early and all(f"{key}=" in " ".join(early) for key in ("ad", "as", "pd", "ps"))
    wide = sk.EARLY.lines(6.0)[-1].split()
    assert "w=0.9" in wide and "l=0.15" in wide
    late = sk.LATE.lines(1.5)[-1].split()
    assert late == ["xskew_late", "sae_x", "0", "sky130_fd_pr__cap_mim_m3_1", "w=1.5", "l=1"]
    fixture = "\n".join(sb.replica_lines())
    assert re.search(r"^xrbd RBL rbld ", fixture, re.M) and re.search(r" sae_x ", fixture)


def test_deck_adds_the_elements_and_the_cell_probe(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt lean_column_slice a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = sk.deck(sb.State(SUPPLY, load_code=6), sk.LATE.lines(1.5))
    assert text.startswith(sk.TITLE)
    assert "xskew_late sae_x 0" in text
    # the probe hangs on VDD, so its current does not load the gated supply of the fixture
    assert "xcell_probe cell_probe_bl VDD VDD 0 lean_column_array_replica" in text
    assert "vcell_probe cell_probe_bl 0 dc 1.4" in text
    assert text.count("xslice ") == 1


def test_saeskew_needs_the_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert sk.main() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_saeskew_needs_a_known_process(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.4")
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    assert sk.main() == 1
    assert "nokit" in capsys.readouterr().err


def test_saeskew_without_a_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.4")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    assert sk.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
