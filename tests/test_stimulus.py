# ----------------------------------------------------------------------------
# test_stimulus.py   Whole-macro stimulus against the generator and the pattern
# ----------------------------------------------------------------------------
import os

import pytest

from isaram_meas import ripple as ripple_meas
from tools import gen_stimulus as gs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NS = 1e-9


def writes_by_address(seq):
    writes = {}
    for n in sorted(seq.cycles):
        c = seq.cycles[n]
        if c.get("CE") and c.get("WE"):
            addr = sum(c[f"A{i}"] << i for i in range(4))
            data = sum(c[f"D{i}"] << i for i in range(16))
            writes.setdefault(addr, []).append(data)
    return writes


def assert_full_pattern(seq):
    writes = writes_by_address(seq)
    assert sorted(writes) == list(range(16))
    for addr, datas in writes.items():
        assert datas == [gs.checkerboard(addr), gs.checkerboard(addr) ^ 0xFFFF]
    read_words = [(a, w) for _n, a, w in seq.reads]
    assert len(read_words) == 32
    assert sorted(read_words[:16]) == sorted((a, gs.checkerboard(a)) for a in range(16))
    assert sorted(read_words[16:]) == sorted((a, gs.checkerboard(a) ^ 0xFFFF) for a in range(16))


def folded_coverage(read_edges, period_ns, t0_ns, sae_delay_ns, tstop_ns):
    sae = [(gs.edge_ns(n) + sae_delay_ns) * NS for n in read_edges]
    edges = []
    t = t0_ns
    while t < tstop_ns:
        edges.append(t * NS)
        t += period_ns
    return ripple_meas.phase_coverage(sae, edges)


# ---- committed files -------------------------------------------------------

def test_committed_files_equal_a_fresh_run():
    for fname, text in gs.outputs().items():
        with open(os.path.join(ROOT, "benches", fname)) as fh:
            assert fh.read() == text, f"benches/{fname} differs from tools/gen_stimulus.py's output"


# ---- pattern ---------------------------------------------------------------

def test_pattern_writes_and_reads_checkerboard_and_inverse_over_every_bit():
    seq, _ = gs.pattern()
    assert_full_pattern(seq)


def test_neighbouring_words_hold_opposite_data_and_the_order_flips_every_address_bit():
    assert all(gs.checkerboard(a) ^ gs.checkerboard(a + 1) == 0xFFFF for a in range(15))
    order = gs.flip_order()
    assert order[:4] == [0, 15, 1, 14]
    assert all(a ^ b for a, b in zip(order, order[1:]))


def test_inputs_move_at_the_hold_limit_after_each_edge():
    seq, _ = gs.pattern()
    values = seq.pwl("A0", vdd="1").split()
    times = [float(v[:-1]) for v in values[0::2]]
    for t in times[1:]:
        after_edge = round(t % gs.PERIOD_NS, 6)
        assert after_edge in (gs.HOLD_NS, round(gs.HOLD_NS + gs.EDGE_NS, 6))


# ---- ripple ----------------------------------------------------------------

def pd_edges(seq):
    return [n for n in sorted(seq.cycles) if seq.cycles[n].get("PD")]


def test_ripple_runs_the_full_pattern_around_a_power_down():
    seq, _ = gs.ripple()
    writes = writes_by_address(seq)
    assert sorted(writes) == list(range(16))
    for addr, datas in writes.items():
        assert datas == [gs.checkerboard(addr), gs.checkerboard(addr) ^ 0xFFFF]
    k = pd_edges(seq)[0]
    before = [(a, w) for n, a, w in seq.reads if n < k]
    after = [(a, w) for n, a, w in seq.reads if n > pd_edges(seq)[-1]]
    assert sorted(before[:16]) == sorted((a, gs.checkerboard(a)) for a in range(16))
    assert before[16:] == [(gs.PD_READ_WORD, gs.checkerboard(gs.PD_READ_WORD) ^ 0xFFFF)]
    assert sorted(after) == sorted((a, gs.checkerboard(a) ^ 0xFFFF) for a in range(16))
    assert len(seq.reads) == 33


def test_ripple_writes_the_last_inverse_word_on_the_pd_edge():
    seq, params = gs.ripple()
    k = pd_edges(seq)[0]
    c = seq.cycles[k]
    assert c["CE"] == 1 and c["WE"] == 1
    assert sum(c[f"A{i}"] << i for i in range(4)) == gs.PD_WRITE_WORD
    assert max(n for n in seq.cycles if seq.cycles[n].get("WE")) == k
    assert (k - 1, gs.PD_READ_WORD, gs.checkerboard(gs.PD_READ_WORD) ^ 0xFFFF) in seq.reads
    assert params["t_pdedge"] == gs.edge_ns(k)


