# ----------------------------------------------------------------------------
# test_seq_bench.py   pd_seq's bench script fails rather than passes
# ----------------------------------------------------------------------------
# The netlist comes from `make pd_seq`; without it these tests fail, as the bench would.
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "pd_seq", "pd_seq.v")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")


def copy_project(tmp_path, netlist=True):
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    if netlist:
        (tmp_path / "build" / "pd_seq").mkdir(parents=True)
        shutil.copy(NETLIST, tmp_path / "build" / "pd_seq")


def run_script(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, "benches/seq_bench.py"], cwd=tmp_path, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_reset_test_sees_unknowns_without_reset(tmp_path):
    image = str(tmp_path / "seq_reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "seq_reset",
                    "-o", image, os.path.join(ROOT, "benches", "seq_reset.sv"), NETLIST,
                    os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v")],
                   check=True)
    text = subprocess.run(["vvp", "-n", image, "+no_reset"], check=True,
                          stdout=subprocess.PIPE, text=True).stdout
    assert re.search(r"^reset_unknowns = 4$", text, re.MULTILINE)


def test_clean_copy_prints_both_figures(tmp_path):
    copy_project(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stdout
    assert re.search(r"^failures = 0$", result.stdout, re.MULTILINE)
    assert re.search(r"^reset_unknowns = 0$", result.stdout, re.MULTILINE)


def test_missing_netlist_fails(tmp_path):
    copy_project(tmp_path, netlist=False)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_silent_bench_fails(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "benches" / "seq_bench.sv").write_text(
        "module seq_bench;\n  isaram dut ();\n  initial $finish;\nendmodule\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
