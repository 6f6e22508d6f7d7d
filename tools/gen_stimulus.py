#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_stimulus.py   Whole-macro bench stimulus
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys

# ---- cycle -----------------------------------------------------------------
PERIOD_NS         = 40.0      # 25 MHz
EDGE_NS           = 0.2       # input and clock edges, 0 to 100 %
HOLD_NS           = 1.0       # inputs move at the hold limit (R1)
SAMPLE_NS         = 30.0      # Q sampled after a read's edge
RST_RELEASE_NS    = 20.0      # 10 ns after the supply ramp, before edge 1 (E0)
FIRST_ACCESS_EDGE = 4         # READY rises at edge 3, and an access may take the next edge

INPUTS = ["RST_N", "PD", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]

# ---- data ------------------------------------------------------------------
CHECKER = 0x5555              # even words; odd words hold the inverse

# ---- ripple ----------------------------------------------------------------
# The ripple run holds the pattern's reads at the pattern's own phases. Its 32 reads,
# folded on 21 ns, fall into every 1 ns step of the ripple period
# (tests/test_stimulus.py), so no extra reads are needed. A period near the clock's
# would need over 40 reads.
RIPPLE_PERIOD_NS  = 21.0
RIPPLE_T0_NS      = 7.0       # sets which phase each read meets

# ---- power-down ------------------------------------------------------------
PD_NS             = 2000.0    # least time with PD high at the pin
PD_WRITE_WORD     = 8         # written on the PD edge
PD_READ_WORD      = 9         # read on the edge before
CLOCK_RUNS_AFTER  = 4         # edges after the PD edge, OFF from the second
CLOCK_BACK_BEFORE = 4         # edges before the release
WAKE_ASK_EDGES    = 3         # word 0 asked for from E0 to E2, until READY lets a read through


def checkerboard(addr, inverse=False):
    word = CHECKER if addr % 2 == 0 else CHECKER ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def flip_order():
    # 0, 15, 1, 14, ...: every address bit flips between neighbours
    order = []
    for i in range(8):
        order += [i, 15 - i]
    return order


def edge_ns(n):
    return n * PERIOD_NS


def level(value, vdd):
    return vdd if value else "0"


