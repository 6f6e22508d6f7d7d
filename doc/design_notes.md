# Isaram design notes

Each design failure met while building the macro, with its cause and its fix. Every figure
names the run that made it and says whether it comes from the schematic or from the drawn
sense column's extraction (Magic, capacitance only). Sections 1 to 6 were met on the schematic
before the sense column was drawn.

## 1. Sense column, schematic

**Trip point moved 54 mV by 3 fF of line mismatch.** First cut: RBL and RREF each about 16 fF
(the reference capacitor CREF 10.5 fF), input pair W 2 L 1. Offset bench at tt, no mismatch:
offset_mv = +54; with CREF 7.7 fF: -12. Cause: at SAE the tail pulls the pair's sources from
about 1.3 V to 0, and each 11 fF input gate kicks its floating line down by some 600 mV; the
kick divides by the line's own capacitance, so the trip point moves about 20 mV for each fF of
difference between the two lines. Fix: both lines carry a kit MIM capacitor of about 35 fF
(CRA on RBL, CRB on RREF, identical), and CREF (8 fF) stands in for the read ports and array
wire that only RBL has. Lines now about 54 fF each (ac run of the offset bench's column:
53.95 and 53.92 fF), kick about 0.25 V, nominal offset -0.2 mV, sensitivity about 4 mV/fF.
CRA and CRB return to VDD, so RBL's and RREF's shares to VDD and to VSS match, and a supply
step while both float stays common mode.

**Offset sigma about 12 mV with a 3.4 mV input pair.** Six fixed-seed mismatch samples of the
offset bench at tt (dev runs, seeds 11-16): sigma about 12 mV with latch devices W 1 L 0.3 and
reset devices W 0.42 L 0.15. Cause: the four reset pfets S1-S4 still conduct while the tail
turns on (SAE between the nfet threshold and VDD minus the pfet threshold), and a minimum pfet's
threshold sigma in this kit is about 14 mV, so their mismatched currents land straight on the
latch and pair nodes during the integration. Fix: S1-S4 W 1 L 1, cross-coupled devices W 2
L 0.5, input pair W 4 L 1 (kit threshold sigma 1.7 mV a device). The same six seeds plus one
(11-17) then gave -4.2, -6.0, -2.2, +0.5, -2.5, +4.4, +6.5 mV: sigma about 4.5 mV. The CI
figure (30 samples) is in the README.

**Output stage leaked 108 nA at ff_hot with ISO high.** sa_iso bench, dev run at ff_hot:
i_vdd_max_na = 108 with standard-Vt pfets on the VDD side. Cause: the off pfets of the
isolation NOR and of the output driver (W 1.68) leak at 1.98 V and 85 C; 16 columns would take
1.7 uA of the 5 uA power-down budget. Fix: every VDD-side pfet of the sense amp is high-Vt
(pfet_01v8_hvt): 2.8 nA at ff_hot.

**A stored 1 read as 0 at ss_cold with 60 mV of margin at SAE.** Access bench at ss_cold,
schematic, after the sense delay was cut to one cell: Q15 never rose for the read of row 14,
though V(RBL) - V(RREF) was +94 mV at SAE's 50% point. Cause: the shared SAE net carried the
tail and the four 1 um2 reset gates of all 16 sense amps (about 560 fF) from one buf_8, so at
ss_cold it rose over about 1 ns; the reset devices and the tail conducted together for most of
it, and the falling P1/P2 nodes, coupled through the cross-coupled nfets' gates, pushed the
latch the wrong way before the pair's current could. The offset bench, with one sense amp on
a sharp SAE, never showed it. Fix: each sense amp buffers SAE itself (two inverters, the
second W 1/2), so its edge is about 0.1 ns at every corner; the same bench then read row 14
correctly with 78.5 mV of margin and t_access_ns = 3.86 at ss_cold.

**Dev runs did not match signoff's.** The same deck gave Q15 rising in a plain ngspice run and
not rising under `signoff sim`. Cause: signoff's ngspice start-up sets HSPICE compatibility
(ngbehavior=hsa), which the plain runs did not. Fix: every dev run of a block now uses the
same start-up lines as signoff's runs.

## 2. Timing

**WEN pulsed at the edge after a write.** timing_ctrl alone at tt: WEN = wr_q & CLK reached
1.48 V for about 0.4 ns at the read after a write, because wr_q falls one clock-to-Q after
CLK rises. Fix: WEN = wr_q & CLK & CLKw, CLKw being CLK through three delay cells, longer than
the flop's clock path and clock-to-Q; the glitch is then below 12 uV at tt, ss_cold, ff_hot.

**The kit's dlygate4sd3_1 stops ngspice at ss_cold.** Its L 0.5 high-Vt pfet fails the model's
parameter check, which aborts the run. Fix: the delay cells are clkdlybuf4s25_1.

**Decode-to-enable margin and sense delay larger than needed.** Access bench, schematic: with
five delay cells before the enables and two before SAE, dec_en_margin_ps was 931 at ss_cold
and 404 at ff_hot, the read-0 swing at SAE 1267 mV at ss_cold, t_access_ns 4.76. Fix: the
enables take CLKw itself and SAE one cell after RDEN; the figures after it are in the README.

## 3. pd_seq generator

**Case-folded net names shorted a port driver.** yosys named the state flop's output `iso`
beside the port `ISO`; SPICE folds case, so the first generated netlist joined the input and
output of the port's buf_4 (the same for hdr_b). Fix: tools/yosys2spice.py compares names
without case and renames a clashing net `<name>_n<bit>`; a test covers it.

## 4. Row decoder and header

First-cut runs of each block alone, at tt unless named.

**Header leaked 56 uA at ff_hot.** Four pfets of W 300 at L 0.15: the kit's L 0.15 bin leaks
about 47 nA/um at ff_hot. Fix: L 0.18 (0.16 nA/um): 0.19 uA with HDR_B high and VDDP at 0 V.

**ISO clamps fought a live driver.** W 0.42 L 0.5 clamps drew about 88 uA and pulled an on
RWL down to 1.61 V at tt. ISO is never high while an enable is, but a clamp must not be able
to fight: fix, L 1.0 (the driver keeps the line at 1.86 V at ff_hot if the two ever meet).

**Row select fell slowly at ss_cold.** With minimum NOR pull-downs sel fell in 0.39 ns at
ss_cold; widening them and narrowing the predecode pull-ups moved the delay to the rising
select. Fix: the balanced set in the schematic, 0.35 ns select-settled at ss_cold.

**PMOS drain and source were swapped in the first schematics.** The pin points of the kit's
pfet symbol (source at the top) were taken as the nfet's. Harmless with one finger, but the
netlist read wrong and junction areas would be wrong with fingers. Fix: labels moved in
bitcell8t and write_driver.

## 5. Benches

**write_margin tried malformed pulses.** Its first WWL source had 0.2 ns edges, so pulses
shorter than 0.2 ns gave non-increasing PWL times. Fix: a PWL with 20 ps edges and a floor on
the flat top.

## 6. Power-down and wake

**A wake from a collapsed VDDP wrote random rows.** Wake bench after the header got its VDDP
discharge: at tt, ss_cold and ff_hot the first read after wake was wrong. Cause: a VDDP that
comes up from 0 V leaves every flop of timing_ctrl in a random state; with CLK high at E0 a
wr_q that woke at 1 opened WEN and WREN before ISO fell. Fix: the access flops rd_q and wr_q
are the kit's dfrtp_1, reset while ISO is high (timing_ctrl gains the ISO pin). The same bench
then read every word at tt and ss_cold (t_wake_ns 161.2 and 162.6).

**Rows lost their data at ff_hot during the wake.** Wake bench at ff_hot after that fix: the
first read right, then 144 wrong bits in 16 words, whole words read as 5555, aaaa, ffff or
0000. Cause: as the header brings VDDP up from 0 V within nanoseconds, a wordline driver's
W 3 pfet conducts for a moment before its input has followed VDDP, and the W 0.42 L 1 ISO
clamp could not hold WWL down; the cells were opened onto write bitlines still near 0 V.
Fix: the WWL clamps are W 3 L 0.15 (ISO is high only while every enable is held low, so they
meet a driver only in that moment). Wake at ff_hot then: 0 errors, t_wake_ns 160.7.

**Words lost over a wake from a collapsed VDDP.** Clean-clone CI run (schematic), wake bench
with the W 3 WWL clamps: ff_hot and sf_hot read every word back; tt lost rows 12, 10, 9 and 8
(read as ffff, ffff, ffff and aaaa), ss_cold rows 1, 3, 12 and 11 (each read as its inverse),
and at fs_cold the first read after the wake was already wrong (cells of rows 1 and 8 had
flipped, so it gave no wake time). Saving the wordlines, write bitlines and cell nodes
(`signoff sim` of the wake at tt and fs_cold with extra .save lines, not committed) showed no
wordline above 7 mV, yet cells flipping within one time step of about 0.9 ns in which the
header took VDDP from 0 to 1.8 V; a cell node stood at 1.95 V, above VDD, at the next point.
With a breakpoint every 10 ps over that window (same run otherwise, 6641 points instead of a
few) tt read every word back and none of the ten saved cell nodes moved by more than 5 mV: the loss was the solver
stepping across a sub-nanosecond VDDP step, not the circuit. A throwaway leaf deck (not committed) of the
decoder, the write drivers and the array through a 0.1 ns VDDP ramp kept every bit too. Cause, on the
design side: the buf_4 drove the 1200 um of header gates hard, so VDDP rose in well under 1 ns
with a peak of about 30 mA from VDD, a step the supply of a chip should not see either. Fix:
the header is soft-started, a 0.35 x 20 um poly resistor (about 15 kohm) in front of the main
gates and a W 2 pfet on HDR_B itself; the new bench header_ramp gives a VDDP rise of 7.3 to
12.6 ns (10-90 %), 99 % 14.2 to 29.9 ns after HDR_B falls (ISO falls 40 ns after it), and a
peak of 1.3 to 2.8 mA (`signoff sim` header_ramp at all five corners, schematic). The wake
bench then read every word back at all five corners, t_wake_ns 160.68 to 162.61
(`signoff sim` wake at each corner, schematic), and standby at ff_hot was unchanged (1.33 uA).
The loss at ff_hot with the W 0.42 L 1 clamps (the note before) may have had the same cause;
it was not rerun with fine steps, and the W 3 clamps stay.
Cost, from the clean-clone CI run of commit 5adff47 against the one before the change (both
schematic): access_time at ss_cold 3.85 to 3.87 ns, the least ripple read-1 margin 86.1 mV
(sf_hot) to 82.6 mV (ss_cold), the least access read-1 margin 79.1 to 78.9 mV; every other
row moved by under 1 %. The likely cause, not checked apart: the main gates now sit behind
15 kohm, so a read's burst on VDDP moves them through their own capacitance and the header's
resistance with them. A switch that pulls HG hard to VSS once the ramp is over would take this
back; it is not built.

## 7. Sense column, drawn

Figures are from Magic's extraction of `layout/sense_col.tcl` unless a note says schematic. The
offset figures of the first cut come from a private copy of the offset bench with the new
ports, run through `signoff sim` on a configuration that lists the drawn cell; from the replica
ports on, from the `offset` bench on the same kind of configuration.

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

## 8. Write end, reference settling and access resolution

Figures are schematic runs of the bench named, or dev runs of the same deck with one change, as
stated.

### 8.1 Write drivers released before the wordline fell

WEN was wr_q & CLK & CLKw and fell with CLK, one and3 and a buf_8 later, while the far-end WWL
falls after WREN, the decoder's NAND2 and its driver. The write_end bench with that gate (dev
run of the deck with the former and3_1) gave WEN falling 146 ps before WWL at ff_hot and 231 ps
before it at sf_hot. Both write bitlines then returned to VDDP through the drivers' pull-ups
while the cell was still open, and the written 0 node rose to 315 mV (ff_hot) and 225 mV
(sf_hot). No bit flipped in these runs, but the cell closed on a disturbed node.

Fix: WEN = wr_q & (CLK & CLKw | CLKd2), one a32o_1 before the buf_8. WEN rises with CLKw as the
wordline enables do and falls only after CLKd2, one delay cell after CLKw. WEN still cannot
pulse at the next edge, because CLKd2 is low from the previous fall until after wr_q has
settled. The a32o rises about 25 ps later than the and3 did, which shortens WEN's lead over
WWL. The following table gives the write_end bench after the fix.

| corner  | WEN after WWL (ps) | WEN before WWL rises (ps) | written 0 peak (mV) | WEN at next edge (mV) |
|---------|-------------------:|--------------------------:|--------------------:|----------------------:|
| tt      | 505                | 169                       | 0.47                | 0.39                  |
| ss_cold | 870                | 304                       | 0.44                | 0.20                  |
| ff_hot  | 396                | 129                       | 0.58                | 0.71                  |
| fs_cold | 642                | 228                       | 0.53                | 0.31                  |
| sf_hot  | 626                | 200                       | 0.41                | 0.52                  |

The write_margin bench drove WEN 0.5 ns after its wordline source, the reverse of the macro's
former order. It now applies the macro's least lead and lag (129 ps and 396 ps, ff_hot) at the
WWL pin, and wwl_min_ns at fs_cold is 0.16.

### 8.2 Reference not settled after consecutive reads

Five reads at 25 MHz in vref_step, all 16 columns on the former tap (18 units of 0.35 x 1.75
um, a Thevenin resistance of 2.3 to 2.8 kohm over the corners), lost RBL-RREF gap at PRE_B
rising against the first read: 1.71 mV at ss_cold, 1.72 mV at sf_hot, 1.08 mV at tt, 1.11 mV at
fs_cold and 0.76 mV at ff_hot, against the 1 mV settling budget. Nearly all of it is lost by
the third read. Cause: at SAE the input pair kicks RBL and RREF down by about 300 mV, and the
sense amp's reset (W 1 L 1 devices) takes them back up only slowly. In the bench PRE_B falls
0.5 ns after SAE, so most of that kick comes back while PRE_B already joins RREF to VREF. VREF
then stands about 2 mV above its level after the precharge and decays through the tap with a
time constant of about 16 ns at ss_cold, which leaves 1.2 mV at the next PRE_B rise. In the
macro PRE_B falls 1.4 ns after SAE at ss_cold, and RREF is still 165 mV below VREF when it does
(dev run of the access bench, saving VREF and RREF).

Fix: tap units of 0.69 x 1.75 um, half the resistance (1.14 to 1.40 kohm Thevenin over the
corners, 74 uA from VDD at tt), alike in macro_frame.inc, access.sp, vref_step.sp and
write_end.sp. The row vref_settle holds reads_loss_mv at 1 mV at every corner. The following
table gives the loss over five reads against the tap's unit width (dev runs of vref_step with
the width changed).

