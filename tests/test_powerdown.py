import numpy as np
import pytest

from lean_column import patterns as pat
from lean_column import readback

VDD = 1.95


def synthetic_powerdown_run(folder, current_ua=2.0, glitch_mv=0.0, wrong_word=None, lose_q=False, entry_fall_ns=None):
    plan = pat.powerdown_plan()
    end = plan.edges[-1][0] + pat.PERIOD_NS
    time = np.concatenate([np.arange(0, end, 0.5)]) * 1e-9
    ns = time * 1e9
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    # 100 uA while awake, the wanted current inside the averaging window
    current = np.full(time.size, -100e-6)
    start, stop = plan.current_window
    current[(ns >= start) & (ns <= stop)] = -current_ua * 1e-6
    columns["i(vdd)"] = current
    words = pat.words_from_cells(plan.initial)
    q = np.zeros((4, time.size))
    held = words[plan.edges[0][1].address]
    for bit in range(4):
        q[bit, ns >= plan.edges[0][0] + 5] = VDD * (held >> bit & 1)
    if lose_q:
        q[:, ns >= plan.windows[1][0] + 5] = 0.0
    for index, (edge, cycle, _) in enumerate(plan.edges[3:]):
        word = words[cycle.address]
        if index == wrong_word:
            word ^= 0x2
        for bit in range(4):
            q[bit, ns >= edge + 5] = VDD * (word >> bit & 1)
    for bit in range(4):
        columns[f"v(q{bit})"] = q[bit]
    sae = np.zeros(time.size)
    for edge in pat.completed_read_edges(plan):
        sae[(ns >= edge + 2.0) & (ns < edge + 6.0)] = VDD
    columns["sae"] = sae
    for row in range(16):
        columns[f"wl{row}"] = np.zeros(time.size)
    inside = (ns > plan.windows[0][0] + 100) & (ns < plan.windows[0][0] + 200)
    columns["wl9"][inside] = glitch_mv * 1e-3
    if entry_fall_ns is not None:
        # the row of the parked write is up when PD rises, and falls entry_fall_ns later
        begin = plan.windows[0][0]
        columns["wl2"][(ns >= begin - 5) & (ns < begin + entry_fall_ns)] = VDD
    names = list(columns)
    np.savetxt(folder / "powerdown.txt", np.array([columns[n] for n in names]).T,
               header=" ".join(names), comments=" ")


def test_known_run(tmp_path):
    synthetic_powerdown_run(tmp_path, current_ua=3.0, glitch_mv=20)
    figures = readback.run("powerdown", tmp_path)
    assert figures["current_ua"] == pytest.approx(3.0, rel=0.01)
    assert figures["wl_max_mv"] == pytest.approx(20, abs=0.5)
    assert figures["bits_held"] == 256
    assert figures["q_held_bits"] == 4


@pytest.mark.parametrize("fall_ns, expected_mv", [(4.0, 0.0), (9.0, 0.0), (20.0, 1000 * VDD)])
def test_wordline_up_at_entry(tmp_path, fall_ns, expected_mv):
    synthetic_powerdown_run(tmp_path, entry_fall_ns=fall_ns)
    assert readback.run("powerdown", tmp_path)["wl_max_mv"] == pytest.approx(expected_mv, abs=0.5)


def test_lost_word_and_q(tmp_path):
    synthetic_powerdown_run(tmp_path, wrong_word=17, lose_q=True)
    figures = readback.run("powerdown", tmp_path)
    assert figures["bits_held"] == 255
    assert figures["q_held_bits"] < 4


def test_plan_is_consistent():
    plan = pat.powerdown_plan()
    assert sum(plan.initial.values()) == 16
    (first, second) = plan.windows
    assert first[1] < second[0]
    assert plan.current_window[1] <= first[1]


def test_missing_vector_fails(tmp_path):
    synthetic_powerdown_run(tmp_path)
    rows = (tmp_path / "powerdown.txt").read_text().replace("wl15", "wlxx")
    (tmp_path / "powerdown.txt").write_text(rows)
    with pytest.raises(Exception):
        readback.run("powerdown", tmp_path)
