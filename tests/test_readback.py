from pathlib import Path

import numpy as np
import pytest

from lean_column import patterns as pat
from lean_column import readback, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# PATTERNS

def test_checkerboard_words():
    assert [pat.checkerboard_word(a) for a in (0, 1, 2, 3, 4, 5)] == [0x0, 0xF, 0x0, 0xF, 0xF, 0x0]


def test_checkerboard_is_physical():
    cells = pat.cells_from_words({a: pat.checkerboard_word(a) for a in range(pat.WORDS)})
    assert len(cells) == pat.ROWS * pat.PHYSICAL_COLUMNS
    assert all(value == (row + column) % 2 for (row, column), value in cells.items())


def test_address_coded_words():
    assert pat.address_coded_word(0x00) == 0x0
    assert pat.address_coded_word(0x10) == 0x5
    assert pat.address_coded_word(0x20) == 0xA
    assert pat.address_coded_word(0x3F) == 0x0
    assert len({pat.address_coded_word(a) for a in range(16)}) == 16


def test_bit_placement():
    assert pat.cell_of(6, 0) == (1, 2)
    assert pat.cell_of(6, 3) == (1, 14)


def test_expected_reads_follow_writes():
    schedule = [pat.Cycle("write", 5, 0x3), pat.Cycle("read", 5), pat.Cycle("write", 5, 0xC), pat.Cycle("read", 5)]
    assert pat.expected_reads(schedule) == {1: 0x3, 3: 0xC}
    with pytest.raises(ValueError):
        pat.expected_reads([pat.Cycle("read", 7)])


# BIT COUNT

def test_bits_right_known_pattern():
    expected = {i: pat.checkerboard_word(i) for i in range(pat.WORDS)}
    assert readback.bits_right(expected, dict(expected)) == 256


@pytest.mark.parametrize("bit", range(4))
def test_one_flipped_bit_in_each_position(bit):
    expected = {i: pat.checkerboard_word(i) for i in range(pat.WORDS)}
    read = dict(expected)
    read[17] ^= 1 << bit
    assert readback.bits_right(expected, read) == 255


def swap_bits(word, a, b):
    if ((word >> a) ^ (word >> b)) & 1:
        word ^= (1 << a) | (1 << b)
    return word


def test_swapped_q_bits():
    coded = {i: pat.address_coded_word(i) for i in range(pat.WORDS)}
    swapped = {i: swap_bits(w, 0, 1) for i, w in coded.items()}
    assert readback.bits_right(coded, swapped) < 256
    # every checkerboard word has four equal bits, so it cannot see the swap
    board = {i: pat.checkerboard_word(i) for i in range(pat.WORDS)}
    assert readback.bits_right(board, {i: swap_bits(w, 0, 1) for i, w in board.items()}) == 256


def test_missing_read_counts_as_wrong():
    expected = {0: 0xF, 1: 0x0}
    assert readback.bits_right(expected, {0: 0xF}) == 4


# WAVEFORM FILES

def test_load_ramp():
    data = waves.load(CASES / "ramp_wrdata.txt")
    assert set(data) == {"time", "v(vdd)", "v(q0)"}
    assert data["v(q0)"][1] == pytest.approx(0.9)


def test_load_garbled_fails():
    with pytest.raises(waves.WaveError):
        waves.load(CASES / "garbled_wrdata.txt")


def test_load_missing_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.load(tmp_path / "none.txt")


def test_load_without_names_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(waves.WaveError):
        waves.load(path)


def test_missing_vector_fails():
    data = waves.load(CASES / "ramp_wrdata.txt")
    with pytest.raises(waves.WaveError):
        waves.vector(data, "v(q3)")


def test_crossing_rise_and_fall():
    time = np.linspace(0, 4e-9, 401)
    values = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 0, VDD, 0])
    assert waves.crossing(time, values, VDD / 2, 0, 4e-9, "rise") == pytest.approx(1.5e-9, abs=1e-12)
    assert waves.crossing(time, values, VDD / 2, 0, 4e-9, "fall") == pytest.approx(2.5e-9, abs=1e-12)
    assert waves.crossing(time, values, VDD / 2, 2.6e-9, 4e-9, "rise") is None


