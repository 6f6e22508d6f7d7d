# ----------------------------------------------------------------------------
# test_array.py   Committed array netlist equals its generator's
# ----------------------------------------------------------------------------
import os

from tools import gen_array

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_array_equals_a_fresh_run():
    with open(os.path.join(ROOT, "spice", "array.sp")) as fh:
        assert fh.read() == gen_array.text(), "spice/array.sp differs from tools/gen_array.py's output"


def test_every_cell_once():
    cells = [line for line in gen_array.text().splitlines() if line.startswith("xr")]
    assert len(cells) == gen_array.ROWS * gen_array.COLS
    assert len(set(line.split()[0] for line in cells)) == len(cells)