class Sequence:
    def __init__(self):
        self.cycles = {}          # edge -> input values captured there
        self.reads = []           # (edge, address, expected word)
        self.stopped = set()      # edges the clock leaves out
        self.stored = None        # word of each address at time 0 (.ic)

    def set(self, n, **values):
        self.cycles.setdefault(n, {}).update(values)

    def access(self, n, addr, write=False, data=0, pd=0):
        values = {"CE": 1, "WE": int(write), "PD": pd}
        for i in range(4):
            values[f"A{i}"] = (addr >> i) & 1
        if write:
            for i in range(16):
                values[f"D{i}"] = (data >> i) & 1
        self.set(n, **values)

    def idle(self, n, pd=0):
        self.set(n, CE=0, WE=0, PD=pd)

    def expect(self, n, addr, word):
        self.reads.append((n, addr, word))

    def read_edges(self):
        return [n for n, _addr, _word in self.reads]

    def pwl(self, name, vdd="{vdd}"):
        # an input holds its value for edge n from HOLD after edge n-1 on
        if name == "RST_N":
            points = [(0.0, 0), (RST_RELEASE_NS, 0), (RST_RELEASE_NS + EDGE_NS, 1)]
        else:
            value = self.cycles.get(1, {}).get(name, 0)
            points = [(0.0, value)]
            for n in sorted(self.cycles):
                if n == 1 or name not in self.cycles[n]:
                    continue
                new = self.cycles[n][name]
                if new == value:
                    continue
                t = edge_ns(n - 1) + HOLD_NS
                points += [(t, value), (t + EDGE_NS, new)]
                value = new
            if len(points) == 1:
                points.append((edge_ns(1), value))
        return " ".join(f"{t:.3f}n {level(v, vdd)}" for t, v in points)

    def clock_pwl(self, tstop, vdd="{vdd}"):
        # the pulse source's own edges, with the stopped ones left out
        half = EDGE_NS / 2
        points = [(0.0, 0)]
        for n in range(1, int(tstop // PERIOD_NS) + 1):
            if n in self.stopped:
                continue
            rise, fall = edge_ns(n), edge_ns(n) + PERIOD_NS / 2
            points += [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]
        return " ".join(f"{t:.3f}n {level(v, vdd)}" for t, v in points)


# ---- sequences -------------------------------------------------------------
def checkerboard_pass(seq, n):
    # checkerboard, each word read two writes later
    pending = []
    for addr in flip_order():
        seq.access(n, addr, write=True, data=checkerboard(addr))
        n += 1
        pending.append(addr)
        if len(pending) == 2:
            a = pending.pop(0)
            seq.access(n, a)
            seq.expect(n, a, checkerboard(a))
            n += 1
    for a in pending:
        seq.access(n, a)
        seq.expect(n, a, checkerboard(a))
        n += 1
    return n


def inverse_writes(seq, n, addrs):
    for addr in addrs:
        seq.access(n, addr, write=True, data=checkerboard(addr, inverse=True))
        n += 1
    return n


def inverse_reads(seq, n):
    for addr in flip_order():
        seq.access(n, addr)
        seq.expect(n, addr, checkerboard(addr, inverse=True))
        n += 1
    return n


def power_down(seq, k, off_edges):
    # PD high from edge k to the release, the clock stopped in the middle, then word 0
    # asked for while READY is still low; returns the release edge and the next free edge
    for m in range(k + 1, k + off_edges + 1):
        seq.idle(m, pd=1)
    release_edge = k + off_edges
    seq.stopped |= set(range(k + CLOCK_RUNS_AFTER + 1, release_edge - CLOCK_BACK_BEFORE + 1))
    n = release_edge + 1
    for m in range(n, n + WAKE_ASK_EDGES):
        seq.access(m, 0)
    return release_edge, n + WAKE_ASK_EDGES


def wake_params(k, release_edge, n):
    return {"t_release": edge_ns(release_edge) + HOLD_NS + EDGE_NS / 2, "t_pdedge": edge_ns(k),
            "tstop": edge_ns(n) + 2.0}


# ---- benches ---------------------------------------------------------------
def pattern():
    seq = Sequence()
    n = checkerboard_pass(seq, FIRST_ACCESS_EDGE)

    # inverse back to back, then 16 consecutive reads
    n = inverse_writes(seq, n, flip_order())
    power_from = n
    n = inverse_reads(seq, n)
    seq.idle(n)

    params = {"t_pwr0": edge_ns(power_from), "t_pwr1": edge_ns(n), "tstop": edge_ns(n) + 2.0}
    return seq, params


def ripple_shift_edges():
    # a shift of whole clock edges that is also whole ripple periods
    period, ripple = int(PERIOD_NS), int(RIPPLE_PERIOD_NS)
    assert period == PERIOD_NS and ripple == RIPPLE_PERIOD_NS
    return math.lcm(period, ripple) // period


def ripple():
    # The pattern with the macro's power-down between the inverse writes and the inverse
    # reads. The inverse reads move by whole ripple periods, so each meets the phase it
    # meets in the pattern's own timing.
    seq = Sequence()
    order = flip_order()
    assert order[-1] == PD_WRITE_WORD and PD_READ_WORD in order[:-1]
    n = checkerboard_pass(seq, FIRST_ACCESS_EDGE)
    reads_alone = n + len(order)          # the pattern's first inverse read, no power-down
    n = inverse_writes(seq, n, order[:-1])

    # read with PD high at the pin from its hold on, the last write on the PD edge (R9)
    seq.access(n, PD_READ_WORD)
    seq.expect(n, PD_READ_WORD, checkerboard(PD_READ_WORD, inverse=True))
    k = n + 1
    seq.access(k, PD_WRITE_WORD, write=True, data=checkerboard(PD_WRITE_WORD, inverse=True), pd=1)

    # power-down at least PD_NS long, ended so that the reads keep their phases
    off_edges = math.ceil(PD_NS / PERIOD_NS)
    while (k + off_edges + 1 + WAKE_ASK_EDGES - reads_alone) % ripple_shift_edges():
        off_edges += 1
    release_edge, n = power_down(seq, k, off_edges)
    n = inverse_reads(seq, n)
    seq.idle(n)

    params = {"rip_period": RIPPLE_PERIOD_NS, "rip_t0": RIPPLE_T0_NS}
    params.update(wake_params(k, release_edge, n))
    return seq, params


def wake():
    seq = Sequence()
    order = flip_order()

    # checkerboard stored at time 0; the PD write flips its word
    seq.stored = {addr: checkerboard(addr) for addr in range(16)}
    seq.stored[PD_WRITE_WORD] ^= 0xFFFF

    # read at k-1, write with PD high at k (R9)
    k = FIRST_ACCESS_EDGE + 1
    seq.access(k - 1, PD_READ_WORD)
    seq.expect(k - 1, PD_READ_WORD, checkerboard(PD_READ_WORD))
    seq.access(k, PD_WRITE_WORD, write=True, data=checkerboard(PD_WRITE_WORD), pd=1)

    # power-down, clock stopped in the middle, then every word
    release_edge, n = power_down(seq, k, int(PD_NS / PERIOD_NS))
    for addr in order:
        seq.access(n, addr)
        seq.expect(n, addr, checkerboard(addr))
        n += 1
    seq.idle(n)

    return seq, wake_params(k, release_edge, n)


def standby():
    # PD high from reset on: the sequencer never leaves OFF
    seq = Sequence()
    seq.stored = {addr: checkerboard(addr) for addr in range(16)}
    for m in range(1, 8):
        seq.idle(m, pd=1)
    params = {"t_avg0": edge_ns(3), "t_avg1": edge_ns(7), "tstop": edge_ns(7) + 1.0}
    return seq, params


BENCHES = {"pattern": pattern, "ripple": ripple, "wake": wake, "standby": standby}

ABOUT = {"pattern": "Pattern bench stimulus",
         "ripple":  "Ripple bench stimulus, pattern and power-down",
         "wake":    "Wake bench stimulus and stored data",
         "standby": "Standby bench stimulus and stored data"}


# ---- output files ----------------------------------------------------------
def banner(fname, about, mark):
    rule = mark + " " + "-" * 75
    return [rule, f"{mark} {fname}   {about}", rule,
            f"{mark} Written by tools/gen_stimulus.py (make stimulus); do not edit."]


def cell_states(stored):
    out = []
    for r in range(16):
        for c in range(16):
            bit = (stored[r] >> c) & 1
            out.append((r, c, "{vdd}" if bit else "0"))
    return out


def stim_text(name, seq, params):
    out = banner(f"{name}_stim.inc", ABOUT[name], "*")
    out.append("")
    out.append("* ---- parameters " + "-" * 59)
    for key, value in params.items():
        out.append(f".param {key}={value:.3f}n")
        out.append(f".csparam {key}={{{key}}}")

    out.append("")
    out.append("* ---- clock and inputs " + "-" * 53)
    if seq.stopped:
        out.append(f"Vclk_s clk_s 0 pwl({seq.clock_pwl(params['tstop'])})")
    else:
        out.append(f"Vclk_s clk_s 0 pulse(0 {{vdd}} {PERIOD_NS - EDGE_NS / 2:.3f}n {EDGE_NS}n "
                   f"{EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS:.3f}n {PERIOD_NS}n)")
    for pin in INPUTS:
        out.append(f"V{pin.lower()}_s {pin.lower()}_s 0 pwl({seq.pwl(pin)})")

    # Only q is set, and each cell's own inverter sets qb: every .ic node costs each
    # operating-point iteration a search of the whole matrix (wake at tt, schematic:
    # 145 s with q and qb, 54 s with q alone).
    if seq.stored is not None:
        out.append("")
        out.append("* ---- stored data " + "-" * 58)
        for r, c, q in cell_states(seq.stored):
            out.append(f".ic v(xdut.xarr.xr{r}c{c}.q)={q}")
    return "\n".join(out) + "\n"


def expect_text(name, seq):
    out = banner(f"{name}_expect.txt", f"Expected reads of the {name} bench", "#")
    out.append(f"# sample_ns address word: Q sampled {SAMPLE_NS:g} ns after the read's edge")
    for n, addr, word in seq.reads:
        out.append(f"{edge_ns(n) + SAMPLE_NS:.3f} {addr} {word:04x}")
    return "\n".join(out) + "\n"


def cell_nodes():
    return [f"v(xdut.xarr.xr{r}c{c}.{node})" for r in range(16) for c in range(16)
            for node in ("q", "qb")]


def state_text(name, seq, params):
    out = banner(f"{name}_expect.txt", f"Stored words over the {name} bench's window", "#")
    out.append("# from_ns to_ns address word: each cell of the address's row holds its bit")
    for addr in range(16):
        out.append(f"{params['t_avg0']:.3f} {params['t_avg1']:.3f} {addr} {seq.stored[addr]:04x}")
    return "\n".join(out) + "\n"


def cells_text(name):
    # the control block runs after the deck's own, so the deck includes this file after it
    out = banner(f"{name}_cells.inc", "Every cell's q and qb, written for the state check", "*")
    out.append("")
    nodes = cell_nodes()
    for row in range(16):
        out.append(".save " + " ".join(nodes[32 * row:32 * row + 32]))
    out.append("")
    out.append(".control")
    out.append("set wr_singlescale")
    out.append("set wr_vecnames")
    out.append(f"wrdata {name}_cells.txt v(vdd) " + " ".join(nodes))
    out.append(".endc")
    return "\n".join(out) + "\n"


def outputs():
    files = {}
    for name, make in BENCHES.items():
        seq, params = make()
        files[f"{name}_stim.inc"] = stim_text(name, seq, params)
        if seq.reads:
            files[f"{name}_expect.txt"] = expect_text(name, seq)
    seq, params = standby()
    files["standby_expect.txt"] = state_text("standby", seq, params)
    files["standby_cells.inc"] = cells_text("standby")
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the whole-macro benches' stimulus.")
    parser.add_argument("--out", default="benches", help="folder to write into")
    args = parser.parse_args(argv)
    for fname, text in outputs().items():
        with open(os.path.join(args.out, fname), "w") as fh:
            fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