| unit width (um) | Thevenin R at ss_cold (kohm) | loss ss_cold (mV) | loss sf_hot (mV) |
|----------------:|-----------------------------:|------------------:|-----------------:|
| 0.35            | 2.75                         | 1.71              | 1.72             |
| 0.45            | 2.17                         | 1.38              | 1.29             |
| 0.55            | 1.75                         | 1.09              | 0.96             |
| 0.69            | 1.40                         | 0.77              | 0.64             |

A VREF source must therefore stay under about 1.6 kohm at 25 MHz with the macro's own VREF
decoupling. Two other mends were tried in dev runs at ss_cold on the former tap, and neither
was taken. A further 10 pF from VREF to VDD inside the macro left 0.56 mV (40 pF, 0.22 mV), at
an area far above the macro's. SAE falling 1 ns and 2.5 ns earlier against PRE_B left 0.69 mV
and 0.32 mV, and would need the sense amp's reset to finish before PRE_B falls.

With the new WEN and the new tap, the pattern read every bit at all five corners (`signoff sim`
pattern at each corner, one at a time), with read_power_uw 211.2 and a tap current of 74.1 uA
at tt. Ripple at ss_cold also read every bit, with a least read-1 margin of 85.1 mV (82.6 mV
before). Ripple at the other corners, wake and standby were not run after these changes.

### 8.3 Access time set by the solver's step

The access bench at ss_cold gave t_access_ns 3.863 with a largest step of 0.5 ns and 3.633 with
0.125 ns, a move of 6 %. Smaller steps kept moving it (3.557 at 1/16 ns, 3.453 at 1/32 ns), and
rbl_swing_mv wandered between 445 and 590 mV. Cause: ngspice's default truncation error
tolerance (trtol 7) lets each gate's delay err by some 15 ps when the step is long, and the
path from CLK to Q holds a dozen gates. Fix: trtol 1 in the deck, which gives 3.437, 3.444 and
3.447 ns at 0.5, 0.125 and 1/32 ns, and a largest step of 0.125 ns. The bench takes about 70 s
at ss_cold. The following table gives the bench at every corner after the fix.

| corner  | t_access_ns | rbl_swing_mv | read1_margin_mv | read0_margin_mv | dec_en_margin_ps |
|---------|------------:|-------------:|----------------:|----------------:|-----------------:|
| tt      | 2.170       | 449          | 92.2            | 339             | 254              |
| ss_cold | 3.444       | 451          | 82.9            | 352             | 460              |
| ff_hot  | 1.708       | 549          | 98.7            | 427             | 212              |
| fs_cold | 2.625       | 372          | 83.9            | 274             | 309              |
| sf_hot  | 2.675       | 476          | 81.1            | 373             | 360              |

The write_end bench had the same fault: at trtol 7 its WEN lag came out 37 to 104 ps longer, so
it runs at trtol 1 too. The whole-macro benches still run at the default.

### 8.4 Reference tap restored, its cost and power-down

**Settling on the restored tap.** Commit c21f53f put the tap back to 18 units of 0.35 x 1.75 um
(2.3 to 2.8 kohm Thevenin, 37 uA at tt) in every bench that holds it, so the tap is no longer
halved to hide the latch's kick. vref_step on the drawn sense column (`signoff sim` at the five
corners, commit d9c9cf1, folder build/runs/vref_step5) gave the figures below. reads_loss_mv is
over the 1 mV of vref_settle at ss_cold, fs_cold and sf_hot. The cause is the one of section
8.2: at SAE the input pair kicks RREF down, and what the reset has not given back when PRE_B
falls comes back through the precharge device onto VREF. Its mend lies in the sense amp, so
vref_settle stays missed on this tap until then, and these figures are the ones to compare the
mend with. On the tap of 0.69 um units the CI run of commit 5946579 gave 0.92 mV at most
(ss_cold).

| corner  | reads_loss_mv | gap_loss_mv |
|---------|--------------:|------------:|
| tt      | 0.956         | 4.12        |
| ss_cold | 1.679         | 3.36        |
| ff_hot  | 0.655         | 4.82        |
| fs_cold | 1.043         | 4.31        |
| sf_hot  | 1.706         | 3.58        |

**Read power with the tap.** The pattern bench prints read_power_tap_uw, the VDD pin and the tap
together over the read power's own window, and the own row read_power_tap holds it at 400 uW at
tt. The pattern at tt (`signoff sim`, commit 89a23ea, build/runs/pattern_tt) read all 32
words without error, with read_power_uw 278.41 (278.5 in CI 5946579 on the tap of 74 uA), a
tap current of 37.005 uA and read_power_tap_uw 345.02, 55 uW under the row.

**The tap in power-down.** The datasheet lets the VREF source be switched off from edge k+1 to
PD falling (section 3.1). Every whole-macro bench now switches the tap's top through a kit pfet
(`pfet_01v8`, 80 units of 5 x 0.35 um), whose gate node tap_off each deck drives. Its
on-resistance in operating points of one device is 16 ohm at tt, 25 ohm at ss_cold and sf_hot
and 13 ohm at ff_hot, about 1 % of the tap's Thevenin resistance, so VREF sits at most about
0.7 mV under 17/18 of VDD. At L 0.15 um, 40 units of 5 um gave 14 to 22 ohm but leaked 5.3 uA
when off at ff_hot, against 0.34 nA for the units taken. pattern, standby and wake hold tap_off
at 0. The ripple run drives it from the PD stimulus through two kit flops on the bench's clock
and a kit and2: off from edge k+1 (2,120 ns, edge 53), on again as PD falls 1 ns after edge
111. A switch that followed PD itself would open 1 ns after the edge of the last read (word 9
at edge 51), while that read may still sample VREF, and so would show more than the datasheet
allows.

Once the tap is off, VREF falls over some hundreds of ns (from 1.507 V at edge 53 to 0.54 to
0.65 V 180 ns later and 66 to 119 mV 460 ns later at the three 1.62 V corners) and sits at
about 26 mV at the release. On release it rises with a time constant of about 10 ns and is
within 34 to 66 mV of its level by E0 (edge 112) at those corners. The header's turn-on at E0 then lifts it through the columns,
by 32 mV at sf_hot, and from there it settles through the tap. vref_wake_ns (isaram_meas.ripple)
is the time from PD falling to the last point at which VREF, less 17/18 of VDD, differs by more
than 1 mV from its value one ripple period later, up to the first read's edge (edge 115, 159 ns
after PD falls). The table below gives the ripple run at each corner (`signoff sim`, one
folder a corner, build/runs/ripple_CORNER), ss_cold, fs_cold and sf_hot on commit d9c9cf1 and
tt and ff_hot on commit 89a23ea, whose deck differs only in printing VREF at the release.
For the first three that figure was read from the run's waves at the same time (4,441.1 ns).
Margins are the least read-1 and read-0 margins at SAE in mV, and t_wake is in ns. tap_off_na
is the tap's mean current over 80 whole ripple periods from 500 ns after the PD edge. It lies
above the switch's own leakage in an operating point (0.07 nA at ss_cold, 0.34 nA at ff_hot),
and the rest of it, capacitive current or the solver's, was not separated.

| corner  | errors | retention | t_wake | read-1 | read-0 | phases | tap_off_na | VREF at release (mV) | vref_wake_ns |
|---------|--------|-----------|-------:|-------:|-------:|-------:|-----------:|---------------------:|-------------:|
| tt      | 0      | 0         | 161.60 | 90.74  | 262.73 | 21     | 6.73       | 26.36                | 96.3         |
| ss_cold | 0      | 0         | 163.22 | 78.85  | 251.77 | 21     | 10.18      | 26.32                | 102.2        |
| ff_hot  | 0      | 0         | 160.90 | 101.15 | 253.21 | 21     | 3.88       | 26.27                | 87.9         |
| fs_cold | 0      | 0         | 162.23 | 80.81  | 194.84 | 21     | 4.88       | 26.09                | 97.1         |
| sf_hot  | 0      | 0         | 162.25 | 83.58  | 291.85 | 21     | 7.79       | 26.44                | 98.5         |

Errors, retention and the phase coverage equal those of the merged run of section 9.6 (on the
tap of 74 uA) at every corner, and t_wake is within 0.01 ns of it. The read-1 margins moved by
+0.01 to +1.03 mV and the read-0 margins by -2.34 (ss_cold, where section 9.6 found that
margin unresolved to 0.5 mV) to +0.21 mV. The tap's units and its switch changed together,
and their shares of these moves were not separated.
wake_time and retention_errors therefore hold with the tap switched off. PD falls 39 ns before
E0 in this run, so VREF is settled 48.9 to 63.2 ns after E0, against the 120 ns from E0 to the
first read at E0+3.

**Standby and wake.** standby keeps the tap on. Its figure pd_current is the VDD pin's alone, the
tap draws through its own source (Vitap), and the datasheet lets a VREF source stay on in
power-down, so the bench keeps the state in which VREF stands at its full level against the
powered-down columns. The wake bench, a record on a flat supply, keeps the tap on as well and
was not run after this change.

## 9. Long runs and CI time

Schematic runs of one bench at one corner with `signoff sim`, unless a note names another run.

### 9.1 Wake bench

**A maximum step of 2 ns or 5 ns lost the stored data.** wake at tt with a maximum time step
of 5 ns, and again with none: every checked read was wrong, the read before power-down as
well (all 17 reads). With 2 ns, 16 of the 17 reads were wrong. A run of the same deck to
300 ns with cell nodes saved showed every bitcell on its other stable state after one step of
3.9 ns (90.2 to 94.2 ns), taken while the header brought VDDP up from reset, with VDD steady
at 1.8 V. The same run with a 1 ns step kept every cell. Cause: in a step that long the
cells' node capacitance weighs little against their own gain, and the solver's iterations
settled on a flipped array, which solves the circuit's equations as well as the stored one.
Fix: the wake deck keeps its 1 ns maximum step. The pattern and ripple decks take 5 ns, because
no data is stored yet when their header first turns on, and their figures at tt and ss_cold
matched those of a 1 ns step (errors, read power within 0.11 %, margins within 0.5 mV).

**The operating point took minutes with .ic on both nodes of each cell.** The first wake run
with the checkerboard set by .ic (q and qb, 512 nodes) took 16 minutes at tt. The run's own deck, stopped at 0.3 ns and
timed by ngspice's `rusage`, spent 145 s on the operating point with q and qb set and 54 s
with q alone. Cause: ngspice holds an .ic node through every operating-point iteration by
clearing its matrix row, which looks up every node of the circuit in that row, so the cost
grows with the number of .ic nodes times the size of the macro. Fix: .ic on q alone, each
cell's own inverter setting qb. The run then took 10 minutes at tt with the same figures
(t_wake_ns 161.20 against 161.16, no error). The standby deck's 512 .nodeset lines cost its
operating point 101 s in the same way (73 s with q alone, ngspice op runs of its deck at tt).
They are left as they are, since standby runs at one corner only. The .nodeset lines did not hold the checkerboard either, and
the standby deck now sets it by .ic (section 9.7).

### 9.2 CI time

