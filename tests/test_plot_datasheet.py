# ----------------------------------------------------------------------------
# test_plot_datasheet.py   Readers of the datasheet's plot script
# ----------------------------------------------------------------------------
import pytest

from tools.plot_datasheet import PlotError, per_corner, read_offset, read_samples, read_values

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
