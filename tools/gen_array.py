#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_array.py   Bitcell array netlist with estimated wire loads
# ----------------------------------------------------------------------------
import sys

# ---- geometry ------------------------------------------------------------------------------
# The bitcell is not drawn: a thin 8T cell on the kit's logic rules is taken as 8 tracks of
# 0.46 um wide, so that two columns make the drawn sense column's pitch.
ROWS, COLS = 16, 16
PITCH_X    = 3.68        # um, along the wordline
PITCH_Y    = 2.0         # um, along the bitline
C_PER_UM   = 0.15        # fF/um, metal1/metal2 line with fringe and neighbour coupling
WBL_ROUTE  = 10.0        # um, write bitline from the array edge to its write driver


def ff(x):
    return f"{x:.2f}f"


def text():
    c_wl = COLS * PITCH_X * C_PER_UM
    c_bl = ROWS * PITCH_Y * C_PER_UM
    c_wbl = (ROWS * PITCH_Y + WBL_ROUTE) * C_PER_UM
    pins = ([f"RWL{r}" for r in range(ROWS)] + [f"WWL{r}" for r in range(ROWS)]
            + [f"WBL{c}" for c in range(COLS)] + [f"WBLB{c}" for c in range(COLS)]
            + [f"RBL{c}" for c in range(COLS)] + ["VDD", "VSS"])

    # ---- banner and load estimates ---------------------------------------------------------
    rule = "* " + "-" * 76
    out = [rule, "* array.sp   16 x 16 bitcell8t array, generated", rule,
           "* Written by tools/gen_array.py; edit the script, not this file.",
           "* Row r is word r, column c is bit c. Wire loads are estimates before layout:",
           f"*   wordline  (RWL, WWL)   {COLS} x {PITCH_X} um = {COLS * PITCH_X:.1f} um   {ff(c_wl)} each",
           f"*   read bitline (RBL)     {ROWS} x {PITCH_Y} um = {ROWS * PITCH_Y:.1f} um   {ff(c_bl)} each",
           f"*   write bitlines         {ROWS * PITCH_Y:.1f} um + {WBL_ROUTE:.0f} um to the driver    {ff(c_wbl)} each",
           "* Wire resistance (metal1, some 40 ohm end to end) is left out: under 1 ps with these loads."]

    # ---- subcircuit line -------------------------------------------------------------------
    lines = [".subckt array"]
    for p in pins:
        if len(lines[-1]) + len(p) + 1 > 100:
            lines.append("+")
        lines[-1] += " " + p
    out += lines

    # ---- cells -----------------------------------------------------------------------------
    for r in range(ROWS):
        out.append(f"* row {r}")
        for c in range(COLS):
            out.append(f"xr{r}c{c} WWL{r} RWL{r} WBL{c} WBLB{c} RBL{c} VDD VSS bitcell8t")

    # ---- wire loads ------------------------------------------------------------------------
    out.append("* wordline wire loads")
    for r in range(ROWS):
        out.append(f"Cw_rwl{r} RWL{r} VSS {ff(c_wl)}")
        out.append(f"Cw_wwl{r} WWL{r} VSS {ff(c_wl)}")
    out.append("* bitline wire loads")
    for c in range(COLS):
        out.append(f"Cw_rbl{c} RBL{c} VSS {ff(c_bl)}")
        out.append(f"Cw_wbl{c} WBL{c} VSS {ff(c_wbl)}")
        out.append(f"Cw_wblb{c} WBLB{c} VSS {ff(c_wbl)}")
    out.append(".ends array")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.stdout.write(text())
