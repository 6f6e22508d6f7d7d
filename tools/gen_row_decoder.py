#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_row_decoder.py   Row decoder schematic for xschem
# ----------------------------------------------------------------------------
import argparse
import sys

ROWS = 16

PIN_X, PIN_Y0, PIN_PITCH = -1200, -1600, 40
INPUTS = ["A0", "A1", "A2", "A3", "RDEN", "WREN", "ISO"]
OUTPUTS = [f"RWL{r}" for r in range(ROWS)] + [f"WWL{r}" for r in range(ROWS)]
SUPPLIES = ["VDDP", "VDD", "VSS"]

# predecode columns: inverters and NAND2s 700 apart, a NAND2's second pull-up 300 right
COLUMN_X0, COLUMN_PITCH, PAIR_OFFSET = -800, 700, 300
HIGH_X0 = 2000
INVERTER_P_Y, INVERTER_N_Y = -1600, -1450
NAND_P_Y, NAND_NA_Y, NAND_NB_Y = -1250, -1100, -950

# rows: 800 apart, three device tiers 150 apart
ROW_TITLE_Y0, ROW_Y0, ROW_PITCH, TIER = -600, -500, 800, 150

TITLE = [
    "row_decoder.sch   NAND-NOR row decoder with wordline drivers, generated",
    "The 16 rows are identical: the reasons beside row 0 hold for every row. L = 0.15 unless noted.",
    "VDD: the domain of ISO (a VDD-level signal from pd_seq); no device here connects to it.",
    "A (50%) to row select settled (new sel up and old sel down, 50%): 0.25 ns at tt, 0.35 ns at ss_cold, 0.20 ns at ff_hot.",
]
GENERATED = "Written by tools/gen_row_decoder.py: change the script and run it again, not this file."

# sizing reasons, placed beside the first device of each kind
REASON = {
    "MPA": "MPA0: complement of A0, 1.26 (2x MNA0 for equal edges): AB0 drives 2 predecode NAND2 inputs, 4.5 um of gate",
    "MNA": "MNA0: 0.63, half of MPA0",
    "MPP": "MPP: predecode NAND2 pull-ups 1.0 each: the line rising drops sel of the old row, the slower edge; wider would load A",
    "MNP": "MNP: series pair 1.26 each (the stack halves it): the line drives 4 NOR2 inputs, 4 x (1.26 + 0.63) um of gate",
    "MPS": "MPS: NOR2 series pull-ups 1.26 each (2x MNS, two in series): sel rises about as fast as it falls",
    "MNS": "MNS: NOR2 pull-downs 0.63: sel drives two NAND2 inputs, 4 um of gate",
    "MPR": "MPRa/b: NAND2 pull-ups 1.0 each: the driver inverter has 3.0 um of gate",
    "MNR": "MNRa/b: NAND2 series pair 1.0 each (the stack halves it): rwlb falls about as fast as it rises",
    "MPRD": "MPRD: RWL driver pull-up 2.0: RWL carries 16 read-access gates (W0.42) + 7.2 fF; rise 10-90% 99 ps at tt, 140 ps at ss_cold",
    "MNRD": "MNRD: RWL driver pull-down 1.0, half the PMOS: fall 74 ps at tt, 93 ps at ss_cold",
    "MCR": "MCR: ISO clamp, W0.42 L1.0: holds RWL low in power-down (under 0.1 mV at ff_hot); weak, about 70 uA against an on driver at ff_hot (line stays at 1.86 V), so a driver always wins",
    "MPW": "MPWa/b: NAND2 pull-ups 1.0 each: the driver inverter has 4.5 um of gate",
    "MNW": "MNWa/b: NAND2 series pair 1.0 each (the stack halves it): wwlb falls about as fast as it rises",
    "MPWD": "MPWD: WWL driver pull-up 3.0: WWL carries 32 pass gates (W0.42) + 7.2 fF; rise 104 ps at tt, 146 ps at ss_cold",
    "MNWD": "MNWD: WWL driver pull-down 1.5, half the PMOS: fall 80 ps at tt, 92 ps at ss_cold",
    "MCW": ("MCW: ISO clamp on WWL, W3 L0.15: holds WWL under the pass gates' threshold while VDDP comes up from 0 V "
            "with ISO high, when a driver's pfet (W3) can conduct for a moment before its input has followed VDDP; "
            "W0.42 L1 lost that race at ff_hot and the glitch wrote rows whose bitlines were still at 0 V. ISO is "
            "high only while the enables are held low, so it meets a driver only then"),
}


