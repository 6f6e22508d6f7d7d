#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   Model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# block decks side by side: two at most, fewer where the bench is given fewer cores
NGSPICE_JOBS = max(1, min(2, len(os.sched_getaffinity(0))))
OFFSET_SAMPLES = 4

# Latch inputs V(RBL) - V(RREF) of the decision-delay run, mV, alternating so that Q moves
# every cycle; a negative one sets VREF above VDD.
LATCH_DV_MV = [400, -400, 250, -250, 100, -100, 40, -40, 15, -15]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# ---- measurement -------------------------------------------------------------------------------
def parse_figures(text, names):
    """Return {name: float} for every `name = number` line ngspice printed; each name must appear."""
    found = {}
    for line in text.splitlines():
        m = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError(f"figures missing from the output: {', '.join(missing)}")
    values = {n: found[n.lower()] for n in names}
    bad = [n for n, v in values.items() if not math.isfinite(v)]
    if bad:
        raise BenchError(f"figures not finite: {', '.join(bad)}")
    return values


def fit_decision(dv_mv, t_ns):
    """Least-squares t = t0 + tau * ln(1 mV / |dv|); returns (t0, tau)."""
    if len(dv_mv) != len(t_ns) or len(dv_mv) < 3:
        raise BenchError("decision fit needs three points or more")
    xs = []
    for dv in dv_mv:
        if abs(dv) < 1e-3:
            raise BenchError(f"latch input {dv} mV too small to fit")
        xs.append(math.log(1.0 / abs(dv)))
    n = len(xs)
    mx = sum(xs) / n
    my = sum(t_ns) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0.0:
        raise BenchError("decision fit needs inputs of different size")
    tau = sum((x - mx) * (y - my) for x, y in zip(xs, t_ns)) / sxx
    return my - tau * mx, tau


def sigma(values):
    n = len(values)
    if n < 2:
        raise BenchError("sigma needs two samples or more")
    mean = sum(values) / n
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))


# ---- decks -------------------------------------------------------------------------------------
def preamble(title, header, netlist, extra=""):
    return (f"{title}\n.include {header}\n{extra}.include {KIT_CELLS}\n.include {netlist}\n"
            f".include {ROOT}/spice/timing_ctrl.sp\n")


def tap(vdd_node="VDD"):
    """The whole-macro benches' reference tap: 18 kit poly units, 17/18 of VDD."""
    nodes = [vdd_node, "VREF"] + [f"t{k}" for k in range(1, 17)] + ["VSS"]
    return "".join(f"Xr{k} {nodes[k]} {nodes[k + 1]} VSS sky130_fd_pr__res_high_po w=0.35 l=1.75\n"
                   for k in range(18))