**The long runs still hold CI over its 30-minute aim.** The aim is about 30 minutes on 8 cores
and the hard limit 120 minutes. The last clean-clone CI run took 40. Each whole-macro time point
costs about 0.08 to 0.1 s whatever the circuit does, so the minutes follow the time points.
The wake run is now shorter (its data set by .ic, its clock stopped while off, 6681 points
against the pattern's 8970 at a 1 ns step), pattern and ripple take a 5 ns maximum step, and
`make test` sizes `signoff run -j` from the cores and the memory available. The ripple now runs
the whole pattern and is as long as the pattern; its 21 ns ripple adds about 18 % to the
pattern's time points.

The single runs below were made with `signoff sim`, three of them at a time, beside other runs
on the machine (load average 3 to 8 on 8 cores); none ran alone. Minutes are wall time.

| bench | maximum step | corner | time points | minutes | figures |
|---|---|---|---|---|---|
| pattern | 1 ns | tt | 8970 | 15.7 | errors 0, 210.62 uW |
| pattern | 5 ns | tt | 7613 | 12.7 | errors 0, 210.39 uW |
| pattern | none | tt | 7579 | 12.7 | errors 0, 210.47 uW |
| pattern | 1 ns | ss_cold | 9020 | 15.8 | errors 0, 163.62 uW |
| pattern | 5 ns | ss_cold | 7795 | 14.4 | errors 0, 163.57 uW |
| ripple | 1 ns | tt | 10025 | 17.1 | errors 0, 88.28 / 364.77 mV |
| ripple | 5 ns | tt | 9012 | 14.0 | errors 0, 88.35 / 365.27 mV |
| ripple | none | tt | 9012 | 13.3 | errors 0, 88.35 / 365.27 mV |
| ripple | 1 ns | ss_cold | 10048 | 15.9 | errors 0, 78.92 / 334.63 mV |
| ripple | 5 ns | ss_cold | 9088 | 16.1 | errors 0, 78.92 / 334.66 mV |
| wake, .ic on q and qb | 1 ns | tt | 6680 | 16.2 | t_wake 161.16 ns, errors 0 |
| wake | 1 ns | tt | 6681 | 10.1 | t_wake 161.20 ns, errors 0 |
| wake | 2 ns | tt | 5498 | 8.1 | 16 of 17 reads wrong |
| wake | 5 ns | tt | 4893 | 8.1 | every read wrong |
| wake | none | tt | 4744 | 8.4 | every read wrong |
| wake | 1 ns | ss_cold | 6662 | 10.8 | t_wake 162.55 ns, errors 0 |

The ripple margins are the least read-1 and read-0 margins at SAE.

`signoff run signoff/isaram.toml --only spec -j 3` on the adopted decks took 69 minutes (4161 s),
beside other runs on the machine, with every row met that has a bench. The minutes of its runs,
from each run folder's file times, are given below.

| runs | minutes a run | sum |
|---|---|---|
| pattern, five corners | 11.5 to 13.8 | 62.2 |
| ripple, five corners | 13.5 to 15.5 | 71.5 |
| wake, five corners | 8.7 to 10.7 | 48.0 |
| offset, 30 samples | 0.2 to 0.3 | 8.3 |
| access, five corners | 0.3 to 0.5 | 2.1 |
| standby, vref_step, write_margin, sa_iso, header_ramp | under 1.5 | about 3 |

The runs add up to about 197 minutes. On a machine with 2 cores and room for two runs, `make
test` would then take about 100 minutes (the sum over two, with a minute for the netlists and
pytest), under the 120-minute limit but far over the aim. This is an estimate from runs that
shared the machine, not a run on 2 cores. On 8 cores with six runs side by side the same sum
gives at least 33 minutes, and the 15 long runs of 9 to 16 minutes in six slots make about 35
to 40 minutes likely; this was not run.

### 9.3 Runs beside CI

**Two CI runs lost to the memory limit.** A clean-clone CI of commit 77b51dc (`signoff run -j
4`, sized from the memory free at its start) and one of commit c709576 held to two cores (to
measure a 2-core machine) ran while the model bench, access, standby and setup-hold runs were
started beside them. The machine's 23 GB ran out, and the kernel stopped ten ngspice processes
of about 3.4 GB each, among them wake and standby runs of both CI runs, which were then
abandoned. Cause: `make test` sizes its jobs from the memory free when it starts, and the runs
started later were not counted. Fix: no whole-macro or model run starts beside a CI run unless
the memory free at that moment holds it with 1 GB to spare. The model bench holds one
whole-macro deck (its access deck) at a time, about 3.4 GB.

### 9.4 Latch decision and the solver's tolerance

**A loosened tolerance read whole words as 0000.** A whole ripple run at ss_cold with
`.option reltol=2e-3` read four words as 0000 while every RBL - RREF margin at SAE was
positive, and one with `trtol=20` read 80 bits wrong. The default tolerances read every bit
right in both. `make latch-tolerance` (`benches/latch_tolerance.sp` through `signoff sim` at
tt and ss_cold) looks at the decision on two sense columns alone. Columns 0 and 1 of the macro
sit on their column loads with VREF 70 mV below VDD. Column 0 reads 0 in cycles 0 and 4 and
1 in the other six, and column 1 reads 1 in all eight, so a run makes 16 reads. SAE and PRE_B
come from kit cells behind a clock edge, as in timing_ctrl, so the solver chooses its own
step across SAE. One transient runs for each set of options, with a 5 ns largest step as in
the pattern and ripple decks, and a run with a 10 ps largest step is the reference. Figures
are on the drawn column unless a note says schematic.

**How the latch decides a read 1.** When SAEI rises, the reset pfets S1 to S4 turn off and
lift XN and XP to 1.862 V, 0.24 V above VDDP at ss_cold, with P1 and P2 higher still. At the
top of this lift XN - XP is only -2.3 mV and P1 - P2 is -35 mV (10 ps run). P1 then falls
ahead of P2, and XN - XP first swings the wrong way, to +43 mV, before M3's current turns it
round. XN and XP are 100 mV apart 277 ps after SAEI's 50 % point. On the schematic the
wrong-way swing is +109 mV and that point comes at 147 ps. The sign of the decision is carried
by P1 - P2 and the pair's current, and XN - XP takes it up only after crossing zero. With the
reset pfets at L 0.15 instead of L 1 (a copy of the schematic netlist at ss_cold, 10 ps step)
the top of the lift fell from 1.860 to 1.701 V while the wrong-way swing stayed at 95 mV, so
the lift is mostly the reset pfets' gate charge and the swing is not.

**The solver steps across the decision.** ngspice holds each device charge's truncation error
to reltol times the larger of the charge and chgtol, 1e-14 C by default. The charges of the
latch's devices and of the kit cells that make SAE are well under that floor, so the step
control does not see them. The following table gives the ss_cold runs on the drawn column.
The step across SAE is the one that spans SAEI's 50 % point, and XN - XP is the solver's
value at the top of the lift, against Newton's tolerance reltol × V(XN) + vntol there.

| options                    | largest step | wrong reads of 16 | XN - XP at top (mV) | Newton tolerance (mV) | step across SAE (ps) | points | iterations |
|----------------------------|--------------|-------------------|---------------------|-----------------------|----------------------|--------|------------|
| default                    | 5 ns         | 0                 | -2.2                | 1.8                   | 155                  | 630    | 3656       |
| reltol 2e-3                | 5 ns         | 6                 | +3.3                | 3.6                   | 279                  | 486    | 3344       |
| reltol 2e-3, chgtol 1e-16  | 5 ns         | 0                 | -2.1                | 3.7                   | 63                   | 1349   | 6775       |
| reltol 2e-3, chgtol 1e-17  | 5 ns         | 0                 | -2.4                | 3.7                   | 59                   | 1847   | 8714       |
| reltol 2e-3                | 100 ps       | 0                 | -1.7                | 3.7                   | 100                  | 3328   | 11050      |
| reltol 5e-4                | 5 ns         | 0                 | -2.3                | 0.9                   | 87                   | 840    | 4959       |
| trtol 20                   | 5 ns         | 13                | -1.3                | 1.8                   | 437                  | 449    | 2734       |
| chgtol 1e-16               | 5 ns         | 0                 | -2.5                | 1.9                   | 47                   | 2024   | 9941       |
| default                    | 10 ps        | 0                 | -2.3                | 1.9                   | 10                   | 32125  | 94184      |

With reltol 2e-3 the step across SAE grew to 279 ps, longer than the 277 ps the latch takes
to separate XN and XP by 100 mV. At the top of the lift the solver held XN - XP at +3.3 mV
against -2.3 mV in the reference, an error of the wrong sign larger than Newton's tolerance,
and the latch regenerated from there. Both columns read 0 together, as the macro's words did,
because the error sits in the step that every column shares. Lowering chgtol to 1e-16 or
1e-17 at the same reltol cut that step to about 60 ps and read every bit right. At tt on the
drawn column and at both corners on the schematic, the default, chgtol and 10 ps sets read
every bit right. The schematic at ss_cold read 1 wrong with reltol 2e-3 and 6 with trtol 20.

**The pair's kick costs read-1 margin on the drawn column.** When the tail turns on, the input
gates pull both lines down. From the top of the lift to 2 ns later RBL fell 300 mV and RREF
285 mV at ss_cold, leaving 57.5 mV of the 72.4 mV at SAE, and 55 mV when XN and XP reached
100 mV apart. On the schematic the two kicks were 344 and 342 mV. The drawn column therefore
loses about 15 mV of a 70 mV read 1 during the decision, which the schematic does not. Its
cause in the layout was not isolated.

**What follows.** The circuit reads 70 mV right at both corners in every 10 ps run, and the
offset bench steps at 10 ps throughout, so its sigma is not a solver figure. The decision is
made inside about 0.3 ns from an XN - XP of about one Newton tolerance, after a wrong-way
swing, and the default tolerances cross SAE at ss_cold in one 155 ps step. A faster latch
for the stretch rows must be judged with steps well under its decision time. The long
whole-macro runs keep the default reltol and trtol: loosening either read wrong here. A lower
chgtol is the direction that makes the step control see the latch, at 2.7 times the
iterations in this deck, and it was not tried on the whole macro for its figures (section 9.5
gives its cost on the wake).

### 9.5 CI on two cores

**CI took 147 minutes held to two cores.** A clean-clone `.ci/run` of commit a4496b7 with
`taskset -c 0,1` took 147 minutes, over CI's limit of 120, where the same run on 8 cores took
46. Its run times added up to about 263 minutes, with pattern runs of 14 to 18 minutes, ripple
15 to 19 and wake 10 to 11. Cause: the whole-macro runs cost Newton iterations at about 16 ms
each (some 4,200 transistors, 90 % of it device evaluation), and their sum over two cores is
the run. A 500 ns window of the ripple run at tt, two copies pinned to two cores with the rest
of the machine idle, took 138.7 s for 8,530 iterations (16.3 ms each). The whole run at tt beside
five others took 903 s for 53,342 iterations (16.9 ms each), so the other cores' load adds only
about 4 %. Fix: the main function at every corner is now held on the ripple run (the locked
`function` row), so pattern runs at tt alone, and each long run was cut where its figures allow,
below. Each change was compared with the bench of commit a4496b7 (`signoff sim` into separate
folders, extracted sense column) and adopted only where every figure agreed: errors equal,
margins within 0.5 mV, times within 1 %, power within 0.5 %.

**Where the iterations go.** A copy of the ripple deck at tt stopped at set times with
`stop when` and `resume` (by hand, ngspice with `ngbehavior=hsa`) gave the following counts.

| window of the ripple run at tt         | iterations | share  |
|----------------------------------------|------------|--------|
| 0 to 240 ns, power-up to the first access | 3,627   | 6.8 %  |
| one access cycle, 40 ns                | about 780  | 1.5 %  |
| whole run, 2,802 ns                    | 53,342     | 100 %  |

The same on the wake deck at tt (28,553 iterations in all, 6,812 points) put 3,970 iterations
(13.9 %) in the 1,480 ns with the clock stopped, one point a nanosecond at the 1 ns largest
step, and 1,729 (6.1 %) in the eight clocked edges before the release. Its operating point took
183 iterations and about 40 s, because each of the 256 .ic nodes slows every iteration.

**Changes adopted.** The following changes were made, each with its comparison.

| change | benches | comparison |
|---|---|---|
| RST_N released at 20 ns, not 50, so READY rises at edge 3, and the first access at edge 4, not 6 | pattern, ripple, wake, standby | tt and ss_cold (stimulus) |
| ripple's first edge at 7 ns, not 3, so that each read meets the same ripple phase with the same address and data as before | ripple | tt and ss_cold |
| wake: the clock back 4 edges before the release, not 8; word 0 asked for from E0 to E2, not over five edges | wake | every corner |
| the ripple source of zero amplitude given a period of 1 s, so that it sets no breakpoints | pattern, wake, standby | every corner each bench runs |
| `.option noopiter`, after op runs gave the same operating point | wake, standby | op runs at every corner |
| largest step 0.1 ns, not the 0.02 ns print step | vref_step | every corner |
| bisection over 80 mV in 12 steps, not 160 mV in 13 | offset, and the model bench's offset samples | every corner, 30 samples |

The wake, before noopiter, gave the following figures (17 reads checked at each corner).

| corner  | points, a4496b7 | points, new | t_wake_ns, a4496b7 | t_wake_ns, new | errors |
|---------|-----------------|-------------|--------------------|----------------|--------|
| tt      | 6,753           | 5,279       | 161.46             | 161.51         | 0, 0   |
| ss_cold | 6,691           | 5,210       | 163.15             | 163.14         | 0, 0   |
| ff_hot  | 6,921           | 5,414       | 160.90             | 160.91         | 0, 0   |
| fs_cold | 6,783           | 5,289       | 162.19             | 162.10         | 0, 0   |
| sf_hot  | 6,679           | 5,183       | 162.21             | 162.15         | 0, 0   |

At tt the new wake took 24,472 iterations against 28,553 (by hand, with `rusage`). With
noopiter the operating point printed the same value at every one of its 1,507 nodes at all five
corners, in 82 to 113 iterations instead of 183 to 214. The standby's took 229 iterations and
9 s instead of 330 and 132 s at ff_hot, again at the same value on every node. That operating
point held a 1 in every cell, not the checkerboard (section 9.7).

The ripple and the pattern gave the following figures.

| bench, corner   | points       | errors | read-1 margin (mV) | read-0 margin (mV) | phases | read power (µW) |
|-----------------|--------------|--------|--------------------|--------------------|--------|-----------------|
| ripple, tt      | 9,638, 9,452 | 0, 0   | 89.96, 89.96       | 262.96, 262.95     | 21, 21 |                 |
| ripple, ss_cold | 9,582, 9,420 | 0, 0   | 78.68, 78.68       | 253.26, 252.96     | 21, 21 |                 |
| pattern, tt     | 8,106, 6,847 | 0, 0   |                    |                    |        | 278.53, 278.48  |

Each cell gives commit a4496b7's figure and then the new one. The tap current stayed at
74.138 µA. Before the ripple's first edge moved, the same stimulus gave a read-0 margin of
259.28 mV at tt and a read-1 margin of 79.54 mV at ss_cold, over the 0.5 mV allowed: each read
had met another phase of the ripple, so the least margin fell on another read. Standby at
ff_hot gave 1.2853 µA against 1.2823 µA (0.23 %), VDDP 0.461 mV in both.

vref_step's figures moved by 0.17 mV at most over the five corners (gap_loss_mv 4.031 to 4.066
at tt, 3.347 to 3.354 at ss_cold, 4.720 to 4.688 at ff_hot, 4.295 to 4.254 at fs_cold, 3.571 to
3.547 at sf_hot, reads_loss_mv 0.926 to 0.920 at ss_cold and within 0.016 mV elsewhere), with
about 2,300 and 555 points in its two transients against 10,769 and 2,673, and 30 to 40 s a run
against 76 to 106 s. Every trip point of the offset bench found so far lies within 20 mV of
zero, so the narrower bisection repeats the wider one's steps after its second and reaches the
same last reference. The offset bench gave the same offset_mv to the last printed digit in all
5 nominal runs and 150 samples (30 at each corner), and the model bench at tt the same 32
figures.

**Attempts not adopted.** The following were tried and set aside.
- Wake with a 5 ns largest step and a source of breakpoints every 1 ns over 84 ns from each
  move of the header (first wake, power-down, release): 4,631 points instead of 6,921 at
  ff_hot, but tt and ff_hot lost data over power-down (at tt every word read wrong after the
  wake, the first as 74b7 instead of 5555). After HDR_B rises, VDDP takes about 250 ns to
  collapse (1.98 V at 360 ns, 0.035 V at 600 ns at ff_hot), well past the window.
- Offset with precharge ending at 2 ns instead of 10 ns: 9.4 s instead of 14.5 s a run, and the
  same trip points within 2 µV at tt, but two ss_cold samples moved by 0.6 and 1.8 mV. For
  sample 18 at ss_cold the latch trips at -4.29 mV after 10 ns of precharge and at -2.53 mV after
  5 or 2 ns, with the same input at SAE to 0.6 µV, and a 5 ps step changes neither. At -40 C the
  decision depends on how long the latch has sat in reset, which is worth a look in the stretch
  work on the latch.
- On the 500 ns ripple window, `itl4` of 20, 50 and 100 gave the same 8,530 iterations and
  1,740 points: no point reaches Newton's limit, and the 202 rejected points are
  truncation-error rejections. `bypass=1` gave 8,513 iterations and `rshunt=1e12` 8,654, neither
  a gain.
- Wake with `chgtol` 1e-15 and 1e-16 and a 5 ns step: both were stopped after 13 minutes, past
  the default run's 9 to 10 minutes beside the same load. Loosened reltol and trtol are out
  (section 9.4).
- noopiter on write_end: at ff_hot the first Newton attempt converges in 86 iterations, and
  starting at gmin stepping gave another operating point (694 of 809 printed nodes differ).

