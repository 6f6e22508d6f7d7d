"""The whole-macro stimulus: the committed files are the generator's, and the pattern is the
one the specification asks for."""
import os

from tools import gen_stimulus as gs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_files_equal_a_fresh_run():
    for fname, text in gs.outputs().items():
        with open(os.path.join(ROOT, "benches", fname)) as fh:
            assert fh.read() == text, f"benches/{fname} differs from tools/gen_stimulus.py's output"


def test_pattern_writes_and_reads_checkerboard_and_inverse_over_every_bit():
    seq, _ = gs.pattern()
    writes = {}
    for n in sorted(seq.cycles):
        c = seq.cycles[n]
        if c.get("CE") and c.get("WE"):
            addr = sum(c[f"A{i}"] << i for i in range(4))
            data = sum(c[f"D{i}"] << i for i in range(16))
            writes.setdefault(addr, []).append(data)
    assert sorted(writes) == list(range(16))
    for addr, datas in writes.items():
        assert datas == [gs.checkerboard(addr), gs.checkerboard(addr) ^ 0xFFFF]
    read_words = [(a, w) for _n, a, w in seq.reads]
    assert len(read_words) == 32
    assert sorted(read_words[:16]) == sorted((a, gs.checkerboard(a)) for a in range(16))
    assert sorted(read_words[16:]) == sorted((a, gs.checkerboard(a) ^ 0xFFFF) for a in range(16))


def test_neighbouring_words_hold_opposite_data_and_the_order_flips_every_address_bit():
    assert all(gs.checkerboard(a) ^ gs.checkerboard(a + 1) == 0xFFFF for a in range(15))
    order = gs.flip_order()
    assert order[:4] == [0, 15, 1, 14]
    assert all(a ^ b for a, b in zip(order, order[1:]))


def test_inputs_move_at_the_hold_limit_after_each_edge():
    seq, _ = gs.pattern()
    text = seq.pwl("A0", vdd="1")
    values = text.split()
    times = [float(v[:-1]) for v in values[0::2]]
    for t in times[1:]:
        after_edge = round(t % gs.PERIOD_NS, 6)
        assert after_edge in (gs.HOLD_NS, round(gs.HOLD_NS + gs.EDGE_NS, 6))


def test_ripple_reads_span_more_than_one_ripple_slip_period():
    seq, params = gs.ripple()
    assert len(seq.reads) >= 41
    reads = sorted(n for n, _a, _w in seq.reads)
    assert reads == list(range(reads[0], reads[0] + len(reads)))


def test_wake_writes_on_the_pd_edge_and_reads_every_word_after():
    seq, params = gs.wake()
    pd_edges = [n for n in sorted(seq.cycles) if seq.cycles[n].get("PD")]
    k = pd_edges[0]
    assert seq.cycles[k]["CE"] == 1 and seq.cycles[k]["WE"] == 1
    assert seq.cycles[k - 1]["CE"] == 1 and seq.cycles[k - 1]["WE"] == 0
    assert (pd_edges[-1] - k + 1) * gs.PERIOD_NS >= 2000.0
    after = [a for n, a, _w in seq.reads if n > pd_edges[-1]]
    assert sorted(after) == list(range(16))
