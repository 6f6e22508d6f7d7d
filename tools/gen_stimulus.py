#!/usr/bin/env python3
"""Writes the stimulus of the whole-macro benches (pattern, ripple, wake, standby).

For each bench it writes two files under benches/:
  NAME_stim.inc    ngspice cards: the CLK source, a PWL source for every synchronous input
                   (RST_N, PD, CE, WE, A0..A3, D0..D15), .param/.csparam times for the deck
  NAME_expect.txt  one line a checked read: sample time in ns, address, expected 16-bit word
and, for standby, benches/cb_nodeset.inc (the checkerboard stored in every cell).

The files say that this script wrote them; `make stimulus` writes them again and
tests/test_stimulus.py holds the committed copies equal to a fresh run.

Cycle: CLK rises at edge(n) = n * PERIOD (n = 1, 2, ...), 50% duty. Every synchronous input
moves once a cycle, HOLD_NS after the edge (the datasheet's hold time: inputs are moved at the
hold limit, finding R1), to its value for the next edge.
"""
import argparse
import os
import sys

PERIOD_NS = 40.0          # 25 MHz
EDGE_NS = 0.2             # input and clock edges, 0 to 100%
HOLD_NS = 1.0             # inputs move this long after the edge that captured them
SAMPLE_NS = 30.0          # Q is sampled this long after a read's edge (before the next edge)
RST_RELEASE_NS = 50.0     # RST_N rises here (asynchronous)
FIRST_ACCESS_EDGE = 6     # wake from reset: E0 = edge 2, ISO falls at E1, READY at E2; margin

INPUTS = ["RST_N", "PD", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]

CHECKER = 0x5555          # even words; odd words hold the inverse, so neighbours differ


def checkerboard(addr, inverse=False):
    word = CHECKER if addr % 2 == 0 else CHECKER ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def flip_order():
    """0, 15, 1, 14, ...: every address bit flips between neighbours in the order."""
    order = []
    for i in range(8):
        order += [i, 15 - i]
    return order


def edge_ns(n):
    return n * PERIOD_NS


class Sequence:
    """A list of cycles; cycle n holds what the inputs are at edge n."""

    def __init__(self):
        self.cycles = {}      # edge index -> dict of input values (0/1)
        self.reads = []       # (edge index, address, expected word)
        self.state = {name: 0 for name in INPUTS}
        self.state["RST_N"] = 1

    def set(self, n, **values):
        cyc = self.cycles.setdefault(n, {})
        cyc.update(values)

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

    def last_edge(self):
        return max(self.cycles) if self.cycles else 0

    def pwl(self, name, vdd="{vdd}"):
        """PWL points: each input holds its value from HOLD after edge n-1 to HOLD after edge n."""
        if name == "RST_N":
            points = [(0.0, 0), (RST_RELEASE_NS, 0), (RST_RELEASE_NS + EDGE_NS, 1)]
        else:
            # an input that edge 1 already captures starts at that value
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
        text = " ".join(f"{t:.3f}n {vdd if v else 0}" for t, v in points)
        return text


def pattern():
    """Checkerboard then its inverse over all 256 bits, writes and reads interleaved.

    Part 1 writes the checkerboard in the flipping order and reads each word two writes
    later (a write to one row, then a read of another, then a write with opposite data).
    Part 2 writes the inverse back to back (opposite data on every following edge, R1),
    then reads all 16 words on 16 consecutive edges: the window of continuous reads in
    which read power is averaged over whole clock periods.
    """
    seq = Sequence()
    n = FIRST_ACCESS_EDGE
    order = flip_order()
    pending = []
    for addr in order:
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
    for addr in order:
        seq.access(n, addr, write=True, data=checkerboard(addr, inverse=True))
        n += 1
    power_from = n
    for addr in order:
        seq.access(n, addr)
        seq.expect(n, addr, checkerboard(addr, inverse=True))
        n += 1
    seq.idle(n)
    params = {"t_pwr0": edge_ns(power_from), "t_pwr1": edge_ns(n),
              "tstop": edge_ns(n) + 2.0}
    return seq, params


RIPPLE_PERIOD_NS = 41.0
RIPPLE_READS = 48


def ripple():
    """The checkerboard written, then 48 consecutive reads under a 41 ns supply ripple.

    Against the 40 ns clock the ripple slips 1 ns a cycle, so 41 consecutive reads put
    both of its edges at every 1 ns phase of the clock period (finding R11)."""
    seq = Sequence()
    n = FIRST_ACCESS_EDGE
    order = flip_order()
    for addr in order:
        seq.access(n, addr, write=True, data=checkerboard(addr))
        n += 1
    read_from = n
    for k in range(RIPPLE_READS):
        addr = order[k % 16]
        seq.access(n, addr)
        seq.expect(n, addr, checkerboard(addr))
        n += 1
    seq.idle(n)
    params = {"t_read0": edge_ns(read_from), "t_read1": edge_ns(n),
              "rip_period": RIPPLE_PERIOD_NS, "tstop": edge_ns(n) + 2.0}
    return seq, params


