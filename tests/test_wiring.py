import pytest

from lean_column import wiring

KNOWN = "tests/cases/wiring_known.spice"


def figures(path=KNOWN):
    return {net: (value, met) for _, net, value, _, met in wiring.rows(wiring.read(path))}


def test_known_totals_and_targets():
    rows = figures()
    assert rows["so"][0] == pytest.approx(3.5)
    assert rows["sob"][0] == pytest.approx(1.75)
    assert rows["x"] == (pytest.approx(13.0), False)
    assert rows["y"][0] == pytest.approx(0.25)
    assert rows["trim_dh"] == (pytest.approx(5.0), False)
    assert rows["trim_d0"] == (pytest.approx(1.0), True)


def test_pair_difference_and_coupling_both_orders(tmp_path):
    first = wiring.pair_rows(wiring.read(KNOWN))[0]
    assert first["pair"] == ("so", "sob")
    assert first["difference"] == pytest.approx(1.75)
    assert first["met"] is False
    assert first["coupling"][("so", "x")] == pytest.approx(0.5)
    assert first["coupling"][("sob", "y")] == pytest.approx(0.25)
    # the same capacitors written with their nets the other way round give the same figures
    swapped = tmp_path / "swapped.spice"
    lines = []
    for line in open(KNOWN):
        fields = line.split()
        if line.startswith("Cw"):
            fields[1], fields[2] = fields[2], fields[1]
        lines.append(" ".join(fields))
    swapped.write_text("\n".join(lines) + "\n")
    again = wiring.pair_rows(wiring.read(swapped))[0]
    assert again["difference"] == pytest.approx(first["difference"])
    assert again["coupling"] == pytest.approx(first["coupling"])


def test_missing_net_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("".join(line for line in open(KNOWN) if "DONE" not in line))
    with pytest.raises(ValueError, match="DONE"):
        wiring.rows(wiring.read(short))


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(open(KNOWN).read().replace("Cw3 x VSS 12.5e-15", "Cw3 x VSS twelve"))
    with pytest.raises(ValueError, match="no value"):
        wiring.read(garbled)


def test_no_wiring_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a\n.ends\n")
    with pytest.raises(ValueError, match="no wiring"):
        wiring.read(empty)
