import numpy as np
import pytest

from lean_column import access
from lean_column import patterns as pat
from lean_column import readback

VDD = 1.4
STEP_NS = 0.05


def ramp(time, start_ns, rise_ns, high=True):
    """0 before start, VDD after start + rise (or the reverse)."""
    level = np.clip((time * 1e9 - start_ns) / rise_ns, 0, 1) * VDD
    return level if high else VDD - level


def synthetic_access_run(folder, q_delay_ns, fall_extra_ns=0.0, drop=0.0, source=(50e-6, 50e-6, 50e-6),
                         sae_ns=4.0, sense=(0.030, 0.030, 0.030, 0.030)):
    """Waveforms of the access schedule: Q bits follow each read q_delay_ns after the address edge."""
    schedule = pat.access_schedule()
    end = pat.edge_ns(len(schedule))
    time = np.arange(0, end + STEP_NS, STEP_NS) * 1e-9
    expected = pat.expected_reads(schedule)
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    for bit in range(4):
        q = np.zeros(time.size)
        value = 0
        for index in sorted(expected):
            new = expected[index] >> bit & 1
            at = access.launch_ns(index) + q_delay_ns + (fall_extra_ns if value and not new else 0.0)
            if new != value:
                step = ramp(time, at - 0.05, 0.1, high=bool(new))
                inside = time * 1e9 >= at - 0.05
                q[inside] = step[inside]
            value = new
        columns[f"v(q{bit})"] = q
    wordlines = {row: np.zeros(time.size) for row in (0, 15)}
    sae = np.zeros(time.size)
    done = np.zeros(time.size)
    for index, cycle in enumerate(schedule):
        if cycle.kind not in ("read", "write"):
            continue
        edge = pat.edge_ns(index)
        row = pat.row_of(cycle.address)
        on = (time * 1e9 >= edge + 1.0) & (time * 1e9 < edge + 7.0)
        wordlines[row][on] = VDD
        if cycle.kind == "read":
            sae[(time * 1e9 >= edge + sae_ns) & (time * 1e9 < edge + 7.0)] = VDD
            done[(time * 1e9 >= edge + sae_ns + 0.5) & (time * 1e9 < edge + 7.0)] = VDD
    calibration = next(i for i, c in enumerate(schedule) if c.kind == "cal")
    sae[(time * 1e9 >= pat.edge_ns(calibration) + pat.HIGH_NS) & (time * 1e9 < pat.edge_ns(calibration) + 12)] = VDD
    columns.update({"wl0": wordlines[0], "wl15": wordlines[15], "sae": sae})
    for bit in range(4):
        columns[f"done{bit}"] = done
    for column in (3, 7, 11, 15):
        columns[f"bl{column}"] = np.full(time.size, VDD)
        columns[f"blb{column}"] = np.full(time.size, VDD)
    stale = next(i for i in range(1, len(schedule)) if schedule[i - 1] == pat.Cycle("write", 63, 0))
    dip = (time * 1e9 > pat.edge_ns(stale) + 0.3) & (time * 1e9 < pat.edge_ns(stale) + 0.6)
    columns["blb7"][dip] = VDD - drop
    current = np.full(time.size, source[2])
    after_write = next(i for i in range(1, len(schedule))
                       if schedule[i].kind == "read" and schedule[i - 1].kind == "write")
    after_idle = next(i for i in range(1, len(schedule))
                      if schedule[i].kind == "read" and schedule[i - 1].kind == "idle")
    for index, value in ((after_write, source[0]), (after_idle, source[1])):
        window = (time * 1e9 >= pat.edge_ns(index)) & (time * 1e9 < pat.edge_ns(index) + 5)
        current[window] = value
    columns["i_source"] = current
    # SO - SOB grows at 10 mV/ns from the wordline up to sense[bit] volts, the sign set by the bit read
    for bit in range(4):
        so = np.full(time.size, 0.4)
        for index in [i for i, c in enumerate(schedule) if c.kind == "read"]:
            edge = pat.edge_ns(index)
            sign = 1 if expected.get(index, 0) >> bit & 1 else -1
            window = (time * 1e9 >= edge + 1.0) & (time * 1e9 < edge + 7.0)
            so[window] += sign * np.minimum((time[window] * 1e9 - edge - 1.0) * 0.010, sense[bit])
        columns[f"so{bit}"] = so
        columns[f"sob{bit}"] = np.full(time.size, 0.4)
    names = list(columns)
    np.savetxt(folder / "access.txt", np.array([columns[n] for n in names]).T,
               header=" ".join(names), comments=" ")


def test_known_access(tmp_path):
    synthetic_access_run(tmp_path, 5.5)
    figures = access.run(tmp_path)
    assert figures["access_ns"] == pytest.approx(5.5, abs=0.03)
    assert figures["address_to_wordline_ns"] == pytest.approx(1.5, abs=0.03)
    assert figures["wordline_to_sae_ns"] == pytest.approx(3.0, abs=0.03)
    assert figures["sae_to_done_ns"] == pytest.approx(0.5, abs=0.03)
    assert figures["done_to_q_ns"] == pytest.approx(0.5, abs=0.03)
    assert figures["sae_latest_ns"] == pytest.approx(4.0, abs=0.03)