def test_average_and_integral():
    time = np.linspace(0, 1e-9, 11)
    assert waves.average(time, np.full(11, 2.0), 0, 1e-9) == pytest.approx(2.0)
    assert waves.integral(time, time * 1e9, 0, 1e-9) == pytest.approx(0.5e-9)
    with pytest.raises(waves.WaveError):
        waves.average(time, time, 0, 2e-9)


# READ-BACK OF A SYNTHETIC RUN

def sense_pulses(time, edges_ns, sae_ns):
    sae = np.zeros(time.size)
    for edge in edges_ns:
        sae[(time * 1e9 >= edge + sae_ns) & (time * 1e9 < edge + 6)] = VDD
    return sae


def synthetic_run(folder, schedule, words_read, current=None, sae_ns=2.0):
    """A wrdata file whose Q pins hold each read word from mid-cycle to the next read."""
    end = pat.edge_ns(len(schedule)) * 1e-9
    time = np.linspace(0, end, int(end / 0.1e-9) + 1)
    q = np.zeros((4, time.size))
    for index, word in words_read.items():
        start = (pat.edge_ns(index) + 5) * 1e-9
        for bit in range(4):
            q[bit, time >= start] = VDD * ((word >> bit) & 1)
    sae = sense_pulses(time, [pat.edge_ns(i) for i in words_read], sae_ns)
    columns = [time, np.full(time.size, VDD)] + list(q) + [sae]
    names = ["time", "v(vdd)"] + [f"v(q{b})" for b in range(4)] + ["sae"]
    if current is not None:
        columns.append(current(time))
        names.append("i(vdd)")
    np.savetxt(folder / "read.txt", np.array(columns).T, header=" ".join(names), comments=" ")


def write_initial(folder, cells):
    lines = [f"{r} {c} {VDD * v:.3f} {VDD * (1 - v):.3f}" for (r, c), v in sorted(cells.items())]
    (folder / "initial.txt").write_text("\n".join(lines) + "\n")


def checkerboard_cells(flip):
    cells = pat.cells_from_words({a: pat.checkerboard_word(a) for a in range(pat.WORDS)})
    return {cell: v ^ flip for cell, v in cells.items()}


def test_checkerboard_readback_right(tmp_path):
    schedule = pat.checkerboard_schedule()
    synthetic_run(tmp_path, schedule, pat.expected_reads(schedule))
    write_initial(tmp_path, checkerboard_cells(1))
    figures = readback.run("checkerboard", tmp_path)
    assert figures["bits_right"] == 256


def test_checkerboard_sense_outside_the_grid_fails(tmp_path):
    schedule = pat.checkerboard_schedule()
    synthetic_run(tmp_path, schedule, pat.expected_reads(schedule), sae_ns=3.5)
    write_initial(tmp_path, checkerboard_cells(1))
    with pytest.raises(readback.ReadbackError, match="time-step grid"):
        readback.run("checkerboard", tmp_path)


# SENSE TIMING AGAINST THE TIME-STEP GRID

def sense_data(supply, delays_ns, edges_ns=(100.0, 120.0)):
    time = np.arange(0, 140.05, 0.05) * 1e-9
    sae = np.zeros(time.size)
    for edge, delay in zip(edges_ns, delays_ns):
        sae[(time * 1e9 >= edge + delay) & (time * 1e9 < edge + 8)] = supply
    return {"time": time, "v(vdd)": np.full(time.size, supply), "sae": sae}, list(edges_ns)


@pytest.mark.parametrize("supply, delays, latest", [
    (1.8, (1.6, 2.4), 2.4), (1.8, (2.4, 1.6), 2.4), (1.4, (4.0, 5.5), 5.5), (1.4, (5.5, 4.0), 5.5),
])
def test_latest_sense_known(supply, delays, latest):
    data, edges = sense_data(supply, delays)
    assert readback.latest_sense_ns(data, edges) == pytest.approx(latest, abs=0.06)


@pytest.mark.parametrize("supply, delays", [(1.8, (2.0, 3.2)), (1.8, (1.0, 2.0)), (1.4, (2.0, 4.0)),
                                            (1.4, (4.0, 7.0))])
