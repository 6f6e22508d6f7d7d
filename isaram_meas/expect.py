# ----------------------------------------------------------------------------
# expect.py   Expected reads written beside each bench's stimulus
# ----------------------------------------------------------------------------
from .waves import WaveError


def read_expect(path):
    # rows of (sample time in s, address, expected word)
    rows = []
    try:
        with open(path) as fh:
            text = fh.read().splitlines()
    except OSError as err:
        raise WaveError(f"cannot read the expected reads {path}: {err.strerror}")
    for k, line in enumerate(text, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            t_ns, addr, word = float(fields[0]), int(fields[1]), int(fields[2], 16)
            if len(fields) != 3 or not 0 <= addr < 16 or not 0 <= word <= 0xFFFF:
                raise ValueError
        except (ValueError, IndexError):
            raise WaveError(f"{path} line {k}: expected 'sample_ns address word': {line[:80]}")
        rows.append((t_ns * 1e-9, addr, word))
    if not rows:
        raise WaveError(f"{path} lists no read")
    return rows
