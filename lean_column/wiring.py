"""Wiring of the extracted slice against the targets of the architecture's Slice floorplan.

Reads the netlist that the slice's sign-off extracts (wiring capacitors named Cw, one pair of nets
each) and prints, for each net that the floorplan gives a target, its wiring in fF: the sum of its
capacitors to every other net. It also prints the difference within each sense pair and the
coupling of each net of one pair to each net of the other.

    python3 -m lean_column.wiring build/signoff/lean_column_slice/netlists/lean_column_slice.spice
"""
import collections
import sys

# Targets in fF: so and sob 30 or less and within 1 of each other, x and y 12 or less, every
# decision and DONE net 6 or less, each trim bit's switched drain 4 or less.
TARGETS = [
    ("sense outputs", ["so", "sob"], 30.0),
    ("latch outputs", ["x", "y"], 12.0),
    ("decision and DONE", ["high_x", "high_y", "low_x", "low_y", "high_n_x", "high_n_y", "set_n", "reset_n",
                           "DONE", "done_n", "tail_n"], 6.0),
    ("trim switched drains", ["trim_d0", "trim_d1", "trim_d2", "trim_d3", "trim_df", "trim_dh"], 4.0),
]
PAIR_LIMIT = 1.0
PAIRS = [("so", "sob"), ("x", "y")]


def read(path):
    """Capacitance in fF between each pair of nets, both ways, from the Cw lines of a netlist."""
    coupling = collections.defaultdict(float)
    seen = 0
    with open(path) as file:
        for number, line in enumerate(file, 1):
            if not line[:2].lower() == "cw":
                continue
            fields = line.split()
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: a wiring capacitor needs two nets and a value: {line.strip()}")
            try:
                value = float(fields[3]) * 1e15
            except ValueError:
                raise ValueError(f"{path}:{number}: no value in {line.strip()}") from None
            if value < 0:
                raise ValueError(f"{path}:{number}: negative capacitance in {line.strip()}")
            a, b = fields[1], fields[2]
            coupling[(a, b)] += value
            coupling[(b, a)] += value
            seen += 1
    if not seen:
        raise ValueError(f"{path} has no wiring capacitors (Cw lines)")
    return coupling


def totals(coupling):
    """Wiring of each net in fF: the sum of its capacitors to every other net."""
    total = collections.defaultdict(float)
    for (a, _), value in coupling.items():
        total[a] += value
    return total


def rows(coupling):
    """(group, net, fF, target, met) for every net with a target; a net missing from the netlist fails."""
    total = totals(coupling)
    out = []
    for group, nets, target in TARGETS:
        for net in nets:
            if net not in total:
                raise ValueError(f"net {net} has no wiring in the netlist")
            out.append((group, net, total[net], target, total[net] <= target))
    return out


def pair_rows(coupling):
    """For each sense pair: its nets, their difference in fF, whether that meets the 1 fF of so and
    sob (None for x and y, which have no such target), and each net's coupling to the other pair."""
    total = totals(coupling)
    out = []
    for (a, b), (c, d) in ((PAIRS[0], PAIRS[1]), (PAIRS[1], PAIRS[0])):
        for net in (a, b):
            if net not in total:
                raise ValueError(f"net {net} has no wiring in the netlist")
        difference = abs(total[a] - total[b])
        met = difference <= PAIR_LIMIT if (a, b) == PAIRS[0] else None
        out.append({"pair": (a, b), "difference": difference, "met": met,
                    "coupling": {(a, c): coupling[(a, c)], (a, d): coupling[(a, d)],
                                 (b, c): coupling[(b, c)], (b, d): coupling[(b, d)]}})
    return out


def main(path):
    coupling = read(path)
    print(f"{'group':<22} {'net':<10} {'wiring fF':>10} {'target':>8}  met")
    for group, net, value, target, met in rows(coupling):
        print(f"{group:<22} {net:<10} {value:10.2f} {target:8.1f}  {'yes' if met else 'no'}")
    for row in pair_rows(coupling):
        a, b = row["pair"]
        verdict = "" if row["met"] is None else f" (target {PAIR_LIMIT:.1f}, met {'yes' if row['met'] else 'no'})"
        links = ", ".join(f"{x} to {y} {value:.2f}" for (x, y), value in row["coupling"].items())
        print(f"{a}/{b}: difference {row['difference']:.2f} fF{verdict}; {links} fF")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m lean_column.wiring NETLIST")
    main(sys.argv[1])
