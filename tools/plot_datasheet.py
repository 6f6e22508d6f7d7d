#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py   The datasheet's curves from run folders
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import statistics
import sys

# run as a script from any folder: the measurement package sits beside tools/
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from isaram_meas.waves import WaveError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]


class PlotError(Exception):
    pass


# ---- reading -------------------------------------------------------------------------------------
def read_values(path):
    """Rows of a signoff spec/values.csv as {row: {where: value}}."""
    table = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: unparsed value {line['value']!r} in row {line['row']}")
            table.setdefault(line["row"], {})[line["where"]] = value
    return table


def per_corner(table, row):
    if row not in table:
        raise PlotError(f"row {row} is missing")
    missing = [c for c in CORNERS if c not in table[row]]
    if missing:
        raise PlotError(f"row {row} has no figure at {', '.join(missing)}")
    return [table[row][c] for c in CORNERS]


FIGURE = re.compile(r"^\s*offset_mv\s*=\s*([-+0-9.eE]+)\s*$")


def read_offset(log):
    """The one offset_mv a sample's run.log prints."""
    found = []
    with open(log) as f:
        for line in f:
            match = FIGURE.match(line)
            if match:
                found.append(float(match.group(1)))
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} offset_mv lines, not one")
    return found[0]


def read_samples(folder):
    names = [n for n in os.listdir(folder) if re.fullmatch(r"tt_sample_\d+", n)]
    if not names:
        raise PlotError(f"{folder}: no sample runs")
    return [read_offset(os.path.join(folder, n, "run.log")) for n in sorted(names)]