def test_sense_outside_the_grid(supply, delays):
    data, edges = sense_data(supply, delays)
    with pytest.raises(readback.ReadbackError, match="time-step grid"):
        readback.latest_sense_ns(data, edges)


def test_sense_that_never_fires():
    data, edges = sense_data(1.8, (2.0, 2.0))
    data["sae"][:] = 0.0
    with pytest.raises(readback.ReadbackError, match="never rises"):
        readback.latest_sense_ns(data, edges)


def test_sense_vector_missing():
    data, edges = sense_data(1.8, (2.0, 2.0))
    del data["sae"]
    with pytest.raises(waves.WaveError):
        readback.latest_sense_ns(data, edges)


def test_checkerboard_readback_one_wrong_word(tmp_path):
    schedule = pat.checkerboard_schedule()
    reads = pat.expected_reads(schedule)
    reads[70] ^= 0x9
    synthetic_run(tmp_path, schedule, reads)
    write_initial(tmp_path, checkerboard_cells(1))
    assert readback.run("checkerboard", tmp_path)["bits_right"] == 254


def test_initial_state_not_opposite_fails(tmp_path):
    schedule = pat.checkerboard_schedule()
    synthetic_run(tmp_path, schedule, pat.expected_reads(schedule))
    write_initial(tmp_path, checkerboard_cells(0))
    with pytest.raises(readback.ReadbackError):
        readback.run("checkerboard", tmp_path)


def test_short_initial_file_fails():
    with pytest.raises(readback.ReadbackError):
        readback.load_initial(CASES / "short_initial.txt")


SHARES = {"array": 0.2, "rowdec": 0.05, "ctrl": 0.15, "slice0": 0.1, "slice1": 0.11, "slice2": 0.12,
          "slice3": 0.13, "precharge": 0.02, "csa": 0.05, "latch": 0.01}


def read_pulses(time, scale=1.0):
    """scale mA during 1 ns of every read cycle of the energy bench, 1.8 pJ a read at scale 1."""
    first_read = pat.edge_ns(64) * 1e-9
    phase = (time - first_read) % (pat.PERIOD_NS * 1e-9)
    return np.where((time >= first_read) & (phase < 1e-9), scale * 1e-3, 0.0)


def split_run(folder, shares=SHARES, leave_out=()):
    end = pat.edge_ns(128) * 1e-9
    time = np.linspace(0, end, int(end / 0.1e-9) + 1)
    names = [name for name in shares if name not in leave_out]
    columns = [time, np.full(time.size, VDD)] + [read_pulses(time, shares[name]) for name in names]
    np.savetxt(folder / "split.txt", np.array(columns).T, header=" ".join(["time", "v(vdd)"] + names), comments=" ")
    return waves.load(folder / "split.txt")


def test_energy_split_known_shares(tmp_path):
    split = readback.energy_split_pj(split_run(tmp_path), pat.energy_schedule())
    assert split["array_pj"] == pytest.approx(0.36, rel=0.02)
    assert split["rowdec_pj"] == pytest.approx(0.09, rel=0.02)
    assert split["ctrl_pj"] == pytest.approx(0.27, rel=0.02)
    assert split["slices_pj"] == pytest.approx(1.8 * 0.46, rel=0.02)
    assert split["slice_precharge_pj"] == pytest.approx(0.036, rel=0.02)
    assert split["slice_csa_pj"] == pytest.approx(0.09, rel=0.02)
    assert split["slice_latch_pj"] == pytest.approx(0.018, rel=0.02)


def test_energy_split_negative_share_fails(tmp_path):
    shares = dict(SHARES, csa=-0.05)
    with pytest.raises(readback.ReadbackError):
        readback.energy_split_pj(split_run(tmp_path, shares), pat.energy_schedule())


def test_energy_split_parts_over_the_slice_fail(tmp_path):
    shares = dict(SHARES, csa=0.2)
    with pytest.raises(readback.ReadbackError):
        readback.energy_split_pj(split_run(tmp_path, shares), pat.energy_schedule())


def test_energy_split_missing_meter_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        readback.energy_split_pj(split_run(tmp_path, leave_out=["slice2"]), pat.energy_schedule())


