# ----------------------------------------------------------------------------
# test_offset_share.py   Offset shares by device group
# ----------------------------------------------------------------------------
import math

import pytest

from tools.offset_share import (BenchError, cap_sigma, classify, instrument, parse_figures,
                                shares, vt_sigma)

FLAT = """* extracted
.subckt sense_col PRE_B VREF RBL RBLN RREF SAE ISO Q VDDP VDD VSS
X0 VREF PRE_B RREF VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X1 xsa_xp xsa_saei VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.14 ps=1.29 w=1 l=1
X17 RBL VDD sky130_fd_pr__cap_mim_m3_1 l=8.6 w=1.86 l=8.6 w=1.86
X18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=7.0 ps=66.46 w=2 l=1
X19 xsa_p2 RREF xsa_t VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X20 xsa_t xsa_saei VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X31 VDDP xsa_xp xsa_xn VDDP sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X56 xsa_p1 xsa_xp xsa_xn VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X66 xsa_sn xsa_xn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
.ends
.subckt other A B
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


# ---- kit mismatch --------------------------------------------------------------------------------
def test_vt_sigma_known_values():
    # pfet: the constant over the root of the area; nfet: times the kit's size factors
    assert vt_sigma("sky130_fd_pr__pfet_01v8", 2, 0.5) == pytest.approx(5.856e-3, rel=1e-9)
    factor = (0.008 * 8 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 4 + 0.999)
    assert vt_sigma("sky130_fd_pr__nfet_01v8", 4, 1) == pytest.approx(3.356e-3 / 2 * factor,
                                                                       rel=1e-9)
    assert vt_sigma("sky130_fd_pr__nfet_01v8", 4, 1) < vt_sigma("sky130_fd_pr__nfet_01v8", 1, 1)


def test_cap_sigma_known_value():
    assert cap_sigma(2, 8) == pytest.approx(4.7e-3 / 4, rel=1e-9)


def test_bad_sizes_fail():
    with pytest.raises(BenchError):
        vt_sigma("sky130_fd_pr__nfet_01v8", 0, 1)
    with pytest.raises(BenchError):
        vt_sigma("sky130_fd_pr__nfet_03v3_nvt", 1, 1)
    with pytest.raises(BenchError):
        cap_sigma(-1, 1)


# ---- groups ----------------------------------------------------------------------------------------
def test_classify_flat_and_schematic_names():
    assert classify("sky130_fd_pr__nfet_01v8", "xsa_p2", "RREF", "xsa_t") == "pair"
    assert classify("sky130_fd_pr__nfet_01v8", "P1", "RBL", "T") == "pair"
    assert classify("sky130_fd_pr__nfet_01v8", "XN", "XP", "P1") == "latch_n"
    assert classify("sky130_fd_pr__pfet_01v8", "XN", "XP", "VDDP") == "latch_p"
    assert classify("sky130_fd_pr__pfet_01v8", "SN", "XN", "VDDP") == "rest"
    assert classify("sky130_fd_pr__pfet_01v8", "P1", "SAEI", "VDDP") == "reset"
    assert classify("sky130_fd_pr__nfet_01v8", "T", "SAEI", "VSS") == "tail"
    assert classify("sky130_fd_pr__pfet_01v8", "RREF", "PRE_B", "VREF") == "reference"
    assert classify("cap", "", "RREF", "") == "reference"
    assert classify("sky130_fd_pr__nfet_01v8", "VSS", "VSS", "VSS") is None


# ---- netlist -----------------------------------------------------------------------------------------
def test_instrument_puts_a_source_on_each_gate():
    text, elements = instrument(FLAT)
    names = [e["name"] for e in elements]
    assert "sense_col.X18" not in names
    assert "sense_col.X17" in names
    assert len(elements) == 8
    k = names.index("sense_col.X19")
    assert f"X19 xsa_p2 RREF_ps{k} xsa_t VSS sky130_fd_pr__nfet_01v8" in text
    assert f"Vps{k} RREF_ps{k} RREF {{ps{k}}}" in text
    c = names.index("sense_col.X17")
    assert f"w={{1.86*(1+ps{c})}}" in text and "w=1.86 " not in text.split("X17", 1)[1][:80]
    assert "X1 A B VSS VSS" in text


def test_instrument_without_the_cell_fails():
    with pytest.raises(BenchError):
        instrument(".subckt other A B\nX1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_instrument_with_a_group_missing_fails():
    lines = [ln for ln in FLAT.splitlines() if not ln.startswith("X20 ")]
    with pytest.raises(BenchError):
        instrument("\n".join(lines))


# ---- shares ----------------------------------------------------------------------------------------
def test_shares_central_difference_and_sum_of_squares():
    elements = [{"name": "a", "group": "pair"}, {"name": "b", "group": "pair"},
                {"name": "c", "group": "reset"}]
    # shifts of 3 and -4 mV in the pair, 1 in the reset devices; the order of up and dn matters
    results = {"up0_mv": 4.0, "dn0_mv": -2.0, "up1_mv": -5.0, "dn1_mv": 3.0,
               "up2_mv": 1.5, "dn2_mv": -0.5}
    per, groups, total = shares(elements, results)
    assert [p["shift_mv"] for p in per] == [3.0, -4.0, 1.0]
    assert groups["pair"] == pytest.approx(5.0)
    assert groups["reset"] == pytest.approx(1.0)
    assert groups["tail"] == 0.0
    assert total == pytest.approx(math.sqrt(26.0))


def test_shares_missing_figure_fails():
    with pytest.raises(BenchError):
        shares([{"name": "a", "group": "pair"}], {"up0_mv": 1.0})


def test_parse_garbled_fails():
    with pytest.raises(BenchError):
        parse_figures("up0_mv = 1.2.3\n", ["up0_mv"])
    with pytest.raises(BenchError):
        parse_figures("up0_mv = nan\n", ["up0_mv"])