def timing_deck():
    """timing_ctrl, row_decoder and header with the real loads of a read: two rows of cells,
    the 16 sense columns on SAE and PRE_B. Reads row 15 at the second edge, idles at the third."""
    rows = []
    for r in range(16):
        if r < 14:
            rows.append(f"Cw_rwl{r} RWL{r} VSS 19.83f\nCw_wwl{r} WWL{r} VSS 30.83f\n")
    for r in (14, 15):
        rows.append(f"Cw_rwl{r} RWL{r} VSS 8.83f\nCw_wwl{r} WWL{r} VSS 8.83f\n")
        for c in range(16):
            rows.append(f"xr{r}c{c} WWL{r} RWL{r} VDDP VDDP RBL{c} VDD VSS bitcell8t\n")
    cols = []
    for c in range(16):
        rbln = f"RREF{c}" if c % 2 == 0 else f"RBL{c - 1}"
        cols.append(f"xsc{c} PRE_B VREF RBL{c} {rbln} RREF{c} SAE ISO Q{c} VDDP VDD VSS sense_col\n"
                    f"Cw_rbl{c} RBL{c} VSS 8.7f\nxl{c} Q{c} VSS VSS VDD VDD ql{c} sky130_fd_sc_hd__inv_1\n"
                    f"Cw_q{c} Q{c} VSS 5f\n")
    dec = " ".join(f"RWL{r}" for r in range(16)) + " " + " ".join(f"WWL{r}" for r in range(16))
    return f"""
Vsup vs2 0 {{vdd}}
Rsrc vs2 VDDS 0.5
Vimac VDDS VDD 0
Vvss VSS 0 0
* the tap ahead of the current probe: its current is the bench's, not the macro's
{tap("VDDS")}
Vclk clk_s 0 pulse(0 {{vdd}} 39.9n 0.2n 0.2n 19.8n 40n)
Rclk clk_s CLK 50
Vce ce_s 0 pwl(0 {{vdd}} 81n {{vdd}} 81.2n 0)
Rce ce_s CE 200
Ra0 VDD A0 200
Ra1 VDD A1 200
Ra2 VDD A2 200
Ra3 VDD A3 200
Rwe VSS WE 200
Rhdr VSS HDR_B 200
Riso VSS ISO 200
Rrdy VDD RDY_I 200
xhdr HDR_B VDD VDDP VSS header
xtc CLK CE WE RDY_I ISO A0 A1 A2 A3 {' '.join(['VSS'] * 16)} AQ0 AQ1 AQ2 AQ3 {' '.join(f'DQ{k}' for k in range(16))} RDEN WREN WEN SAE PRE_B_P VDDP VSS timing_ctrl
xpiso PRE_B_P ISO VSS VSS VDD VDD pre_b_i sky130_fd_sc_hd__lpflow_inputiso0p_1
xbpre pre_b_i VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_8
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
Cw_vref VREF VSS 12f
xdec AQ0 AQ1 AQ2 AQ3 RDEN WREN ISO {dec} VDDP VDD VSS row_decoder
{''.join(rows)}{''.join(cols)}
.ic {' '.join(f'v(xr14c{c}.q)={{vdd}} v(xr14c{c}.qb)=0 v(xr15c{c}.q)={{vdd}} v(xr15c{c}.qb)=0' for c in range(16))}
.csparam vhalf={{vdd/2}}
.save v(CLK) v(SAE) v(PRE_B) v(RWL15) i(Vimac)
.control
set num_threads=1
tran 0.05n 165n 0 0.125n
meas tran t_e2 when v(CLK)=$&vhalf rise=2
meas tran t_f2 when v(CLK)=$&vhalf fall=2
meas tran t_pre when v(PRE_B)=$&vhalf rise=2
meas tran t_rwl when v(RWL15)=$&vhalf rise=2
meas tran t_sae when v(SAE)=$&vhalf rise=2
meas tran t_rwlf when v(RWL15)=$&vhalf fall=2
meas tran t_pref when v(PRE_B)=$&vhalf fall=2
meas tran q_read integ i(Vimac) from=79.5n to=119.5n
meas tran q_idle integ i(Vimac) from=119.5n to=159.5n
let t_clk_pre_ns = (t_pre - t_e2)*1e9
let t_clk_rwl_ns = (t_rwl - t_e2)*1e9
let t_clk_sae_ns = (t_sae - t_e2)*1e9
let t_clkf_rwl_ns = (t_rwlf - t_f2)*1e9
let t_clkf_pre_ns = (t_pref - t_f2)*1e9
let q_read_pc = q_read*1e12
let i_idle_ua = q_idle/40e-9*1e6
print t_clk_pre_ns t_clk_rwl_ns t_clk_sae_ns t_clkf_rwl_ns t_clkf_pre_ns q_read_pc i_idle_ua
.endc
.end
""", ["t_clk_pre_ns", "t_clk_rwl_ns", "t_clk_sae_ns", "t_clkf_rwl_ns", "t_clkf_pre_ns",
      "q_read_pc", "i_idle_ua"]


