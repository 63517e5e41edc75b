"""Offset trim tracking: a CSA device shifted to force a known offset, trimmed at 1.8 V, 27 C, read at the corner.

python3 -m lean_column.trimtrack runs in $SIGNOFF_DIR with the corner that signoff set. The gate of
one CSA current source (Xsource_so, every finger of it in the extracted slice) gets a series source,
which shifts it as a delvto would. The
shift is first calibrated at the corner (untrimmed offset with and without 10 mV), then set so that
the untrimmed offset at the corner is about -30, -20, +20 and +30 mV. For each, the SAR search in
CAL finds the code at the production supply and temperature, and the offset is read at the corner
at that code. Printed: each untrimmed offset, code and residual, and the worst residual.
"""

import os
import re
import sys
from pathlib import Path

from . import netlist as nl
from . import ngspice
from . import offset as ofs
from . import rin_select
from . import search
from . import slicebench as sb

SOURCE = "vtrack_shift"          # series gate source added by the bench, not part of the design
GATE = "source_so_gate"
PROBE_V = 0.010                  # calibration shift of the threshold
TARGETS_MV = (-30.0, -20.0, 20.0, 30.0)
TITLE = "* lean-column offset trim tracking"


def shifted_netlist(text, source=SOURCE):
    """The netlist with a series source on the gate of the SO-side CSA current source, so that a
    positive source value raises its threshold (lowers its gate drive)."""
    try:
        fingers = [name for name, _ in nl.source_fingers(text)]
    except nl.NetlistError as error:
        raise ngspice.SimulationError(str(error)) from error
    lines = text.splitlines(keepends=True)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "lean_column_slice"]]
    ends = [i for i, line in enumerate(lines) if line.lower().split()[:1] == [".ends"] and starts and i > starts[0]]
    if len(starts) != 1 or not ends:
        raise ngspice.SimulationError("lean_column_slice is not defined exactly once")
    for position, name in enumerate(fingers):
        matches = [i for i in range(starts[0], ends[0]) if lines[i].split()[:1] == [name]]
        if len(matches) != 1:
            raise ngspice.SimulationError(f"{name} is not in the slice exactly once")
        lines[matches[0]] = re.sub(r"^(\s*\S+\s+\S+\s+)(\S+)", rf"\g<1>{GATE}", lines[matches[0]])
        if position == 0:
            end = "" if lines[matches[0]].endswith("\n") else "\n"
            lines[matches[0]] += f"{end}V{source} VBN {GATE} dc 0 $ test shift, not part of the design\n"
    return "".join(lines)


def shift_for(target_mv, zero_mv, gain_mv_per_v):
    """Threshold shift (V) that moves the untrimmed offset from zero_mv to target_mv."""
    if abs(gain_mv_per_v) < 1e-6:
        raise ngspice.SimulationError("the calibration shift did not move the offset")
    return (target_mv - zero_mv) / gain_mv_per_v


def figures(rows):
    """rows: [(target, untrimmed_mv, code, residual_mv)] -> printed figures."""
    out = {}
    for target, untrimmed, code, residual in rows:
        tag = f"{'m' if target < 0 else 'p'}{abs(int(round(target)))}"
        out[f"untrimmed_mv_{tag}"] = untrimmed
        out[f"code_{tag}"] = code
        out[f"residual_mv_{tag}"] = residual
    out["residual_mv"] = max(abs(r[3]) for r in rows)
    return out


class TrackBench(ofs.OffsetBench):
    def set_shift(self, volts):
        self.session.command(f"alter v.xslice.v{SOURCE} dc={volts:.6g}")


def run():
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    load_code = rin_select.select(os.environ["SIGNOFF_PROCESS"])
    folder = ngspice.work_dir()
    header, netlist = ngspice.signoff_files()
    patched = folder / "trimtrack_cells.spice"
    patched.write_text(shifted_netlist(netlist.read_text()))
    state = sb.State(supply, load_code=load_code)
    lines = [TITLE, f".include {header}", f".include {patched}"]
    have = ngspice.defined_cells(patched)
    lines += [f".include {Path(f'spice/{cell}.sp').resolve()}" for cell in sb.FIXTURE_CELLS if cell not in have]
    deck = "\n".join(lines + sb.fixture(state) + [".end", ""])
    rows = []
    with ngspice.Session(deck, folder / "trimtrack.sp") as session:
        sb.check_bias(session, supply)
        bench = TrackBench(session, supply, temp, load_code)
        bench.set_shift(0.0)
        zero = bench.offset(8).mv
        bench.set_shift(PROBE_V)
        gain = (bench.offset(8).mv - zero) / PROBE_V
        for target in TARGETS_MV:
            bench.set_shift(shift_for(target, zero, gain))
            untrimmed = bench.offset(8).mv
            code = bench.trim_code()
            trimmed = bench.offset(code).mv
            rows.append((target, untrimmed, code, trimmed))
    return {**figures(rows), "gain_mv_per_mv": gain / 1e3, "load_code": load_code}


def main():
    return ngspice.print_figures("trimtrack", run, (KeyError, ngspice.SimulationError, search.SearchError, sb.DecisionError))


if __name__ == "__main__":
    sys.exit(main())