PD_NS = 2000.0


def wake():
    """Write all words, power down on an access edge, 2 us off, wake, read every word.

    Edge k-1 reads one word and edge k writes another with PD high on the same edge
    (finding R9). PD falls HOLD after edge k + 50; from the release on, every edge asks
    for a read of word 0 (an access takes place only once READY is high), and the next
    16 edges after the first read go through all words."""
    seq = Sequence()
    n = FIRST_ACCESS_EDGE
    order = flip_order()
    for addr in order[:-1]:
        seq.access(n, addr, write=True, data=checkerboard(addr))
        n += 1
    seq.access(n, 9)
    seq.expect(n, 9, checkerboard(9))
    n += 1
    k = n
    last = order[-1]
    seq.access(k, last, write=True, data=checkerboard(last), pd=1)
    off_edges = int(PD_NS / PERIOD_NS)
    for m in range(k + 1, k + off_edges + 1):
        seq.idle(m, pd=1)
    release_edge = k + off_edges          # PD falls HOLD after this edge
    n = release_edge + 1
    for m in range(n, n + 8):              # ask for word 0 until READY lets one through
        seq.access(m, 0)
    n += 8
    for addr in order:
        seq.access(n, addr)
        seq.expect(n, addr, checkerboard(addr))
        n += 1
    seq.idle(n)
    params = {"t_release": edge_ns(release_edge) + HOLD_NS + EDGE_NS / 2,
              "t_pdedge": edge_ns(k), "tstop": edge_ns(n) + 2.0}
    return seq, params


def standby():
    """Held in power-down from reset with the clock running; PD is high from the start, so
    the sequencer stays off when RST_N is released and the state is the settled DC one."""
    seq = Sequence()
    for m in range(1, 8):
        seq.idle(m, pd=1)
    params = {"t_avg0": edge_ns(3), "t_avg1": edge_ns(7), "tstop": edge_ns(7) + 1.0}
    return seq, params


BENCHES = {"pattern": pattern, "ripple": ripple, "wake": wake, "standby": standby}


def stim_text(name, seq, params):
    out = [f"* Generated by tools/gen_stimulus.py for the bench {name}; do not edit, run make stimulus.",
           f"* Clock {PERIOD_NS:g} ns, inputs moved {HOLD_NS:g} ns after each edge, {EDGE_NS:g} ns edges."]
    for key, value in params.items():
        out.append(f".param {key}={value:.3f}n" if key != "rip_period" else f".param {key}={value:g}n")
        out.append(f".csparam {key}={{{key}}}")
    out.append(f"Vclk_s clk_s 0 pulse(0 {{vdd}} {PERIOD_NS - EDGE_NS / 2:.3f}n {EDGE_NS}n {EDGE_NS}n "
               f"{PERIOD_NS / 2 - EDGE_NS:.3f}n {PERIOD_NS}n)")
    for pin in INPUTS:
        src = f"V{pin.lower()}_s {pin.lower()}_s 0 pwl({seq.pwl(pin)})"
        out.append(src)
    return "\n".join(out) + "\n"


def expect_text(name, seq):
    out = [f"# Generated by tools/gen_stimulus.py for the bench {name}; do not edit, run make stimulus.",
           "# sample_ns address expected_word (hex); Q is sampled this long after the read's edge: "
           f"{SAMPLE_NS:g} ns"]
    for n, addr, word in seq.reads:
        out.append(f"{edge_ns(n) + SAMPLE_NS:.3f} {addr} {word:04x}")
    return "\n".join(out) + "\n"


def nodeset_text():
    out = ["* Generated by tools/gen_stimulus.py; do not edit, run make stimulus.",
           "* The checkerboard in every cell, as initial guesses for the operating point."]
    for r in range(16):
        word = checkerboard(r)
        for c in range(16):
            bit = (word >> c) & 1
            q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
            out.append(f".nodeset v(xdut.xarr.xr{r}c{c}.q)={q} v(xdut.xarr.xr{r}c{c}.qb)={qb}")
    return "\n".join(out) + "\n"


def outputs():
    files = {}
    for name, make in BENCHES.items():
        seq, params = make()
        files[f"{name}_stim.inc"] = stim_text(name, seq, params)
        if seq.reads:
            files[f"{name}_expect.txt"] = expect_text(name, seq)
    files["cb_nodeset.inc"] = nodeset_text()
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="benches", help="folder to write into")
    args = parser.parse_args(argv)
    for fname, text in outputs().items():
        with open(os.path.join(args.out, fname), "w") as fh:
            fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