class Schematic:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y, size):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, rotation, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 {{name=l{self.labels} lab={net}}}")

    def mos(self, kind, x, y, name, width, top, gate, bottom, length="0.15", reason=None):
        """A kit 1.8 V transistor with a label on each pin; top is the source of a pfet, the drain of an nfet."""
        model = {"p": "pfet_01v8", "n": "nfet_01v8"}[kind]
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={length} W={width} nf=1 mult=1 model={model} spiceprefix=X}}")
        body = "VDDP" if kind == "p" else "VSS"
        self.label(x + 20, y - 30, 2, top)
        self.label(x - 20, y, 0, gate)
        self.label(x + 20, y + 30, 2, bottom)
        self.label(x + 20, y, 2, body)
        if reason:
            self.text(reason, x + 60, y - 10, 0.15)


def pins(sheet):
    ports = ([("ipin", net) for net in INPUTS] + [("opin", net) for net in OUTPUTS]
             + [("iopin", net) for net in SUPPLIES])
    for number, (symbol, net) in enumerate(ports, 1):
        y = PIN_Y0 + (number - 1) * PIN_PITCH
        sheet.lines.append(f"C {{devices/{symbol}.sym}} {PIN_X} {y} 0 0 {{name=p{number} lab={net}}}")


def inverters(sheet):
    for bit in range(4):
        x = COLUMN_X0 + bit * COLUMN_PITCH
        first = bit == 0
        sheet.mos("p", x, INVERTER_P_Y, f"MPA{bit}", "1.26", "VDDP", f"A{bit}", f"AB{bit}",
                  reason=REASON["MPA"] if first else None)
        sheet.mos("n", x, INVERTER_N_Y, f"MNA{bit}", "0.63", f"AB{bit}", f"A{bit}", "VSS",
                  reason=REASON["MNA"] if first else None)


def predecode(sheet):
    """PL<k> = NAND(A1', A0') and PH<k> = NAND(A3', A2'), each input true or complemented by k."""
    for half, x0, low, high in (("L", COLUMN_X0, 0, 1), ("H", HIGH_X0, 2, 3)):
        for k in range(4):
            x = x0 + k * COLUMN_PITCH
            first = half == "L" and k == 0
            low_in = f"A{low}" if k & 1 else f"AB{low}"
            high_in = f"A{high}" if k & 2 else f"AB{high}"
            line, stack = f"P{half}{k}", f"np{half.lower()}{k}"
            sheet.mos("p", x, NAND_P_Y, f"MPP{half}{k}a", "1.0", "VDDP", low_in, line,
                      reason=REASON["MPP"] if first else None)
            sheet.mos("p", x + PAIR_OFFSET, NAND_P_Y, f"MPP{half}{k}b", "1.0", "VDDP", high_in, line)
            sheet.mos("n", x, NAND_NA_Y, f"MNP{half}{k}a", "1.26", line, high_in, stack,
                      reason=REASON["MNP"] if first else None)
            sheet.mos("n", x, NAND_NB_Y, f"MNP{half}{k}b", "1.26", stack, low_in, "VSS")