def test_read_energy_known_current(tmp_path):
    schedule = pat.energy_schedule()

    def current(time):
        # drawn from the supply, so a negative branch current
        return -read_pulses(time)

    synthetic_run(tmp_path, schedule, pat.expected_reads(schedule), current)
    split_run(tmp_path)
    write_initial(tmp_path, {cell: 1 - v for cell, v in pat.cells_from_words(
        {a: pat.address_coded_word(a) for a in range(pat.WORDS)}).items()})
    figures = readback.run("energy", tmp_path)
    assert figures["read_pj"] == pytest.approx(1.8, rel=0.02)
    assert figures["bits_right"] == 256
    assert "array_pj" not in figures
    figures = readback.run("energy_split", tmp_path)
    assert figures["read_pj"] == pytest.approx(1.8, rel=0.02)
    assert figures["outside_blocks_pj"] == pytest.approx(1.8 * (1 - 0.86), rel=0.05)


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert readback.main(["readback", "checkerboard"]) != 0


def test_main_missing_files_fails(tmp_path):
    assert readback.main(["readback", "checkerboard", str(tmp_path)]) != 0


def test_unknown_bench_fails(tmp_path):
    assert readback.main(["readback", "nokit", str(tmp_path)]) != 0


# BACKSTOP

def backstop_run(folder, end_after_fall_ns=3.0, stuck_sae=False, wrong_word=None, drop=()):
    """Synthetic backstop bench: the stuck wordline and CSA_EN fall end_after_fall_ns after CLK falls."""
    plan = pat.backstop_plan()
    schedule = list(plan.schedule)
    end = pat.edge_ns(len(schedule)) * 1e-9
    time = np.linspace(0, end, int(end / 0.05e-9) + 1)
    ns = time * 1e9
    stuck = pat.edge_ns(plan.stuck)
    expected = pat.expected_reads(schedule, pat.words_from_cells(pat.checkerboard_cells()))
    q = np.zeros((4, time.size))
    for index, word in expected.items():
        if index == plan.stuck:
            continue
        if index == wrong_word:
            word ^= 0x1
        for bit in range(4):
            q[bit, ns >= pat.edge_ns(index) + 5] = VDD * ((word >> bit) & 1)
    edges = [pat.edge_ns(i) for i in expected if i != plan.stuck] + ([stuck] if stuck_sae else [])
    sae = sense_pulses(time, edges, 2.0)
    busy = (ns >= stuck + 0.5) & (ns < stuck + pat.HIGH_NS + end_after_fall_ns)
    wordline = np.where(busy, VDD, 0.0)
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD), **{f"v(q{b})": q[b] for b in range(4)},
               "sae": sae, "csa_en": wordline, "wl1": wordline, "wl10": np.zeros(time.size)}
    names = [name for name in columns if name not in drop]
    np.savetxt(folder / "backstop.txt", np.array([columns[n] for n in names]).T, header=" ".join(names), comments=" ")


