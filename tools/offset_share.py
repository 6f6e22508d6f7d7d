#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_share.py   Offset sigma of the sense column by device group
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# run as a script: the figure parser and its error are the model bench's
sys.path.insert(0, str(ROOT))
from tools.model_bench import BenchError, parse_figures  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NGSPICE_JOBS = max(1, min(3, len(os.sched_getaffinity(0))))

# Kit matching constants (models_global.spice): threshold sigma of a 1 um2 device, V, and the
# MIM capacitor's relative area sigma of a 1 um2 plate. The kit draws no beta mismatch.
VT_MATCH = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_hvt": 5.500e-3,
}
CMIM_MATCH = 4.7e-3
SUPPLIES = {"VSS", "VDD", "VDDP"}
CELLS = ("sense_col", "precharge", "sense_amp")
GROUPS = ["pair", "latch_n", "latch_p", "reset", "tail", "reference", "rest"]

# bisection: the nominal trip point over 80 mV, then each perturbed one over 16 mV around it
NOMINAL_WINDOW_MV, NOMINAL_STEPS = 40.0, 12
SHIFTED_WINDOW_MV, SHIFTED_STEPS = 8.0, 10


# ---- kit mismatch ------------------------------------------------------------------------------
def vt_sigma(model, w, l, mult=1.0):
    """Threshold sigma of one instance, V, as the kit's delvto draws it."""
    if model not in VT_MATCH:
        raise BenchError(f"no matching constant for {model}")
    if w <= 0 or l <= 0 or mult <= 0:
        raise BenchError(f"{model}: bad size w={w} l={l} mult={mult}")
    s = VT_MATCH[model] / math.sqrt(w * l * mult)
    if model == "sky130_fd_pr__nfet_01v8":
        s *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return s


def cap_sigma(w, l, mult=1.0):
    """Relative sigma of a MIM capacitor's area term."""
    if w <= 0 or l <= 0 or mult <= 0:
        raise BenchError(f"MIM capacitor: bad size w={w} l={l}")
    return CMIM_MATCH / math.sqrt(w * l * mult)


def rss(values):
    return math.sqrt(sum(v * v for v in values))


# ---- netlist -----------------------------------------------------------------------------------
def join_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def local(net):
    """Net name inside the sense amp, for the flat extraction (xsa_xn) and the schematic (XN)."""
    net = net.upper()
    return net[4:] if net.startswith("XSA_") else net


def classify(kind, d, g, s):
    d, g, s = local(d), local(g), local(s)
    ends = {d, s}
    if kind == "cap":
        return "reference" if g in ("RBL", "RREF") else None
    if ends | {g} <= SUPPLIES:
        return None
    if g in ("RBL", "RREF") and ends & {"P1", "P2"}:
        return "pair"
    if g in ("XN", "XP") and ends & {"P1", "P2"}:
        return "latch_n"
    if g in ("XN", "XP") and ends <= {"XN", "XP", "VDDP"}:
        return "latch_p"
    if g == "SAEI":
        return "reset" if kind.startswith("sky130_fd_pr__pfet") else "tail"
    if g == "PRE_B":
        return "reference"
    return "rest"


def size(params, key):
    m = re.search(rf"(?<![\w]){key}\s*=\s*'?([-+0-9.eE]+)'?(?=\s|$)", params, re.I)
    return float(m.group(1)) if m else None


def instrument(text):
    """Put a source in series with every gate of the sense column's devices and a relative
    width factor on the line capacitors. Returns the netlist and the perturbed elements."""
    lines = join_lines(text)
    out, elements, cell = [], [], None
    for line in lines:
        head = line.split()
        if head and head[0].lower() == ".subckt":
            cell = head[1] if head[1] in CELLS else None
        elif head and head[0].lower() == ".ends":
            cell = None
        if cell is None or not head or head[0][0] not in "Xx":
            out.append(line)
            continue
        model = next((t for t in head if t.startswith("sky130_fd_pr__")), None)
        if model is None:
            out.append(line)
            continue
        params = line.split(model, 1)[1]
        w, l = size(params, "w"), size(params, "l")
        mult = size(params, "mult") or 1.0
        k = len(elements)
        name = f"{cell}.{head[0]}"
        if model == "sky130_fd_pr__cap_mim_m3_1":
            group = classify("cap", "", head[1], "")
            if group is None:
                out.append(line)
                continue
            if w is None or l is None:
                raise BenchError(f"{name}: no size")
            rest = [t for t in params.split() if not re.match(r"[wl]\s*=", t, re.I)]
            line = " ".join(head[:3] + [model, f"l={l}", f"w={{{w}*(1+ps{k})}}"] + rest)
            out.append(line)
            elements.append({"name": name, "group": group, "sigma": cap_sigma(w, l, mult),
                             "unit": "rel"})
            continue
        if not re.match(r"sky130_fd_pr__[np]fet_01v8", model) or len(head) < 6:
            out.append(line)
            continue
        d, g, s = head[1], head[2], head[3]
        group = classify(model, d, g, s)
        if group is None:
            out.append(line)
            continue
        if w is None or l is None:
            raise BenchError(f"{name}: no size")
        head[2] = f"{g}_ps{k}"
        out.append(" ".join(head[:5]) + " " + model + params)
        out.append(f"Vps{k} {g}_ps{k} {g} {{ps{k}}}")
        elements.append({"name": name, "group": group, "sigma": vt_sigma(model, w, l, mult),
                         "unit": "V"})
    if not elements:
        raise BenchError("no device of the sense column found in the netlist")
    groups = {e["group"] for e in elements}
    if not {"pair", "latch_n", "latch_p", "reset", "tail"} <= groups:
        raise BenchError(f"device groups missing from the netlist: found {sorted(groups)}")
    return "\n".join(out) + "\n", elements


