# ----------------------------------------------------------------------------
# waves.py   Waveforms written by ngspice wrdata
# ----------------------------------------------------------------------------
# wr_singlescale and wr_vecnames must be set: one time column, named vectors.
import bisect
import math


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, names, columns):
        self.names = names
        self.columns = columns
        self.time = columns[names[0]]

    def __contains__(self, name):
        return name.lower() in self.columns

    def vector(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"no vector {name} in the waveform file (it has {', '.join(self.names)})")

    def at(self, name, t):
        # linear between points
        v = self.vector(name)
        tt = self.time
        if not tt[0] <= t <= tt[-1]:
            raise WaveError(f"time {t:.4g} s lies outside the waveform ({tt[0]:.4g} to {tt[-1]:.4g} s)")
        i = bisect.bisect_right(tt, t)
        if i >= len(tt):
            return v[-1]
        t0, t1 = tt[i - 1], tt[i]
        if t1 == t0:
            return v[i]
        return v[i - 1] + (v[i] - v[i - 1]) * (t - t0) / (t1 - t0)

    def crossings(self, name, level, rising=True, start=None, stop=None):
        # crossings in one direction, linear between points
        v = self.vector(name)
        tt = self.time
        out = []
        for i in range(1, len(tt)):
            a, b = v[i - 1] - level, v[i] - level
            hit = (a < 0 <= b) if rising else (a > 0 >= b)
            if not hit:
                continue
            t = tt[i - 1] + (tt[i] - tt[i - 1]) * (-a) / (b - a) if b != a else tt[i]
            if (start is None or t >= start) and (stop is None or t <= stop):
                out.append(t)
        return out


def read_wrdata(path):
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as err:
        raise WaveError(f"cannot read the waveform file {path}: {err.strerror}")
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = [n.lower() for n in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: the first line must name the vectors, time first: {lines[0][:80]}")
    columns = {n: [] for n in names}
    for k, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path} line {k}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise WaveError(f"{path} line {k}: not a number: {line[:80]}")
        if any(math.isnan(x) or math.isinf(x) for x in values):
            raise WaveError(f"{path} line {k}: not a finite number")
        for n, x in zip(names, values):
            columns[n].append(x)
    tt = columns["time"]
    if any(b < a for a, b in zip(tt, tt[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return Waves(names, columns)


def logic_level(value, vdd):
    # None between 20 % and 80 % of the supply
    if value >= 0.8 * vdd:
        return 1
    if value <= 0.2 * vdd:
        return 0
    return None
