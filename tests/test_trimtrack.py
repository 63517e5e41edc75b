import pytest

from lean_column import ngspice
from lean_column import trimtrack as tt

NETLIST = """.subckt lean_column_slice a b
Xsource_so src_d_so VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 $ CSA current source
Xsource_sob src_d_sob VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 $ CSA current source
.ends
"""

# the extracted form: fingers renumbered, one of them with drain and source exchanged
EXTRACTED = """.subckt lean_column_slice a b
X3 trim_dh VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
X12 VSS VBN src_d_so VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X40 src_d_sob VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X41  src_d_so  VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
"""


def test_shift_goes_in_series_with_the_gate_of_one_device():
    text = tt.shifted_netlist(NETLIST)
    assert "Xsource_so src_d_so source_so_gate VSS VSS" in text
    assert "Vvtrack_shift VBN source_so_gate dc 0" in text
    assert "Xsource_sob src_d_sob VBN VSS" in text
    assert text.count("\n") == NETLIST.count("\n") + 1


def test_shift_reaches_every_finger_of_the_extracted_source():
    text = tt.shifted_netlist(EXTRACTED)
    assert "X12 VSS source_so_gate src_d_so VSS" in text
    assert "X41  src_d_so  source_so_gate  VSS" in text
    assert "X40 src_d_sob VBN VSS" in text
    assert "X3 trim_dh VBN VSS" in text
    assert text.count("Vvtrack_shift") == 1


def test_shift_needs_the_device_exactly_once():
    with pytest.raises(ngspice.SimulationError):
        tt.shifted_netlist(NETLIST.replace("Xsource_so src_d_so", "Xother so"))
    with pytest.raises(ngspice.SimulationError):
        tt.shifted_netlist(NETLIST + NETLIST)


def test_shift_for_a_target():
    # 1.4 mV of offset per mV of shift, 0.5 mV with no shift
    assert tt.shift_for(30.0, 0.5, 1400.0) == pytest.approx(29.5 / 1400.0)
    assert tt.shift_for(-20.0, 0.5, 1400.0) == pytest.approx(-20.5 / 1400.0)
    with pytest.raises(ngspice.SimulationError):
        tt.shift_for(20.0, 0.0, 0.0)


def test_figures_take_the_worst_residual():
    rows = [(-30.0, -29.1, 1, 2.2), (-20.0, -19.8, 3, -1.4), (20.0, 20.3, 13, 0.9), (30.0, 30.6, 15, -4.8)]
    out = tt.figures(rows)
    assert out["residual_mv"] == pytest.approx(4.8)
    assert out["code_m30"] == 1 and out["code_p30"] == 15
    assert out["untrimmed_mv_p20"] == pytest.approx(20.3)
    assert out["residual_mv_m20"] == pytest.approx(-1.4)


def test_trimtrack_needs_the_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert tt.main() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
