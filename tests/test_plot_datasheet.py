# ----------------------------------------------------------------------------
# test_plot_datasheet.py   Readers of the datasheet's plot script
# ----------------------------------------------------------------------------
import pytest

from isaram_meas.waves import read_wrdata
from tools.plot_datasheet import (CRITICAL, PlotError, critical_read, per_corner, read_offset,
                                  read_samples, read_values)

# ---- values table -------------------------------------------------------------------------------
def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "access_time,ss_cold,3.98,ns,schematic\n"
                    "access_time,tt,2.48,ns,schematic\n"
                    "access_time,ff_hot,1.94,ns,schematic\n"
                    "access_time,fs_cold,3.03,ns,schematic\n"
                    "access_time,sf_hot,3.05,ns,schematic\n")
    table = read_values(path)
    assert per_corner(table, "access_time") == [2.48, 3.98, 1.94, 3.03, 3.05]


def test_values_missing_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,2.48,ns,schematic\n")
    with pytest.raises(PlotError):
        per_corner(read_values(path), "access_time")


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\naccess_time,tt,fast,ns,schematic\n")
    with pytest.raises(PlotError):
        read_values(path)
    path.write_text("no table here\n")
    with pytest.raises(PlotError):
        read_values(path)


# ---- offset samples -----------------------------------------------------------------------------
def test_offset_samples_signed(tmp_path):
    for n, value in ((1, "-1.8127210000e+01"), (2, "1.5135930000e+01")):
        run = tmp_path / f"tt_sample_{n}"
        run.mkdir()
        (run / "run.log").write_text(f"trip_mv = 0.1\noffset_mv = {value}\n")
    assert sorted(read_samples(tmp_path)) == [-18.12721, 15.13593]


def test_offset_missing_or_repeated_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trip_mv = 0.1\n")
    with pytest.raises(PlotError):
        read_offset(log)
    log.write_text("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(PlotError):
        read_offset(log)
    with pytest.raises(PlotError):
        read_samples(tmp_path)


# ---- critical read ------------------------------------------------------------------------------
def write_waves(path, names, stop_ns=120, step_ns=1):
    rows = ["time " + " ".join(names)]
    for k in range(int(stop_ns / step_ns) + 1):
        t = k * step_ns * 1e-9
        rows.append(f"{t:.6e} " + " ".join(f"{(j + 1) * 0.1 + k * 1e-3:.6e}" for j in range(len(names))))
    path.write_text("\n".join(rows) + "\n")


def test_critical_read_window(tmp_path):
    path = tmp_path / "access_waves.txt"
    names = [name for name, _, _, _ in CRITICAL]
    write_waves(path, names)
    time, curves = critical_read(read_wrdata(path), 80, 100)
    assert time[0] == pytest.approx(80) and time[-1] == pytest.approx(100)
    assert curves["v(sae)"][0] == pytest.approx(0.3 + 0.08)
    assert curves["v(q15)"][-1] == pytest.approx(0.8 + 0.1)


def test_critical_read_missing_vector_or_window_fails(tmp_path):
    path = tmp_path / "access_waves.txt"
    names = [name for name, _, _, _ in CRITICAL if name != "v(rref14)"]
    write_waves(path, names)
    with pytest.raises(PlotError):
        critical_read(read_wrdata(path), 80, 100)
    write_waves(path, [name for name, _, _, _ in CRITICAL])
    with pytest.raises(PlotError):
        critical_read(read_wrdata(path), 200, 300)