def test_sense_outside_the_grid_fails(tmp_path):
    synthetic_access_run(tmp_path, 5.5, sae_ns=2.0)
    with pytest.raises(readback.ReadbackError, match="time-step grid"):
        access.run(tmp_path)


def test_slow_fall_is_the_worst(tmp_path):
    synthetic_access_run(tmp_path, 3.0, fall_extra_ns=2.0)
    figures = access.run(tmp_path)
    assert figures["access_ns"] == pytest.approx(5.0, abs=0.03)
    assert figures["access_fall_ns"] == pytest.approx(5.0, abs=0.03)
    assert figures["access_rise_ns"] == pytest.approx(3.0, abs=0.03)


def test_every_bit_toggles_both_ways():
    moves = access.q_transitions(pat.access_schedule())
    for bit in range(4):
        assert {d for _, b, d in moves if b == bit} == {"rise", "fall"}


def test_stale_write_drop(tmp_path):
    synthetic_access_run(tmp_path, 4.0, drop=0.3)
    assert access.run(tmp_path)["stale_write_drop_mv"] == pytest.approx(300, abs=1)


def test_source_current_error(tmp_path):
    synthetic_access_run(tmp_path, 4.0, source=(45e-6, 52e-6, 50e-6))
    figures = access.run(tmp_path)
    assert figures["source_error_pct_after_write"] == pytest.approx(10, abs=0.1)
    assert figures["source_error_pct_after_idle"] == pytest.approx(4, abs=0.1)


def test_sense_signal_at_sae(tmp_path):
    # 10 mV/ns from the wordline 3 ns before SAE gives 30 mV unless the bit's own limit is lower
    synthetic_access_run(tmp_path, 5.5)
    assert access.run(tmp_path)["sense_mv"] == pytest.approx(30, abs=0.6)
    synthetic_access_run(tmp_path, 5.5, sense=(0.030, 0.012, 0.030, 0.030))
    assert access.run(tmp_path)["sense_mv"] == pytest.approx(12, abs=0.3)
    synthetic_access_run(tmp_path, 5.5, sense=(0.030, 0.030, 0.030, 0.012))
    assert access.run(tmp_path)["sense_mv"] == pytest.approx(12, abs=0.3)


def test_sense_signal_needs_its_vectors(tmp_path):
    synthetic_access_run(tmp_path, 5.5)
    rows = np.loadtxt(tmp_path / "access.txt", skiprows=1)
    names = (tmp_path / "access.txt").read_text().split("\n")[0].split()
    keep = [i for i, n in enumerate(names) if n != "sob2"]
    np.savetxt(tmp_path / "access.txt", rows[:, keep], header=" ".join(names[i] for i in keep), comments=" ")
    assert access.main(["access", str(tmp_path)]) != 0


DECK = """lean-column read-access testbench
.include spice/lean_column.sp
.include $ROOT/benches/stimulus/access.inc
.control
save @m.xmac.xslice0.xsource_so.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 1u
let i_source = @m.xmac.xslice0.xsource_so.msky130_fd_pr__nfet_01v8[id]
.endc
.end
"""


def test_deck_probes_every_finger():
    deck = access.bench_deck(DECK, ".include header.spice\n.include cells.spice\n", [("X12", -1), ("X30", 1)], "/root")
    lines = deck.splitlines()
    assert lines[0] == "lean-column read-access testbench"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".include /root/benches/stimulus/access.inc" in lines
    assert ("save @m.xmac.xslice0.x12.msky130_fd_pr__nfet_01v8[id] @m.xmac.xslice0.x30.msky130_fd_pr__nfet_01v8[id]"
            in lines)
    assert ("let i_source = 0 + @m.xmac.xslice0.x12.msky130_fd_pr__nfet_01v8[id] "
            "+ @m.xmac.xslice0.x30.msky130_fd_pr__nfet_01v8[id]") in lines
    assert "xsource_so" not in deck


def test_deck_without_its_probe_fails():
    with pytest.raises(readback.ReadbackError):
        access.bench_deck(DECK.replace("let i_source", "let other"), "", [("X12", 1)], "/root")
    with pytest.raises(readback.ReadbackError):
        access.bench_deck(DECK.replace(".include spice/lean_column.sp\n", ""), "", [("X12", 1)], "/root")


def test_missing_q_edge_fails(tmp_path):
    synthetic_access_run(tmp_path, 4.0)
    data = (tmp_path / "access.txt").read_text().split("\n")
    names = data[0].split()
    rows = np.loadtxt(tmp_path / "access.txt", skiprows=1)
    rows[:, names.index("v(q2)")] = 0.0
    np.savetxt(tmp_path / "access.txt", rows, header=" ".join(names), comments=" ")
    with pytest.raises(readback.ReadbackError):
        access.run(tmp_path)


def test_missing_file_fails(tmp_path):
    assert access.main(["access", str(tmp_path)]) != 0
