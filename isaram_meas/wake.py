# ----------------------------------------------------------------------------
# wake.py   Wake time, retention errors and VDD - VDDP at READY
# ----------------------------------------------------------------------------
import sys

from .expect import read_expect
from .pattern import Q_NAME, VDD_NAME, count_errors
from .waves import WaveError, read_wrdata

PD_NAME             = "v(pd)"
READY_NAME          = "v(ready)"
CLK_NAME            = "v(clk)"
VDDP_NAME           = "v(xdut.vddp)"
SAMPLE_AFTER_EDGE_S = 30e-9


def first_after(times, t, what):
    later = [x for x in times if x > t]
    if not later:
        raise WaveError(f"no {what} after {t * 1e9:.1f} ns")
    return later[0]


def settle_time(waves, t_edge, word):
    # when every bit of Q last reached the correct side of VDD/2 after t_edge
    t_end = t_edge + SAMPLE_AFTER_EDGE_S
    half = waves.at(VDD_NAME, t_edge) / 2
    settled = t_edge
    for bit in range(16):
        name = Q_NAME.format(bit=bit)
        want = (word >> bit) & 1
        if (waves.at(name, t_end) > half) != bool(want):
            raise WaveError(f"Q{bit} is wrong at the sample {t_end * 1e9:.1f} ns of the first read")
        wrong_going = waves.crossings(name, half, rising=not want, start=t_edge, stop=t_end)
        right_going = waves.crossings(name, half, rising=bool(want), start=t_edge, stop=t_end)
        if right_going:
            settled = max(settled, right_going[-1])
        elif wrong_going:
            raise WaveError(f"Q{bit} left the correct level and did not come back")
    return settled


def release_edges(waves):
    # PD's last falling 50 % crossing, READY's rise after it and the first CLK edge after that
    vdd = max(waves.vector(VDD_NAME))
    releases = waves.crossings(PD_NAME, vdd / 2, rising=False)
    if not releases:
        raise WaveError("PD never falls: no release")
    t_rel = releases[-1]
    t_ready = first_after(waves.crossings(READY_NAME, vdd / 2, rising=True), t_rel, "READY rise")
    t_edge = first_after(waves.crossings(CLK_NAME, vdd / 2, rising=True), t_ready, "CLK edge")
    return t_rel, t_ready, t_edge


def wake_time(waves, rows):
    # From PD's last falling 50 % crossing to the settling of the first read after READY
    # rose, the read at the first CLK edge after it, of address 0's next expected word.
    t_rel, t_ready, t_edge = release_edges(waves)
    later = [(t, w) for t, a, w in rows if a == 0 and t > t_rel]
    if not later:
        raise WaveError("no expected read of address 0 after the release")
    word = later[0][1]
    t_valid = settle_time(waves, t_edge, word)
    gap = waves.at(VDD_NAME, t_ready) - waves.at(VDDP_NAME, t_ready)
    return (t_valid - t_rel), gap


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m isaram_meas.wake EXPECT WAVES", file=sys.stderr)
        return 2
    try:
        rows = read_expect(argv[0])
        waves = read_wrdata(argv[1])
        errors = count_errors(waves, rows)
        t_wake, gap = wake_time(waves, rows)
    except WaveError as err:
        print(f"wake: {err}", file=sys.stderr)
        return 1
    print(f"t_wake_ns = {t_wake * 1e9:.2f}")
    print(f"errors = {errors}")
    print(f"reads_checked = {len(rows)}")
    print(f"vdd_minus_vddp_mv = {gap * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
