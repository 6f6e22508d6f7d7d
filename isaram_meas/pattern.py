# ----------------------------------------------------------------------------
# pattern.py   Read errors of sampled Q against expected words
# ----------------------------------------------------------------------------
import sys

from .expect import read_expect
from .waves import WaveError, logic_level, read_wrdata

Q_NAME   = "v(q{bit})"
VDD_NAME = "v(vdd)"


def word_errors(waves, t, word):
    # a bit between 20 % and 80 % of VDD is an error as well
    vdd = waves.at(VDD_NAME, t)
    wrong = 0
    for bit in range(16):
        level = logic_level(waves.at(Q_NAME.format(bit=bit), t), vdd)
        if level != (word >> bit) & 1:
            wrong += 1
    return wrong


def count_errors(waves, rows):
    return sum(word_errors(waves, t, word) for t, _addr, word in rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m isaram_meas.pattern EXPECT WAVES", file=sys.stderr)
        return 2
    try:
        rows = read_expect(argv[0])
        waves = read_wrdata(argv[1])
        errors = count_errors(waves, rows)
    except WaveError as err:
        print(f"pattern: {err}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"reads_checked = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
