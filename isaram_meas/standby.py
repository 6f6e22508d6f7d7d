# ----------------------------------------------------------------------------
# standby.py   Stored state of every cell over the standby window
# ----------------------------------------------------------------------------
import sys

from .pattern import VDD_NAME
from .waves import WaveError, logic_level, read_wrdata

CELL_NAME = "v(xdut.xarr.xr{row}c{col}.{node})"


def read_state(path):
    # the window (s) and the word each address's row must hold over it
    try:
        with open(path) as fh:
            text = fh.read().splitlines()
    except OSError as err:
        raise WaveError(f"cannot read the stored words {path}: {err.strerror}")
    window = None
    words = {}
    for k, line in enumerate(text, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            t0, t1 = float(fields[0]) * 1e-9, float(fields[1]) * 1e-9
            addr, word = int(fields[2]), int(fields[3], 16)
            if not t0 < t1 or not 0 <= addr < 16 or not 0 <= word <= 0xFFFF or addr in words:
                raise ValueError
        except ValueError:
            raise WaveError(f"{path} line {k}: expected 'from_ns to_ns address word': {line[:80]}")
        if window not in (None, (t0, t1)):
            raise WaveError(f"{path} line {k}: every row must give the same window")
        window = (t0, t1)
        words[addr] = word
    if len(words) != 16:
        raise WaveError(f"{path} gives {len(words)} of the 16 words")
    return window, words


def state_errors(waves, window, words):
    # A cell is wrong if q or qb leaves its written side (20 % and 80 % of VDD) at any
    # point of the window. The split is q - qb towards the written value, least over all.
    t0, t1 = window
    points = [i for i, t in enumerate(waves.time) if t0 <= t <= t1]
    if len(points) < 2 or waves.time[0] > t0 or waves.time[-1] < t1:
        raise WaveError(f"the waveform does not cover the window {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns")
    vdd = waves.vector(VDD_NAME)
    errors = 0
    least_split = None
    for row, word in sorted(words.items()):
        for col in range(16):
            bit = (word >> col) & 1
            q = waves.vector(CELL_NAME.format(row=row, col=col, node="q"))
            qb = waves.vector(CELL_NAME.format(row=row, col=col, node="qb"))
            held = True
            for i in points:
                if logic_level(q[i], vdd[i]) != bit or logic_level(qb[i], vdd[i]) != 1 - bit:
                    held = False
                split = (q[i] - qb[i]) if bit else (qb[i] - q[i])
                least_split = split if least_split is None else min(least_split, split)
            errors += not held
    return errors, least_split


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m isaram_meas.standby STATE WAVES", file=sys.stderr)
        return 2
    try:
        window, words = read_state(argv[0])
        waves = read_wrdata(argv[1])
        errors, least_split = state_errors(waves, window, words)
    except WaveError as err:
        print(f"standby: {err}", file=sys.stderr)
        return 1
    print(f"state_errors = {errors}")
    print(f"cells_checked = {16 * len(words)}")
    print(f"state_split_mv = {least_split * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
