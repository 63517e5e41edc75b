"""Read and CAL fixture around one slice, shared by the command benches.

The slice is a lean_column_col and its lean_column_slice, joined by the IO lines of the far tier
with their wire. Every logic input comes through 50 ohm with 200 ps edges. The bias and the gated
supply come from the reference and the header of lean_column_ctrl, with PD low. The bitline ports
of the column cell carry a lumped equivalent of the 16 access drains and the wire of one array
column.

In a read, the strobe raises WL_EN, one wordline rises through a predecoder and a row of
lean_column_rowdec, and SAE comes from the replica path of lean_column_ctrl copied into the
fixture (replica cell of lean_column_array on the wordline, RBL with its precharge, capacitor and
detector, the SAE gates), so SAE fires when that corner's replica would fire it. The test current
is drawn from one bitline only, as a cell does, in proportion to the wordline voltage, so it starts
at the wordline time. In CAL the wordline stays low and SAE follows the falling clock.
"""

from dataclasses import dataclass, replace

from . import ngspice

EDGE = 200e-12
SOURCE_OHM = 50
STROBE = 0.5e-9               # PRE_N, CSA_EN and SEL rise
CAL_SAE = 10.0e-9             # falling clock of a 20 ns cycle, 9.5 ns after the strobe
DECIDE = 3.0e-9               # SAE to the end of the run
# Latest strobe to SAE through the replica, by supply: 4.2 ns at ss 1.4 V, 0 C in the macro, about
# 2 ns at 1.8 V. A read runs this long after the strobe, then DECIDE; SAE later than that raises.
SENSE_MAX = ((1.6, 5.0e-9), (99.0, 2.6e-9))
GATES = 1.0e-9                # the SAE gates after the replica detector or the falling clock
Q_SETTLE = 1.0e-9             # DONE is read this long before the end, Q at the end
TSTEP = "50p"
Q_LOAD = "20f"                # next stage of Q
PRODUCTION = (1.8, 27.0)      # supply and temperature of the trim search
IO_WIRE = "28f"               # far tier, past the near tier's sense cells
COLUMN_CELL = "lean_column_col"
FIXTURE_CELLS = [COLUMN_CELL, "lean_column_ctrl", "lean_column_rowdec", "lean_column_array"]   # bitline part, bias, row and replica


@dataclass(frozen=True)
class State:
    supply: float
    mode: str = "read"        # read or cal
    inject: float = 0.0       # cell-like current drawn from BLB0 (> 0, favours Q = 1) or BL0 (< 0), A
    code: int = 8             # OFFSET_TRIM
    load_code: int = 0        # LOAD_TRIM

    def with_(self, **changes):
        return replace(self, **changes)


def sense_max(supply):
    return next(limit for top, limit in SENSE_MAX if supply <= top)


def sae_time(state):
    """SAE in CAL, or the latest SAE that a read accepts."""
    return CAL_SAE if state.mode == "cal" else STROBE + sense_max(state.supply)


def stop_time(state):
    return sae_time(state) + DECIDE


def _step(v0, v1, at):
    return [(0.0, v0), (at, v0), (at + EDGE, v1)]


def waves(state):
    """Source name -> (node, list of (time, volts)) for every driven input."""
    if state.mode not in ("read", "cal"):
        raise ValueError(f"mode {state.mode!r}")
    v = state.supply
    cal = state.mode == "cal"
    w = {
        "pre_n": ("PRE_N", _step(0, v, STROBE)),
        "csa_en": ("CSA_EN", _step(0, v, STROBE)),
        "wl_en": ("WL_EN", _step(0, 0 if cal else v, STROBE)),
        "busyg": ("BUSYG", _step(0, v, STROBE)),
        "cal_bn": ("CAL_BN", [(0.0, 0 if cal else v)]),
        "sae_cal_n": ("SAE_CAL_N", _step(v, 0 if cal else v, CAL_SAE)),
        "sel0": ("SEL0", _step(0, 0 if cal else v, STROBE)),
        "sel_n0": ("SEL_N0", _step(v, v if cal else 0, STROBE)),
        "cal": ("CAL", [(0.0, v if cal else 0)]),
        "wr_en": ("WR_EN", [(0.0, 0)]),
        "di": ("DI", [(0.0, 0)]),
        "pdi": ("PDI", [(0.0, 0)]),
    }
    for c in (1, 2, 3):
        w[f"sel{c}"] = (f"SEL{c}", [(0.0, 0)])
        w[f"sel_n{c}"] = (f"SEL_N{c}", [(0.0, v)])
    for k in range(3):
        w[f"load_trim{k}"] = (f"LOAD_TRIM{k}", [(0.0, v if (state.load_code >> k) & 1 else 0)])
    for k in range(4):
        w[f"offset_trim{k}"] = (f"OFFSET_TRIM{k}", [(0.0, v if (state.code >> k) & 1 else 0)])
    return w