**The run on two cores.** The clean-clone `.ci/run` of commit 35a94b6, held to two cores with
an empty HOME and nothing else running on the machine, passed in 113 minutes (`make test` 112,
the spec group 6276 s, the fault check 459 s), against 147 for commit a4496b7. Every row was
met, and each figure of the changed benches equals its comparison run above, the wake's
with noopiter equal to those run before it. Its runs add up to
208 minutes: ripple 90.4 (16.2 to 20.5 a run), wake 49.3, model bench 28.5, pattern 13.8, and
26 for the rest. Three rounds of cuts were recorded above (the stimulus and the idle ripple
source, then the wake's pacing, vref_step's step and the offset window, then the operating
point and the solver options), and the run is still 23 minutes over the 90 aimed at and 3 over
110. The ripple runs alone take 45 minutes of two cores, and their iterations follow the
full pattern under ripple at every corner, which stays whole. What is left to weigh: the
ripple and wake runs' cost per iteration (each run holds about 3.4 GB for some 4,200
transistors, so device evaluation may be bound by memory rather than arithmetic, which was not
measured), and the model bench, which runs the access deck and 11 offset decks at each corner
and twice more for its planted faults.

### 9.6 Power-down and wake inside the ripple run

**A slower host of the same kind ran CI past its limit.** The clean-clone run of commit
ecb4a84 held to two cores on another host of this machine's kind took 161 minutes against 113
here, its whole-macro runs 1.3 to 1.4 times as long, and its ripple run at fs_cold came within
1.4 minutes of the bench's 30-minute time-out. Cause: hosts of one kind differ in speed, and
the time-outs had been set at about 1.5 times the runs measured here. Fix: every bench's
`minutes` is at least twice its slowest run measured on either host (a comment beside each in
signoff/isaram.toml), and the wake bench's whole-macro run at each corner is folded into the
ripple run.

**The merged run.** Between the inverse writes and the inverse reads the ripple run now
powers the macro down and wakes it, all under the 50 mV ripple. Word 9 is read at edge 51,
and PD rises at the pin 1 ns after that edge, so this read's Q is held through power-down
entry by pd_seq's order alone. The last inverse write (word 8) is taken on the PD edge 52. PD
is sampled high from edge 52 to edge 111 (2.36 µs), the clock stops from edge 57 to edge 107,
and PD falls 1 ns after edge 111. Word 0 is asked for at edges 112 to 114 while READY is still low, and the 16 inverse
reads follow from edge 115. They move by 63 edges (2,520 ns, 120 ripple periods) from the
pattern's own timing, the least shift of whole edges that is a whole number of 21 ns periods
and leaves at least 2 µs of power-down, so every read meets the ripple phase it met before
with the same address and data (tests/test_stimulus.py). The run prints errors over all 33
reads, retention_errors over the 17 reads sampled after PD rose, t_wake_ns as the wake bench
measures it, VDD − VDDP when READY rises, VDDP while off, the read margins and the phase
coverage.

**Step.** A 1 ns largest step now holds through the whole run, so no stored cell flips while
VDDP comes back (section 9.1). A 5 ns largest step with a source of breakpoints every 1 ns from
the PD edge to the first read after the wake was tried as well: at tt it took 86,164 iterations
and 27.8 minutes against 71,341 and 22.4 minutes, because ngspice restarts at a tenth of the
gap after each breakpoint and so takes about four points a nanosecond there. Its figures at tt
were 0 errors, t_wake 161.57 ns, and least margins of 90.44 and 262.43 mV.

**Comparison.** The merged run was compared at every corner with the ripple and wake benches of
commit ecb4a84 (`signoff sim`, separate folders, extracted sense column, `rusage all` added to
each deck). The table below gives the ripple run of ecb4a84, the wake run of ecb4a84 and the
merged run. Margins are the least read-1 and read-0 margins at SAE, in mV, and t_wake is in ns.
Iterations and points are ngspice's transient figures, and minutes are each run's elapsed time
beside three to five other whole-macro runs on the machine.

| corner  | run           | errors | retention | t_wake | read-1 | read-0 | phases | iterations | points | minutes |
|---------|---------------|--------|-----------|--------|--------|--------|--------|-----------:|-------:|--------:|
| tt      | ripple ecb4a84| 0      |           |        | 89.96  | 262.95 | 21     | 52,339     | 9,452  | 17.1    |
| tt      | wake ecb4a84  | 0      | 0         | 161.51 |        |        |        | 24,472     | 5,279  | 9.6     |
| tt      | merged        | 0      | 0         | 161.60 | 90.45  | 262.52 | 21     | 71,341     | 15,027 | 22.4    |
| ss_cold | ripple ecb4a84| 0      |           |        | 78.68  | 252.96 | 21     | 61,911     | 9,420  | 19.4    |
| ss_cold | wake ecb4a84  | 0      | 0         | 163.14 |        |        |        | 27,655     | 5,210  | 10.9    |
| ss_cold | merged        | 0      | 0         | 163.23 | 78.74  | 254.11 | 21     | 80,241     | 14,892 | 25.8    |
| ff_hot  | ripple ecb4a84| 0      |           |        | 100.12 | 253.35 | 21     | 50,414     | 9,389  | 16.4    |
| ff_hot  | wake ecb4a84  | 0      | 0         | 160.91 |        |        |        | 24,146     | 5,414  | 8.5     |
| ff_hot  | merged        | 0      | 0         | 160.90 | 100.12 | 253.34 | 21     | 70,126     | 15,118 | 23.2    |
| fs_cold | ripple ecb4a84| 0      |           |        | 80.78  | 195.80 | 21     | 60,296     | 9,448  | 18.6    |
| fs_cold | wake ecb4a84  | 0      | 0         | 162.10 |        |        |        | 28,139     | 5,289  | 10.6    |
| fs_cold | merged        | 0      | 0         | 162.23 | 80.80  | 195.78 | 21     | 79,235     | 14,954 | 25.7    |
| sf_hot  | ripple ecb4a84| 0      |           |        | 82.93  | 292.75 | 21     | 51,511     | 9,166  | 16.0    |
| sf_hot  | wake ecb4a84  | 0      | 0         | 162.15 |        |        |        | 24,355     | 5,183  | 9.5     |
| sf_hot  | merged        | 0      | 0         | 162.25 | 82.93  | 292.81 | 21     | 70,558     | 14,708 | 23.5    |

The wake rows at ff_hot, fs_cold and sf_hot give t_wake from the two-core CI of commit 35a94b6
and iterations, points and minutes from `make wake-flat` on commit 5946579, whose wake deck
differs from that of ecb4a84 by its `rusage` line only. That record repeated the ecb4a84 runs
at tt and ss_cold to the last iteration, and gave the same t_wake at all five corners (161.51,
163.14, 160.91, 162.10 and 162.15 ns, 0 errors, VDD − VDDP 0.26 to 0.70 mV), two runs side by
side beside the two-core CI. Errors, retention and phase coverage are equal at every corner, t_wake moves by 0.08 %
at most, and the read-1 margins by 0.49 mV at most (tt). The read-0 margins agree within
0.5 mV at four corners and differ by 1.15 mV at ss_cold.

**The read-0 margin at ss_cold.** The least read-0 margin is the same read in both runs (word 6
read as aaaa, the 15th inverse read), and its SAE crossing came 2 ps later in the merged run.
At ss_cold a read-0 RBL falls 0.46 mV a picosecond at SAE, and the solver crosses SAE's edge
in steps of 150 to 200 ps (section 9.4), so the SAE time of a read is an interpolation between
points that far apart. The ripple deck of ecb4a84 run at a 1 ns largest step (tt and ss_cold)
separates the two changes: its least margins were 89.97 and 262.80 mV at tt and 78.68 and
253.19 mV at ss_cold, 54,953 and 63,953 iterations. Against it the merged run's least read-0
margin at ss_cold differs by 0.92 mV, and the reads before the PD edge, whose circuit and
stimulus are the same up to 2,040 ns but whose clock is a PWL source in the merged run, moved
their own read-0 margins by up to 95 mV with SAE crossings up to 79 ps apart, while their
read-1 margins moved by 0.50 mV at most. The read-0 margin is therefore not resolved to 0.5 mV
at ss_cold by either run, and it has no row: its least is 254 mV against a read-1 side of
79 mV. The merged run was adopted with this one figure outside the bound. The read-1 margins,
on lines that barely move at SAE, agree within 0.06 mV at ss_cold.

**Reads after the wake.** Most reads after the wake gain about 0.5 mV of read-1 margin at tt
(the least margin is one of them), and word 9's read of 5555 at edge 128 gains 8.5 mV at tt
and 5.9 mV at ss_cold, the same in the 1 ns and the 5 ns runs. Its PRE_B rises on the ripple's
falling edge (phase 10.5 of 21 ns), where the level RBL is precharged to depends on a few
picoseconds of timing. The cause of the 0.5 mV was not isolated further.

**Cost.** The merged runs took 371,501 iterations and 120.6 minutes over the five corners,
against 276,471 and 87.5 for the ripple runs of ecb4a84. The wake runs of the last two-core CI
took 49.3 minutes, so the merge saves about 16 CPU-minutes in all (12 %), near the 25 that
were estimated for it. Of the merged run's extra iterations over the ripple run, about 2,600
come from the 1 ns step over the pattern (the ripple deck of ecb4a84 at a 1 ns step took 54,953
against 52,339 at tt), and the rest from the 2.4 µs of power-down and the wake.

**The planted case.** `make ripple-iso-pd` applies a deliberate-test-bug patch to a copy of the
tree that ties every sense column's ISO to the PD pin, and runs the ripple bench at tt. It read
16 bits wrong, all of them after PD rose: word 9, read on the edge before the PD edge, read
0000 because its Q was forced low 1 ns after that edge, and word 8, written on the PD edge, read
back ffff instead of aaaa. retention_errors was 16 (commit a85b508 with its tree, run
2026-12-26). Every 0 bit of word 8 read 1, as if its wordline had not risen or
its write had not taken. Only the output gates take ISO inside the sense column, and why word 8
read wrong in the patched copy was not looked into.


### 9.7 Standby's stored state

**The standby array did not hold the checkerboard.** The standby deck's op runs at ff_hot,
with and without noopiter, matched at every one of their 15,784 nodes. They also agreed that
every cell held a 1, so 128 of the 256 cells were off the checkerboard. The
check on the only printed cell, r0c0, could not see this because r0c0 holds a 1. With noopiter
the op runs at the crossings and with the x4 header stored whole rows at 0, at 1 or at mid-rail.
At x_ss_cold and x_ss_pass_low 128 cells were off. At x_ff_hot_low seven rows stood at 0.77 V,
and the macro drew 2.3 mA at the operating point. At x_ff_pass_high and at ff_hot with the x4
header all 256 cells stood at 0.886 V and drew 11.8 mA. In every one of those transients the
array had settled by the averaging window, 128 cells wrong, with each flipped cell at its full
other level. Cause: a .nodeset holds its nodes only in the operating point's first
iterations (ngspice's junction and fix phases). Gmin stepping, which the standby deck reached
with or without noopiter, then finds any state that solves the array's equations. The
operating point was the same with and without noopiter, so noopiter did not cause this. Fix:
standby_stim.inc sets each q by .ic, as the wake does (section 9.1), and cb_nodeset.inc is gone.
ngspice holds an .ic node through every iteration of the transient's operating point (a plain
`op` ignores .ic, so the comparison below uses transient starts). The
run also prints state_errors: of the 256 cells, the number whose q or qb leaves the written
side (20 % and 80 % of VDD) at any time point of the averaging window. It comes from
`isaram_meas.standby` on all 512 cell nodes, and the own row standby_state_errors holds it at 0
at ff_hot.

