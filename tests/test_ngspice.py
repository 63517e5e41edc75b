import re
from pathlib import Path

import pytest

from lean_column import ngspice

DIVIDER = """* divider
v1 a 0 dc 2
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
let twice = 2*v(b)
print twice
.endc
.end
"""


# PARSING

def test_parse_reads_named_values():
    text = "Circuit: x\nalpha = 1.5e-3\n  beta   =  -2\nv(xslice.so) = 8.1e-01\n"
    values = ngspice.parse(text, ["alpha", "beta", "v(xslice.so)"])
    assert values == {"alpha": 1.5e-3, "beta": -2.0, "v(xslice.so)": 0.81}


def test_parse_keeps_the_last_value():
    assert ngspice.parse("a = 1\na = 2\n", ["a"]) == {"a": 2.0}


def test_parse_missing_value_raises():
    with pytest.raises(ngspice.SimulationError, match="no value"):
        ngspice.parse("alpha = 1\n", ["alpha", "beta"])


def test_parse_garbled_value_raises():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.parse("alpha = 1.2.3\n", ["alpha"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    " meas tran t when v(a)=1 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Warning: singular matrix:  check node rbl",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_check_raises_on_errors(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(f"a = 1\n{line}\nb = 2\n")


def test_check_passes_clean_output():
    ngspice.check("Circuit: x\nNote: No compatibility mode selected!\na = 1\n")


# BATCH RUNS

def test_batch_run_returns_values(tmp_path):
    values = ngspice.run_batch(DIVIDER, tmp_path / "divider.sp", ["v(b)", "twice"])
    assert values["v(b)"] == pytest.approx(1.5)
    assert values["twice"] == pytest.approx(3.0)


def test_batch_run_fails_on_a_missing_vector(tmp_path):
    deck = DIVIDER.replace("print twice", "print v(nowhere)")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_batch(deck, tmp_path / "bad.sp", ["v(b)"])


def test_batch_run_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no value"):
        ngspice.run_batch(DIVIDER, tmp_path / "divider.sp", ["v(b)", "gain"])


# SESSIONS

def test_session_keeps_its_circuit(tmp_path):
    deck = DIVIDER.split(".control")[0] + ".end\n"
    with ngspice.Session(deck, tmp_path / "session.sp", timeout=60) as session:
        first = ngspice.parse(session.command("op\nprint v(b)"), ["v(b)"])
        second = ngspice.parse(session.command("alter v1 dc=4\nop\nprint v(b)"), ["v(b)"])
    assert first["v(b)"] == pytest.approx(1.5)
    assert second["v(b)"] == pytest.approx(3.0)


def test_session_log_times_every_block(tmp_path):
    deck = DIVIDER.split(".control")[0] + ".end\n"
    with ngspice.Session(deck, tmp_path / "session.sp", timeout=60) as session:
        session.command("op\nprint v(b)")
        session.command("alter v1 dc=4\nop\nprint v(b)")
    times = re.findall(r"^\* block wall time (\S+) s$", (tmp_path / "session.log").read_text(), re.M)
    assert len(times) == 3          # the marker variable, then both blocks
    assert all(0 <= float(t) < 60 for t in times)


def test_session_raises_on_an_error(tmp_path):
    deck = DIVIDER.split(".control")[0] + ".end\n"
    with ngspice.Session(deck, tmp_path / "session.sp", timeout=60) as session:
        with pytest.raises(ngspice.SimulationError):
            session.command("op\nprint v(nowhere)")


def test_session_on_a_broken_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.Session("* broken\n.include /nonexistent/models.spice\n.end\n", tmp_path / "broken.sp", timeout=60)


# INCLUDES

def test_includes_need_the_signoff_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        ngspice.includes()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(ngspice.SimulationError, match="missing file"):
        ngspice.includes()


def test_includes_add_a_cell_the_netlist_lacks(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lean_column_slice A B\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.chdir(Path(__file__).parent.parent)
    text = ngspice.includes(["lean_column_slice", "lean_column_ctrl"])
    assert text.count(".include") == 3
    assert text.rstrip().endswith("spice/lean_column_ctrl.sp")
    with pytest.raises(ngspice.SimulationError, match="nokit_cell"):
        ngspice.includes(["nokit_cell"])