def test_backstop_ended_in_the_low_phase(tmp_path):
    backstop_run(tmp_path, end_after_fall_ns=3.0)
    figures = readback.run("backstop", tmp_path)
    assert figures["wordline_mv"] == pytest.approx(0.0)
    assert figures["csa_en_mv"] == pytest.approx(0.0)
    assert figures["end_after_clk_fall_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["bits_right"] == 16


@pytest.mark.parametrize("late_ns", [0.2, 5.0])
def test_backstop_held_past_the_edge(tmp_path, late_ns):
    backstop_run(tmp_path, end_after_fall_ns=pat.HIGH_NS + late_ns)
    figures = readback.run("backstop", tmp_path)
    assert figures["wordline_mv"] == pytest.approx(1000 * VDD)
    assert figures["csa_en_mv"] == pytest.approx(1000 * VDD)
    assert figures["end_after_clk_fall_ns"] == pytest.approx(pat.HIGH_NS + late_ns, abs=0.1)


def test_backstop_never_ended(tmp_path):
    backstop_run(tmp_path, end_after_fall_ns=3 * pat.PERIOD_NS)
    with pytest.raises(readback.ReadbackError):
        readback.run("backstop", tmp_path)


def test_backstop_wrong_word_after_it(tmp_path):
    backstop_run(tmp_path, wrong_word=4)
    assert readback.run("backstop", tmp_path)["bits_right"] == 15


def test_backstop_hazard_not_planted(tmp_path):
    backstop_run(tmp_path, stuck_sae=True)
    with pytest.raises(readback.ReadbackError):
        readback.run("backstop", tmp_path)


def test_backstop_missing_vector(tmp_path):
    backstop_run(tmp_path, drop=("csa_en",))
    with pytest.raises(waves.WaveError):
        readback.run("backstop", tmp_path)


# PRECHARGE AFTER THE WORDLINE

WORDLINE_RISE_NS, WORDLINE_FALL_NS = 1.0, 4.0     # 0 to 100 % in 0.2 ns, from each edge
DIP_V = 0.4


def bitline_points(events):
    """Bitline at VDD that falls by its dip after each listed edge and rises by rise_mv at rise_ns."""
    points = [(0.0, VDD)]
    for edge, rise_mv, rise_ns, dip in sorted(events):
        low = VDD - dip
        points += [(edge + 1.5, VDD), (edge + 2.5, low), (edge + rise_ns, low),
                   (edge + rise_ns + 0.1, low + rise_mv / 1000), (edge + 6.0, low + rise_mv / 1000), (edge + 7.0, VDD)]
    return points


def overlap_run(folder, rises=(), words=None, wordline_cycles=None, wordline_stuck=None, drop=()):
    """Synthetic overlap bench; rises lists (cycle, bitline, rise mV, ns after the edge[, dip V])."""
    schedule = pat.overlap_schedule()
    expected = pat.expected_reads(schedule, pat.words_from_cells(pat.checkerboard_cells()))
    words = expected | (words or {})
    end = pat.edge_ns(len(schedule))
    time = np.arange(0, end + 0.01, 0.02) * 1e-9
    ns = time * 1e9
    q = np.zeros((4, time.size))
    for index, word in words.items():
        for bit in range(4):
            q[bit, ns >= pat.edge_ns(index) + 5] = VDD * ((word >> bit) & 1)
    sae = sense_pulses(time, [pat.edge_ns(i) for i in expected], 2.0)
    cycles = range(len(schedule)) if wordline_cycles is None else wordline_cycles
    wordline = np.zeros(time.size)
    for index in cycles:
        edge = pat.edge_ns(index)
        fall = edge + (pat.PERIOD_NS + 1.0 if index == wordline_stuck else WORDLINE_FALL_NS)
        wordline = np.maximum(wordline, np.interp(ns, [edge + WORDLINE_RISE_NS, edge + WORDLINE_RISE_NS + 0.2, fall,
                                                       fall + 0.2], [0, VDD, VDD, 0], left=0, right=0))
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD), **{f"v(q{b})": q[b] for b in range(4)},
               "sae": sae, "wl7": wordline}
    for side in ("bl", "blb"):
        for column in range(pat.PHYSICAL_COLUMNS):
            name = f"{side}{column}"
            events = [(pat.edge_ns(index), rise, at, *(dip or [DIP_V])) for index, bitline, rise, at, *dip in rises
                      if bitline == name]
            columns[name] = np.interp(ns, *zip(*bitline_points(events)))
    names = [name for name in columns if name not in drop]
    np.savetxt(folder / "overlap.txt", np.array([columns[n] for n in names]).T, header=" ".join(names), comments=" ")


def test_overlap_schedule_on_row_7():
    schedule = pat.overlap_schedule()
    assert {pat.row_of(cycle.address) for cycle in schedule} == {7}
    assert [cycle.kind for cycle in schedule] == ["read", "read", "write", "read", "read"]
    assert pat.expected_reads(schedule, pat.words_from_cells(pat.checkerboard_cells())) == {0: 0xF, 1: 0x0, 3: 0x0, 4: 0x0}