The deck with .ic was compared with and without noopiter at each corner that the bench and its
records run. Each run was a copy of the deck, stopped at `tran 1p 1p`, with every vector
written at t = 0 (`signoff sim` of a scratch configuration, so the corner's models are
signoff's). The table gives the nodes differing by over 1 µV, and the operating point's
iterations and seconds (ngspice's `rusage`, total less transient). The 30 source currents
agreed as well.

| corner          | nodes compared | nodes differing | cells off the checkerboard | with noopiter      | without noopiter   |
|-----------------|----------------|-----------------|----------------------------|--------------------|--------------------|
| ff_hot          | 15,784         | 0               | 0, 0                       | 92 it, 95.4 s      | 193 it, 147.2 s    |
| ff_hot, x4 header | 15,784       | 0               | 0, 0                       | 108 it, 91.4 s     | 209 it, 212.3 s    |
| x_ss_cold       | 15,784         | 0               | 0, 0                       | 102 it, 49.3 s     | 203 it, 143.9 s    |
| x_ff_hot_low    | 15,784         | 0               | 0, 0                       | 101 it, 116.8 s    | 202 it, 223.2 s    |
| x_ss_pass_low   | 15,784         | 0               | 0, 0                       | 107 it, 72.3 s     | 208 it, 204.2 s    |
| x_ff_pass_high  | 15,784         | 0               | 0, 0                       | 104 it, 119.6 s    | 205 it, 213.3 s    |

Every difference was exactly zero. The seconds were measured while other whole-macro runs
were going (load average 6 to 7 on 8 cores), so they spread widely, and the iterations are
the firmer figure. The earlier deck's op, for comparison: 229 iterations and 16.8 s with
noopiter, 330 and 225.0 s without (ff_hot), and 93 to 107 iterations, 8.5 to 16.4 s with
noopiter elsewhere. An .ic node costs every iteration a search of its matrix row, where a
.nodeset node costs only the first, so the new operating point takes 50 to 120 s, not 9 to 17.
The whole standby run at ff_hot took 151 s against 64 s before.

The new standby gave the following figures (`signoff sim`, commit 00d97f3 of the standby's own branch, merged as 5946579 with the
same deck, extracted sense column). The earlier deck's figures come from the same measurement run on the earlier stimulus
and .nodeset at this commit. At ff_hot they equal the earlier deck's own run to the last digit
(1.2852950 µA, 0.4612322 mV).

| corner          | i_pd_ua             | vddp_mv             | state_errors | state_split_mv | run (s)   |
|-----------------|---------------------|---------------------|--------------|----------------|-----------|
| ff_hot          | 1.286973 (1.285295) | 0.4620 (0.4612)     | 0 (128)      | 1979.91        | 151 (64)  |
| x_ss_cold       | 0.159700 (0.159701) | 0.00051 (0.00051)   | 0 (128)      | 1619.95        | 159 (51)  |
| x_ff_hot_low    | 0.943890 (0.959871) | 0.3858 (0.4006)     | 0 (128)      | 1619.93        | 136 (67)  |
| x_ss_pass_low   | 0.159608 (0.159608) | 0.00034 (0.00034)   | 0 (128)      | 1619.95        | 159 (64)  |
| x_ff_pass_high  | 1.287238 (1.307777) | 0.4626 (0.5601)     | 0 (128)      | 1979.92        | 152 (57)  |
| ff_hot, x4 header | 1.577252 (1.595296) | 1.7822 (1.8670)   | 0 (128)      | 1979.91        | 129 (46)  |

The earlier deck's figure is in parentheses. cell_split_mv read 1619.96 to 1979.94 mV in every
run of both decks. The stored state moved the fast corners' current by up to 1.7 %, and the
header's share at ff_hot is 0.290 µA (1.577 against 1.287 µA, VDDP 1.78 against 0.46 mV), not
the 0.35 µA recorded at commit ea58616. At the other locked corners the new standby gave
0.196 µA at tt, 0.160 µA at ss_cold, 0.172 µA at fs_cold and 0.183 µA at sf_hot, each with
state_errors 0 (VDDP 1.77, 0.72, 0.45 and 27.5 µV).

### 9.8 Four offset samples in the model bench

**The model bench spent a third of its time on a parameter the access comparison barely uses.**
Its offset decks (a nominal bisection and ten mismatch seeds a corner) took 33 to 42 % of its
ngspice time. In the model, offset_sigma_mv only sets each column's offset, offset_mean_mv +
offset_sigma_mv × z, with z drawn once from seed 1 (−2.37 to +1.59 over the 16 columns). The
read-0 swing, the read-1 margin (taken before the offset) and the read power do not depend on
it, and the model's first errors came at a sigma of 55 to 70 mV (model alone, on the ten-sample
parameter files). The access time moves with it, through the latch's decision delay, by 0.8 ps
(ff_hot) to 2.0 ps (ss_cold) a millivolt of sigma. Fix: four mismatch seeds a corner instead of
ten, every corner still sampled at its own corner.

The model bench was run at every corner with ten samples and then with four (`signoff sim
signoff/isaram.toml model`, commit ecb4a84, extracted sense column, the four-sample runs with
OFFSET_SAMPLES set to 4). Each cell gives the ten-sample figure and then the four-sample one.
The transistor access time (2.4820, 3.9787, 1.9423, 3.0261 and 3.0538 ns), the model's errors
(0), read-0 swing, read-1 margin and read power, and the transistor swing were equal in both
runs at every corner.

| corner  | sigma (mV)   | model access (ns) | access error (%) | minutes    | CPU minutes |
|---------|--------------|-------------------|------------------|------------|-------------|
| tt      | 6.573, 8.232 | 2.541, 2.543      | 2.375, 2.456     | 3.34, 2.13 | 6.43, 4.08  |
| ss_cold | 6.297, 7.818 | 4.148, 4.152      | 4.255, 4.356     | 2.76, 2.34 | 5.38, 4.55  |
| ff_hot  | 6.981, 8.778 | 1.966, 1.967      | 1.222, 1.273     | 2.61, 2.44 | 5.03, 4.72  |
| fs_cold | 5.934, 7.561 | 3.075, 3.078      | 1.615, 1.714     | 3.01, 2.24 | 5.91, 4.42  |
| sf_hot  | 6.642, 8.256 | 3.164, 3.167      | 3.610, 3.708     | 3.06, 2.32 | 6.02, 4.58  |

The model access time moved by 0.05 to 0.10 %, within the 1 % that the merged ripple run was
held to for its times, and the access error by 0.05 to 0.10 points against the 15 % of its rows.
Held to 1 % of its own value, the access error would not allow any count under ten: it is the
difference of two close times, and the model's 1 ps time step moves it by 0.04 points at tt.
Seeds 4 and 5 draw the two largest trip points at every corner (+8.5 to +12.1 mV), and seed 4
is among the four, so the four-sample sigmas lie 24 to 27 % above the ten-sample ones. That draws every
column's offset larger in model_function, the safe side, while three samples would have drawn
them 11 to 21 % smaller. The five four-sample runs took 22.4 CPU-minutes against 28.8, about
7.7 CPU-minutes less over CI's seven model runs (five corners and the two planted faults at
ss_cold). On the four-sample bench the planted read-stack faults gave the same figures as
before at ss_cold: a model read-0 swing of 186.06 mV with circuit_read_stack_long (caught under
250 mV) and 371.27 mV with circuit_read_stack_half (not caught).

The committed typical parameter file was rewritten from the four-sample run at tt. The file it
replaced was already out of date in one parameter: i_pd_ua read 6.79 nA, where the bench writes
6.08 nA since its header deck runs 900 ns past HDR_B. seq_bench (268 checks, 0 failures) and
`make model-offset-sweep` (0 errors in all eight cases) gave the same results with the old and
new files.

### 9.9 Offset bisection at the window's edge

**A trip point outside the window was reported as the window's edge.** The offset bench
bisects over ±40 mV in 12 steps. A copy of the bench with its reference source written 60 mV
above VDD − dvx, which puts the trip point near +60 mV, printed offset_mv = −20.23 and trip_mv =
39.99 at tt, and offset_nominal was met (commit ecb4a84 with that patch). Cause: a bound that
never moved was taken as a result. Fix: when the search ends with a bound still at its edge of
the window, the deck prints the bounds and ends ngspice with exit status 1, so the run gives no
figure and its row fails. The model bench takes its offset decks from the same file, and stops
with a failure when ngspice exits non-zero. The same offset_mv and trip_mv came out to the last
printed digit before and after the change, in the nominal runs at all five corners and in the
30 samples at tt. `make offset-window-edge` applies the 60 mV patch to a copy of the tree and
passes only if that run fails with the bench's own message. It did (commit a85b508, run
2026-12-26), and the planted layout fault still gave +16.53 mV at tt, inside the window.

## 10. Crossings and the macro on the drawn column

`make crossings` runs each block's shortest bench (access, offset with no mismatch, vref_step,
sa_iso, header_ramp, write_margin, write_end, standby) at four crossings of the specification's
ranges that the locked corners do not hold: x_ss_cold (ss, 1.62 V, -40 C, typical passives),
x_ff_hot_low (ff, 1.62 V, 85 C), x_ss_pass_low (ss, 1.62 V, -40 C, res and cap low) and
x_ff_pass_high (ff, 1.98 V, 85 C, res and cap high). The corners are defined in
records/isaram_records.toml, outside CI. Adding them to the CI configuration would run every
locked row there too, so the cases found are held by rows at the locked corners where the
rows can see them, and by this record.

**Nominal trip point off by 9 mV at ff with high passives (schematic, before drawing).** The
first crossings run (commit 4659534, schematic) met every row but offset_nominal: +9.36 mV at
x_ff_pass_high, and -10.3 mV at x_ss_pass_low on the read-0 side. Cause and fix are in
section 7 (CREF, a MIM, against read ports that follow the transistor corner: replica read
ports in its place).

**Consecutive-read settling over 1 mV on the drawn column.** vref_step at ss_cold on the
extracted column (half-resistance tap, SAE falling 0.5 ns before PRE_B in the bench) gave
reads_loss_mv = 1.07 against 0.77 on the schematic. Cause: the drawn column's latch resets more
slowly (section 7, decision delay), so more of the returning kick lands on VREF after PRE_B has
joined RREF to it. Fix: PRE_B falls four delay cells after CLKd2 (timing_ctrl), so SAE falls
1.15 ns before it at ff_hot and 2.5 ns at ss_cold (access bench, row sae_to_precharge at least
1.0 ns), and vref_step takes 1.0 ns as its bound: 0.78 mV at ss_cold, then 0.93 mV with CVR2.

**write_margin not measured at x_ff_pass_high.** The shortest pulse that writes there (0.127 ns
at the source) peaks at 1.74 V at the cell's WWL pin, under 90 % of 1.98 V, so the 10-90 %
edge measures found nothing and voided the run. Fix: the edges are measured only where the
pulse reaches 90 %; wwl_min_ns there is 0.086 ns.

**sa_iso read the input pair's gate charge, not a static path.** With the whole column on the
bench (precharge included), the largest VDD current over a 10 us ramp of VDDP was 76 nA at tt
and 90 nA at x_ss_cold, against 100 nA. A dev run with the two supplies of the column apart
put 63 nA of the 67 nA at 5.2 us (VDDP 0.94 V) into the precharge's VDD pin. Cause: as VDDP
passes the reset pfets' threshold they lift P1, P2 and the tail at once, and the input pair's
gate charge is drawn from VDD through MPRE, a displacement current set by the ramp rate. Fix:
the bench ramps VDDP over 100 us each way: 8.5 nA at ss_cold and 6.7 nA at ff_hot.

The crossings run on the final design (`make crossings`, commit ea58616 with CVR2, extracted
sense column; sa_iso from `signoff sim records/isaram_records.toml sa_iso` at commit 46555af
with the 100 us ramps) gave the figures below, every row met.

| row                 | unit | x_ss_cold | x_ff_hot_low | x_ss_pass_low | x_ff_pass_high |
|---------------------|------|----------:|-------------:|--------------:|---------------:|
| access_time         | ns   | 3.98      | 2.59         | 4.00          | 1.94           |
| rbl_swing           | mV   | 462       | 387          | 508           | 426            |
| access_read1_margin | mV   | 92.7      | 92.5         | 93.1          | 113            |
| access_read0_margin | mV   | 357       | 285          | 400           | 305            |
| decode_enable_margin| ps   | 461       | 280          | 461           | 211            |
| sae_to_precharge    | ns   | 2.53      | 1.55         | 2.52          | 1.15           |
| offset_nominal      | mV   | 0.88      | 0.11         | 0.80          | 0.78           |
| vref_step_loss      | mV   | 3.88      | 4.04         | 4.46          | 3.60           |
| vref_settle         | mV   | 0.71      | 0.62         | 0.50          | 0.48           |
| pd_current          | uA   | 0.16      | 0.97         | 0.16          | 1.34           |
| sa_iso_current      | nA   | 8.5       | 5.3          | 8.5           | 6.7            |
| sa_iso_q            | uV   | 0.010     | 0.027        | 0.010         | 0.034          |
| write_margin        | ns   | 0.16      | 0.12         | 0.16          | 0.09           |
| write_end_lag       | ps   | 864       | 539          | 871           | 390            |
| write_end_disturb   | mV   | 0.40      | 0.46         | 0.40          | 0.59           |
| write_end_errors    | bits | 0         | 0            | 0             | 0              |
| wen_next_edge       | mV   | 0.18      | 0.41         | 0.17          | 0.54           |
| header_settle       | ns   | 26.6      | 19.7         | 23.2          | 18.1           |
| header_inrush       | mA   | 1.51      | 1.71         | 1.74          | 2.17           |

The records of mismatch and header width ran on the same tree (commit ea58616, extracted sense
column, `make offset300` and `make standby-header-x4`). Their figures are given below.

| record                          | corner | figure |
|---------------------------------|--------|--------|
| offset, 300 fixed-seed samples  | tt     | σ 5.893 mV, mean −0.160 mV, samples from −18.13 to +15.14 mV |
| offset, 30 samples (CI)         | tt     | σ 5.721 mV, mean −0.355 mV (clean-clone CI of commit 46555af) |
| standby, header as drawn        | ff_hot | i_pd_ua 1.282, VDDP 0.46 mV |
| standby, header four times wider| ff_hot | i_pd_ua 1.631, VDDP 1.87 mV |

The 300-sample σ lies 3 % above the 30-sample figure, inside the spread that 30 samples allow,
and under the 8 mV limit but over the plan's 5 mV. The wider header leaks 0.35 µA more while
off, so the standby bench does see the header's share of the current. These standby figures,
the pd_current row of the crossings table and the header record were taken on an array that did
not hold the checkerboard. The figures on the stored array are in section 9.7.

Ripple with mismatch (`make ripple-mismatch`, commit c709576, extracted sense column) ran the
ripple bench at the three 1.62 V corners with three fixed mismatch seeds each. Every run read
the full pattern without error and covered all 21 phase bins. The following table gives the
least margins at SAE over each run's reads (mV), without the latch's own offset, which the
error count carries.

| corner  | errors, 3 seeds | read-1 margin  | read-0 margin    |
|---------|-----------------|----------------|------------------|
| ss_cold | 0, 0, 0         | 74.85 to 79.50 | 180.63 to 241.42 |
| fs_cold | 0, 0, 0         | 76.06 to 80.10 | 118.55 to 192.22 |
| sf_hot  | 0, 0, 0         | 78.64 to 83.54 | 207.86 to 297.33 |

Without mismatch the least read-1 margins were 78.68 (ss_cold), 79.61 (fs_cold) and 83.40 mV
(sf_hot) in the clean-clone CI run of commit 46555af, so mismatch of the precharge and replica
devices takes up to 3.8 mV off the gap. The least read-0 margin, 118.55 mV at fs_cold, is
77 mV under the run without mismatch (195.8 mV), still far above the read-1 side.

## 11. Real-number model

### 11.1 Model and its bench

`model/isaram.sv` is a real-number SystemVerilog model of the macro, run in Icarus 13 with the
real `rtl/pd_seq.sv` inside it (`u_seq`) and the kit's functional Verilog model of
sky130_fd_sc_hd__dlclkp_1 (compiled with -DFUNCTIONAL). The `model` bench
(`tools/model_bench.py`) runs its own block decks at the corner, writes the parameter file,
runs the model on the checkerboard and its inverse at 25 MHz, and runs the critical
row-and-column deck of the access bench on the transistors beside it. Each parameter and the
block run that gives it is listed below.

| parameter                                  | block run (deck in the run folder) |
|--------------------------------------------|------------------------------------|
| t_clk_pre, t_clk_rwl, t_clk_sae            | timing: timing_ctrl, row_decoder, header, two rows of cells, 16 sense columns on SAE and PRE_B |
| t_clkf_rwl, t_clkf_pre, q_read, i_idle     | timing, VDD charge of one read cycle and of one idle cycle, tap apart |
| i_read, i_leak                             | column: one cell with RBL held 100 mV below VDD, RWL high and low |
| c_rbl                                      | column: 10 fC drawn from a floating RBL with 16 cells and the sense column |
| k_rbl, k_rref                              | column: a 50 mV VDD step while RBL and RREF float |
| t_dec0, tau_dec, t_out (rise and fall)     | latch: ten reads from ±15 to ±400 mV, SAE to QI and QI to Q |
| offset_mean, offset_sigma                  | offset decks: bisection with no mismatch, and 4 kit mismatch seeds |
| tau_hdr_on, tau_hdr_off, i_pd              | header: soft start and turn-off, a held-off header, two cells and an isolated sense column |

The model's access time is the sum of its equations: CLK to SAE, then the latch's decision
delay at the input V(RBL) − V(RREF) less the column's offset, then the output stage.

### 11.2 What the model does not model

- Delays do not follow VDD or VDDP within a run. They are taken at the corner's supply, so
  ripple moves the latch's input but not the timing.
