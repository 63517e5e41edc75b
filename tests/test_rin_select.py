import csv
from pathlib import Path

import pytest

from lean_column import rin_select

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def read_sweep(path):
    sweep = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            sweep.setdefault(row["process"], {})[int(row["load_code"])] = float(row["rin_ohm"])
    return {process: [codes[code] for code in sorted(codes)] for process, codes in sweep.items()}


def test_table_picks_the_lowest_code_under_the_limit():
    sweep = {"tt": [743, 564, 460, 392, 343, 306, 277, 254], "ss": [1144, 858, 692, 583, 505, 447, 402, 365]}
    assert rin_select.table_from_sweep(sweep) == {"tt": 1, "ss": 3}


def test_table_for_a_sweep_that_is_not_monotonic():
    # a sweep that is not monotonic in the code, read in both orders
    values = [900, 700, 590, 620, 580, 500, 450, 400]
    assert rin_select.table_from_sweep({"tt": values}) == {"tt": 2}
    reversed_values = values[::-1]
    assert rin_select.table_from_sweep({"tt": reversed_values}) == {"tt": 0}


def test_table_takes_the_limit_itself():
    assert rin_select.table_from_sweep({"ff": [700, 600, 500, 400, 300, 250, 200, 150]}) == {"ff": 1}


def test_table_never_takes_a_negative_rin():
    assert rin_select.table_from_sweep({"fs": [-50, 700, 590, 500, 400, 300, 200, 100]}) == {"fs": 2}


def test_table_without_a_code_under_the_limit_raises():
    with pytest.raises(ValueError, match="sf"):
        rin_select.table_from_sweep({"sf": [2000, 1800, 1500, 1300, 1100, 1000, 900, 800]})


def test_table_from_the_recorded_sweep():
    assert rin_select.table_from_sweep(read_sweep(CASES / "rin_sweep.csv")) == rin_select.TABLE


def test_table_covers_every_class():
    assert set(rin_select.TABLE) == {"tt", "ss", "ff", "fs", "sf"}
    assert all(0 <= code <= 7 for code in rin_select.TABLE.values())


def test_select_unknown_class_raises():
    assert rin_select.select("sf") == rin_select.TABLE["sf"]
    with pytest.raises(KeyError):
        rin_select.select("nokit")


@pytest.fixture
def signoff_netlist(monkeypatch, tmp_path):
    """The header and netlist that signoff names, with the sense cell and the control block."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lean_column_slice A\n.ends\n.subckt lean_column_ctrl A\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return netlist


def test_deck_sets_the_load_code(signoff_netlist):
    deck = rin_select.rin_deck(1.4, 5)
    assert "vload_trim0 load_trim0_drive 0 dc 1.4" in deck
    assert "vload_trim1 load_trim1_drive 0 dc 0" in deck
    assert "vload_trim2 load_trim2_drive 0 dc 1.4" in deck
    assert "vcsa_en csa_en_drive 0 dc 1.4" in deck
    assert "vpre_n pre_n_drive 0 dc 1.4" in deck
    assert "ac lin 1 10meg 10meg" in deck
    assert "let rin_ohm = real(v(io) - v(iob))" in deck


def test_deck_adds_the_column_cell_the_netlist_lacks(monkeypatch, signoff_netlist):
    netlist = signoff_netlist
    monkeypatch.chdir(ROOT)
    deck = rin_select.rin_deck(1.8, 2)
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert len(includes) == 3 and includes[-1].endswith("spice/lean_column_col.sp")
    netlist.write_text(netlist.read_text() + ".subckt lean_column_col A\n.ends\n")
    assert rin_select.rin_deck(1.8, 2).count(".include") == 2


def test_missing_corner_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert rin_select.main() == 1
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err
