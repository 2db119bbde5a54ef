import os
import sys
from pathlib import Path

import numpy as np

import measure
from spicepipe import Ngspice

ROOT = Path(__file__).resolve().parent.parent
N = 15
BITS = (4, 3, 2, 1, 0)
PERIOD = 4e-9
FIRST_EDGE = 0.5e-9     # the bench clock's first rising edge; the operating point before it is the reset state
READ_AFTER = 1.95e-9    # a one-cycle decision is read this long after the edge: end of evaluation


class Corner:
    """The corner that signoff gives a command bench through its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.vfs = float(environ["SIGNOFF_VFS"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.seed = environ.get("SIGNOFF_SEED", "")
            self.dir = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SystemExit(f"this bench runs under signoff, which sets {missing}") from None
        except ValueError as garbled:
            raise SystemExit(f"a corner figure from signoff is no number: {garbled}") from None
        self.fine = False
        self.cm_offset = 0.0    # the input bus's common mode against vcm (calibrate --cm-offset)

    def move_common_mode(self, offset):
        """The input bus at vcm + offset; the ladder's centre follows it on cmo (design review R16)."""
        self.cm_offset = float(offset)

    def use_fine_range(self):
        """The fine range: half the corner's full scale, fineb low (Cf on every drain node)."""
        self.fine = True
        self.vfs /= 2


def supplies(c, control_sources=True):
    """Supply, ladder ends through 1 ohm (DR2) at cmo +- vfs/4 of the range in use, the bench clock
    through 50 ohm with 50 ps edges, and the logic's output cells on cal and fineb; with
    control_sources, sources for those cells too."""
    high = PERIOD / 2 - 50e-12
    quarter = 8 if c.fine else 4     # ladder ends at cmo +- vfs/4 of the range in use
    lines = [
        # Supply nodes avdd, avss: ngspice 45 puts a .param's value in place of a node of the same
        # name (vdd) on a line of about 100 nodes or more, as the array's instance lines are.
        f"vdd avdd 0 dc {{vdd}}",
        "vss avss 0 dc 0",
        # The reference driver, outside the IP: ideal controlled sources that follow the array's
        # common-mode sense pin cmo (no current drawn from it) and place the ladder ends at
        # cmo +- vfs/4 through 1 ohm each (design review R16).
        "ert vrt_e 0 cmo 0 1",
        f"vrt_src vrt_s vrt_e dc {{vfs/{quarter}}}",
        "rrt vrt_s vrt 1",
        "erb vrb_e 0 cmo 0 1",
        f"vrb_src vrb_s vrb_e dc {{-vfs/{quarter}}}",
        "rrb vrb_s vrb 1",
        f"vclk clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {high} {PERIOD})",
        "rclk clk_s clk 50",
    ]
    if control_sources:
        lines += ["vcal cal_s 0 dc 0", f"vfineb fineb_s 0 dc {0 if c.fine else '{vdd}'}"]
    return lines + logic_output_cells()


def logic_output_cells():
    """The logic's output cells from cal_s to cal and fineb_s to fineb, with their subcircuits, so
    that every deck built on the supplies holds them."""
    cells = (ROOT / "benches" / "logic_output.inc").read_text().splitlines()
    # The cells run from a supply of their own, so i(vdd) stays the array's power.
    return cells + ["vlogic lvdd 0 dc {vdd}", "xcal_out cal_s cal lvdd avss logic_buf_16",
                    "xfineb_out fineb_s fineb lvdd avss logic_buf_4"]


def trim_sources(c):
    """Every trim pin from its own source through 1 kohm; all start at vdd (active low: no capacitor)."""
    lines = []
    for k in range(1, N + 1):
        for side in ("tp", "tn"):
            for b in BITS:
                pin = f"{side}b{k}_{b}"
                lines += [f"v{pin} {pin}_s 0 dc {{vdd}}", f"r{pin} {pin}_s {pin} 1k"]
    return lines


def trim_pins():
    return " ".join(f"{side}b{k}_{b}" for k in range(1, N + 1) for side in ("tp", "tn") for b in BITS)


def q_loads():
    """Each q drives its route to the logic and a flop's D pin, the latter as an inverter of kit
    devices (the size of a small standard cell's input)."""
    lines = []
    for k in range(1, N + 1):
        lines += [f"cwq{k} q{k} avss 31.2f  $ route to the logic, 400 um met2",
                  f"xlq{k}n qb{k} q{k} avss avss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"xlq{k}p qb{k} q{k} avdd avdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86",
                  f"cwqb{k} qb{k} avss 1f  $ the load gate's own output wire"]
    return lines


def write_deck(c, name, body, save=()):
    deck = c.dir / f"{name}.sp"
    text = [f"* {name} at {c.name} {c.seed}", f".include {c.header}", f".include {c.netlist}",
            f".include {ROOT / 'cells' / 'humslice.spice'}", *body,
            # KLU: the same trips to the last digit at tt, and each cycle's run a third faster than
            # the default sparse solver on the array's 1500 devices (notes/cost.md)
            ".options method=gear klu", ".save i(vdd) " + " ".join([f"v(q{k})" for k in range(1, N + 1)] + list(save)), ".end"]
    deck.write_text("\n".join(text) + "\n")
    return deck


class Array:
    """A running ngspice process of an array bench, with one-cycle decisions and trim setting."""

    def __init__(self, c, deck, log):
        self.c, self.sim = c, Ngspice(deck, log)
        self.cycles = 0
        self.unfinished = 0   # decisions read between the logic levels (taken by vdd/2, counted)
        self.side = np.full(N, measure.DP)
        self.mag = np.zeros(N, dtype=int)

    def set(self, source, volts):
        self.sim.run(f"alter {source} dc = {volts:.9g}")

    def set_codes(self, side, mag):
        """One code a slice: magnitude mag on the dp bank (side DP) or the dn bank (side DN); the
        other bank stays all off."""
        lines = []
        for k, (s, m) in enumerate(zip(side, mag), start=1):
            if s not in (measure.DP, measure.DN) or not 0 <= m <= 31:
                raise ValueError(f"slice {k}: side {s}, magnitude {m} is no 5-bit code")
            for bank, bits in (("tp", m if s == measure.DP else 0), ("tn", m if s == measure.DN else 0)):
                for b in BITS:
                    on = (bits >> b) & 1
                    lines.append(f"alter v{bank}b{k}_{b} dc = {0 if on else self.c.vdd}")
        self.sim.run(*lines)
        self.side, self.mag = np.array(side), np.array(mag, dtype=int)

    def decide(self):
        """One cycle from the reset state (the operating point with clk low): every slice's q."""
        t = FIRST_EDGE + READ_AFTER
        lines = [f"tran 10p {t + 50e-12:.4g} 0 20p"]
        lines += [f"meas tran qv{k} find v(q{k}) at={t:.4g}" for k in range(1, N + 1)]
        lines += [f"print qv{k}" for k in range(1, N + 1)]
        lines += ["destroy all"]
        text = self.sim.run(*lines)
        volts = [measure.value(text, f"qv{k}") for k in range(1, N + 1)]
        self.cycles += 1
        bits, unfinished = measure.decisions(volts, self.c.vdd)
        self.unfinished += int(np.sum(unfinished))
        return bits

    def search(self):
        """The search of architecture section 5 in cal mode, one decision a step. Returns (side, mag)
        and leaves that code set."""
        self.set("vcal", self.c.vdd)

        def decide(side, mag):
            self.set_codes(side, mag)
            return self.decide()

        side, mag = measure.search(decide, N)
        self.set_codes(side, mag)
        return side, mag

    def close(self):
        self.sim.close()


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)
