import sys

from netlist import NetlistError, command, parse

PAIRS = [("dp", "dn"), ("op", "on")]
NODES = ["dp", "dn", "op", "on", "gp", "gn", "rp", "rn"]
GATES = ["gp", "gn", "rp", "rn"]
LINES = ["clk", "cal", "xsel_cali", "xsel_calb", "fineb"]    # lines that cross the slice, and the switch gates
# Nets that move with the drains and outputs while the latch decides; every other net holds still.
MOVING = {"dp", "dn", "op", "on", "tail", "xcmp_tail"}


def capacitors(text):
    return [(nodes[0], nodes[1], farads) for kind, _, nodes, farads, _ in
            (item for item in parse(text) if item[0] == "cap")]


def total(caps, net):
    found = [farads for a, b, farads in caps if net in (a, b) and a != b]
    if not found:
        raise NetlistError(f"no capacitor on net {net}")
    return sum(found)


def fixed(caps, net):
    total(caps, net)
    return sum(farads for a, b, farads in caps
               if net in (a, b) and a != b and (b if a == net else a) not in MOVING)


def coupling(caps, first, second):
    return sum(farads for a, b, farads in caps if {a, b} == {first, second})


def report(text):
    caps = capacitors(text)
    rows = []
    for net in NODES[:4]:
        rows.append(f"{net}_total_ff = {total(caps, net) * 1e15:.3f}")
        rows.append(f"{net}_fixed_ff = {fixed(caps, net) * 1e15:.3f}")
    rows += [f"{a}_{b}_ff = {coupling(caps, a, b) * 1e15:.3f}" for a, b in PAIRS]
    rows += [f"{net}_total_ff = {total(caps, net) * 1e15:.3f}" for net in GATES]
    rows += [f"{line}_{net}_ff = {coupling(caps, line, net) * 1e15:.4f}"
             for line in LINES for net in ["dp", "dn", *GATES]]
    return rows


def main(argv):
    return command(argv, "couplings.py NETLIST.spice", lambda text: "\n".join(report(text)) + "\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