def read_phases(seq, params, delay_ns=0.0):
    return [round((gs.edge_ns(n) + delay_ns - params["rip_t0"]) % params["rip_period"], 6)
            for n, _a, _w in seq.reads]


def test_ripple_reads_keep_the_phases_of_the_patterns_timing():
    # V5: every read of the pattern meets the same ripple phase in the ripple run, with the
    # same address and data; only the read with PD high at the pin is added
    seq, params = gs.ripple()
    pattern_seq, _ = gs.pattern()
    k = pd_edges(seq)[0]
    kept = [r for r in seq.reads if r[0] != k - 1]
    assert [(a, w) for _n, a, w in kept] == [(a, w) for _n, a, w in pattern_seq.reads]
    for (n, _a, _w), (m, _b, _v) in zip(kept, pattern_seq.reads):
        shift_ns = gs.edge_ns(n) - gs.edge_ns(m)
        assert shift_ns % params["rip_period"] == pytest.approx(0.0, abs=1e-9)
    moved = [gs.edge_ns(n) - gs.edge_ns(m) for (n, _a, _w), (m, _b, _v) in zip(kept, pattern_seq.reads)]
    assert moved[:16] == [0.0] * 16 and set(moved[16:]) == {moved[16]} and moved[16] > 0


def plateau(t_ns, params, window_ns):
    # the ripple's level over a read's window: "+" on the +25 mV plateau throughout, "-" on
    # the -25 mV one, "x" where an edge falls inside
    period, t0 = params["rip_period"], params["rip_t0"]
    high, low = (1.0, period / 2), (period / 2 + 1.0, period)
    levels = set()
    for k in range(int(window_ns * 100) + 1):
        phase = (t_ns + k / 100 - t0) % period
        levels.add("+" if high[0] <= phase <= high[1] else "-" if phase >= low[0] else "x")
    return levels.pop() if len(levels) == 1 else "x"


READ_WINDOW_NS = 3.3          # clock edge to the latch's decision at ss_cold


def plateau_map(seq, params):
    rows = {}
    for n, addr, _w in seq.reads:
        rows.setdefault(addr, []).append(plateau(gs.edge_ns(n), params, READ_WINDOW_NS))
    return {addr: "".join(levels) for addr, levels in sorted(rows.items())}


def test_ripple_plateau_map_of_rows():
    # V5: which rows meet which plateau over their reads; printed, and held so that a
    # stimulus change that moves a row onto one plateau is seen
    seq, params = gs.ripple()
    rows = plateau_map(seq, params)
    print("row  levels over its reads (+ / - plateau, x edge inside the read)")
    for addr, levels in rows.items():
        print(f"{addr:>3}  {levels}")
    only_high = [a for a, v in rows.items() if set(v) == {"+"}]
    only_low = [a for a, v in rows.items() if set(v) == {"-"}]
    print("only on +25 mV:", only_high, " only on -25 mV:", only_low)
    assert only_high == [2, 8, 13]
    assert only_low == [6]


@pytest.mark.parametrize("sae_delay_ns", [0.4, 1.3, 2.5, 3.9, 5.7])
def test_ripple_period_puts_the_reads_in_every_phase_step(sae_delay_ns):
    seq, params = gs.ripple()
    covered, nbins = folded_coverage(seq.read_edges(), params["rip_period"], params["rip_t0"],
                                     sae_delay_ns, params["tstop"])
    assert nbins == round(params["rip_period"])
    assert covered == nbins


def test_ripple_phases_leave_no_step_wider_than_one_bin():
    # SAE moves a few ps with the ripple: gaps of exactly one step keep coverage whole
    seq, params = gs.ripple()
    period = params["rip_period"]
    phases = sorted(read_phases(seq, params))
    gaps = [b - a for a, b in zip(phases, phases[1:])] + [phases[0] + period - phases[-1]]
    assert max(gaps) <= ripple_meas.BIN_NS + 1e-9


@pytest.mark.parametrize("period_ns,gaps", [(40.0, 39), (20.0, 19), (31.0, 7)])
def test_pattern_reads_under_a_ripple_they_do_not_sweep_fail_coverage(period_ns, gaps):
    seq, params = gs.pattern()
    covered, nbins = folded_coverage(seq.read_edges(), period_ns, gs.RIPPLE_T0_NS, 1.5,
                                     params["tstop"])
    assert nbins - covered == gaps


# ---- wake ------------------------------------------------------------------