def test_overlap_known_rise(tmp_path):
    # word 30 sits in column 2, so column 3 is half-selected
    overlap_run(tmp_path, rises=[(0, "bl3", 150.0, 3.5)])
    figures = readback.run("overlap", tmp_path)
    assert figures["read_rise_mv"] == pytest.approx(150.0, abs=1.0)
    assert figures["bitline_rise_mv"] == pytest.approx(150.0, abs=1.0)
    assert figures["write_halfselected_rise_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["write_column_rise_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["bits_right"] == 16
    assert figures["sae_latest_ns"] == pytest.approx(2.0, abs=0.05)


def test_overlap_rise_while_the_wordline_falls(tmp_path):
    # done by 4.12 ns, with the wordline still at 0.72 V
    overlap_run(tmp_path, rises=[(1, "blb0", 250.0, 4.02)])
    assert readback.run("overlap", tmp_path)["read_rise_mv"] == pytest.approx(250.0, abs=1.0)


def test_overlap_rise_after_the_wordline_does_not_count(tmp_path):
    overlap_run(tmp_path, rises=[(0, "bl3", 400.0, 4.3), (2, "blb6", 300.0, 5.0)])
    figures = readback.run("overlap", tmp_path)
    assert figures["bitline_rise_mv"] == pytest.approx(0.0, abs=1.0)


def test_overlap_selected_column_of_a_read_does_not_count(tmp_path):
    overlap_run(tmp_path, rises=[(0, "bl2", 300.0, 3.5), (1, "blb15", 300.0, 3.5)])
    assert readback.run("overlap", tmp_path)["bitline_rise_mv"] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("first, second", [(120.0, 60.0), (60.0, 120.0)])
def test_overlap_worst_of_two_read_bitlines(tmp_path, first, second):
    overlap_run(tmp_path, rises=[(3, "bl3", first, 3.5), (4, "blb14", second, 3.0)])
    figures = readback.run("overlap", tmp_path)
    assert figures["read_rise_mv"] == pytest.approx(120.0, abs=1.0)
    assert figures["bitline_rise_mv"] == pytest.approx(120.0, abs=1.0)


@pytest.mark.parametrize("column, half", [(200.0, 80.0), (80.0, 200.0)])
def test_overlap_write_columns_kept_apart(tmp_path, column, half):
    # the write of word 30: column 2 is written, column 1 half-selected
    overlap_run(tmp_path, rises=[(2, "bl10", column, 3.5), (2, "blb5", half, 3.5)])
    figures = readback.run("overlap", tmp_path)
    assert figures["write_column_rise_mv"] == pytest.approx(column, abs=1.0)
    assert figures["write_halfselected_rise_mv"] == pytest.approx(half, abs=1.0)
    assert figures["read_rise_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["bitline_rise_mv"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("low, high", [("bl10", "blb10"), ("blb10", "bl10")])
def test_overlap_high_side_of_the_written_column_does_not_count(tmp_path, low, high):
    # The driven side falls to ground and rises 20 mV; the high side dips 0.3 V and recovers 150 mV.
    overlap_run(tmp_path, rises=[(2, low, 20.0, 3.5, VDD), (2, high, 150.0, 3.0, 0.3)])
    figures = readback.run("overlap", tmp_path)
    assert figures["write_column_rise_mv"] == pytest.approx(20.0, abs=1.0)
    assert figures["bitline_rise_mv"] == pytest.approx(20.0, abs=1.0)


def test_overlap_flipped_cell_read(tmp_path):
    overlap_run(tmp_path, words={4: 0xF})
    assert readback.run("overlap", tmp_path)["bits_right"] == 12


def test_overlap_cycle_without_wordline_fails(tmp_path):
    overlap_run(tmp_path, wordline_cycles=[0, 1, 2, 4])
    with pytest.raises(readback.ReadbackError, match="no wordline"):
        readback.run("overlap", tmp_path)


def test_overlap_wordline_up_at_the_next_edge_fails(tmp_path):
    overlap_run(tmp_path, wordline_stuck=2)
    with pytest.raises(readback.ReadbackError, match="still up"):
        readback.run("overlap", tmp_path)


@pytest.mark.parametrize("name", ["blb9", "wl7", "sae"])
def test_overlap_missing_vector_fails(tmp_path, name):
    overlap_run(tmp_path, drop=(name,))
    with pytest.raises(waves.WaveError):
        readback.run("overlap", tmp_path)


def test_overlap_garbled_file_fails(tmp_path):
    (tmp_path / "overlap.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    assert readback.main(["readback", "overlap", str(tmp_path)]) != 0


def test_overlap_missing_file_fails(tmp_path):
    assert readback.main(["readback", "overlap", str(tmp_path)]) != 0


# CAL THROUGH THE INPUT LATCHES

CAL_WORD = 0xF                   # what the synthetic CAL decisions leave in Q


def cal_entry_run(folder, words=None, sae_ns=2.0, sae_skipped=(), drop=()):
    """Synthetic CAL entry bench: each read sets Q mid-cycle, each CAL decision 1 ns after CLK falls."""
    schedule = pat.cal_entry_schedule()
    expected = pat.expected_reads(schedule, pat.words_from_cells(pat.cal_entry_initial()))
    words = expected | (words or {})
    end = pat.edge_ns(len(schedule))
    time = np.arange(0, end + 0.01, 0.05) * 1e-9
    ns = time * 1e9
    q = np.zeros((4, time.size))
    for index, cycle in enumerate(schedule):
        if cycle.kind == "read":
            word, start = words[index], pat.edge_ns(index) + 5
        elif cycle.kind == "cal":
            word, start = CAL_WORD, pat.edge_ns(index) + pat.HIGH_NS + 1
        else:
            continue
        for bit in range(4):
            q[bit, ns >= start] = VDD * ((word >> bit) & 1)
    sae = sense_pulses(time, [pat.edge_ns(i) for i in expected if i not in sae_skipped], sae_ns)
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD), **{f"v(q{b})": q[b] for b in range(4)},
               "sae": sae}
    names = [name for name in columns if name not in drop]
    np.savetxt(folder / "cal_entry.txt", np.array([columns[n] for n in names]).T, header=" ".join(names), comments=" ")


def test_cal_entry_schedule():
    schedule = pat.cal_entry_schedule()
    kinds = [cycle.kind for cycle in schedule]
    assert kinds.count("cal") == 2 * pat.CAL_CYCLES
    assert kinds[0] == "read" and kinds[-1] == "read"
    expected = pat.expected_reads(schedule, pat.words_from_cells(pat.cal_entry_initial()))
    assert all(word not in (0x0, 0xF) for word in expected.values())
    addresses = [schedule[i].address for i in expected]
    assert len({pat.row_of(a) for a in addresses}) == len({pat.column_of(a) for a in addresses}) == 3
    written = next(cycle for cycle in schedule if cycle.kind == "write")
    assert written.data ^ pat.address_coded_word(written.address) == 0xF


def test_cal_entry_right(tmp_path):
    cal_entry_run(tmp_path)
    figures = readback.run("cal_entry", tmp_path)
    assert figures["bits_right"] == 12
    assert figures["sae_latest_ns"] == pytest.approx(2.0, abs=0.06)


def test_cal_entry_lost_write(tmp_path):
    schedule = pat.cal_entry_schedule()
    last = len(schedule) - 1
    cal_entry_run(tmp_path, words={last: pat.address_coded_word(schedule[last].address)})
    assert readback.run("cal_entry", tmp_path)["bits_right"] == 8


def test_cal_entry_read_left_at_the_cal_decision(tmp_path):
    cal_entry_run(tmp_path, words={0: CAL_WORD})
    assert readback.run("cal_entry", tmp_path)["bits_right"] == 10


def test_cal_entry_read_without_sae_fails(tmp_path):
    cal_entry_run(tmp_path, sae_skipped=(4,))
    with pytest.raises(readback.ReadbackError, match="never rises"):
        readback.run("cal_entry", tmp_path)


def test_cal_entry_sense_outside_the_grid_fails(tmp_path):
    cal_entry_run(tmp_path, sae_ns=3.5)
    with pytest.raises(readback.ReadbackError, match="time-step grid"):
        readback.run("cal_entry", tmp_path)


@pytest.mark.parametrize("name", ["v(q2)", "sae", "v(vdd)"])
def test_cal_entry_missing_vector_fails(tmp_path, name):
    cal_entry_run(tmp_path, drop=(name,))
    with pytest.raises(waves.WaveError):
        readback.run("cal_entry", tmp_path)


def test_cal_entry_garbled_file_fails(tmp_path):
    (tmp_path / "cal_entry.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    assert readback.main(["readback", "cal_entry", str(tmp_path)]) != 0
