# Isaram design notes: the drawn sense column

Each design failure met while drawing `sense_col`, with its cause and its fix. Figures are from
Magic's extraction of `layout/sense_col.tcl` (capacitance only) unless a note says schematic.
The offset figures of the first cut come from a private copy of the offset bench with
sense_col's new ports, run through `signoff sim` on a configuration that lists the drawn cell.
From the replica ports on, they come from the `offset` bench (then named sense_col_offset), run the same way on a
private configuration that holds the five corners of the specification and the four crossings
(`x_ss_cold`, `x_ff_hot_low`, `x_ss_pass_low`, `x_ff_pass_high`); no mismatch.

**Trip point +27 mV after extraction, from clock nets coupling unequally into XN and XP.**
First complete layout, offset bench at tt, no mismatch: trip_mv = +27.4 on the extracted column
against -0.03 on the schematic. With every extracted capacitor removed from the same netlist the
trip point was -0.2 mV, so the devices were symmetric and the wiring was not. Removing only the
SAEI couplings to XN and XP gave -9.3 mV, and removing every SAEI, SAE, SAEB and PRE_B coupling
to XN and XP gave -2.5 mV. Cause: the two-level crossing of XN and XP to M3's and M4's gates put
XN's crossing 0.3 um under the SAEI bar that feeds the tail and XP's 0.7 um under it (SAEI to
XN 1.37 fF, to XP 0.95 fF), and the local SAE driver stood beside the XP buffer (SAE to XP
0.155 fF against 0.035 fF to XN, SAEB 0.068 against 0.010). SAEI, SAE and SAEB switch at the
decision, so an unequal share lands on the latch as a differential kick: about 90 mV of trip
point for each fF of unequal SAEI coupling. Fix: M3 and M4 are contacted below and the crossing
sits under them, equally far from the SAEI bar for both nets; the SAE driver has its own row at
the bottom of the cell, and SAEI comes up on the axis between the two mirrored latch buffers.
Then SAEI to XN 0.993 fF and to XP 1.015 fF, and no SAE or SAEB coupling to XN or XP above
0.01 fF. Trip point (extracted against schematic): -0.60 against -0.03 mV at tt, +3.04 against
+2.43 at ss_cold, -5.83 against -7.80 at ff_hot.

**LVS kept the input pair's dummies.** The first input column shared one diffusion between each
active strip and its end dummies, whose gates sat on VSS and whose source and drain were both P1
(or P2). netgen saw 19 nfets in the layout against 17 in the schematic: a dummy whose gate is on
another net is not a shorted device. Fix: the three dummies have their own diffusion, 0.27 um from
the strips, with gate, source and drain all on VSS; netgen drops them, and each P node now has
one diffusion end in each strip, so P1 and P2 carry the same junction (7.10 and 7.14 fF of
wiring).

**SAEI shorted to XN and XP through poly.** Moving M3 and M4 up under the tail's gate contacts
made M3's gate poly touch the head of M7's poly contact: LVS found XN, XP and SAEI as one net.
Fix: M3 and M4 0.25 um lower, so their gate ends keep 0.21 um from the tail's contact heads.

**Decision delay over the access budget on the extracted column (stretch row).**
sense_col_delay, SAE 50% to Q 50%, the slower of a 50 mV read 1 and a read 0: 1.50 ns at
ss_cold extracted against 1.09 ns on the schematic (tt 1.03 against 0.75, ff_hot 0.82 against
0.61); the budget is 1.1 ns. Split at ss_cold, extracted against schematic: SAE to SAEI 0.31
against 0.22 ns, SAEI to XN falling 0.42 against 0.30, XN to SN 0.21 against 0.15, SN to QIB
0.12 against 0.08, QIB to QO 0.20 against 0.15, QO to Q 0.25 against 0.20. The wiring adds 7 fF
to each P node, 6.5 fF to XN and XP, 12.4 fF to SAEI and 1 to 3 fF to each node of the latch and
output stage, whose gates are of the same order. To find a wire worth shortening, the extracted
capacitors of one group of nets at a time were deleted from the netlist (ss_cold, read 1 and
read 0 against 1.50 and 1.49 ns): SAEI 1.43, P1 and P2 1.45, XN and XP 1.42, SN and RN 1.43 and
1.42, QIB 1.44 and 1.33, QO and QOB 1.41 and 1.42, Q 1.48, QI to QIB alone 1.49 and 1.43; every
node of the SR latch and output stage together 1.28. No single wire holds more than 0.09 ns and
even a cell with no wire at all would sit at the schematic's 1.09 ns, so the layout keeps its
routes and every device size, and the row is printed as a stretch row at the access budget.
Meeting it needs stronger buffers, SR latch and output stage, which is a change of the
schematic.

