# ----------------------------------------------------------------------------
# ripple.py   Errors, retention, wake, margins and phases under ripple
# ----------------------------------------------------------------------------
import sys

from .expect import read_expect
from .pattern import VDD_NAME, count_errors
from .wake import PD_NAME, release_edges, wake_time
from .waves import WaveError, read_wrdata

BIN_NS              = 1.0
RIPPLE_NAME         = "v(ripple)"
SAE_NAME            = "v(xdut.sae)"
RBL_NAME            = "v(xdut.rbl{bit})"
RREF_NAME           = "v(xdut.rref{bit})"
SAMPLE_AFTER_EDGE_S = 30e-9
VREF_NAME           = "v(vref)"
VREF_RATIO          = 17 / 18
VREF_BAND_V         = 1e-3
VREF_STEP_S         = 0.1e-9


def sae_rise(waves, t_sample):
    # the one SAE rise between the read's edge and its sample
    level = waves.at(VDD_NAME, t_sample) / 2
    rises = waves.crossings(SAE_NAME, level, rising=True,
                            start=t_sample - SAMPLE_AFTER_EDGE_S, stop=t_sample)
    if len(rises) != 1:
        raise WaveError(f"{len(rises)} SAE rises before the sample at {t_sample * 1e9:.1f} ns, one expected")
    return rises[0]


def margins(waves, rows):
    # least RBL - RREF over bits reading 1, RREF - RBL over bits reading 0, in mV
    m1, m0 = [], []
    for t, _addr, word in rows:
        ts = sae_rise(waves, t)
        for bit in range(16):
            diff = waves.at(RBL_NAME.format(bit=bit), ts) - waves.at(RREF_NAME.format(bit=bit), ts)
            (m1 if (word >> bit) & 1 else m0).append(diff * 1e3)
    if not m1 or not m0:
        raise WaveError("the reads hold no 1 or no 0 to take a margin on")
    return min(m1), min(-x for x in m0)


def phase_coverage(sae_times, ripple_edges, bin_ns=BIN_NS):
    # Each SAE rise is folded onto the ripple period (time since the last rising edge
    # before it). A step of bin_ns with no read shows as a gap of about two steps or more
    # between neighbouring folded phases, taken round the period. Gaps are counted in whole
    # steps, so SAE moving by a few ps with the ripple, which can carry two reads into one
    # fixed bin, is no gap.
    if len(ripple_edges) < 3:
        raise WaveError("fewer than three ripple edges: no period to fold on")
    steps = [b - a for a, b in zip(ripple_edges, ripple_edges[1:])]
    period = sum(steps) / len(steps)
    if max(steps) - min(steps) > 0.01 * period:
        raise WaveError("the ripple's rising edges are not periodic")
    nbins = int(round(period * 1e9 / bin_ns))
    phases = []
    for t in sae_times:
        before = [e for e in ripple_edges if e <= t]
        if before:
            phases.append((t - before[-1]) * 1e9)
    if not phases:
        raise WaveError("no SAE rise after the first ripple edge")
    phases.sort()
    period_ns = period * 1e9
    gaps = [b - a for a, b in zip(phases, phases[1:])] + [phases[0] + period_ns - phases[-1]]
    missing = sum(max(0, int(round(g / bin_ns)) - 1) for g in gaps)
    return nbins - missing, nbins


def retention_rows(waves, rows):
    # reads sampled after PD first rose at the pin
    vdd = max(waves.vector(VDD_NAME))
    rises = waves.crossings(PD_NAME, vdd / 2, rising=True)
    if not rises:
        raise WaveError("PD never rises: no power-down")
    kept = [r for r in rows if r[0] > rises[0]]
    if not kept:
        raise WaveError("no read is sampled after PD rose")
    return kept


def vref_wake(waves, period):
    # VREF's deviation from 17/18 of VDD, so that VDD's own dip at the header's inrush is not
    # counted, is compared with itself one ripple period later, which a settled VREF repeats.
    # The figure is the time from PD's last fall to the last point at which the two differ by
    # more than the band, up to the first CLK edge after READY rose (the first read).
    t_rel, _, t_edge = release_edges(waves)
    t_stop = t_edge - period
    if t_stop <= t_rel:
        raise WaveError("the first read after the release comes within one ripple period of it")

    def deviation(t):
        return waves.at(VREF_NAME, t) - VREF_RATIO * waves.at(VDD_NAME, t)

    last_out = None
    for i in range(int((t_stop - t_rel) / VREF_STEP_S) + 1):
        t = t_rel + i * VREF_STEP_S
        if abs(deviation(t) - deviation(t + period)) > VREF_BAND_V:
            last_out = t
    if last_out is None:
        return 0.0
    if last_out > t_stop - 2 * VREF_STEP_S:
        raise WaveError(f"VREF is not within {VREF_BAND_V * 1e3:g} mV of its settled level "
                        f"by the first read after the release")
    return last_out - t_rel


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m isaram_meas.ripple EXPECT WAVES", file=sys.stderr)
        return 2
    try:
        rows = read_expect(argv[0])
        waves = read_wrdata(argv[1])
        errors = count_errors(waves, rows)
        kept = retention_rows(waves, rows)
        retention = count_errors(waves, kept)
        t_wake, gap = wake_time(waves, rows)
        m1, m0 = margins(waves, rows)
        rip = waves.vector(RIPPLE_NAME)
        mid = (max(rip) + min(rip)) / 2
        edges = waves.crossings(RIPPLE_NAME, mid, rising=True)
        covered, nbins = phase_coverage([sae_rise(waves, t) for t, _a, _w in rows], edges)
        t_vref = vref_wake(waves, (edges[-1] - edges[0]) / (len(edges) - 1))
    except WaveError as err:
        print(f"ripple: {err}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"reads_checked = {len(rows)}")
    print(f"retention_errors = {retention}")
    print(f"retention_reads = {len(kept)}")
    print(f"t_wake_ns = {t_wake * 1e9:.2f}")
    print(f"vdd_minus_vddp_mv = {gap * 1e3:.2f}")
    print(f"vref_wake_ns = {t_vref * 1e9:.2f}")
    print(f"read1_margin_mv = {m1:.2f}")
    print(f"read0_margin_mv = {m0:.2f}")
    print(f"phases_covered = {covered}")
    print(f"phase_bins = {nbins}")
    print(f"phase_gaps = {nbins - covered}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