- RBL discharges at a constant read current (taken with RBL 100 mV below VDD), so a read-0
  swing larger than a few hundred mV is overstated.
- The reference tap's impedance and the settling of RREF over consecutive reads are not
  modelled. RREF is VREF as the model's input holds it at PRE_B rising.
- The latch's kickback, thermal noise and metastability beyond the fitted logarithm are not
  modelled, and inputs under 1 µV are clamped there.
- Writes are ideal once the periphery is up. Write margin and the write-end order are not
  modelled.
- Read power is one charge per read cycle from the timing run, plus the recharge of each
  read-0 line. Power-down current omits pd_seq, the ISO gates and the PRE_B buffer.
- Array retention is assumed while VDD is present.

### 11.3 Failures met

**Read power counted the reference tap.** First timing deck (development run at tt): q_read
8.05 pC a cycle, i_idle 94 µA, about 20 µA of which was the 18-unit tap between VDD and VSS.
Cause: the tap sat behind the VDD current probe. Fix: the tap hangs on the supply side of the
probe, as the README reports read power with the tap apart.

**Power-down current from a header still turning off.** First header deck (development run
at tt): i_pd 8.66 µA, read 280 ns after HDR_B rose, while VDDP was still falling (it reached
10 % of VDD 247 ns after HDR_B). Fix: a second header held off from time 0 with VDDP
collapsed gives the settled leakage (6.8 nA at tt, model bench run).

**Every offset sample drew the same mismatch.** First model bench run at tt: ten samples,
each 3.15 mV. Cause: the simulation header sets `.option seed=1`, and a later seed option in
the deck did not replace it. Fix: each sample includes its own copy of the header with its
seed.

**The access deck lost a cell.** First model bench run at tt: ngspice stopped on an unknown
write_driver, left out of the bench's cell list. Fix: write_driver listed.

### 11.4 Results at tt

The model bench at tt (`signoff sim signoff/isaram.toml model --corner tt --out build/model_tt`)
gave the figures below. The transistor figure is the critical row-and-column deck, run by the
model bench on the drawn sense column's extraction.

| figure                         | model   | transistors |
|--------------------------------|---------|-------------|
| access time (ns)               | 2.541   | 2.482       |
| access error (%)               | 2.375   |             |
| checkerboard read errors       | 0       |             |
| read-0 swing at SAE (mV)       | 542.65  | 423.44      |
| least read-1 input at SAE (mV) | 100.00  |             |
| read power (µW), tap apart     | 165.45  |             |

The model's read-0 swing is about 28 % above the transistors', because its read current is
held constant as RBL falls. The model's read power is well below the 278.5 µW that the
pattern bench gives on the whole macro (README), because its timing run holds two rows of
cells and no write drivers switching. Neither is yet held by a row at another corner. The
bench took about 13 minutes on a machine with a load average near 20, over its 5-minute aim,
and the first attempt timed out at 10 minutes. With four offset samples a corner (section 9.8) the model's access
time at tt is 2.543 ns and its error 2.456 % (clean-clone CI of commit 5946579), every other
figure of this table unchanged.

### 11.5 Record: model-offset-sweep

`make model-offset-sweep` runs the model's checkerboard 50 rounds a run (1600 words), each
column's offset drawn from seeds 1 to 20, at clock periods of 40, 20, 10 and 6 ns, with and
without 50 mV pp square ripple on VDD and the tap, on the typical parameter file. The tap's
impedance is not a parameter of the model (section 2), so the sweep is over clock period and
ripple in its place.

**Ripple read as a power loss.** First sweep: no errors without ripple, and 92,800 to 124,160
bit errors in 512,000 with ripple, at every period. Cause: periph_ok compared VDDP with 99 %
of VDD at every step, and VDDP, settling over 4.3 ns, fell below that level for a while after
each 25 mV rise of VDD, so reads in that window returned unknown. Fix: once reached, periph_ok
holds until the header turns off. The second sweep gave 0 errors in all eight cases
(512,000 bits each, model only).

### 11.6 Corners and the planted fault

**The header deck lost its turn-off at sf_hot.** The model bench at sf_hot (signoff sim, commit
9a692c4) stopped with tau_hdr_on_ns, tau_hdr_off_ns and i_pd_ua missing: VDDP was still above
10 % of VDD 300 ns after HDR_B rose, where the deck ended. Fix: the header deck runs 900 ns
past HDR_B's rise and takes the leakage over its last 20 ns.

The model bench at the other corners (`signoff sim signoff/isaram.toml model`, commit 9a692c4,
sf_hot after the fix above, extracted sense column on the transistors' side) gave the
following.

| corner  | model access (ns) | transistors (ns) | error (%) | model errors | model read-0 swing (mV) |
|---------|------------------:|-----------------:|----------:|-------------:|------------------------:|
| ss_cold | 4.148             | 3.979            | 4.26      | 0            | 528.5                   |
| ff_hot  | 1.966             | 1.942            | 1.22      | 0            | 568.2                   |
| fs_cold | 3.075             | 3.026            | 1.62      | 0            | 461.3                   |
| sf_hot  | 3.164             | 3.054            | 3.61      | 0            | 575.5                   |

The model holds the locked 15 % at every corner, so the own row model_agreement_corners holds
it at the four corners other than tt, and model_function runs at all five. With four offset samples the
errors are 4.36, 1.27, 1.71 and 3.71 % (clean-clone CI of commit 5946579, section 9.8).

**A read-stack device at L 0.5 um is not caught.** The first planted circuit fault drew the
bitcell's read-stack device MRD at L 0.5 um instead of 0.15 um. On a patched copy the model
bench at ss_cold gave a read current of 44.7 µA against 63.5 µA and a model read-0 swing of
371.3 mV, over the 250 mV of model_rbl_swing, so the row still holds. The fault stays in as
fault_read_stack_half, a listed miss in signoff/pending. The same slip at L 1.5 um, a
misplaced decimal point (fault_circuit_model), gave 186.1 mV at ss_cold and fails the row.

## 12. Power-down sequencer, bench and reset test

**A reset held from time zero never reached the RTL flops.** First cut of seq_bench declared
RST_N with the value 0. In Icarus that value is in place at time zero without an event that
the flops' process sees, so no falling edge of RST_N occurred, pd_seq's state stayed unknown and the first check
("reset: not in the off state", at 1 ns) failed. Cause: the bench, not the design. Fix: the
bench starts RST_N unknown and drives it to 0 at 0.5 ns, which is also the order the reset test
uses on the netlist.

**The netlist clears its own unknowns with PD low.** Reset test on build/pd_seq/pd_seq.v with
RST_N never asserted (`+no_reset`): while PD is high the clock gate's enable is unknown and all
four outputs stay unknown, but once PD falls HDR_B, ISO and then READY become known within three
edges, because every next-state function of the wake path forces its flop with PD low. A test
that only looked after the wake would therefore pass without any reset. The reset test samples
from the assertion of RST_N onwards, through four edges with PD high before the wake, so the
run without reset counts all four outputs (reset_unknowns = 4) and the run with reset counts 0.

## 13. Second-row sense amps and the heavier bitline

The even bits' sense amps sit in the second row. Each takes its RBL through its odd neighbour's
RBLN feed-through and ties its own RBLN track to its RREF (section 7). Figures in this section
are `signoff sim` runs of the extracted sense column on commit 1d8792a, against the same runs on
commit c21f53f before it.

**No row held the second-row trip point.** The offset bench held one cell whose RBLN sat on a
precharged source (5 kohm and 50 fF), the first row's wiring only, and access read column 15, an
odd bit. A systematic shift of the second row's trip point would have passed CI. Fix: the offset
bench holds two cells, each on its own column load of 16 read ports, its own bench-held
reference and its own PRE_B and SAE drivers. The first cell's RBLN track is the second cell's
RBL, so the line beside it is precharged and loaded as in the macro, and the second cell's RBLN
is tied to its RREF. Both bisections run in the same 12 transients, and a bound left at the
window's edge in either one ends the run with status 1. The bench prints offset_mv for the first
cell, as before, and offset2_mv for the second. The own rows offset_nominal_second_row (every
corner), offset_mean_second_row, offset_sigma_second_row and its stretch row (30 samples at tt),
and trip_point_second_row in the sense column's configuration hold offset2_mv.

The nominal trip points (mV, no mismatch) from signoff/isaram.toml are given in the following
table.

| Corner  | offset_mv, one cell (c21f53f) | offset_mv, two cells | offset2_mv |
|---------|------------------------------:|---------------------:|-----------:|
| tt      | 0.456                         | 0.454                | 0.739      |
| ss_cold | 0.961                         | 0.960                | 1.064      |
| ff_hot  | 0.126                         | 0.163                | 0.739      |
| fs_cold | −1.373                        | −1.375               | −1.262     |
| sf_hot  | −0.385                        | −0.386               | 0.014      |

The first-row figure moved by 0.002 mV or less except at ff_hot, where it moved 0.036 mV. That
is under two steps of the bisection (0.0195 mV a step), so the line on the first cell's RBLN,
now the second cell's input with its own kick at SAE, leaves the first cell's trip point where
it was. The sense column's configuration (signoff/sense_col.toml) gave offset_mv 0.450, 1.039
and 0.145 mV at tt, ss_cold and ff_hot with one cell, 0.488, 1.077 and 0.182 with two, and
offset2_mv 0.773, 1.182 and 0.721. There the first-row figure moved by 0.037 mV, two steps, at
each of the three corners. Over 30 samples at tt the first-row offset has a sigma of 5.69 mV and
a mean of −1.09 mV, and the second-row offset a sigma of 5.62 mV and a mean of 1.20 mV. The
one-cell bench gave 5.72 mV and −0.35 mV over its 30 samples. The samples are other draws than
before (the first-row offsets of the two runs correlate at −0.02, sample by sample), because the
bench now holds twice the devices that the fixed seeds draw for. Both sigmas miss the 4 mV
stretch rows.

`make offset-window-edge` moves both references 60 mV and now passes only when the run fails
with both cells' messages. It did. The planted layout fault (XN's riser 0.42 um wide), run on a
patched copy at tt, gave offset_mv = 16.57 mV (16.53 before), so offset_nominal still fails, and
offset2_mv = 17.07 mV.

**Swing and read-0 margin were quoted for the lighter bitline.** An even bit's RBL also carries
the 50 um RBLN track through its neighbour's cell, and access measured RBL15 alone. Fix: access
holds column 14 whole as well. Its rows 0 to 13 hold 0 with their read stacks on, as column 15's
do, so that each column's read 1 meets the worst leakage, and the estimated gate load of the
rows left out falls from 15 to 14 cells. Column 15 reads 1, 0, 1 and column 14 reads 0, 1, 0 at
edges 1 to 3, so both columns read both values at the measured edges with the stimulus
unchanged. Each column's figures are printed with its number (t_access14_ns, rbl_swing14_mv,
read0_margin14_mv, read1_margin14_mv and the same with 15), and the later access time and the
lesser swing and margins are printed under the rows' names. The transient runs to 128 ns so that
column 14's read 0 at edge 3 ends inside it, with trtol and the step unchanged. The following
table gives the figures of the two columns (column 14 against column 15).

| Corner  | t_access (ns) | rbl_swing (mV) | read-1 margin (mV) | read-0 margin (mV) |
|---------|---------------|----------------|--------------------|--------------------|
| tt      | 2.478 / 2.486 | 362.8 / 424.1  | 95.9 / 102.3       | 254.7 / 311.4      |
| ss_cold | 3.974 / 3.994 | 367.8 / 425.8  | 87.0 / 91.7        | 269.5 / 323.4      |
| ff_hot  | 1.941 / 1.943 | 434.9 / 513.2  | 105.5 / 112.7      | 315.0 / 387.3      |
| fs_cold | 3.030 / 3.039 | 294.1 / 342.0  | 86.9 / 92.1        | 197.6 / 241.9      |
| sf_hot  | 3.043 / 3.052 | 390.8 / 453.2  | 87.1 / 91.7        | 290.7 / 347.7      |

Column 14 is the weaker column at every corner, by 48 to 78 mV of swing, 44 to 72 mV of read-0
margin and 4.6 to 7.2 mV of read-1 margin, and column 15 stays the slower by 0.002 to 0.020 ns.
rbl_swing is 367.8 mV at ss_cold against at least 250 mV, and the least read-0 margin is 197.6
mV at fs_cold. Column 15's own figures moved with the bench's changes: its access time by −0.005
to +0.015 ns (3.979 to 3.994 ns at ss_cold), its swing by −1.1 to +0.9 mV and its margins by 1.1
mV or less. The decode-to-enable margin moved by up to 15 ps (453.1 to 468.5 ps at ss_cold),
which was not traced further. The model bench reads t_access_ns and rbl_swing_mv from this deck,
so its transistor figures are now the worse column's. It was not run on this commit.

## 14. Sense column: where the offset and the access time go

Both records below are from the drawn column (Magic's extraction of `layout/sense_col.tcl`,
commit c21f53f) and are made by `make sense-record`.

### 14.1 Offset sigma by device group