def row(sheet, r):
    y = ROW_Y0 + r * ROW_PITCH
    low, high = f"PL{r % 4}", f"PH{r // 4}"
    sel = f"sel{r}"
    why = REASON if r == 0 else {}
    sheet.text(f"row {r}: {sel} = NOR({low}, {high})", PIN_X, ROW_TITLE_Y0 + r * ROW_PITCH, 0.2)

    # row select NOR2
    sheet.mos("p", -800, y, f"MPS{r}a", "1.26", "VDDP", low, f"ns{r}", reason=why.get("MPS"))
    sheet.mos("p", -800, y + TIER, f"MPS{r}b", "1.26", f"ns{r}", high, sel)
    sheet.mos("n", -800, y + 2 * TIER, f"MNS{r}a", "0.63", sel, low, "VSS", reason=why.get("MNS"))
    sheet.mos("n", -500, y + 2 * TIER, f"MNS{r}b", "0.63", sel, high, "VSS")

    # read wordline: NAND2, driver, clamp
    sheet.mos("p", -100, y, f"MPRa{r}", "1.0", "VDDP", sel, f"rwlb{r}", reason=why.get("MPR"))
    sheet.mos("p", 200, y, f"MPRb{r}", "1.0", "VDDP", "RDEN", f"rwlb{r}")
    sheet.mos("n", -100, y + TIER, f"MNRa{r}", "1.0", f"rwlb{r}", sel, f"nr{r}", reason=why.get("MNR"))
    sheet.mos("n", -100, y + 2 * TIER, f"MNRb{r}", "1.0", f"nr{r}", "RDEN", "VSS")
    sheet.mos("p", 600, y, f"MPRD{r}", "2.0", "VDDP", f"rwlb{r}", f"RWL{r}", reason=why.get("MPRD"))
    sheet.mos("n", 600, y + TIER, f"MNRD{r}", "1.0", f"RWL{r}", f"rwlb{r}", "VSS", reason=why.get("MNRD"))
    sheet.mos("n", 600, y + 2 * TIER, f"MCR{r}", "0.42", f"RWL{r}", "ISO", "VSS", length="1.0",
              reason=why.get("MCR"))

    # write wordline: NAND2, driver, clamp
    sheet.mos("p", 1300, y, f"MPWa{r}", "1.0", "VDDP", sel, f"wwlb{r}", reason=why.get("MPW"))
    sheet.mos("p", 1600, y, f"MPWb{r}", "1.0", "VDDP", "WREN", f"wwlb{r}")
    sheet.mos("n", 1300, y + TIER, f"MNWa{r}", "1.0", f"wwlb{r}", sel, f"nw{r}", reason=why.get("MNW"))
    sheet.mos("n", 1300, y + 2 * TIER, f"MNWb{r}", "1.0", f"nw{r}", "WREN", "VSS")
    sheet.mos("p", 2000, y, f"MPWD{r}", "3.0", "VDDP", f"wwlb{r}", f"WWL{r}", reason=why.get("MPWD"))
    sheet.mos("n", 2000, y + TIER, f"MNWD{r}", "1.5", f"WWL{r}", f"wwlb{r}", "VSS", reason=why.get("MNWD"))
    sheet.mos("n", 2000, y + 2 * TIER, f"MCW{r}", "3", f"WWL{r}", "ISO", "VSS", reason=why.get("MCW"))


def schematic():
    sheet = Schematic()
    pins(sheet)
    sheet.text(GENERATED, PIN_X, -1940, 0.25)
    for number, words in enumerate(TITLE):
        sheet.text(words, PIN_X, -1900 + 40 * number, 0.25)
    inverters(sheet)
    predecode(sheet)
    for r in range(ROWS):
        row(sheet, r)
    return "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the row decoder's xschem schematic.")
    parser.add_argument("--out", default="-", help="file to write; '-' for standard output")
    args = parser.parse_args()
    text = schematic()
    if args.out == "-":
        sys.stdout.write(text)
    else:
        with open(args.out, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
