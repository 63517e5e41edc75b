from pathlib import Path

import numpy as np
import pytest

from lean_column import onehot

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 0.05e-9


def synthetic(rise_ns=None, skew_ns=None, power_down_mv=(12.0, 3.0, 5.0)):
    """Samples of a right decoder: WL_EN 50% 0.1 ns into each window, the line from 0.3 ns."""
    rise_ns = rise_ns or {}
    skew_ns = skew_ns or {}
    rows = []

    def add(time, phase, row, enable, levels):
        rows.append([time, phase, row, VDD, enable] + levels)

    start = 4e-9
    for address in range(16):
        rise = rise_ns.get(address, 0.5) * 1e-9
        skew = skew_ns.get(address, 0.0) * 1e-9
        for i in range(41):
            dt = i * STEP
            enable = VDD * min(max(dt / 0.2e-9, 0.0), 1.0)
            line = VDD * min(max((dt - 0.3e-9) / rise, 0.0), 1.0)
            replica = VDD * min(max((dt - 0.3e-9 - skew) / rise, 0.0), 1.0)
            levels = [line if r == address else 0.0 for r in range(16)] + [replica]
            add(start + dt, onehot.EDGE, address, enable, levels)
        add(start + 3.5e-9, onehot.SELECTED, address, VDD,
            [VDD if r == address else 0.0 for r in range(16)] + [VDD])
        add(start + 7.5e-9, onehot.IDLE, address, 0.0, [0.0] * 17)
        start += 10e-9
    for k, millivolts in enumerate(power_down_mv):
        levels = [0.0] * 17
        levels[(5 * k + 2) % 17] = millivolts / 1000
        add(start + k * 20e-9, onehot.POWER_DOWN, 15, 0.0, levels)
    table = np.array(rows)
    return {name: table[:, i].copy() for i, name in enumerate(onehot.COLUMNS)}