The kit draws mismatch as a threshold shift alone (delvto), with a sigma of the matching
constant over the root of the gate area (3.356 mV um for the nfet, 5.856 for the pfet, 5.5 for
the high-Vt pfet; the nfet's is scaled by the kit's size factors) and no beta term. The MIM
capacitors vary in their area term only (0.47 % um). The record therefore measures each
element's sensitivity instead of drawing samples: `tools/offset_share.py` (bench offset_share
in `records/isaram_records.toml`) puts a voltage source in series with the gate of every one
of the column's transistors and a width factor on each line capacitor, sets each in turn to
plus and minus its own kit sigma, and finds the trip point each time with the offset bench's
bisection (V(RBL) - V(RREF) at SAE, 0.016 mV resolution). Half the difference is the element's
share for one sigma, and each group's share is the root sum of squares over its elements.
Devices with all terminals on supplies (the pair's dummies) carry no signal and are left out.

The run `signoff sim records/isaram_records.toml offset_share --corner tt --samples 0` gave
the following shares at tt, 64 elements, nominal trip point +0.46 mV.

| group                                     | elements                          | kit sigma, one element | shift for one sigma (mV) | share (mV) |
|-------------------------------------------|-----------------------------------|-----------------------:|-------------------------:|-----------:|
| input pair M1/M2 (two fingers each)       | 4 fingers, W 2 L 1                | 2.80 mV                | 1.39 to 1.42             | 2.81       |
| latch nfets M3/M4                         | 2, W 2 L 0.5                      | 4.31 mV                | 3.28, 3.29               | 4.65       |
| latch pfets M5/M6                         | 2, W 2 L 0.5                      | 5.86 mV                | 0.10, 0.11               | 0.15       |
| reset devices S1-S4                       | 4, W 1 L 1                        | 5.86 mV                | 0.58, 0.60 (XN, XP); 0.22 (P1, P2) | 0.89 |
| tail M7 (two fingers)                     | 2, W 1 L 0.15                     | 20.4 mV                | 0.02                     | 0.02       |
| reference sampling MREF, MPRE, CRA, CRB   | 4                                 | 16.5 mV; 0.12 %        | 0.01; 0.13 (each capacitor) | 0.19    |
| the rest (buffers, SR latch, output, SAE buffer, RREF dummies) | 45               |                        | 0.17 at most (XN and XP buffers) | 0.28 |
| all                                       | 64                                |                        |                          | 5.51       |

The root sum of squares, 5.51 mV, is 4 % under the 30-sample CI figure of 5.72 mV and 6 %
under the 300-sample record of 5.89 mV (section 10), so the linear shares account for the
sampled sigma. The latch nfets carry 71 % of the variance and the pair 26 %. A threshold step
on M3 or M4 reaches the input at 0.76 of its size. The lines sit near VDD and the tail is a
switch, so the pair runs at a large overdrive, and P1 and P2 have spread apart by less than the
input difference when M3 and M4 start to conduct. The latch pfets
come in only after the X nodes have spread, which is why their larger sigma barely shows.

### 14.2 Access time split

The access bench prints each stage of both reads (CLK pin to AQ0, to the row select settled,
to RDEN, to the wordline, to SAE, to the latch's decision with XN and XP half the supply apart,
to QIB of the SR latch, and to Q). The run `signoff sim signoff/isaram.toml access --corner
ss_cold,fs_cold` gave the following, in ns. Read 0 (Q15 falling, edge 2) is the slower read at
both corners and sets t_access_ns.

| stage                          | ss_cold read 0 | ss_cold read 1 | fs_cold read 0 | fs_cold read 1 |
|--------------------------------|---------------:|---------------:|---------------:|---------------:|
| CLK to AQ0                     | 0.795          | 0.705          | 0.573          | 0.547          |
| AQ0 to row select              | 0.373          | 0.313          | 0.301          | 0.245          |
| row select to RDEN             | 0.453          | 0.606          | 0.310          | 0.397          |
| RDEN to RWL                    | 0.259          | 0.258          | 0.203          | 0.202          |
| RWL to SAE (bitline)           | 0.557          | 0.559          | 0.408          | 0.408          |
| SAE to latch decision          | 0.722          | 0.833          | 0.627          | 0.726          |
| decision to QIB (SR latch)     | 0.478          | 0.203          | 0.351          | 0.143          |
| QIB to Q (isolation and output)| 0.343          | 0.453          | 0.255          | 0.311          |
| CLK to Q                       | 3.979          | 3.930          | 3.029          | 2.979          |

CLK to RWL is 1.88 ns at ss_cold, of which 0.80 ns is the address flops' clock-to-Q behind
two clock buffers and 0.45 ns is the wait for CLKw (decode_enable_margin, 453 ps here and 213
ps at ff_hot in CI). SAE to Q is 1.54 ns. A read 0 passes five gates after the latch (XP's
buffer, both NORs of the SR latch, the isolation NOR and two output inverters) and a read 1
four. The schematic column with the extracted column's wire lumped on each net to ground
(RBL and RREF 13.3 fF, P1 and P2 7.2, XN and XP 6.85, SAEI 13.2, 1 to 3 fF on the output
nodes) gave 3.93 ns at ss_cold and each stage within 0.06 ns of the extracted run, so it
serves as the estimate for a change of the schematic before it is drawn.

### 14.3 Redesign on the schematic, not yet drawn

The record puts 71 % of the offset variance in the latch nfets and 26 % in the pair, and 1.5 ns
of the ss_cold access after SAE, 0.8 ns of it in the five gates behind the latch. The
redesign therefore changes four things in `xschem/sense_amp.sch` and the read path's timing in
`spice/timing_ctrl.sp`, and leaves the precharge, the reference and the array alone. Until
`layout/sense_col.tcl` is redrawn to the sizes at the end of this section, the drawn column
no longer matches its schematic, so its LVS fails and every bench that takes the drawn cell
stops there.

- M3/M4 go from W 2 L 0.5 to W 8 L 0.5. Four times the area halves their threshold sigma, and
  W/L 16 keeps the regeneration as fast as before. W 4 L 1 (same area, W/L 4) cut their share
  as much but made the decision 0.15 to 0.38 ns slower at ss_cold.
- The pair M1/M2 goes from W 4 to W 8 (L 1), and the tail M7 from W 2 to W 4 to carry the
  pair's current. The kick on the lines doubles, which is common mode, and the nominal trip
  point moved from -0.9 to -2.2 mV at tt.
- The SR latch keeps its eight devices but drives each side directly: ML3 pulls QI up from XN
  and ML7 pulls QIB up from XP, the pull-downs ML1/ML5 stay on RN/SN, and ML2/ML4/ML6/ML8 become
  a weak keeper (W 0.42 L 0.3). The isolation NOR (MI1-MI4) drives Q itself, so MO1-MO4 are
  removed. A read 0 now passes two gates after the latch and a read 1 three, against five and
  four. The local SAE buffer is twice as wide.
- MRT, a new pfet (W 1 L 0.15) from VDDP to the tail node T on SAEI, resets T with P1 and P2.
  With T floating, the pair's channel charge came back to RBL and RREF only as T crept up in
  weak inversion, after PRE_B had already joined RREF to VREF.
- Timing: the access flops (rd, wr, A) take clk_g instead of the buffered clk_f, the address
  flops are dfxtp_4, RDEN is timed from the second of CLKw's three cells through one and3_4
  (CLKw, WREN, WEN and PRE_B are unchanged), and the SAE delay cell stays a clkdlybuf4s25. A
  clkdlybuf4s15 there saved 0.11 ns but left the even bits' line 213 mV of swing at fs_cold.

The figures below come from `signoff sim` on a scratch configuration that takes the schematic
column (no layout key) with the extracted column's wire lumped to ground on each net (RBL
11.6 fF, RREF 15.0, RBLN 10.2, VREF 14.4, P1 and P2 7.2, XN and XP 6.85, T 4.3, SAEI 13.2, 1.7
to 3.1 on the SR latch nodes and Q). That estimate gave the first-cut column within 0.06 ns of
its extraction at every stage of the access (section 14.2) and a nominal trip point of -0.90
against +0.46 mV at tt. The access figures come from a copy of the access bench that also
measures RBL14 (an even bit, on its neighbour's RBLN track) and a replica of rd_q's flop; the
second-row offset figures from a copy of the offset bench with RBLN tied to RREF and the
track's 10.2 fF on RBL. Neither copy is committed. The first cut's figures are from the
extracted runs of section 14.2 and from CI (decode margin, sae_to_precharge and decision
delay at their worst corners), except vref_settle, which is from the same estimate as the
redesign's.

| row                                   | limit      | first cut                 | redesign (schematic, wire lumped) | worst corner |
|---------------------------------------|------------|--------------------------:|----------------------------------:|--------------|
| access_time_stretch                   | ≤ 3 ns     | 3.98                      | 2.997 (tt 1.95, ff_hot 1.55, fs_cold 2.33, sf_hot 2.44) | ss_cold |
| rbl_swing, odd and even bit           | ≥ 250 mV   | 342 (odd)                 | 307 odd, 272 even                 | fs_cold      |
| access_read1_margin, odd and even     | ≥ 24 mV    | 91.7                      | 93.1 odd, 87.9 even               | ss_cold      |
| access_read0_margin, odd and even     | ≥ 24 mV    | 241.8                     | 217.5 odd, 182.8 even             | fs_cold      |
| decode_enable_margin                  | ≥ 100 ps   | 213                       | 115                               | ff_hot       |
| sae_to_precharge                      | ≥ 1.0 ns   | 1.15                      | 1.15                              | ff_hot       |
| decision_delay (sense_col_delay)      | ≤ 1.1 ns   | 1.52                      | 1.073 (tt 0.77, ff_hot 0.63)      | ss_cold      |
| vref_settle, 37 uA tap                | ≤ 1 mV     | 1.75 at sf_hot (ss_cold 1.64, fs_cold 1.05) | 0.31 (tt 0, ff_hot 0, fs_cold 0, sf_hot 0.08) | ss_cold |

The offset shares of the redesign (`offset_share` on the same scratch configuration, tt) are
the following, against the record of section 14.1.

| group                  | first cut, drawn (mV) | redesign, schematic with wire (mV) |
|------------------------|----------------------:|-----------------------------------:|
| input pair M1/M2       | 2.81                  | 1.78                               |
| latch nfets M3/M4      | 4.65                  | 1.96                               |
| latch pfets M5/M6      | 0.15                  | 0.13                               |
| reset devices S1-S4    | 0.89                  | 0.71                               |
| tail M7                | 0.02                  | 0.00                               |
| reference sampling     | 0.19                  | 0.28                               |
| the rest               | 0.28                  | 0.18                               |
| all                    | 5.51                  | 2.77                               |

The 30-sample runs at tt (`offset` and the second-row copy, `--samples 30`) gave a sigma of
3.44 mV (mean -1.91) on the first-row wiring and 3.53 mV (mean -1.66) on the second-row
wiring, against 5.72 for the first cut. The stretch row's 4 mV holds, but the 3.3 mV sought
as margin for a 30-sample estimate does not. The shares add to 2.77 mV, and one sample
(-8.7 mV in both wirings) lies 2.0 sigma from the mean, so the 30-sample figure sits about 1.8 of its
own standard errors above the shares (the first cut's 300 samples sat 7 % above its shares). The largest share left is M3/M4's, which the W 4 tail
raised from 1.16 mV (W 2) to 1.96: a W 2 tail or a larger M3/M4 buys the offset back with
access time, which has no margin left at ss_cold. The nominal trip point, no mismatch, is
-1.76 to -3.47 mV over the five corners on the first-row wiring and -1.30 to -3.21 on the
second, so it lies on the read-0 side at every corner, with offset_nominal (at most 5 mV) met.

**Not met on this estimate.** vref_step_loss, the 50 mV supply step ending at PRE_B's rise, is
5.99 mV at ss_cold, 7.65 at fs_cold and 6.71 at sf_hot against its 5 mV. It is not the
redesign's: the first-cut schematic on the same estimate gives 5.85, 7.47 and 6.55 mV at the
same corners with the 37 uA tap (CI held 4.25 mV at fs_cold with the 74 uA tap), so the loss
follows the tap's restored resistance, through which VREF answers the step, and the redesign
adds 0.14 to 0.18 mV to it. The decode-to-enable margin at
ff_hot (115 ps) and the access time at ss_cold (2.997 ns) hold their limits by 15 ps and 3 ps,
so the drawn column's wiring must stay within the lumped estimate.

**What the layout must draw.** The devices below change; every other device keeps its size.
The pair stays common-centroid (ABBA with its three dummies) and keeps two fingers a device,
each finger going from W 2 to W 4 at L 1, so the pair's row grows by 2 um in the finger's
direction and the dummies follow the finger width. The tail's two fingers go from W 1 to W 2.

| device           | drawn now               | to draw                          | note |
|------------------|-------------------------|----------------------------------|------|
| M1, M2           | W 4 L 1, 2 fingers of 2 | W 8 L 1, 2 fingers of 4          | ABBA, dummies W 4 |
| M3, M4           | W 2 L 0.5               | W 8 L 0.5 (2 fingers of 4 fit)   | separate instances, mirrored |
| M7               | W 2 L 0.15, 2 fingers   | W 4 L 0.15, 2 fingers of 2       | |
| MRT (new)        |                         | pfet W 1 L 0.15, T to VDDP, gate SAEI | T's node is shared, no matching needed |
| MSN1, MSP1       | W 0.42, 0.84            | W 0.84, 1.68                     | |
| MSN2, MSP2       | W 1.0, 2.0              | W 2.0, 4.0                       | |
| ML1, ML5         | W 0.42 L 0.15           | W 0.84 L 0.15                    | |
| ML3, ML7         | W 0.84, gate RN/SN, in series | W 1.0, gate XN/XP, drain QI/QIB, source VDDP | QM1, QM2 are gone |
| ML2, ML6         | W 0.42 L 0.15           | W 0.42 L 0.3                     | keeper |
| ML4, ML8         | W 0.84 L 0.15, in series | W 0.42 L 0.3, source VDDP       | keeper |
| MI1, MI2         | hvt W 0.84              | hvt W 2.5, drain of MI2 on Q     | |
| MI3, MI4         | W 0.42, drain QO        | MI3 W 0.42, MI4 W 1.0, drains on Q | QO is gone |
| MO1-MO4          | output inverters        | removed                          | QOB is gone |

Counted as device width plus 0.5 um and length plus 0.6 um per finger, the active area grows
by about 54 um2 (pair and dummies 28, M3/M4 17, tail, SAE buffer, SR latch and isolation NOR 14,
MRT 2, less 8 for
MO1-MO4), 13 % of the cell's 421 um2 before any routing, so the 15 % allowance holds only if
the routing grows little. XN and XP now also carry ML3's and ML7's gates, which must load
them equally.

### 14.4 Redesign drawn

`layout/sense_col.tcl` now draws every size of the table above, with no size changed, and the
schematic is unchanged. The precharge, the replica read ports, the four MIM capacitors and
their plates, the RBL and RREF routes down to the pair's window, the RBLN track and its
shields and the width of 7.36 um are those of the first cut. The cell is 7.36 x 55.86 um
(411.13 um2), 12.2 % more than the first cut's 366.34 um2, against the 15 % allowed. Magic's
full rules and the kit's KLayout deck (front and back end, off-grid) find no error in the
GDS that `make layout` writes, and `signoff extract signoff/sense_col.toml sense_col` matches
it to the schematic.

The floorplan changed in the following places, top to bottom.

- The pair's strips and dummies take fingers of W 4, so the column and its ring are 2 um
  wider. The gate lines at the strips' ends sit 2.275 um off the axis, where a metal2 line
  over the right-hand one would pass 0.12 um from the VSS shield. RBL and RREF therefore come
  down 1.6 um off the axis, as before mirror images, and reach the gate lines by a metal1
  strap above the first dummy. Over the strips they cross P1, T and P2 twice each.
- The tail is two devices of W 2 with horizontal gates, mirrored about the axis, with VSS on
  the row tied to the last dummy and T on the other. Their gate contacts sit outside, 0.26 um
  from the ring's diffusion (poly contact to p+ tap, 0.235 um), so the ring is 0.14 um wider
  on each side than the pair alone needs.
- M3 and M4 are two fingers of W 4 each with XN or XP on the middle column, directly above
  the XN and XP lines. The generator draws the two fingers' gate contacts as separate pieces,
  which LVS showed as four devices where two were expected, so a strap of interconnect joins
  them.
- MRT lies on the axis below S3 and S4, where P1 and P2 have ended. Its upper gate contact
  sits on the reset bar, the SAEI line from the driver ends on its lower one, T comes down
  the axis to it, and its VDDP side reaches the well ring on interconnect. Between M5 and M6,
  where T would have been short, the P1 and P2 lines leave no room for the contacts. The well
  ring grew by 1.46 um for it.
- ML3 and ML7 stand beside the two latch buffers and share their gate straps, so XN and XP
  end in the buffer row as before, each with three gates and a mirror-image strap.
- Each half of the SR latch holds its pull-down (ML1 at the left, ML5 at the right) and the
  keeper inverter that drives it from the other half. RN and SN, QI and QIB cross on metal3 at
  four levels 0.7 um apart, each landing on a metal2 drop of its own.
- The isolation NOR drives Q from MI2's drain, which keeps Q's port at x 5.22 um on the
  bottom edge; MO1 to MO4 are gone.

The extraction's wiring capacitance (each net's total, fF, from
build/extracted/sense_col.spice) is the following, against the wire lumped on each net for
the estimate of section 14.3.

| net        | drawn | estimate |
|------------|------:|---------:|
| RBL        | 12.84 | 11.6     |
| RREF       | 16.25 | 15.0     |
| RBLN       | 11.44 | 10.2     |
| VREF       | 14.41 | 14.4     |
| XN, XP     | 8.98, 8.94 | 6.85 |
| P1, P2     | 10.81, 10.82 | 7.2 |
| T          | 10.21 | 4.3      |
| SAEI       | 15.34 | 13.2     |
| SN, RN, QI, QIB, Q | 2.53, 2.29, 3.30, 4.05, 1.89 | 1.7 to 3.1 |

RREF carries 3.41 fF more than RBL against 3.40 in the estimate, which holds the pair's
balance that the trip point needs. XN and XP differ by 0.05 fF and P1 and P2 by 0.01 fF.
XN and XP each carry 1.72 fF to the other and 1.48 fF to their own P node, most of it along
the two fingers of M3 and M4. T is heavier mostly because the strips' T rows are twice as long
and couple 2.5 fF to each P node.

The runs on the drawn column gave the following. The sense column's rows are from
`signoff sim signoff/sense_col.toml offset` and `sense_col_delay` at tt, ss_cold and ff_hot;
the macro's from `signoff sim signoff/isaram.toml` with `access --corner ss_cold` (then ff_hot and
fs_cold), `vref_step --corner ss_cold,fs_cold` (then sf_hot, tt and ff_hot) and `offset` at each of the
five corners (30 samples). Each is compared with the estimate of section 14.3.

