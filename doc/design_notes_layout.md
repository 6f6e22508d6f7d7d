# Isaram design notes: the drawn sense column

Each design failure met while drawing `sense_col`, with its cause and its fix. Figures are from
Magic's extraction of `layout/sense_col.tcl` (capacitance only) unless a note says schematic.
The offset figures come from a private copy of the offset bench with sense_col's new ports,
run through `signoff sim` on a configuration that lists the drawn cell.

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

**Decision delay over the access budget on the extracted column (open).** sense_col_delay, SAE
50% to Q 50% for a 50 mV read 1: 1.51 ns at ss_cold extracted against 1.09 ns on the schematic
(tt 1.03 against 0.75, ff_hot 0.82 against 0.61); the budget is 1.1 ns. Split at ss_cold,
extracted against schematic: SAE to SAEI 0.31 against 0.22 ns, SAEI to XN falling 0.42 against
0.30, XN to SN 0.21 against 0.15, SN to QIB 0.12 against 0.08, QIB to QO 0.20 against 0.15, QO
to Q 0.25 against 0.20. The wiring adds 7 fF to each P node, 6.5 fF to XN and XP, 12.8 fF to SAEI
and 1.1 to 3.1 fF to each node of the latch and output stage, whose gates are of the same
order. The layout keeps every device size, so the row stands in signoff/pending.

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
