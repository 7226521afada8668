#!/usr/bin/env python3
# =============================================================================
# node_caps.py   wiring capacitance of the tap and gate nodes
# =============================================================================
"""Print the extracted wiring capacitance of each tap and stage-gate node pair.

For each differential pair of nodes the table gives the wiring load of each side, its
part to vss, and the coupling between the two sides, in fF. The load leaves out the
coupling to the node's own driver (the MIM's other plate), which sits in parallel with
the MIM and loads nothing; that coupling is given last. Only the C lines of the
netlist are read, so device capacitance is not included.
"""
import argparse
import re
import sys
from pathlib import Path

CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")


class NetlistError(Exception):
    """A C line that cannot be read, or a node that the netlist lacks."""


def pairs():
    """Tap nodes t1..t10, then the gate nodes of the LNA and of g1..g8, each with the
    nodes that drive it through its MIM."""
    drivers = [("inp", "inn")] + [(f"s{k}p", f"s{k}n") for k in range(1, 9)] + \
        [("limp", "limn")]
    names = [(f"t{k}", f"t{k}p", f"t{k}n", drivers[k - 1]) for k in range(1, 11)]
    names += [("lna", "xlna_gp", "xlna_gn", drivers[0])]
    names += [(f"g{k}", f"xg{k}_gp", f"xg{k}_gn", drivers[k]) for k in range(1, 9)]
    return names


def read_caps(lines):
    caps = []
    for line in lines:
        if not line.startswith("C"):
            continue
        match = CAP.match(line.strip())
        if not match:
            raise NetlistError(f"unreadable capacitor: {line.strip()}")
        caps.append((match.group(1), match.group(2), float(match.group(3)) * 1e15))
    if not caps:
        raise NetlistError("no wiring capacitors in the netlist")
    return caps


def node_table(caps, names):
    rows = []
    for name, p, n, (drive_p, drive_n) in names:
        total = {p: 0.0, n: 0.0}
        ground = {p: 0.0, n: 0.0}
        coupling = drive = 0.0
        for a, b, value in caps:
            for node, driver in ((p, drive_p), (n, drive_n)):
                if node in (a, b):
                    if driver in (a, b):
                        drive += value / 2
                        continue
                    total[node] += value
                    if "vss" in (a, b):
                        ground[node] += value
            if {a, b} == {p, n}:
                coupling += value
        for node in (p, n):
            if total[node] == 0.0:
                raise NetlistError(f"node {node} has no wiring capacitance")
        rows.append((name, total[p], total[n], ground[p], ground[n], coupling, drive))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        rows = node_table(read_caps(args.netlist.read_text().splitlines()), pairs())
    except (OSError, NetlistError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    print(f"{'pair':6s} {'p_fF':>8s} {'n_fF':>8s} {'p_vss':>8s} {'n_vss':>8s} {'pn_fF':>8s} "
          f"{'drive_fF':>8s}")
    for name, p, n, gp, gn, pn, drive in rows:
        print(f"{name:6s} {p:8.1f} {n:8.1f} {gp:8.1f} {gn:8.1f} {pn:8.1f} {drive:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