def column_deck():
    """One read bitline: 16 cells, its sense column and wire. The line's capacitance from a
    known charge drawn from it, the coupling of RBL and RREF to a VDD step while they float,
    and one cell's read and leakage current with its RBL held near VDD."""
    cells = "".join(f"xc{r} VSS RWL{r} VDD VDD RBL VDD VSS bitcell8t\nRrwl{r} RWL{r} VSS 200\n"
                    for r in range(16))
    ics = " ".join(f"v(xc{r}.q)=0 v(xc{r}.qb)={{vdd}}" for r in range(16))
    return f"""
Vsup VDD 0 pwl(0 {{vdd}} 20n {{vdd}} 21n {{vdd+0.05}})
Vvss VSS 0 0
{tap()}
Cw_vref VREF VSS 12f
Vpre pre_n 0 pwl(0 {{vdd}} 10n {{vdd}} 10.2n 0)
xipre pre_n VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_4
Cw_pre PRE_B VSS 12f
Rsae SAE VSS 200
Riso ISO VSS 200
Rnb VDD RBLN 5k
{cells}Cw_rbl RBL VSS 4.8f
xsc PRE_B VREF RBL RBLN RREF SAE ISO Q VDD VDD VSS sense_col
* a known charge: 2 uA for 5 ns
Iq RBL VSS pulse(0 2u 30n 0.01n 0.01n 5n 100n)
* one cell, its RBL held 100 mV below VDD: read with RWL high, leakage with RWL low
xcr VSS VDD VDD VDD rbr VDD VSS bitcell8t
Vrr rbr_s 0 {{vdd-0.1}}
Vir rbr_s rbr 0
xcl VSS VSS VDD VDD rbl_l VDD VSS bitcell8t
Vrl rbl_s 0 {{vdd-0.1}}
Vil rbl_s rbl_l 0
.ic {ics} v(xcr.q)=0 v(xcr.qb)={{vdd}} v(xcl.q)=0 v(xcl.qb)={{vdd}}
.save v(RBL) v(RREF) v(VDD) i(Vir) i(Vil)
.control
set num_threads=1
tran 0.02n 40n 0 0.1n
meas tran rbl_a find v(RBL) at=19n
meas tran rref_a find v(RREF) at=19n
meas tran rbl_b find v(RBL) at=28n
meas tran rref_b find v(RREF) at=28n
meas tran rbl_c find v(RBL) at=29.9n
meas tran rbl_d find v(RBL) at=35.1n
meas tran ird find i(Vir) at=9n
meas tran ilk find i(Vil) at=9n
let k_rbl = (rbl_b - rbl_a)/0.05
let k_rref = (rref_b - rref_a)/0.05
let c_rbl_ff = 2e-6*5e-9/(rbl_c - rbl_d)*1e15
let i_read_ua = ird*1e6
let i_leak_na = ilk*1e9
print k_rbl k_rref c_rbl_ff i_read_ua i_leak_na
.endc
.end
""", ["k_rbl", "k_rref", "c_rbl_ff", "i_read_ua", "i_leak_na"]


