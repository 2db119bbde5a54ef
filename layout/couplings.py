"""Prints the wiring capacitance of the drain and gate nodes and the clock's coupling to each gate."""

import sys

from netlist import NetlistError, command, parse

NODES = ["dp", "dn", "gp", "gn", "rp", "rn"]
GATES = ["gp", "gn", "rp", "rn"]
CLOCK = "clk"


def capacitors(text):
    return [(nodes[0], nodes[1], farads) for kind, _, nodes, farads, _ in
            (item for item in parse(text) if item[0] == "cap")]


def total(caps, net):
    found = [farads for a, b, farads in caps if net in (a, b) and a != b]
    if not found:
        raise NetlistError(f"no capacitor on net {net}")
    return sum(found)


def coupling(caps, first, second):
    return sum(farads for a, b, farads in caps if {a, b} == {first, second})


def report(text):
    caps = capacitors(text)
    rows = [f"{net}_total_ff = {total(caps, net) * 1e15:.3f}" for net in NODES]
    rows += [f"{CLOCK}_{gate}_ff = {coupling(caps, CLOCK, gate) * 1e15:.4f}" for gate in GATES]
    return rows


def main(argv):
    return command(argv, "couplings.py NETLIST.spice", lambda text: "\n".join(report(text)) + "\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