| row                               | limit     | drawn                                   | estimate |
|-----------------------------------|-----------|-----------------------------------------|----------|
| trip_point (first row)            | ≤ 5 mV    | -0.88 tt, -2.24 ss_cold, +2.29 ff_hot   | -2.2 tt, -1.76 to -3.47 over five corners |
| trip_point_second_row             | ≤ 5 mV    | -0.44 tt, -2.05 ss_cold, +3.32 ff_hot   | -1.30 to -3.21 over five corners |
| decision_delay (stretch)          | ≤ 1.1 ns  | 0.793 tt, 1.174 ss_cold, 0.636 ff_hot   | 0.77, 1.073, 0.63 |
| access_time_stretch               | ≤ 3 ns    | 3.120 ss_cold, 2.410 fs_cold, 1.587 ff_hot | 2.997, 2.33, 1.55 |
| rbl_swing                         | ≥ 250 mV  | 281.9 fs_cold, 363.4 ss_cold            | 272 at fs_cold |
| access_read1_margin               | ≥ 24 mV   | 86.9 ss_cold, 87.1 fs_cold              | 87.9 at ss_cold |
| access_read0_margin               | ≥ 24 mV   | 190.8 fs_cold, 271.0 ss_cold            | 182.8 at fs_cold |
| decode_enable_margin              | ≥ 100 ps  | 115.1 ff_hot, 159.5 fs_cold             | 115 at ff_hot |
| sae_to_precharge                  | ≥ 1.0 ns  | 1.152 ff_hot                            | 1.15 at ff_hot |
| vref_step_loss (1.62 V corners)   | ≤ 5 mV    | 3.77 ss_cold, 4.85 fs_cold, 4.06 sf_hot | 5.99, 7.65, 6.71 |
| vref_settle                       | ≤ 1 mV    | 0.69 ss_cold, 0.25 fs_cold, 0.46 sf_hot, 0.19 tt, 0.05 ff_hot | 0.31, 0, 0.08, 0, 0 |
| offset_sigma_stretch, 30 samples  | ≤ 4 mV    | 2.54 to 3.09 over five corners (2.62 tt) | 3.44 tt |
| offset_sigma_second_row_stretch   | ≤ 4 mV    | 2.81 to 3.71 over five corners (3.34 tt, 3.71 ff_hot) | 3.53 tt |

Every offset row of the macro is met at all five corners, the two stretch rows on the sigma
included: the 30-sample means lie between -2.69 and +1.64 mV (first row) and -3.23 and +1.89
mV (second row), and the nominal trip points between -2.72 and +2.22 mV and -2.53 and +3.26
mV. The vref_step bench also gave a loss of 4.63 mV at tt and 5.45 mV at ff_hot, corners at which
the row is not held (its step is taken at 1.62 V). Both vref rows are met on the drawn column
where the schematic estimate missed vref_step_loss, and vref_settle is met at all five corners.

The nominal trip point at ff_hot moved to the read-1 side (+2.29 and +3.32 mV) and holds its
row with 1.7 mV to spare. The decision at ss_cold is 0.10 ns slower than the estimate and
misses its stretch row by 0.074 ns, and the access time at ss_cold misses its stretch row by
0.12 ns. Copies of the extraction run at ss_cold with one group of nets' capacitors removed
(sense_col_delay, scratch configurations with `extracted` set) split the 0.10 ns: 1.154 ns
without T's wire, 1.113 without P1's and P2's, 1.096 without XN's and XP's, against 1.174 ns.
How much of each group's wire lies in the devices' own rows (the strips' T rows and the fingers
of M3 and M4) and how much in the routes was not split, and no change was made to win the
0.074 ns back. The access bench at tt and sf_hot was not run on the drawn column.

The planted layout fault (tests/cases/faults/layout_xn_riser_wide.patch) now draws XN's
metal2 line from M3 down to its buffer row 0.42 um wide against XP's 0.14 um, the same slip as
before on the new line. It adds 0.71 fF to XN (9.70 against 8.95 fF on XP), and on a patched
copy `signoff sim signoff/isaram.toml offset --corner tt` gave offset_nominal 11.46 mV and
offset_nominal_second_row 12.51 mV, so spec:offset_nominal still fails.

### 14.5 Access time, attempts

The drawn column stays as section 14.4 leaves it, and every attempt changes the schematic
periphery in `spice/timing_ctrl.sp` alone. CLKw, CLKr, WREN, WEN and PRE_B keep their gates and
delay cells. Each figure below is from `signoff sim signoff/isaram.toml access --corner C` on
Magic's extraction of the drawn column, with the decoder, the array and the timing cells on
their schematics.

The attempts are the following.

| attempt | change                                                              |
|---------|---------------------------------------------------------------------|
| 1       | the redesign as drawn (section 14.4)                                |
| 2       | SAE delay cell clkdlybuf4s25 to clkdlybuf4s15, clock root buf_4 to buf_8 |
| 3       | as attempt 2 with a clkdlybuf4s18 as the SAE delay cell             |
| 4       | clock root buf_4 to buf_8 alone, SAE delay cell clkdlybuf4s25        |

The access rows measured on each are the following. rbl_swing is the lesser of columns 14 and
15 and is held at ss_cold alone.

| attempt | corner  | t_access (ns) | rbl_swing (mV) | read-1 margin (mV) | read-0 margin (mV) | decode_enable_margin (ps) | sae_to_precharge (ns) |
|---------|---------|--------------:|---------------:|-------------------:|-------------------:|--------------------------:|----------------------:|
| 1       | ss_cold | 3.120         | 363.4          | 86.9               | 271.0              | not recorded              | not recorded          |
| 1       | fs_cold | 2.410         | 281.9          | 87.1               | 190.8              | 159.5                     | not recorded          |
| 1       | ff_hot  | 1.587         | not recorded   | not recorded       | not recorded       | 115.1                     | 1.152                 |
| 2       | ss_cold | 2.931         | 289.8          | 87.0               | 198.4              | 231.9                     | 2.539                 |
| 2       | fs_cold | 2.281         | 224.9          | 87.2               | 134.6              | 159.1                     | 1.833                 |
| 2       | ff_hot  | 1.498         | 356.1          | 106.1              | 245.9              | 115.7                     | 1.154                 |
| 2       | tt      | 1.891         | 288.5          | 96.2               | 188.0              | 130.2                     | 1.514                 |
| 2       | sf_hot  | 2.378         | 308.4          | 87.4               | 217.2              | 203.5                     | 1.919                 |
| 3       | ss_cold | 2.954         | 308.5          | 87.0               | 216.8              | 228.8                     | 2.535                 |
| 3       | fs_cold | 2.295         | 237.0          | 87.2               | 146.6              | 158.5                     | 1.826                 |
| 4       | ss_cold | 3.028         | 358.7          | 86.9               | 266.4              | 230.3                     | 2.548                 |

Attempt 2 is kept. At ss_cold it takes 0.189 ns off the access, and it meets the stretch row
with 69 ps to spare and rbl_swing with 40 mV. Attempt 4 splits the gain: the stronger root
alone gives 0.092 ns and costs 5 mV of swing, and the faster SAE delay cell gives the other
0.097 ns for 69 mV of swing. The even bit (column 14, on its neighbour's RBLN track) sets the
swing at every corner run. The root drives the access flops and the delay chains alike, so
CLKw, WREN, WEN and PRE_B move earlier with the flops, and decode_enable_margin is 115.7 ps at
ff_hot against 115.1. The faster SAE leaves 224.9 mV of swing at fs_cold, where no swing row
is held, and the read-0 margin there is 134.6 mV. Attempt 3 gives 19 mV more swing at ss_cold
for 23 ps more access time, which leaves the stretch row 46 ps.

The write_end bench on attempt 2 (`signoff sim signoff/isaram.toml write_end`) gave
wen_lag_ps 879.6 at ss_cold and 398.7 at ff_hot, against the 870 and 396 ps given for the
schematic before, with no write error and peaks of 0.42 and 0.55 mV on the held-low node at
those two corners. The write_margin bench and the setup and hold bench were not run on it.
The root also moves the access flops' clock earlier, so the pins' setup times grow and their
hold times shrink by its gain, which was not measured.

### 14.6 Redesign not adopted: read power

A clean-clone CI run of commit e40881a (the redesign as drawn with attempt 2's timing, stopped
before its end to free the machine) gave read_power_uw 399.55 µW and read_power_tap_uw 466.15
µW at tt (pattern, 0 errors), against 278.4 and 345.0 µW on the first cut (section 8.4). The
locked read_power row held by 0.45 µW, and the own row read_power_tap missed its 400 µW by
66 µW. The redesign was therefore not adopted. The sense amp, its layout and the read path's
timing are back at the first cut (commit 684bc6b), and sections 14.3 to 14.5 stay as the
record of the attempt.

The same run's other figures held. access gave 1.891 (tt), 2.931 (ss_cold), 1.498 (ff_hot),
2.281 (fs_cold) and 2.378 ns (sf_hot), so access_time_stretch was met at every corner, with
rbl_swing 289.8 mV at ss_cold and a least read-0 margin of 134.6 mV (fs_cold). The ripple runs
that ended (ff_hot, sf_hot) read no bit wrong and lost none in retention, with t_wake 160.44
and 161.44 ns and least read-1 margins of 100.48 and 84.02 mV.

The extra 121 µW is the larger latch's switched charge, which the arithmetic below accounts
for in the main. MRT holds the tail node T at VDDP through the reset, so at each SAE the pair's
whole channel forms again (16 um2 of gate, about 150 fC a column at 1.1 V of overdrive) and MRT
returns it at the next reset, with T's own 15 fF. That is about 0.3 pJ a column and a read,
some 110 µW over 16 columns at 25 MHz. In the first cut T floats through the reset and rises
only to about a threshold under the gates, so the channel is not rebuilt at every read. M3 and
M4, four times wider, add about 30 µW on XN and XP. These are estimates from the device areas,
not runs. A redesign that keeps read power with the tap under 400 µW must leave T to float (or
reset it to a level near the gates' threshold) and buy the kick's recovery by timing, as the
next section does for the first cut.

### 14.7 Reference settling on the restored tap: PRE_B later

On the restored 37 µA tap the first cut lost 1.68 mV (ss_cold), 1.04 mV (fs_cold) and 1.71 mV
(sf_hot) of gap over five consecutive reads (section 8.4), because the latch's kick on RBL and
RREF returns while PRE_B already joins RREF to VREF. PRE_B now falls on CLKd14, eight delay
cells later than CLKd6, so it falls at least 2 ns after SAE at every corner, and the row
sae_to_precharge holds that at 2.0 ns (it held 1.0 ns). vref_step takes SAE falling 2.0 ns
before PRE_B, the least that the row allows, so its settling figure remains a bound on the
macro's. Precharge still has the rest of the clock's low phase and the next high phase up to
the wordline, more than 10 ns at every corner, to bring a read-0 RBL back from 0 V.

The clean-clone CI run of commit 91ed986 (first-cut column, PRE_B on CLKd14, 37 µA tap) gave
the following. vref_settle is met at every corner and read power with the tap holds its row.

| figure                          | tt     | ss_cold | ff_hot | fs_cold | sf_hot |
|---------------------------------|-------:|--------:|-------:|--------:|-------:|
| vref_settle, reads_loss_mv      | 0.40   | 0.68    | 0.38   | 0.42    | 0.74   |
| vref_step_loss, gap_loss_mv     | 4.12   | 3.36    | 4.82   | 4.31    | 3.58   |
| sae_to_precharge (ns)           | 2.80   | 4.66    | 2.14   | 3.37    | 3.55   |
| access time (ns)                | 2.480  | 3.986   | 1.939  | 3.029   | 3.047  |

The pattern at tt gave read_power_uw 287.2 µW and read_power_tap_uw 353.7 µW, against 278.4 and
345.0 µW with PRE_B on CLKd6: the eight delay cells that PRE_B now waits for add about 9 µW.