def latch_deck():
    """The sense column on a column load, one 40 ns cycle for each input of LATCH_DV_MV after
    one that sets Q low: VREF set dv below VDD, precharge, SAE. Prints each cycle's input at SAE and its delays from SAE
    to the SR latch (QI) and from QI to Q."""
    points = ["0 {vdd}"]
    for k, dv in enumerate([-LATCH_DV_MV[0]] + LATCH_DV_MV):
        t = 40 * k
        points.append(f"{t + 0.5}n {{vdd-{dv * 1e-3:.4f}}} {t + 39.5}n {{vdd-{dv * 1e-3:.4f}}}")
    n = len(LATCH_DV_MV)
    meas = []
    for k, dv in enumerate(LATCH_DV_MV):
        edge = "rise" if dv > 0 else "fall"
        meas.append(f"""meas tran ts{k} when v(SAE)=vh rise={k + 2}
meas tran ti{k} when v(xsc.xsa_qi)=vh {edge}=1 td={40 * (k + 1) + 11}n
meas tran tq{k} when v(Q)=vh {edge}=1 td={40 * (k + 1) + 11}n
let vd = v(RBL)-v(RREF)
meas tran in{k} find vd at=ts{k}
let dv{k}_mv = in{k}*1e3
let td{k}_ns = (ti{k}-ts{k})*1e9
let to{k}_ns = (tq{k}-ti{k})*1e9
print dv{k}_mv td{k}_ns to{k}_ns
""")
    names = [f"{p}{k}_{u}" for k in range(n) for p, u in (("dv", "mv"), ("td", "ns"), ("to", "ns"))]
    return f"""
.csparam vddc={{vdd}}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vvr vr_s 0 pwl({' '.join(points)})
Xrv vr_s VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
Cw_vref VREF VSS 12f
{''.join(f'xc{r} VSS VSS VDD VDD RBL VDD VSS bitcell8t{chr(10)}' for r in range(16))}Cw_rbl RBL VSS 4.8f
Vpre pre_n 0 pulse({{vdd}} 0 10n 0.2n 0.2n 20n 40n)
xipre pre_n VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_4
Vsae sae_n 0 pulse({{vdd}} 0 11n 0.2n 0.2n 15n 40n)
xisae sae_n VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_4
Cw_pre PRE_B VSS 12f
Cw_sae SAE VSS 12f
Riso ISO VSS 200
Rnb VDD RBLN 5k
xsc PRE_B VREF RBL RBLN RREF SAE ISO Q VDD VDD VSS sense_col
xld Q VSS VSS VDD VDD ql sky130_fd_sc_hd__inv_1
Cw_q Q VSS 5f
.save v(Q) v(RBL) v(RREF) v(SAE) v(xsc.xsa_qi)
.control
set num_threads=1
tran 0.01n {40 * (n + 1)}n
let vh = vddc/2
{''.join(meas)}.endc
.end
""", names


def offset_deck(mismatch_seed):
    """Trip point by bisection over the reference, as the offset bench does it; with a seed,
    the kit's mismatch is switched on and drawn from that seed."""
    extra = ""
    if mismatch_seed is not None:
        extra = ".param MC_MM_SWITCH=1\n"
    body = (ROOT / "benches" / "offset.sp").read_text().splitlines()[1:]
    return extra, "\n".join(body) + "\n", ["offset_mv"]


def header_deck():
    """Header soft start into a collapsed VDDP and turn-off, as header_ramp does it, with the
    power-down leakage of a cell of each state and of a sense column isolated."""
    body = (ROOT / "benches" / "header_ramp.sp").read_text()
    body = body.split(".control")[0].split("\n", 1)[1]
    return body + """
* power-down leakage: VDDP collapsed, ISO high, PRE_B low, bitlines at 0
Vzero vz 0 0
Vcell VDD vdc 0
xb0 VSS VSS vz vz vdc vdc VSS bitcell8t
xb1 VSS VSS vz vz vdc vdc VSS bitcell8t
Vsc VDD vds 0
* a second header held off from the start, VDDP collapsed: its settled leakage
Vhoff VDD vdh 0
Vhb hbh 0 {vdd}
xhoff hbh vdh vpo VSS header
Cw_vpo vpo VSS 8p
Vpd_iso isoh 0 {vdd}
xscl vz vds vds vds vds vz isoh qz vz vds VSS sense_col
.ic v(xb0.q)=0 v(xb0.qb)={vdd} v(xb1.q)={vdd} v(xb1.qb)=0 v(vpo)=0 v(xhoff.HG)={vdd}
.save v(VDDP) v(HDR_B) i(Vimac) i(Vcell) i(Vsc) i(Vhoff)
.control
set num_threads=1
* 900 ns after HDR_B rises: at sf_hot VDDP was still above 10 % 300 ns after it
tran 0.02n 1200n 0 0.2n
let vh = vddc/2
let v99 = 0.99*vddc
let v10 = 0.1*vddc
meas tran t_b when v(HDR_B)=$&vh fall=1
meas tran t99 when v(VDDP)=$&v99 rise=1
meas tran t_r when v(HDR_B)=$&vh rise=1
meas tran toff when v(VDDP)=$&v10 fall=1
meas tran ihdr avg i(Vhoff) from=1180n to=1200n
meas tran icell avg i(Vcell) from=1180n to=1200n
meas tran isc avg i(Vsc) from=1180n to=1200n
let tau_hdr_on_ns = (t99-t_b)*1e9/log(100)
let tau_hdr_off_ns = (toff-t_r)*1e9/log(10)
let i_pd_ua = (ihdr + 128*icell + 16*isc)*1e6
print tau_hdr_on_ns tau_hdr_off_ns i_pd_ua
.endc
.end
""", ["tau_hdr_on_ns", "tau_hdr_off_ns", "i_pd_ua"]