# ---- plots ---------------------------------------------------------------------------------------
def plot_corners(table, source, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    access = per_corner(table, "access_time")
    read1 = per_corner(table, "access_read1_margin")
    ripple1 = per_corner(table, "ripple_read1_margin")
    read0 = per_corner(table, "access_read0_margin")

    fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=100)
    x = range(len(CORNERS))
    left.bar(x, access, color="#4a7ab0")
    left.axhline(6, color="#b03a2e", lw=1)
    left.axhline(3, color="#b03a2e", lw=1, ls="--")
    left.set_xticks(list(x), CORNERS, fontsize=8)
    left.set_ylabel("access time (ns)")
    left.set_ylim(0, 6.5)
    left.text(4.4, 6.05, "limit", ha="right", va="bottom", fontsize=7)
    left.text(4.4, 3.05, "stretch", ha="right", va="bottom", fontsize=7)

    right.plot(x, read1, "o-", label="read 1, access")
    right.plot(x, ripple1, "s-", label="read 1, least under ripple")
    right.plot(x, read0, "^-", label="read 0, access")
    right.axhline(24, color="#b03a2e", lw=1)
    right.set_xticks(list(x), CORNERS, fontsize=8)
    right.set_ylabel("margin at decision (mV)")
    right.set_ylim(0, max(read0) * 1.5)
    right.legend(fontsize=7, loc="upper center", ncol=2)
    fig.suptitle(source, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def plot_offset(samples, source, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples)
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    ax.hist(samples, bins=24, color="#4a7ab0")
    width = (max(samples) - min(samples)) / 24
    xs = [min(samples) + i * (max(samples) - min(samples)) / 200 for i in range(201)]
    ys = [len(samples) * width / (sigma * math.sqrt(2 * math.pi))
          * math.exp(-0.5 * ((v - mean) / sigma) ** 2) for v in xs]
    ax.plot(xs, ys, color="#b03a2e", lw=1)
    ax.set_xlabel("offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"{len(samples)} samples: sigma {sigma:.2f} mV, mean {mean:.2f} mV", fontsize=9)
    fig.suptitle(source, fontsize=8, y=0.99)
    fig.tight_layout()
    fig.savefig(out)


def plot_standby(table, source, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    current = per_corner(table, "pd_current")
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    x = range(len(CORNERS))
    ax.bar(x, current, color="#4a7ab0")
    ax.axhline(5, color="#b03a2e", lw=1)
    ax.text(4.4, 5.05, "limit", ha="right", va="bottom", fontsize=7)
    ax.set_ylim(0, 5.5)
    ax.set_xticks(list(x), CORNERS, fontsize=8)
    ax.set_ylabel("power-down current (uA)")
    for i, v in enumerate(current):
        ax.text(i, v + 0.08, f"{v:.3g}", ha="center", fontsize=7)
    fig.suptitle(source, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


# The access deck's read at its second clock edge: column 15 reads 0 and column 14 reads 1.
CRITICAL = [("v(clk)", "CLK", "#7f7f7f", "-"), ("v(rwl15)", "RWL15", "#8e44ad", "-"),
            ("v(sae)", "SAE", "#27ae60", "-"), ("v(rbl15)", "RBL15 (read 0)", "#b03a2e", "-"),
            ("v(rref15)", "RREF15", "#b03a2e", ":"), ("v(rbl14)", "RBL14 (read 1)", "#4a7ab0", "-"),
            ("v(rref14)", "RREF14", "#4a7ab0", ":"), ("v(q15)", "Q15", "#000000", "-")]


def critical_read(waves, start_ns, stop_ns):
    """Time in ns and each plotted vector over the window."""
    time = waves.time
    keep = [i for i, t in enumerate(time) if start_ns <= t * 1e9 <= stop_ns]
    if len(keep) < 10:
        raise PlotError(f"the waveform holds {len(keep)} points from {start_ns} to {stop_ns} ns")
    curves = {}
    for name, _, _, _ in CRITICAL:
        try:
            vector = waves.vector(name)
        except WaveError as error:
            raise PlotError(str(error))
        curves[name] = [vector[i] for i in keep]
    return [time[i] * 1e9 for i in keep], curves


def plot_critical(waves, window, source, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, curves = critical_read(waves, *window)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 4.6), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 1.3]})
    for name, label, colour, style in CRITICAL:
        axis = bottom if name.startswith("v(rbl") or name.startswith("v(rref") else top
        axis.plot(time, curves[name], color=colour, ls=style, lw=1, label=label)
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="center right", ncol=2)
    lines = [v for name in curves if name.startswith("v(rbl") or name.startswith("v(rref")
             for v in curves[name]]
    bottom.set_ylim(max(min(lines), max(lines) - 0.6) - 0.02, max(lines) + 0.02)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="lower right", ncol=2)
    fig.suptitle(source, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


# ---- command -------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from run folders")
    parser.add_argument("--values", help="spec/values.csv of a signoff run at all five corners")
    parser.add_argument("--values-source", default="", help="the run that made --values")
    parser.add_argument("--offset-runs", help="spec/offset folder of the 300-sample run")
    parser.add_argument("--offset-source", default="")
    parser.add_argument("--standby", help="spec/values.csv of standby at all five corners")
    parser.add_argument("--standby-source", default="")
    parser.add_argument("--access-waves", help="access_waves.txt of an access run at ss_cold")
    parser.add_argument("--access-source", default="")
    parser.add_argument("--window", default="78,110", help="start,stop of the plotted read in ns")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    try:
        if args.values:
            plot_corners(read_values(args.values), args.values_source,
                         os.path.join(args.out, "access_corners.png"))
        if args.offset_runs:
            plot_offset(read_samples(args.offset_runs), args.offset_source,
                        os.path.join(args.out, "offset_hist.png"))
        if args.standby:
            plot_standby(read_values(args.standby), args.standby_source,
                         os.path.join(args.out, "pd_current.png"))
        if args.access_waves:
            try:
                window = [float(v) for v in args.window.split(",")]
            except ValueError:
                raise PlotError(f"--window {args.window!r} is not start,stop in ns")
            if len(window) != 2 or window[1] <= window[0]:
                raise PlotError(f"--window {args.window!r} is not start,stop in ns")
            try:
                waves = read_wrdata(args.access_waves)
            except WaveError as error:
                raise PlotError(str(error))
            plot_critical(waves, window, args.access_source,
                          os.path.join(args.out, "critical_read.png"))
    except (OSError, PlotError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
