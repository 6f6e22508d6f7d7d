# ----------------------------------------------------------------------------
# test_meas.py   Known-answer tests of the measurements
# ----------------------------------------------------------------------------
import math
import os

import pytest

from isaram_meas import pattern, ripple, standby, wake
from isaram_meas.expect import read_expect
from isaram_meas.waves import WaveError, Waves, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
NS = 1e-9


def make_waves(times, vectors):
    names = ["time"] + list(vectors)
    cols = {"time": list(times)}
    cols.update({k: list(v) for k, v in vectors.items()})
    return Waves(names, cols)


def q_waves(times, words, vdd=VDD, mid=None):
    # Q0..Q15 hold words[i] from times[i] until 0.1 ns before times[i+1]
    steps = []
    for i, t in enumerate(times):
        steps.append((t, i))
        if i + 1 < len(times):
            steps.append((times[i + 1] - 0.1 * NS, i))
    tt = [t for t, _ in steps]
    vec = {"v(vdd)": [vdd] * len(tt)}
    for bit in range(16):
        vec[f"v(q{bit})"] = [vdd * ((words[i] >> bit) & 1) for _, i in steps]
    for i, bit in mid or []:
        for k, (_, j) in enumerate(steps):
            if j == i:
                vec[f"v(q{bit})"][k] = vdd / 2
    return make_waves(tt, vec)


def write_waves(path, waves):
    with open(path, "w") as fh:
        fh.write(" ".join(waves.names) + "\n")
        for i in range(len(waves.time)):
            fh.write(" ".join(f"{waves.columns[n][i]:.8e}" for n in waves.names) + "\n")


# ---- pattern errors -------------------------------------------------------------------------

def test_pattern_counts_no_error_on_right_words():
    rows = read_expect(os.path.join(CASES, "two_reads_expect.txt"))
    w = q_waves([0, 60 * NS, 100 * NS, 120 * NS], [0, 0x5555, 0xAAAA, 0xAAAA])
    assert pattern.count_errors(w, rows) == 0


def test_pattern_counts_each_wrong_bit_and_a_mid_level_bit():
    rows = read_expect(os.path.join(CASES, "two_reads_expect.txt"))
    # read 1 has bit 3 flipped; read 2 has bit 7 at mid-rail
    w = q_waves([0, 60 * NS, 100 * NS, 120 * NS], [0, 0x5555 ^ 0x0008, 0xAAAA, 0xAAAA],
                mid=[(2, 7)])
    assert pattern.count_errors(w, rows) == 2


def test_pattern_whole_inverted_word_is_sixteen_errors():
    rows = read_expect(os.path.join(CASES, "two_reads_expect.txt"))
    w = q_waves([0, 60 * NS, 100 * NS, 120 * NS], [0, 0xAAAA, 0xAAAA, 0xAAAA])
    assert pattern.count_errors(w, rows) == 16


def test_pattern_sample_outside_the_run_fails():
    rows = read_expect(os.path.join(CASES, "two_reads_expect.txt"))
    w = q_waves([0, 60 * NS, 90 * NS], [0, 0x5555, 0xAAAA])
    with pytest.raises(WaveError):
        pattern.count_errors(w, rows)