@pytest.mark.parametrize("bench", [gs.wake, gs.ripple])
def test_reads_on_the_edge_before_and_writes_on_the_pd_edge(bench):
    seq, params = bench()
    edges = pd_edges(seq)
    k = edges[0]
    assert seq.cycles[k]["CE"] == 1 and seq.cycles[k]["WE"] == 1
    assert seq.cycles[k - 1]["CE"] == 1 and seq.cycles[k - 1]["WE"] == 0
    assert [a for n, a, _w in seq.reads if n == k - 1] == [gs.PD_READ_WORD]
    assert edges == list(range(k, edges[-1] + 1))
    assert (edges[-1] - k + 1) * gs.PERIOD_NS >= 2000.0
    assert params["t_pdedge"] == gs.edge_ns(k)
    assert params["t_release"] > gs.edge_ns(edges[-1])


def test_wake_write_flips_its_stored_word_and_every_word_is_read_after():
    seq, _ = gs.wake()
    assert writes_by_address(seq) == {gs.PD_WRITE_WORD: [gs.checkerboard(gs.PD_WRITE_WORD)]}
    for addr in range(16):
        stored = gs.checkerboard(addr) ^ (0xFFFF if addr == gs.PD_WRITE_WORD else 0)
        assert seq.stored[addr] == stored
    after = [(a, w) for n, a, w in seq.reads if n > pd_edges(seq)[-1]]
    assert sorted(after) == sorted((a, gs.checkerboard(a)) for a in range(16))


@pytest.mark.parametrize("bench", [gs.wake, gs.ripple])
def test_clock_stops_only_while_the_sequencer_is_off(bench):
    seq, _ = bench()
    k, release = pd_edges(seq)[0], pd_edges(seq)[-1]
    assert seq.stopped
    assert min(seq.stopped) > k + 2
    assert max(seq.stopped) <= release - 4
    assert sorted(seq.stopped) == list(range(min(seq.stopped), max(seq.stopped) + 1))


@pytest.mark.parametrize("bench", [gs.wake, gs.ripple])
def test_clock_edges_sit_where_the_pulse_source_puts_them(bench):
    seq, params = bench()
    values = seq.clock_pwl(params["tstop"], vdd="1").split()
    points = [(float(t[:-1]), int(v)) for t, v in zip(values[0::2], values[1::2])]
    rises = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] == 0 and b[1] == 1]
    falls = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] == 1 and b[1] == 0]
    kept = [n for n in range(1, int(params["tstop"] // gs.PERIOD_NS) + 1) if n not in seq.stopped]
    assert rises == pytest.approx([gs.edge_ns(n) for n in kept])
    assert falls == pytest.approx([gs.edge_ns(n) + gs.PERIOD_NS / 2 for n in kept])
    assert all(b[0] - a[0] == pytest.approx(gs.EDGE_NS) for a, b in zip(points[1:], points[2:])
               if a[1] != b[1])


def test_wake_stimulus_stores_every_cell_with_ic():
    text = gs.outputs()["wake_stim.inc"]
    lines = [ln for ln in text.splitlines() if ln.startswith(".ic ")]
    assert len(lines) == 256
    assert ".ic v(xdut.xarr.xr0c0.q)={vdd}" in lines
    assert ".ic v(xdut.xarr.xr0c1.q)=0" in lines
    assert ".ic v(xdut.xarr.xr1c0.q)=0" in lines
    word8 = gs.checkerboard(8) ^ 0xFFFF
    assert f".ic v(xdut.xarr.xr8c0.q)={'{vdd}' if word8 & 1 else '0'}" in lines


# ---- standby ---------------------------------------------------------------

def test_standby_stores_the_checkerboard_with_ic_on_q():
    text = gs.outputs()["standby_stim.inc"]
    lines = [ln for ln in text.splitlines() if ln.startswith(".ic ")]
    assert len(lines) == 256
    assert ".ic v(xdut.xarr.xr0c0.q)={vdd}" in lines
    assert ".ic v(xdut.xarr.xr0c1.q)=0" in lines
    assert ".ic v(xdut.xarr.xr1c0.q)=0" in lines
    assert ".ic v(xdut.xarr.xr15c15.q)={vdd}" in lines


def test_standby_state_file_and_saved_cells_cover_the_array():
    files = gs.outputs()
    seq, params = gs.standby()
    rows = [ln.split() for ln in files["standby_expect.txt"].splitlines() if not ln.startswith("#")]
    assert rows == [[f"{params['t_avg0']:.3f}", f"{params['t_avg1']:.3f}", str(a),
                     f"{gs.checkerboard(a):04x}"] for a in range(16)]
    cells = files["standby_cells.inc"].splitlines()
    saved = [n for ln in cells if ln.startswith(".save ") for n in ln.split()[1:]]
    written = [ln for ln in cells if ln.startswith("wrdata ")][0].split()[2:]
    assert len(saved) == len(set(saved)) == 512
    assert written == ["v(vdd)"] + saved
    assert "v(xdut.xarr.xr15c15.qb)" in saved