# ---- deck --------------------------------------------------------------------------------------
def bisection(tag, lo, hi, steps):
    return f"""set lo = {lo}
set hi = {hi}
repeat {steps}
  let mid = ($lo + $hi)/2
  alterparam dvx = $&mid
  reset
  tran 0.01n 15n
  meas tran qv find v(q) at=14.5n
  meas tran ts when v(sae)=$&vh rise=1
  let vd = v(rbl)-v(rref)
  meas tran dd find vd at=$&ts
  if qv > vh
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end
if $lo <= {lo} or $hi >= {hi}
  echo "offset_share: bisection {tag} ended at the window's edge"
  quit 1
end
let {tag} = dd*1000
print {tag}
"""


def bench_body():
    """The offset bench's stimulus and load, without its title line and control block."""
    text = (ROOT / "benches" / "offset.sp").read_text()
    body = text.split(".control")[0].split("\n", 1)[1]
    if "xsc " not in body or "dvx" not in body:
        raise BenchError("the offset bench holds no sense column on dvx")
    return body


def deck(header, netlist, elements, indices, trip0_mv=None):
    params = "".join(f".param ps{k}=0\n" for k in range(len(elements)))
    text = (f"Isaram offset_share\n.include {header}\n.include {KIT_CELLS}\n.include {netlist}\n"
            + params + bench_body() + ".control\nset num_threads=1\nlet vh = vddc/2\n")
    if trip0_mv is None:
        w = NOMINAL_WINDOW_MV / 1000
        text += bisection("trip0_mv", -w, w, NOMINAL_STEPS)
    else:
        lo = (trip0_mv - SHIFTED_WINDOW_MV) / 1000
        hi = (trip0_mv + SHIFTED_WINDOW_MV) / 1000
        for k in indices:
            s = elements[k]["sigma"]
            text += f"alterparam ps{k} = {s:.6e}\n" + bisection(f"up{k}_mv", lo, hi, SHIFTED_STEPS)
            text += f"alterparam ps{k} = {-s:.6e}\n" + bisection(f"dn{k}_mv", lo, hi, SHIFTED_STEPS)
            text += f"alterparam ps{k} = 0\n"
    return text + ".endc\n.end\n"


# ---- runs --------------------------------------------------------------------------------------
def run_ngspice(name, text, names, workdir):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}), see {name}.log")
    for line in proc.stdout.splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    return parse_figures(proc.stdout, names)


def shares(elements, results):
    """Each element's trip-point shift for one sigma (central difference), and the groups'
    root sum of squares, mV."""
    per = []
    for k, e in enumerate(elements):
        if f"up{k}_mv" not in results or f"dn{k}_mv" not in results:
            raise BenchError(f"no trip points for {e['name']}")
        up, dn = results[f"up{k}_mv"], results[f"dn{k}_mv"]
        per.append(dict(e, shift_mv=(up - dn) / 2))
    groups = {g: rss([p["shift_mv"] for p in per if p["group"] == g]) for g in GROUPS}
    return per, groups, rss([p["shift_mv"] for p in per])


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        source = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"offset_share: {missing} not set; run it through signoff", file=sys.stderr)
        return 2
    try:
        if re.search(r"MC_MM_SWITCH\s*=\s*1", Path(header).read_text()):
            raise BenchError("the header draws mismatch; run the shares without samples")
        text, elements = instrument(source.read_text())
        netlist = workdir / "cells_perturbed.spice"
        netlist.write_text(text)
        trip0 = run_ngspice("nominal", deck(header, netlist, elements, []), ["trip0_mv"],
                            workdir)["trip0_mv"]
        chunks = [list(range(j, len(elements), NGSPICE_JOBS)) for j in range(NGSPICE_JOBS)]
        results = {}
        with ThreadPoolExecutor(max_workers=NGSPICE_JOBS) as pool:
            futures = []
            for j, idx in enumerate(chunks):
                names = [f"{d}{k}_mv" for k in idx for d in ("up", "dn")]
                futures.append(pool.submit(run_ngspice, f"shift{j}",
                                           deck(header, netlist, elements, idx, trip0), names,
                                           workdir))
            for f in futures:
                results.update(f.result())
    except BenchError as err:
        print(f"offset_share: {err}", file=sys.stderr)
        return 1
    per, groups, total = shares(elements, results)
    with open(workdir / "offset_share.txt", "w") as table:
        table.write(f"{'element':28} {'group':10} {'sigma':>12} {'shift_mv':>9}\n")
        for p in per:
            table.write(f"{p['name']:28} {p['group']:10} {p['sigma']:12.4e} {p['shift_mv']:9.3f}\n")
    print(f"trip_nominal_mv = {trip0:.3f}")
    print(f"elements = {len(elements)}")
    for g in GROUPS:
        print(f"share_{g}_mv = {groups[g]:.3f}")
    print(f"share_total_mv = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