def access_deck():
    """The critical row-and-column deck of the access bench, run here as this bench's own."""
    body = (ROOT / "benches" / "access.sp").read_text()
    body = body.replace(".include ../spice/timing_ctrl.sp\n", "")
    return body.split("\n", 1)[1], ["t_access_ns", "rbl_swing_mv", "read1_margin_mv"]


# ---- runs --------------------------------------------------------------------------------------
def run_ngspice(name, text, names, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}), see {log}")
    for line in proc.stdout.splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    return parse_figures(proc.stdout, names)


def block_params(header, netlist, workdir):
    jobs = {}
    t_deck, t_names = timing_deck()
    a_deck, a_names = access_deck()
    jobs["access"] = (preamble("Isaram model: access", header, netlist) + a_deck, a_names)
    jobs["timing"] = (preamble("Isaram model: timing", header, netlist) + t_deck, t_names)
    c_deck, c_names = column_deck()
    jobs["column"] = (preamble("Isaram model: column", header, netlist) + c_deck, c_names)
    l_deck, l_names = latch_deck()
    jobs["latch"] = (preamble("Isaram model: latch", header, netlist) + l_deck, l_names)
    h_deck, h_names = header_deck()
    jobs["header"] = (preamble("Isaram model: header", header, netlist) + h_deck, h_names)
    # The header's own seed option wins over a later one, so each sample gets a header copy.
    header_text = Path(header).read_text()
    if not re.search(r"\bseed=\d+", header_text):
        raise BenchError("the simulation header sets no seed to replace")
    for k in range(OFFSET_SAMPLES + 1):
        seed = None if k == 0 else k
        sample_header = header
        if seed is not None:
            sample_header = workdir / f"header_seed{seed}.spice"
            sample_header.write_text(re.sub(r"\bseed=\d+", f"seed={seed}", header_text))
        extra, o_deck, o_names = offset_deck(seed)
        jobs[f"offset{k}"] = (preamble(f"Isaram model: offset {k}", sample_header, netlist, extra)
                              + o_deck, o_names)
    with ThreadPoolExecutor(max_workers=NGSPICE_JOBS) as pool:
        futures = {name: pool.submit(run_ngspice, name, text, names, workdir)
                   for name, (text, names) in jobs.items()}
        results = {name: f.result() for name, f in futures.items()}
    return results


def derive(results):
    p = {}
    p.update(results["timing"])
    p.update(results["column"])
    p.update(results["header"])
    lat = results["latch"]
    n = len(LATCH_DV_MV)
    dv = [lat[f"dv{k}_mv"] for k in range(n)]
    td = [lat[f"td{k}_ns"] for k in range(n)]
    to = [lat[f"to{k}_ns"] for k in range(n)]
    for k in range(n):
        if (dv[k] > 0) != (LATCH_DV_MV[k] > 0):
            raise BenchError(f"latch cycle {k}: input {dv[k]:.1f} mV has the wrong sign")
    for side, sign in (("rise", 1), ("fall", -1)):
        pick = [k for k in range(n) if sign * dv[k] > 0]
        p[f"t_dec0_{side}_ns"], p[f"tau_dec_{side}_ns"] = fit_decision([dv[k] for k in pick],
                                                                      [td[k] for k in pick])
        p[f"t_out_{side}_ns"] = sum(to[k] for k in pick) / len(pick)
    p["offset_mean_mv"] = results["offset0"]["offset_mv"]
    p["offset_sigma_mv"] = sigma([results[f"offset{k}"]["offset_mv"]
                                  for k in range(1, OFFSET_SAMPLES + 1)])
    p["vddp_ok_ratio"] = 0.99
    return p


