"""Load code chosen by the production trim table, and the sense input resistance at that code.

python3 -m lean_column.rin_select takes the die's N/P skew class from $SIGNOFF_PROCESS, applies the
table and prints rin_kohm and load_code.
"""

import os
import sys

from . import ngspice
from . import slicebench as sb

# Lowest load code whose Rin is 600 ohm or less in the rin sweep at the corner of each class, made by
# table_from_sweep from benches/rin.sp on the schematic at the five sign-off corners, with the
# reference of lean_column_ctrl. The sweep is kept in tests/cases/rin_sweep.csv.
TABLE = {"tt": 2, "ss": 6, "ff": 1, "fs": 1, "sf": 5}
LIMIT_OHM = 600
TITLE = "* lean-column sense input resistance at the selected load code"


def select(process, table=TABLE):
    if process not in table:
        raise KeyError(f"no load code for process {process!r}")
    return table[process]


def table_from_sweep(sweep, limit=LIMIT_OHM):
    """Lowest code at or below the limit for each class, from {class: [Rin at code 0..7]}."""
    table = {}
    for process, values in sweep.items():
        codes = [code for code, ohm in enumerate(values) if 0 < ohm <= limit]
        if not codes:
            raise ValueError(f"{process}: no load code reaches {limit} ohm")
        table[process] = min(codes)
    return table


def rin_deck(supply, load_code):
    state = sb.State(supply, mode="read", load_code=load_code)
    lines = [TITLE, ngspice.includes([sb.COLUMN_CELL, "lean_column_ctrl"])] + sb.fixture(state, settled=True)
    lines += [
        ".control",
        "op",
        "print v(vbn) v(vddg)",
        "ac lin 1 10meg 10meg",
        "let rin_ohm = real(v(io) - v(iob))",
        "print rin_ohm",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run():
    supply = float(os.environ["SIGNOFF_VDD"])
    code = select(os.environ["SIGNOFF_PROCESS"])
    deck = rin_deck(supply, code)
    values = ngspice.run_batch(deck, ngspice.work_dir() / "rin_select.sp", ["rin_ohm", "v(vbn)", "v(vddg)"])
    if not 0.3 < values["v(vbn)"] < 1.3 or values["v(vddg)"] < 0.9 * supply:
        raise ngspice.SimulationError(f"bias not running: VBN {values['v(vbn)']:.3g} V, VDDG {values['v(vddg)']:.3g} V")
    return {"rin_kohm": values["rin_ohm"] / 1e3, "load_code": code}


def main():
    return ngspice.print_figures("rin_select", run, (KeyError, ngspice.SimulationError))


if __name__ == "__main__":
    sys.exit(main())