**The MIM generator's contact column does not fit a 7.36 um pitch at the first cut's shapes.**
Magic's sky130_fd_pr__cap_mim_m3_1 generator always draws a via3 column to the bottom plate, 1.4 um
right of the capacitor. A 7.5 um CVR with its column is 9.2 um wide, and two 4 x 4 um capacitors
side by side do not fit either. Fix (schematic changed to match): CVR 4.8 x 11.72 um (56.3 um2,
the first cut's area within 0.1%), CRA and CRB 1.86 x 8.6 um (16.0 um2 each), mirrored so that
their contact columns meet on the axis. Their perimeter adds about 1 fF to each of CRA and CRB,
equally.

**Traps of the device generators in a script.** With `units microns` set, the generators'
contact procedures read the box in the wrong unit and draw no metal1 on any contact: keep
`units internal` while a generator runs. For a gate length under 0.26 um and more than one
finger, the nfet and pfet generators place the gate contacts alternately above and below,
whatever topc and botc say: the tail is two one-finger devices mirrored about the axis.

**Nominal trip point walked with the cap corner while CREF stood for the array's side.** CREF, a
2 x 2 um MIM from RREF to VSS, stood for the 16 read-port drains and the array's wire on RBL.
The MIM follows the kit's cap corner and the drains follow the transistor corner, so the two
lines' shares to VSS drifted apart at the crossings: schematic offset bench, no mismatch,
-8.0 mV at ff_hot, +9.4 at x_ff_pass_high and -10.3 at x_ss_pass_low. Fix: CREF is gone and RREF
carries off nfets of the read port's size (W 0.42, L 0.15, gate, source and body on VSS) in three
rows above the precharge, two to a shared source, each with a drain of its own of 0.42 x 0.29 um
as the array's port. A row pair shares a poly bar that takes its gates to VSS, and a tap runs
between row pairs. RREF rises from MREF's drain through every row on metal2, the mirror of RBL's
entry from the array.

**Replica count: the drain straps carry as much as the array's wire.** The schematic offset bench
suggested 32 ports. Extracted, 32 ports put the trip point at +16.2 mV at tt: the metal1 straps
over the drains (0.40 um wide at first), the contacts and the metal2 riser gave RREF 8.6 fF of
wiring to VSS against RBL's 3.5 fF. Straps of 0.23 um gave +14.5 mV, 16 ports in one row pair
-7.7 mV, 22 ports +1.8 mV, 24 ports +4.8 mV. Fix: 20 ports in rows of 8, 8 and 4, every drain
strap as long as a full row's, with 6.9 fF of RREF wiring to VSS. Trip point (offset_mv, mV) over
the nine corners:

| tt   | ss_cold | ff_hot | fs_cold | sf_hot | x_ss_cold | x_ff_hot_low | x_ss_pass_low | x_ff_pass_high |
|------|---------|--------|---------|--------|-----------|--------------|---------------|----------------|
| 0.32 | 0.90    | -0.04  | -1.45   | -0.46  | 0.82      | 0.00         | 0.74          | 0.60           |

The cell grew by the 3.37 um of the port rows to 7.36 x 49.77 um (366.3 um2). DRC and LVS are
clean; the decision delay did not move (1.50 ns at ss_cold).

**On the schematic alone the trip point is now -17.9 mV at tt.** The schematic holds the 20 ports
and none of their straps' 3.4 fF, so its RREF is the lighter line (schematic offset bench, tt).
The macro's offset bench, which still takes sense_col through the hand-written level with 3 fF
of wire on each input, gives -16.0 mV nominal and a mean of -16.7 mV over 30 samples at tt, so
its offset_mean row (5 mV either way) misses while the macro runs the schematic. Fix: the macro
must simulate the drawn cell (its extraction carries the straps), or the hand-written level
must add about 3.4 fF on RREF for the straps as long as it stands in.

**A second-row cell reads 30 mV off unless its RBLN track loads its RREF.** The second row takes
its RBL from the first row's RBLN feed-through, a 50 um metal2 track between two VSS shields.
Two cells on one offset bench, the second one's RBL on the first one's RBLN, tt: with the second
cell's own RBLN left on a precharged source, its trip point was -28.9 mV. Fix: RREF is a port,
labelled on metal1 at the right end of the top replica row's drain strap (x 5.83 um, 0.38 um
left of the VSS shield's axis, y 49.05 um from the bottom edge), and the level above ties each
second-row cell's RBLN to it there by metal1 under the shield. With that tie the second-row cell
reads +0.62 mV at tt, +1.03 at ss_cold and +0.55 at ff_hot, against +0.32, +0.90 and -0.04 for a
first-row cell.

**VREF fell 5.08 mV behind a fast supply step at the low-passive crossing.** The vref_step bench
on the extracted column gave vref_step_loss = 5.08 mV at x_ss_pass_low, where the MIMs are at
their smallest, against a bound of 5 mV. CVR cannot grow within the pitch. Fix: CVR2, a second
MIM of 4.8 x 3.2 um (15.4 um2, so VREF has 27% more MIM area to VDD), below CRA and CRB over the
cross-coupled pfets. Its bottom plate is the VDD plate, now carried down to y 15.4 um from the
bottom edge. Its top plate reaches CVR's by a metal4 strap down the left edge, beside CRA. A
strap nearer the axis would pass between the RBL link and the contact column of CRA and CRB,
where the gap is 0.87 um and a metal4 wire with its two spacings needs 0.9 um. The mirror strap
at the right edge, beside CRB, is tied to VDD at CVR2's contact column. In the extraction RBL gains 1.06 fF to VREF and RREF gains
1.09 fF to VDD. The cell keeps its size, 7.36 x 49.77 um.

**A VREF strap beside each line slowed VREF's settling between reads.** With both edge straps
on VREF and CVR2 3.0 um long, reads_loss_mv was 0.968 at ss_cold (0.782 before CVR2) and the step
loss 4.60 mV at x_ss_pass_low. Copies of the extracted netlist at ss_cold, run alone in ngspice,
split the cause. The new wiring without CVR2 gave 0.870 mV and CVR2 without the straps 0.846.
Of the wiring, RBL's new coupling to VREF alone gave 0.809 mV with a step loss of 3.82 mV, and
RREF's alone 0.814 mV with 3.88 mV (3.86 mV before). RBL is held at VDD while the step comes, so
its coupling helps VREF follow, and RREF's does not. Fix: the right strap is tied to VDD, which
gave 0.922 mV and 4.49 mV at the same length. A metal5 strap on the axis instead of both edge
straps gave 0.911 mV but a step loss of 4.68 mV, because it drops RBL's coupling.

The vref_step bench on the extracted column with CVR2 4.8 x 3.2 um gave the following (mV).

| Corner         | vref_step_loss | reads_loss_mv |
|----------------|----------------|---------------|
| x_ss_pass_low  | 4.46           | 0.50          |
| ss_cold        | 3.35           | 0.93          |
| fs_cold        | 4.30           | 0.54          |
| sf_hot         | 3.57           | 0.79          |
| tt             | 4.03           | 0.51          |

The offset bench (`signoff sim signoff/isaram.toml offset --samples 0`, extracted column) puts the
nominal trip point at 0.46 mV at tt, 0.96 at ss_cold and 0.13 at ff_hot, against 0.32, 0.90 and
-0.04 without CVR2. The VDD plate over the latch adds 0.82 fF to SAEI and 0.38 fF to each of XN
and XP, and the decision delay at ss_cold moved from 1.503 to 1.518 ns (sense_col configuration).
DRC and LVS are clean.
