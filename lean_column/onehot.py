import os
import sys

import numpy as np

SAMPLE_FILE = "decoder_samples.txt"
ROWS = 16
LINES = [f"wl{r}" for r in range(ROWS)] + ["wlr"]
COLUMNS = ["time", "phase", "row", "vdd", "wl_en"] + LINES

# phase codes written by the deck
SELECTED, IDLE, POWER_DOWN, EDGE = 0, 1, 2, 3

HIGH, LOW = 0.9, 0.1


class SampleError(Exception):
    pass


def read_samples(path):
    if not os.path.isfile(path):
        raise SampleError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SampleError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SampleError(f"{path}: missing columns {' '.join(missing)}")
    if len(lines) < 2:
        raise SampleError(f"{path}: no samples")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SampleError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise SampleError(f"{path}:{number}: not a number") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SampleError(f"{path}: value not finite")
    data = {name: table[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(data["time"]) <= 0):
        raise SampleError(f"{path}: sample times do not increase")
    if np.any(data["vdd"] <= 0):
        raise SampleError(f"{path}: supply not positive")
    for name in ("phase", "row"):
        if np.any(data[name] != np.round(data[name])):
            raise SampleError(f"{path}: {name} not an integer")
    if not set(np.unique(data["phase"])) <= {SELECTED, IDLE, POWER_DOWN, EDGE}:
        raise SampleError(f"{path}: unknown phase")
    if np.any((data["row"] < 0) | (data["row"] >= ROWS)):
        raise SampleError(f"{path}: row out of range")
    return data


def expected_high(phase, row):
    """Lines that must be high in one sample; every other line must be low."""
    if phase == SELECTED:
        return {f"wl{int(row)}", "wlr"}
    return set()


def wrong_lines(data):
    count = 0
    for i in np.flatnonzero(data["phase"] != EDGE):
        vdd = data["vdd"][i]
        high = expected_high(data["phase"][i], data["row"][i])
        for name in LINES:
            level = data[name][i]
            if name in high:
                count += level <= HIGH * vdd
            else:
                count += level >= LOW * vdd
    return int(count)


def power_down_max(data):
    """Highest wordline voltage over the power-down samples, in volts."""
    select = data["phase"] == POWER_DOWN
    if not np.any(select):
        raise SampleError("no power-down samples")
    return float(max(data[name][select].max() for name in LINES))


def rising_crossing(time, value, level):
    """First time a rising waveform reaches level, linearly interpolated."""
    if value[0] >= level:
        raise SampleError(f"edge window starts above {level:.3f} V")
    above = np.flatnonzero(value >= level)
    if above.size == 0:
        raise SampleError(f"edge never reaches {level:.3f} V")
    i = above[0]
    fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
    return float(time[i - 1] + fraction * (time[i] - time[i - 1]))


def edge_windows(data):
    """Index arrays of the rising-edge windows, one per run of EDGE samples of one row."""
    index = np.flatnonzero(data["phase"] == EDGE)
    if index.size == 0:
        return []
    breaks = np.flatnonzero((np.diff(index) != 1) | (np.diff(data["row"][index]) != 0)) + 1
    return [w for w in np.split(index, breaks)]


def edge_timing(data, window):
    """Delay from WL_EN at 50% to the selected line at 90%, its 10-90 rise, and WLR minus WL at 50%."""
    time = data["time"][window]
    vdd = float(np.mean(data["vdd"][window]))
    line = data[f"wl{int(data['row'][window[0]])}"][window]
    enable = rising_crossing(time, data["wl_en"][window], 0.5 * vdd)
    low = rising_crossing(time, line, LOW * vdd)
    half = rising_crossing(time, line, 0.5 * vdd)
    high = rising_crossing(time, line, HIGH * vdd)
    replica = rising_crossing(time, data["wlr"][window], 0.5 * vdd)
    return high - enable, high - low, replica - half


def check_coverage(data):
    for phase, name in ((SELECTED, "selected"), (EDGE, "edge")):
        rows = set(int(r) for r in data["row"][data["phase"] == phase])
        if rows != set(range(ROWS)):
            absent = sorted(set(range(ROWS)) - rows)
            raise SampleError(f"no {name} sample for rows {absent}")
    if not np.any(data["phase"] == IDLE):
        raise SampleError("no idle samples")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], SAMPLE_FILE)
    else:
        print("onehot: give the sample file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        data = read_samples(path)
        check_coverage(data)
        # A selected line or replica that never completes its edge is one more wrong line; the
        # timing figures then come from the edges that did complete.
        timing, missing = [], 0
        for window in edge_windows(data):
            try:
                timing.append(edge_timing(data, window))
            except SampleError:
                missing += 1
        print(f"wrong_lines = {wrong_lines(data) + missing}")
        print(f"edges_missing = {missing}")
        print(f"pd_wl_max_mv = {1000 * power_down_max(data):.2f}")
        if timing:
            timing = np.array(timing)
            print(f"wl_rise_ns = {1e9 * timing[:, 0].max():.4f}")
            print(f"wl_edge_ns = {1e9 * timing[:, 1].max():.4f}")
            print(f"wlr_skew_ns = {1e9 * timing[np.argmax(np.abs(timing[:, 2])), 2]:.4f}")
    except SampleError as error:
        print(f"onehot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
