import os
import sys

import numpy as np

from . import ngspice

TOLERANCE = 0.02        # band around the final probe current
TAIL = 100e-9           # final value is the mean over this span before an event ends
TAIL_FLATNESS = 0.005   # the tail itself must stay within this share of its mean
MIN_CURRENT = 0.5e-6    # a probe current below this means the reference never started
COLLAPSE = 0.1          # VDDG below this share of VDD, and the probe current below this
                        # share of its final value, count as collapsed in power-down
VECTORS = ("vdd", "pd", "vddg", "vbn", "iprobe", "isupply")


class SettleError(Exception):
    pass


def load(path):
    """Read the wrdata file of the start-up deck: a time column before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SettleError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(VECTORS):
        raise SettleError(f"{path}: {data.shape[1]} columns, expected {2 * len(VECTORS)}")
    if data.shape[0] < 100:
        raise SettleError(f"{path}: only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise SettleError(f"{path}: values that are not finite")
    time = data[:, 0]
    for k in range(1, len(VECTORS)):
        if not np.array_equal(data[:, 2 * k], time):
            raise SettleError(f"{path}: time columns differ")
    if np.any(np.diff(time) <= 0):
        raise SettleError(f"{path}: time does not increase")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(VECTORS)}
    waves["time"] = time
    return waves


def crossing(time, signal, level, start, rising):
    """First time after start at which signal crosses level in the given direction."""
    above = signal > level
    edge = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    edge &= time[1:] > start
    index = np.flatnonzero(edge)
    if index.size == 0:
        raise SettleError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} "
                          f"after {start * 1e9:.1f} ns")
    i = index[0]
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def tail_mean(time, signal, end):
    """Mean of signal over the TAIL before end; the tail must be flat."""
    window = (time >= end - TAIL) & (time <= end)
    if np.count_nonzero(window) < 5:
        raise SettleError(f"too few samples before {end * 1e9:.1f} ns")
    values = signal[window]
    mean = float(np.mean(values))
    if mean < MIN_CURRENT:
        raise SettleError(f"final probe current {mean * 1e6:.3g} uA before {end * 1e9:.1f} ns: "
                          "the reference did not start")
    if (values.max() - values.min()) > TAIL_FLATNESS * mean:
        raise SettleError(f"probe current still moving before {end * 1e9:.1f} ns")
    return mean


def settle_time(time, signal, start, end, final, tolerance=TOLERANCE):
    """Time from start until signal stays within tolerance of final up to end."""
    window = (time >= start) & (time <= end)
    index = np.flatnonzero(window)
    if index.size < 2:
        raise SettleError("settling window holds no samples")
    deviation = np.abs(signal / final - 1.0)
    outside = np.flatnonzero(deviation[index] > tolerance)
    if outside.size == 0:
        return 0.0
    i = index[outside[-1]]
    if i + 1 >= time.size or time[i + 1] > end:
        raise SettleError(f"outside the {tolerance:.0%} band at the end of the window")
    fraction = (deviation[i] - tolerance) / (deviation[i] - deviation[i + 1])
    return time[i] + fraction * (time[i + 1] - time[i]) - start


def analyse(waves):
    time = waves["time"]
    vdd = float(np.median(waves["vdd"][time >= time[-1] - TAIL]))
    if vdd <= 0:
        raise SettleError("VDD never rose")
    current = waves["iprobe"]

    # supply ramp, from VDD at 90% until PD rises
    ramp_start = crossing(time, waves["vdd"], 0.9 * vdd, time[0], rising=True)
    pd_on = crossing(time, waves["pd"], 0.5 * vdd, ramp_start, rising=True)
    ramp_final = tail_mean(time, current, pd_on)
    ramp = settle_time(time, current, ramp_start, pd_on, ramp_final)

    # power-down exit, from PD falling through VDD/2 to the end of the run
    pd_off = crossing(time, waves["pd"], 0.5 * vdd, pd_on, rising=False)
    exit_final = tail_mean(time, current, time[-1])
    held = (time >= pd_off - 50e-9) & (time <= pd_off - 1e-9)
    if not np.any(held):
        raise SettleError("no samples just before power-down exit")
    vddg_held = float(np.max(waves["vddg"][held]))
    if vddg_held > COLLAPSE * vdd or np.max(current[held]) > COLLAPSE * exit_final:
        raise SettleError("VDDG or the reference did not collapse in power-down")
    exit_ = settle_time(time, current, pd_off, time[-1], exit_final)

    tail = time >= time[-1] - TAIL
    return {
        "settle_ramp_ns": ramp * 1e9,
        "settle_pd_ns": exit_ * 1e9,
        "settle_ns": max(ramp, exit_) * 1e9,
        "probe_ramp_ua": ramp_final * 1e6,
        "probe_ua": exit_final * 1e6,
        "vbn_v": float(np.mean(waves["vbn"][tail])),
        "bias_supply_ua": float(np.mean(-waves["isupply"][tail] - current[tail])) * 1e6,
        "vddg_pd_v": vddg_held,
        "vbn_pd_v": float(np.max(waves["vbn"][held])),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                      "startup.txt")
    return ngspice.print_figures("settle", lambda: analyse(load(path)), SettleError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
