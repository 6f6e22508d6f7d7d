#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seq_bench.py   pd_seq's model bench and gate-level reset test
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_MODELS = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]

RTL = ROOT / "rtl/pd_seq.sv"
NETLIST = ROOT / "build/pd_seq/pd_seq.v"
MODEL = ROOT / "model/isaram.sv"
PARAMS = ROOT / "model/isaram_tt.params"
BENCH = ROOT / "benches/seq_bench.sv"
RESET = ROOT / "benches/seq_reset.sv"

# pd_seq's outputs: HDR_B, ISO, RDY_I, READY
OUTPUTS = 4

# The kit's cell models hold a behavioural and a timing-checked view of each cell.
# FUNCTIONAL picks the behavioural one, and every flop gets a 1 ns clock-to-Q.
IVERILOG = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
        out.write(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log})")
    return result.stdout


def figure(text, name, source):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} values of {name}, not one")
    return int(found[0])


def compile_sim(top, sources, image, work):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    run(IVERILOG + ["-s", top, "-o", str(image)] + [str(s) for s in sources],
        work / f"{top}.compile.log")


# ---- reset test on the netlist ---------------------------------------------------------------
def reset_test(work):
    image = work / "seq_reset.vvp"
    compile_sim("seq_reset", [RESET, NETLIST] + CELL_MODELS, image, work)

    # RST_N never asserted: every output must be seen unknown, or the count sees nothing
    text = run(["vvp", "-n", str(image), "+no_reset"], work / "seq_reset_no_reset.log")
    unreset = figure(text, "reset_unknowns", "the reset test without reset")
    if unreset != OUTPUTS:
        raise BenchError(f"without reset the test counts {unreset} unknown outputs, "
                         f"not all {OUTPUTS}")

    text = run(["vvp", "-n", str(image)], work / "seq_reset.log")
    sys.stdout.write("".join(line + "\n" for line in text.splitlines()
                             if line.startswith("unknown at")))
    return figure(text, "reset_unknowns", "the reset test")


# ---- self-checking bench around the model ----------------------------------------------------
def model_bench(work):
    image = work / "seq_bench.vvp"
    compile_sim("seq_bench", [BENCH, MODEL, RTL] + CELL_MODELS, image, work)
    if not PARAMS.is_file():
        raise BenchError(f"missing {PARAMS}")
    text = run(["vvp", "-n", str(image), f"+params={PARAMS}"], work / "seq_bench.log")
    sys.stdout.write("".join(line + "\n" for line in text.splitlines()
                             if line.startswith("FAIL")))
    checks = figure(text, "checks", "the bench")
    if checks == 0:
        raise BenchError("the bench made no check")
    return checks, figure(text, "failures", "the bench")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknowns = reset_test(work)
        checks, failures = model_bench(work)
    except (BenchError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
