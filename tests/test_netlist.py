import pytest

from lean_column import netlist

SCHEMATIC = """.subckt lean_column_slice_inv A Y VDDG VDD VSS
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt lean_column_col BL0 SEL0 io VDD VSS
Xmux_n_bl0 BL0 SEL0 io VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt lean_column_slice io iob
+ VBN VDD VSS
Xsource_so src_d_so VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32
+ pd=16.58 ps=16.58 $ CSA current source
Xsource_sob src_d_sob VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1
Xtrim trim_d0 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
.ends
"""

EXTRACTED = """* extracted
.subckt lean_column_slice io iob VBN VDD VSS
X12 VSS VBN src_d_so VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X2 trim_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
X30 src_d_so VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X31 src_d_so CSA_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
C5 src_d_so VSS 1.2f
.ends
"""


def test_schematic_source_is_one_device():
    assert netlist.source_fingers(SCHEMATIC) == [("Xsource_so", 1)]


def test_extracted_fingers_with_their_orientation():
    assert netlist.source_fingers(EXTRACTED) == [("X12", -1), ("X30", 1)]


def test_other_side_and_other_gate_are_not_taken():
    assert netlist.source_fingers(SCHEMATIC, drain="src_d_sob") == [("Xsource_sob", 1)]
    with pytest.raises(netlist.NetlistError):
        netlist.source_fingers(SCHEMATIC, gate="CSA_EN")


def test_continuation_lines_are_joined():
    devices = netlist.cell_devices(SCHEMATIC)
    assert devices[0][-2:] == ["pd=16.58", "ps=16.58"]
    assert len(devices) == 3


def test_devices_of_the_column_cell_stay_apart():
    assert [words[0] for words in netlist.cell_devices(SCHEMATIC, "lean_column_col")] == ["Xmux_n_bl0"]
    assert "Xmux_n_bl0" not in [words[0] for words in netlist.cell_devices(SCHEMATIC)]


def test_missing_cell_or_source_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.source_fingers(SCHEMATIC.replace("lean_column_slice io", "other io"))
    with pytest.raises(netlist.NetlistError):
        netlist.source_fingers(EXTRACTED.replace("src_d_so VBN VSS", "src_d_x VBN VSS").replace("VSS VBN src_d_so", "VSS VBN src_d_x"))
    with pytest.raises(netlist.NetlistError):
        netlist.source_fingers(".subckt lean_column_slice a\nXsource_so src_d_so VBN VSS VSS nfet w=1\n.ends\n")