SOURCES = {
    "t_clk_pre_ns": "timing", "t_clk_rwl_ns": "timing", "t_clk_sae_ns": "timing",
    "t_clkf_rwl_ns": "timing", "t_clkf_pre_ns": "timing", "q_read_pc": "timing",
    "i_idle_ua": "timing", "i_read_ua": "column", "i_leak_na": "column", "c_rbl_ff": "column",
    "k_rbl": "column", "k_rref": "column", "t_dec0_rise_ns": "latch", "tau_dec_rise_ns": "latch",
    "t_dec0_fall_ns": "latch", "tau_dec_fall_ns": "latch", "t_out_rise_ns": "latch",
    "t_out_fall_ns": "latch", "offset_mean_mv": "offset0 (no mismatch)",
    "offset_sigma_mv": f"offset1..{OFFSET_SAMPLES} (kit mismatch, seeds 1..{OFFSET_SAMPLES})",
    "tau_hdr_on_ns": "header", "tau_hdr_off_ns": "header", "i_pd_ua": "header",
    "vddp_ok_ratio": "the 99 % level of the header_settle row",
}


def write_params(path, params, corner):
    lines = ["# " + "-" * 76,
             f"# {path.name}   Model parameters, corner {corner}",
             "# " + "-" * 76,
             f"# Written by tools/model_bench.py from its block runs at {corner}.",
             ""]
    width = max(len(k) for k in params)
    for key in SOURCES:
        lines.append(f"{key:<{width}} = {params[key]:.6g}    # {SOURCES[key]}")
    path.write_text("\n".join(lines) + "\n")


def run_model(workdir, params_file, vdd, extra=()):
    vvp = workdir / "isaram_model.vvp"
    if not vvp.exists():
        cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-o", str(vvp),
               str(ROOT / "model/tb_pattern.sv"), str(ROOT / "model/isaram.sv"),
               str(ROOT / "rtl/pd_seq.sv"), f"{KIT_VERILOG}/primitives.v",
               f"{KIT_VERILOG}/sky130_fd_sc_hd.v"]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        if proc.returncode != 0:
            raise BenchError("iverilog failed:\n" + proc.stderr[-2000:])
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_file}", f"+vdd={vdd}", *extra],
                          capture_output=True, text=True, cwd=workdir)
    if proc.returncode != 0 or "$finish called" not in proc.stdout + proc.stderr:
        raise BenchError("model run failed:\n" + (proc.stdout + proc.stderr)[-2000:])
    return parse_figures(proc.stdout, ["model_errors", "model_reads", "model_access_ns",
                                       "model_read_power_uw", "model_rbl_swing_mv",
                                       "model_read1_margin_mv"])


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model_bench: {missing} not set; run it through signoff", file=sys.stderr)
        return 2
    try:
        results = block_params(header, netlist, workdir)
        params = derive(results)
        params_file = workdir / f"isaram_{corner}.params"
        write_params(params_file, params, corner)
        model = run_model(workdir, params_file, vdd)
        if model["model_reads"] != 32:
            raise BenchError(f"model read {model['model_reads']:.0f} words, not 32")
    except BenchError as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 1
    transistors = results["access"]
    error = abs(model["model_access_ns"] - transistors["t_access_ns"]) / transistors["t_access_ns"] * 100
    for key in SOURCES:
        print(f"param_{key} = {params[key]:.6g}")
    print(f"model_access_ns = {model['model_access_ns']:.4f}")
    print(f"transistor_access_ns = {transistors['t_access_ns']:.4f}")
    print(f"access_error_pct = {error:.3f}")
    print(f"model_errors = {model['model_errors']:.0f}")
    print(f"model_rbl_swing_mv = {model['model_rbl_swing_mv']:.2f}")
    print(f"model_read1_margin_mv = {model['model_read1_margin_mv']:.2f}")
    print(f"model_read_power_uw = {model['model_read_power_uw']:.2f}")
    print(f"transistor_rbl_swing_mv = {transistors['rbl_swing_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