def test_pattern_cli_prints_figures(tmp_path, capsys):
    w = q_waves([0, 60 * NS, 100 * NS, 120 * NS], [0, 0x5555, 0xAAAA, 0xAAAA])
    path = tmp_path / "q.txt"
    write_waves(path, w)
    assert pattern.main([os.path.join(CASES, "two_reads_expect.txt"), str(path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out and "reads_checked = 2" in out


@pytest.mark.parametrize("case", ["garbled_waves.txt", "short_row_waves.txt", "no_such_file.txt"])
def test_pattern_cli_fails_on_bad_waves(case):
    assert pattern.main([os.path.join(CASES, "two_reads_expect.txt"), os.path.join(CASES, case)]) != 0


def test_garbled_expect_fails():
    with pytest.raises(WaveError):
        read_expect(os.path.join(CASES, "garbled_expect.txt"))


def test_missing_vector_fails():
    w = make_waves([0, 1], {"v(vdd)": [VDD, VDD]})
    with pytest.raises(WaveError):
        w.at("v(q0)", 0.5)


# ---- ripple: phase coverage and margins -----------------------------------------------------

def test_coverage_41ns_ripple_against_40ns_clock_covers_every_bin():
    sae = [(5.5 + 40 * k) * NS for k in range(48)]
    edges = [41 * k * NS for k in range(50)]
    covered, nbins = ripple.phase_coverage(sae, edges)
    assert (covered, nbins) == (41, 41)


def test_coverage_40ns_ripple_against_40ns_clock_has_gaps():
    sae = [(5.5 + 40 * k) * NS for k in range(48)]
    edges = [40 * k * NS for k in range(50)]
    covered, nbins = ripple.phase_coverage(sae, edges)
    assert covered == 1 and nbins == 40


def test_coverage_sae_moving_with_the_ripple_is_no_gap():
    # SAE sits at a step boundary and moves by 30 ps either way from read to read: fixed
    # 1 ns bins would see two reads in one bin and an empty neighbour
    sae = [(5.0 + 0.03 * (-1) ** k + 40 * k) * NS for k in range(48)]
    edges = [41 * k * NS for k in range(50)]
    covered, nbins = ripple.phase_coverage(sae, edges)
    assert (covered, nbins) == (41, 41)


def test_coverage_21ns_ripple_under_consecutive_reads_covers_every_bin():
    sae = [(1.7 + 40 * k) * NS for k in range(1, 22)]
    edges = [(3 + 21 * k) * NS for k in range(45)]
    covered, nbins = ripple.phase_coverage(sae, edges)
    assert (covered, nbins) == (21, 21)


def test_coverage_21ns_ripple_under_every_third_edge_has_gaps():
    # 120 ns between reads is 15 ns of phase: the reads fold onto 7 of the 21 steps
    sae = [(1.7 + 120 * k) * NS for k in range(1, 22)]
    edges = [(3 + 21 * k) * NS for k in range(130)]
    covered, nbins = ripple.phase_coverage(sae, edges)
    assert (covered, nbins) == (7, 21)


def test_coverage_one_read_missing_is_one_gap():
    sae = [(5.5 + 40 * k) * NS for k in range(41) if k != 20]
    edges = [41 * k * NS for k in range(50)]
    covered, nbins = ripple.phase_coverage(sae, edges)
    assert nbins - covered == 1


def test_coverage_too_few_reads_leaves_a_gap():
    sae = [(5.5 + 40 * k) * NS for k in range(30)]
    edges = [41 * k * NS for k in range(50)]
    covered, nbins = ripple.phase_coverage(sae, edges)
    assert nbins - covered == 11


def _margin_waves(first, second):
    # Two reads of word 0x0001, SAE rising at 45 and 85 ns: first and second are
    # RBL0 - RREF0 in volts at each SAE, and every 0 bit sits 200 mV under RREF.
    t = [0, 44 * NS, 46 * NS, 50 * NS, 84 * NS, 86 * NS, 120 * NS]
    sae = [0, 0, VDD, 0, 0, VDD, 0]
    vec = {"v(vdd)": [VDD] * 7, "v(xdut.sae)": sae}
    rref = 1.7
    for bit in range(16):
        vec[f"v(xdut.rref{bit})"] = [rref] * 7
        if bit == 0:
            vec[f"v(xdut.rbl{bit})"] = [rref + first] * 4 + [rref + second] * 3
        else:
            vec[f"v(xdut.rbl{bit})"] = [rref - 0.2] * 7
    return make_waves(t, vec)


def _rows():
    return [(70 * NS, 0, 0x0001), (110 * NS, 1, 0x0001)]


@pytest.mark.parametrize("first,second", [(0.030, 0.020), (0.020, 0.030)])
def test_read1_margin_is_the_least_in_either_order(first, second):
    m1, m0 = ripple.margins(_margin_waves(first, second), _rows())
    assert m1 == pytest.approx(20.0)
    assert m0 == pytest.approx(200.0)


def test_read1_margin_sign():
    m1, _ = ripple.margins(_margin_waves(-0.010, 0.030), _rows())
    assert m1 == pytest.approx(-10.0)


# ---- wake -----------------------------------------------------------------------------------

def _wake_waves(settle_ns):
    # PD falls at 100 ns, READY rises at 230 ns, CLK rises at 200 and 240 ns and falls at
    # 220; Q goes from 0 to 0x5555 with its 50 % point at settle_ns.
    t = [0, 99 * NS, 101 * NS, 199 * NS, 201 * NS, 219 * NS, 221 * NS, 229 * NS, 231 * NS,
         239 * NS, 241 * NS, (settle_ns - 0.5) * NS, (settle_ns + 0.5) * NS, 300 * NS]
    n = len(t)
    pd = [VDD, VDD, 0] + [0] * (n - 3)
    ready = [0] * 8 + [VDD] * (n - 8)
    clk = [0, 0, 0, 0, VDD, VDD, 0, 0, 0, 0, VDD, VDD, VDD, VDD]
    vec = {"v(vdd)": [VDD] * n, "v(pd)": pd, "v(ready)": ready, "v(clk)": clk,
           "v(xdut.vddp)": [VDD - 0.004] * n}
    for bit in range(16):
        one = (0x5555 >> bit) & 1
        vec[f"v(q{bit})"] = [0] * 12 + [VDD * one] * 2
    return make_waves(t, vec)


def test_wake_time_known_answer():
    rows = [(270 * NS, 0, 0x5555)]
    t_wake, gap = wake.wake_time(_wake_waves(243.5), rows)
    assert t_wake * 1e9 == pytest.approx(143.5, abs=0.05)
    assert gap * 1e3 == pytest.approx(4.0)


def test_wake_time_moves_with_the_settling():
    rows = [(270 * NS, 0, 0x5555)]
    early, _ = wake.wake_time(_wake_waves(243.5), rows)
    late, _ = wake.wake_time(_wake_waves(250.0), rows)
    assert (late - early) * 1e9 == pytest.approx(6.5, abs=0.05)


def test_wake_wrong_word_fails():
    rows = [(270 * NS, 0, 0xAAAA)]
    with pytest.raises(WaveError):
        wake.wake_time(_wake_waves(243.5), rows)


def test_read_wrdata_round_trip(tmp_path):
    w = q_waves([0, 1 * NS, 2 * NS], [0, 0xFFFF, 0x0001])
    path = tmp_path / "w.txt"
    write_waves(path, w)
    back = read_wrdata(str(path))
    assert back.at("v(q0)", 1.5 * NS) == pytest.approx(VDD)
    assert back.at("v(q1)", 1.95 * NS) == pytest.approx(VDD / 2)


# ---- ripple: retention reads ------------------------------------------------------------------

def _pd_waves(rise_ns):
    # PD rises at rise_ns and falls at 200 ns; Q holds 0x5555 throughout
    t = [0, (rise_ns - 0.1) * NS, (rise_ns + 0.1) * NS, 199.9 * NS, 200.1 * NS, 300 * NS]
    vec = {"v(vdd)": [VDD] * 6, "v(pd)": [0, 0, VDD, VDD, 0, 0]}
    for bit in range(16):
        vec[f"v(q{bit})"] = [VDD * ((0x5555 >> bit) & 1)] * 6
    return make_waves(t, vec)


@pytest.mark.parametrize("rise_ns,kept", [(50.0, [70, 250]), (80.0, [250]), (10.0, [30, 70, 250])])
def test_retention_reads_are_those_sampled_after_pd_rose(rise_ns, kept):
    rows = [(30 * NS, 0, 0x5555), (70 * NS, 1, 0xAAAA), (250 * NS, 2, 0x5555)]
    got = ripple.retention_rows(_pd_waves(rise_ns), rows)
    assert [round(t / NS) for t, _a, _w in got] == kept


def test_retention_errors_leave_out_a_wrong_read_before_pd():
    # the read at 30 ns is wrong (16 bits) but comes before PD; the one at 70 ns is wrong too
    rows = [(30 * NS, 0, 0xAAAA), (70 * NS, 1, 0xAAAA), (250 * NS, 2, 0x5555)]
    w = _pd_waves(50.0)
    assert pattern.count_errors(w, rows) == 32
    assert pattern.count_errors(w, ripple.retention_rows(w, rows)) == 16


def test_retention_without_a_pd_rise_fails():
    w = _pd_waves(50.0)
    w.columns["v(pd)"] = [0] * len(w.time)
    with pytest.raises(WaveError):
        ripple.retention_rows(w, [(70 * NS, 1, 0x5555)])


def test_retention_with_no_read_after_pd_fails():
    with pytest.raises(WaveError):
        ripple.retention_rows(_pd_waves(80.0), [(30 * NS, 0, 0x5555), (70 * NS, 1, 0x5555)])


# ---- ripple: VREF after the release ---------------------------------------------------------

RIPPLE_NS = 21.0


def _square(t_ns):
    # +-1 square of the ripple period with 1 ns edges
    phase = t_ns % RIPPLE_NS
    half = RIPPLE_NS / 2
    if phase < 1:
        return -1 + 2 * phase
    if phase < half:
        return 1.0
    if phase < half + 1:
        return 1 - 2 * (phase - half)
    return -1.0


def _vref_waves(tau_ns, blips=(), dip_mv=0.0):
    # PD high from 20 to 60 ns with VREF off, READY rising at 160 ns, CLK every 40 ns from 20 ns.
    # VREF is 17/18 of VDD with a periodic lag, plus its rise from 0 after the release; blips
    # are (start_ns, mV) pulses 1 ns long on VREF alone; dip_mv lowers VDD from 100 to 130 ns.
    step = 0.05
    tt, vec = [], {n: [] for n in ("v(vdd)", "v(vref)", "v(pd)", "v(ready)", "v(clk)")}
    for i in range(int(300 / step) + 1):
        t = i * step
        vdd = VDD + 0.025 * _square(t) - (dip_mv * 1e-3 if 100 <= t < 130 else 0.0)
        level = 17 / 18 * vdd + 0.01 * _square(t - 3.0)
        if 20 <= t < 60:
            vref = 0.0
        elif t >= 60:
            vref = level - level * math.exp(-(t - 60) / tau_ns)
        else:
            vref = level
        for start, mv in blips:
            if start <= t < start + 1:
                vref += mv * 1e-3
        tt.append(t * NS)
        vec["v(vdd)"].append(vdd)
        vec["v(vref)"].append(vref)
        vec["v(pd)"].append(VDD if 20 <= t < 60 else 0.0)
        vec["v(ready)"].append(VDD if t >= 160 else 0.0)
        vec["v(clk)"].append(VDD if (t % 40) >= 20 else 0.0)
    return make_waves(tt, vec)


@pytest.mark.parametrize("tau_ns", [3.0, 6.0])
def test_vref_wake_known_answer(tau_ns):
    # the rise from about 1.6 V is within 1 mV after tau ln(1.6 V / 1 mV)
    want = tau_ns * math.log(17 / 18 * VDD / 1e-3)
    got = ripple.vref_wake(_vref_waves(tau_ns), RIPPLE_NS * NS) / NS
    assert abs(got - want) < 1.0


def test_vref_wake_ignores_a_vdd_dip_that_vref_follows():
    assert ripple.vref_wake(_vref_waves(3.0, dip_mv=3.0), RIPPLE_NS * NS) / NS < 25


def test_vref_wake_counts_a_vdd_dip_that_vref_does_not_follow():
    w = _vref_waves(3.0, dip_mv=3.0)
    w.columns["v(vref)"] = _vref_waves(3.0).columns["v(vref)"]
    assert abs(ripple.vref_wake(w, RIPPLE_NS * NS) / NS - (130.0 - 60.0)) < 0.2


@pytest.mark.parametrize("blips", [((100.0, 2.0), (120.0, 3.0)), ((100.0, 3.0), (120.0, 2.0))])
def test_vref_wake_is_the_last_excursion_in_either_order(blips):
    got = ripple.vref_wake(_vref_waves(3.0, blips), RIPPLE_NS * NS) / NS
    assert abs(got - (121.0 - 60.0)) < 0.2


def test_vref_wake_not_settled_by_the_read_fails():
    with pytest.raises(WaveError):
        ripple.vref_wake(_vref_waves(20.0), RIPPLE_NS * NS)


def test_vref_wake_without_vref_fails():
    w = _vref_waves(3.0)
    del w.columns["v(vref)"]
    with pytest.raises(WaveError):
        ripple.vref_wake(w, RIPPLE_NS * NS)


# ---- standby: stored state of every cell ------------------------------------------------------

STATE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                     "standby_expect.txt")


def checker_bit(row, col):
    return ((0x5555 if row % 2 == 0 else 0xAAAA) >> col) & 1


def cell_waves(changes=(), times=(0, 100 * NS, 150 * NS, 200 * NS, 281 * NS)):
    # every cell at the checkerboard; changes: (row, col, q, qb, from_s, to_s)
    vec = {"v(vdd)": [VDD] * len(times)}
    for row in range(16):
        for col in range(16):
            bit = checker_bit(row, col)
            vec[f"v(xdut.xarr.xr{row}c{col}.q)"] = [VDD * bit] * len(times)
            vec[f"v(xdut.xarr.xr{row}c{col}.qb)"] = [VDD * (1 - bit)] * len(times)
    for row, col, q, qb, t0, t1 in changes:
        for k, t in enumerate(times):
            if t0 <= t <= t1:
                vec[f"v(xdut.xarr.xr{row}c{col}.q)"][k] = q
                vec[f"v(xdut.xarr.xr{row}c{col}.qb)"][k] = qb
    return make_waves(times, vec)


def test_standby_state_file_is_the_checkerboard_over_the_window():
    window, words = standby.read_state(STATE)
    assert window == pytest.approx((120 * NS, 280 * NS))
    assert words == {a: (0x5555 if a % 2 == 0 else 0xAAAA) for a in range(16)}


def test_standby_checkerboard_held_is_no_error_and_full_split():
    window, words = standby.read_state(STATE)
    errors, split = standby.state_errors(cell_waves(), window, words)
    assert errors == 0
    assert split == pytest.approx(VDD)


def test_standby_counts_each_flipped_cell():
    window, words = standby.read_state(STATE)
    # r0c0 holds a 1 and r0c1 a 0: both flipped
    flips = [(0, 0, 0.0, VDD, 0, 300 * NS), (0, 1, VDD, 0.0, 0, 300 * NS)]
    errors, split = standby.state_errors(cell_waves(flips[:1]), window, words)
    assert errors == 1 and split == pytest.approx(-VDD)
    errors, _ = standby.state_errors(cell_waves(flips), window, words)
    assert errors == 2


def test_standby_counts_a_mid_rail_cell_and_gives_its_split():
    window, words = standby.read_state(STATE)
    # r3c4 holds a 0: q and qb near mid-rail inside the window, written side kept
    mid = [(3, 4, 0.8, 1.0, 140 * NS, 160 * NS)]
    errors, split = standby.state_errors(cell_waves(mid), window, words)
    assert errors == 1
    assert split == pytest.approx(0.2)


def test_standby_ignores_a_cell_flipped_outside_the_window():
    window, words = standby.read_state(STATE)
    early = [(7, 7, 0.0, VDD, 0, 110 * NS)]
    assert standby.state_errors(cell_waves(early), window, words) == (0, pytest.approx(VDD))


def test_standby_waves_short_of_the_window_fail():
    window, words = standby.read_state(STATE)
    with pytest.raises(WaveError):
        standby.state_errors(cell_waves(times=(0, 150 * NS, 250 * NS)), window, words)


def test_standby_missing_cell_fails():
    window, words = standby.read_state(STATE)
    w = cell_waves()
    del w.columns["v(xdut.xarr.xr15c15.qb)"]
    with pytest.raises(WaveError):
        standby.state_errors(w, window, words)


@pytest.mark.parametrize("case", ["garbled_state.txt", "window_mismatch_state.txt", "no_such_file.txt"])
def test_standby_bad_state_file_fails(case):
    with pytest.raises(WaveError):
        standby.read_state(os.path.join(CASES, case))


def test_standby_cli_prints_figures(tmp_path, capsys):
    path = tmp_path / "cells.txt"
    write_waves(path, cell_waves([(0, 0, 0.0, VDD, 0, 300 * NS)]))
    assert standby.main([STATE, str(path)]) == 0
    out = capsys.readouterr().out
    assert "state_errors = 1" in out and "cells_checked = 256" in out
    assert "state_split_mv = -1800.00" in out


@pytest.mark.parametrize("case", ["garbled_waves.txt", "short_row_waves.txt", "no_such_file.txt"])
def test_standby_cli_fails_on_bad_waves(case):
    assert standby.main([STATE, os.path.join(CASES, case)]) != 0