def write(path, data):
    lines = [" ".join(onehot.COLUMNS)]
    for i in range(len(data["time"])):
        lines.append(" ".join(f"{data[name][i]:.8e}" for name in onehot.COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, path):
    code = onehot.main([str(path)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in values.items()}


# KNOWN ANSWER
def test_right_pattern(tmp_path, capsys):
    code, values = figures(capsys, write(tmp_path / "s.txt", synthetic()))
    assert code == 0
    assert values["wrong_lines"] == 0
    assert values["wl_rise_ns"] == pytest.approx(0.65, abs=1e-3)
    assert values["wl_edge_ns"] == pytest.approx(0.40, abs=1e-3)
    assert values["wlr_skew_ns"] == pytest.approx(0.0, abs=1e-3)
    assert values["pd_wl_max_mv"] == pytest.approx(12.0, abs=0.01)


def test_file_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path / onehot.SAMPLE_FILE, synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert onehot.main([]) == 0
    assert "wrong_lines = 0" in capsys.readouterr().out


# WRONG LINES
def test_each_flipped_line_is_counted():
    data = synthetic()
    checked = np.flatnonzero(data["phase"] != onehot.EDGE)
    for i in checked:
        for name in onehot.LINES:
            flipped = {key: value.copy() for key, value in data.items()}
            flipped[name][i] = 0.0 if data[name][i] > VDD / 2 else VDD
            assert onehot.wrong_lines(flipped) == 1, (i, name)


def test_levels_between_thresholds_are_wrong():
    data = synthetic()
    i = np.flatnonzero((data["phase"] == onehot.SELECTED) & (data["row"] == 6))[0]
    data["wl6"][i] = 0.85 * VDD
    data["wl9"][i] = 0.15 * VDD
    assert onehot.wrong_lines(data) == 2


def test_swapped_lines_are_caught(tmp_path, capsys):
    data = synthetic()
    data["wl3"], data["wl12"] = data["wl12"], data["wl3"]
    assert onehot.wrong_lines(data) == 4
    code, values = figures(capsys, write(tmp_path / "s.txt", data))
    # the two selected lines that never rise in their edge windows count once more each
    assert values["wrong_lines"] == 6 and values["edges_missing"] == 2
    assert code == 0


def test_replica_line_is_checked():
    data = synthetic()
    data["wlr"][data["phase"] == onehot.SELECTED] = 0.0
    assert onehot.wrong_lines(data) == 16


# WORST CASES
@pytest.mark.parametrize("slow", [0, 15])
def test_slowest_rise_is_picked(tmp_path, capsys, slow):
    data = synthetic(rise_ns={slow: 1.0})
    code, values = figures(capsys, write(tmp_path / "s.txt", data))
    assert code == 0
    assert values["wl_rise_ns"] == pytest.approx(0.3 + 0.9 - 0.1, abs=1e-3)
    assert values["wl_edge_ns"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("late, early", [(2, 13), (13, 2)])
def test_largest_replica_skew_is_picked(tmp_path, capsys, late, early):
    data = synthetic(skew_ns={late: 0.15, early: -0.05})
    code, values = figures(capsys, write(tmp_path / "s.txt", data))
    assert values["wlr_skew_ns"] == pytest.approx(0.15, abs=1e-3)
    data = synthetic(skew_ns={late: 0.05, early: -0.15})
    code, values = figures(capsys, write(tmp_path / "s.txt", data))
    assert values["wlr_skew_ns"] == pytest.approx(-0.15, abs=1e-3)


@pytest.mark.parametrize("levels", [(40.0, 7.0, 1.0), (1.0, 7.0, 40.0)])
def test_highest_power_down_line_is_picked(levels):
    assert onehot.power_down_max(synthetic(power_down_mv=levels)) == pytest.approx(0.040)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    assert onehot.main([str(tmp_path / "none.txt")]) != 0


def test_no_path_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert onehot.main([]) != 0


@pytest.mark.parametrize("case, message", [
    ("onehot_empty.txt", "empty"),
    ("onehot_header_only.txt", "no samples"),
    ("onehot_garbled.txt", "not a number"),
    ("onehot_missing_column.txt", "missing columns wl7"),
    ("onehot_short_line.txt", "fields"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(onehot.SampleError, match=message):
        onehot.read_samples(str(CASES / case))
    assert onehot.main([str(CASES / case)]) != 0


def test_missing_row_fails(tmp_path):
    data = synthetic()
    keep = ~((data["phase"] == onehot.SELECTED) & (data["row"] == 9))
    data = {name: value[keep] for name, value in data.items()}
    assert onehot.main([str(write(tmp_path / "s.txt", data))]) != 0


def test_line_that_never_rises_is_wrong(tmp_path, capsys):
    data = synthetic()
    window = (data["phase"] == onehot.EDGE) & (data["row"] == 4)
    data["wl4"][window] = np.minimum(data["wl4"][window], 0.8 * VDD)
    code, values = figures(capsys, write(tmp_path / "s.txt", data))
    assert code == 0
    assert values["wrong_lines"] == 1 and values["edges_missing"] == 1
    assert values["wl_rise_ns"] == pytest.approx(0.5 * 0.8 + 0.2, abs=0.06)


def test_upper_rows_aliased_onto_lower(tmp_path, capsys):
    # a predecoder that ignores RA3: rows 8 to 15 raise the line of row - 8 instead
    data = synthetic()
    for name in [f"wl{r}" for r in range(8)]:
        row = int(name[2:])
        select = (data["row"] == row + 8) & np.isin(data["phase"], [onehot.EDGE, onehot.SELECTED])
        data[name][select] = data[f"wl{row + 8}"][select]
    for row in range(8, 16):
        data[f"wl{row}"][:] = 0.0
    code, values = figures(capsys, write(tmp_path / "s.txt", data))
    assert code == 0
    assert values["edges_missing"] == 8
    assert values["wrong_lines"] == 8 * 2 + 8


def test_every_edge_missing_prints_no_timing(tmp_path, capsys):
    data = synthetic()
    for row in range(16):
        data[f"wl{row}"][data["phase"] == onehot.EDGE] = 0.0
    code, values = figures(capsys, write(tmp_path / "s.txt", data))
    assert code == 0
    assert values["edges_missing"] == 16 and "wl_rise_ns" not in values


def test_no_power_down_samples_fails(tmp_path):
    data = synthetic()
    keep = data["phase"] != onehot.POWER_DOWN
    data = {name: value[keep] for name, value in data.items()}
    assert onehot.main([str(write(tmp_path / "s.txt", data))]) != 0
