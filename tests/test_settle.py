import numpy as np
import pytest

from lean_column import settle

VDD = 1.8
IREF = 5e-6
RAMP_END = 200e-9       # VDD at 90% at 180 ns
PD_ON = 2.0e-6
PD_OFF = 3.0e-6
STOP = 5.0e-6
LN50 = np.log(50.0)     # an exponential enters the 2% band after ln(50) time constants


def waves(tau_ramp=10e-9, tau_exit=15e-9, sign=1.0, collapse=True, start=True, spike=None):
    time = np.arange(0.0, STOP, 0.1e-9)
    vdd = np.clip(time / RAMP_END, 0.0, 1.0) * VDD
    pd = np.interp(time, [0, PD_ON, PD_ON + 0.2e-9, PD_OFF, PD_OFF + 0.2e-9, STOP],
                   [0, 0, VDD, VDD, 0, 0])
    ramp_start = 0.9 * RAMP_END
    exit_start = PD_OFF + 0.1e-9
    current = np.zeros_like(time)
    on = (time >= ramp_start) & (time < PD_ON + 3e-9)
    current[on] = IREF * (1 - np.exp(-(time[on] - ramp_start) / tau_ramp))
    if not collapse:
        current[(time >= PD_ON + 3e-9) & (time < exit_start)] = IREF
    on = time >= exit_start
    current[on] = IREF * (1 - np.exp(-(time[on] - exit_start) / tau_exit))
    if spike is not None:
        current[(time >= spike) & (time < spike + 1e-9)] *= 1.05
    if not start:
        current[:] = 1e-9
    vddg = np.where((time >= PD_ON) & (time < PD_OFF), 0.0, vdd)
    vbn = 0.8 * current / IREF
    supply = -(10e-6 + current)
    return time, [vdd, pd, vddg, vbn, sign * current, supply]


def write(path, time, columns):
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, data, fmt="%.10e")
    return path


def figures(tmp_path, **options):
    return settle.analyse(settle.load(write(tmp_path / "startup.txt", *waves(**options))))


def test_known_exponentials(tmp_path):
    result = figures(tmp_path, tau_ramp=10e-9, tau_exit=15e-9)
    assert result["settle_ramp_ns"] == pytest.approx(10 * LN50, rel=0.01)
    assert result["settle_pd_ns"] == pytest.approx(15 * LN50, rel=0.01)
    assert result["probe_ua"] == pytest.approx(5.0, rel=1e-3)


def test_twice_the_time_constant_doubles_the_time(tmp_path):
    result = figures(tmp_path, tau_ramp=20e-9, tau_exit=30e-9)
    assert result["settle_ramp_ns"] == pytest.approx(20 * LN50, rel=0.01)
    assert result["settle_pd_ns"] == pytest.approx(30 * LN50, rel=0.01)


@pytest.mark.parametrize("tau_ramp, tau_exit", [(20e-9, 10e-9), (10e-9, 20e-9)])
def test_worst_of_both_events(tmp_path, tau_ramp, tau_exit):
    result = figures(tmp_path, tau_ramp=tau_ramp, tau_exit=tau_exit)
    assert result["settle_ns"] == pytest.approx(max(tau_ramp, tau_exit) * 1e9 * LN50, rel=0.01)
    assert result["settle_ns"] == max(result["settle_ramp_ns"], result["settle_pd_ns"])


def test_late_excursion_counts(tmp_path):
    result = figures(tmp_path, spike=PD_OFF + 300e-9)
    assert result["settle_pd_ns"] == pytest.approx(301, abs=0.5)


def test_negative_probe_current_fails(tmp_path):
    with pytest.raises(settle.SettleError):
        figures(tmp_path, sign=-1.0)


def test_reference_that_never_starts_fails(tmp_path):
    with pytest.raises(settle.SettleError):
        figures(tmp_path, start=False)


def test_no_collapse_in_power_down_fails(tmp_path):
    with pytest.raises(settle.SettleError):
        figures(tmp_path, collapse=False)


def test_unsettled_end_fails(tmp_path):
    with pytest.raises(settle.SettleError):
        figures(tmp_path, tau_exit=1e-6)


def test_missing_power_down_fails(tmp_path):
    time, columns = waves()
    columns[1] = np.zeros_like(time)
    with pytest.raises(settle.SettleError):
        settle.analyse(settle.load(write(tmp_path / "startup.txt", time, columns)))


def test_missing_file_fails(tmp_path):
    assert settle.main(["settle", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails():
    assert settle.main(["settle", "tests/cases/settle_garbled.txt"]) == 1


def test_wrong_column_count_fails(tmp_path):
    time, columns = waves()
    path = write(tmp_path / "startup.txt", time, columns[:5])
    assert settle.main(["settle", str(path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "startup.txt", *waves())
    assert settle.main(["settle", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:3] == ["settle_ramp_ns", "settle_pd_ns", "settle_ns"]
    assert all(float(line.split(" = ")[1]) == float(line.split(" = ")[1]) for line in lines)