def _pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def source_lines(state, settled=False):
    """Input sources through 50 ohm; settled holds every input at its final level (op and ac)."""
    lines = []
    for name, (node, points) in waves(state).items():
        wave = f"dc {points[-1][1]:.6g}" if settled else f"pwl({_pwl(points)})"
        lines.append(f"v{name} {name}_drive 0 {wave}")
        lines.append(f"r{name} {name}_drive {node} {SOURCE_OHM}")
    return lines


def alter_lines(state):
    """Commands that move a loaded fixture to `state` without reloading it."""
    lines = [f"alter vsupply dc={state.supply:.6g}"]
    for name, (_, points) in waves(state).items():
        lines.append(f"alter @v{name}[pwl] = [ {_pwl(points)} ]")
    gain_bl, gain_blb = cell_gains(state)
    lines.append(f"alter @ginject[gain] = {gain_bl:.6g}")
    lines.append(f"alter @ginject_b[gain] = {gain_blb:.6g}")
    return lines


def cell_gains(state):
    """Transconductances from the wordline of the BL0 and BLB0 sinks: the full current at a full wordline."""
    current = abs(state.inject) / state.supply
    return (current, 0.0) if state.inject < 0 else (0.0, current)


def bias_lines():
    """Reference and gated supply of lean_column_ctrl, held out of power-down.

    Only the reference and power subcircuits of the control block are placed. Its cycle logic
    plays no part in these runs and would triple the time of every transient.
    """
    return [
        "* REFERENCE AND GATED SUPPLY",
        "xpower 0 PDI_CTRL PDI_N_CTRL VDDG VDD 0 lean_column_ctrl_power",
        "xbias VBN PDI_CTRL VDDG VDD 0 lean_column_ctrl_bias",
    ]


def bitline_lines():
    lines = ["* BITLINE LOAD",
             "* Each bitline carries the drains of its 16 access devices, lumped into one off device of",
             "* 16 times the width and junction, and 6.4 fF of wire."]
    for c in range(4):
        for side in ("BL", "BLB"):
            n = f"{side}{c}"
            lines.append(f"xdrains_{n.lower()} {n} 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 "
                         "ad=1.9488 as=1.9488 pd=22.72 ps=22.72")
            lines.append(f"cwire_{n.lower()} {n} 0 6.4f")
    return lines


def replica_lines():
    """Wordline of one row and the replica path, copied from lean_column_ctrl (keep them alike)."""
    return [
        "* WORDLINE: WL_EN through a predecoder of lean_column_rowdec and one row",
        "xpredecode WL_EN VDDG VDDG PX VDDG VDD 0 lean_column_rowdec_predecode_x",
        "xrow PX VDDG WL 0 VDDG VDD 0 lean_column_rowdec_row",
        "* 32 access gates of the row lumped into one device, and the row's wire",
        "xwl_gates 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46",
        "cwl WL 0 10.2f",
        "* REPLICA PATH, as in lean_column_ctrl and lean_column_array",
        "xreplica RBL WL VDD 0 lean_column_array_replica",
        "* the other 15 replica cells: their access drains lumped, wordlines low",
        "xreplica_off RBL 0 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=21.3 ps=21.3",
        "crbl_wire RBL 0 4f",
        "xrbp RBL PRE_N VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xrbc RBL 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
        "xrbd RBL rbld VDDG VDD 0 lean_column_ctrl_inv wn=0.84 wp=0.42",
        "xsa1 BUSYG VDDG CAL_BN rbld sae_rd_n VDDG VDD 0 lean_column_ctrl_nand4",
        "xsa3 sae_rd_n SAE_CAL_N sae_x VDDG VDD 0 lean_column_ctrl_nand2",
        "xsa4 sae_x sae_b VDDG VDD 0 lean_column_ctrl_inv wn=0.84 wp=1.68",
        "xsa5 sae_b SAE VDDG VDD 0 lean_column_ctrl_inv wn=1.68 wp=3.36",
        "* the other three sense cells and the SAE wire of spice/lean_column.sp",
        "csae_load SAE 0 44f",
    ]


