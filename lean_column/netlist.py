"""Devices of the slice found by their nets, in the schematic and in the extracted netlist alike.

The extracted slice renumbers its devices and draws a wide device as fingers, some with drain and
source exchanged, so a bench that probes or shifts a device finds it by its terminals.
"""

SOURCE_DRAIN = "src_d_so"                 # drain net of the CSA current source on the SO side
SOURCE_MODEL = "sky130_fd_pr__nfet_01v8"


class NetlistError(ValueError):
    pass


def cell_devices(text, cell="lean_column_slice"):
    """Instance lines of `cell` as token lists, continuation lines joined and comments dropped."""
    lines = []
    inside = False
    seen = False
    header = False            # continuation lines of the .subckt line hold ports
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and header:
            continue
        header = False
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen = seen or inside
            header = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += [w for w in [words[0][1:]] + words[1:] if w]
        elif inside:
            lines.append(words)
    if not seen:
        raise NetlistError(f"{cell} is not defined in the netlist")
    return lines


def source_fingers(text, drain=SOURCE_DRAIN, gate="VBN", ground="VSS", model=SOURCE_MODEL):
    """[(device, sign)] of the transistors from `drain` to `ground` with their gate on `gate`.

    Sign -1 marks a finger whose drain terminal is the ground side. ngspice gives such a finger's
    drain current positive all the same (the two fingers of the extracted source, both drawn that
    way, read 34 uA together at ss), so the current adds up without the sign.
    """
    found = []
    for words in cell_devices(text):
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        name, d, g, s, _, device_model = words[:6]
        if device_model.lower() != model.lower() or g.lower() != gate.lower():
            continue
        if {d.lower(), s.lower()} == {drain.lower(), ground.lower()}:
            found.append((name, 1 if d.lower() == drain.lower() else -1))
    if not found:
        raise NetlistError(f"no {model} from {drain} to {ground} with its gate on {gate} in the slice")
    return found