def fixture(state, settled=False):
    """Circuit lines of the fixture, without title, includes or analysis.

    The injected current carries an AC part of 1 A in all, so that an ac analysis reads the
    differential IO voltage in ohm.
    """
    lines = [f"vsupply VDD 0 dc {state.supply:.6g}"]
    lines += bias_lines()
    lines += bitline_lines()
    lines.append("* INPUTS")
    lines += source_lines(state, settled)
    if settled:
        lines.append("* DIFFERENTIAL TEST CURRENT, 1 A in all for the ac analysis")
        lines.append("iinject 0 BL0 dc 0 ac 0.5")
        lines.append("iinject_b BLB0 0 dc 0 ac 0.5")
        lines.append("rsae SAE 0 1meg")
    else:
        lines += replica_lines()
        gain_bl, gain_blb = cell_gains(state)
        lines.append("* CELL-LIKE CURRENT AT THE SELECTED COLUMN, one side, following the wordline")
        lines.append(f"ginject BL0 0 WL 0 {gain_bl:.6g}")
        lines.append(f"ginject_b BLB0 0 WL 0 {gain_blb:.6g}")
    lines.append("* COLUMN CELL, IO WIRE AND SENSE CELL")
    lines.append("xcol BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SEL_N0 SEL_N1 SEL_N2 SEL_N3")
    lines.append(f"+ PRE_N WR_EN DI CAL io iob VDDG VDD 0 {COLUMN_CELL}")
    lines.append(f"cio io 0 {IO_WIRE}")
    lines.append(f"ciob iob 0 {IO_WIRE}")
    lines.append("xslice io iob CSA_EN SAE CAL VBN LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2")
    lines.append("+ OFFSET_TRIM0 OFFSET_TRIM1 OFFSET_TRIM2 OFFSET_TRIM3 PDI Q DONE VDDG VDD 0 lean_column_slice")
    lines.append(f"cq Q 0 {Q_LOAD}")
    return lines


def transient_lines(state, sae=None):
    """One transient with what a decision needs: the latch input at SAE, DONE, then Q.

    `sae`, when known from an earlier run of the same mode, supply and temperature, ends the run
    DECIDE after it; the replica path does not depend on the test current or the trim code."""
    stop = stop_time(state) if sae is None else sae + DECIDE
    half = state.supply / 2
    return [
        f"tran {TSTEP} {stop:.6g}",
        f"meas tran t_sae when v(sae)={half:.6g} rise=1",
        f"meas tran so_sae find v(xslice.so) when v(sae)={half:.6g} rise=1",
        f"meas tran sob_sae find v(xslice.sob) when v(sae)={half:.6g} rise=1",
        f"meas tran q_end find v(q) at={stop - 10e-12:.6g}",
        f"meas tran done_end find v(done) at={stop - Q_SETTLE:.6g}",
    ]


TRANSIENT_NAMES = ("t_sae", "so_sae", "sob_sae", "q_end", "done_end")


def check_sae(values, state, sae=None):
    """SAE must have fired inside the window a decision needs; a failed measure raises."""
    latest = (sae_time(state) + GATES) if sae is None else sae + EDGE
    if not 0 < values["t_sae"] <= latest:
        raise ngspice.SimulationError(f"SAE at {values['t_sae']:.3g} s, outside the read window")


class DecisionError(RuntimeError):
    pass


def decision(values, supply):
    """Latch decision from Q at a rail once DONE is high, or None while DONE is not yet high.

    A latch that has not decided near the end of the run has its input on the trip point. A Q
    between the rails after DONE raises.
    """
    done, q = values["done_end"], values["q_end"]
    if done < 0.9 * supply:
        return None
    if q > 0.9 * supply:
        return 1
    if q < 0.1 * supply:
        return 0
    raise DecisionError(f"DONE is high but Q sits at {q:.3g} V")


def check_bias(session, supply):
    """The reference and the gated supply must be up before any figure is taken."""
    values = ngspice.parse(session.command("op\nprint v(vbn) v(vddg)"), ["v(vbn)", "v(vddg)"])
    if not 0.3 < values["v(vbn)"] < 1.3:
        raise ngspice.SimulationError(f"VBN at {values['v(vbn)']:.3g} V, the reference is not running")
    if values["v(vddg)"] < 0.9 * supply:
        raise ngspice.SimulationError(f"VDDG at {values['v(vddg)']:.3g} V of {supply:g} V")
