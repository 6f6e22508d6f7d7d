# Isaram design notes

Each design failure met while building the macro, with its cause and its fix. Figures name the
run that made them; all are schematic runs (nothing is drawn yet) unless a note says otherwise.

## Sense column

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

## Timing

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

## pd_seq generator

**Case-folded net names shorted a port driver.** yosys named the state flop's output `iso`
beside the port `ISO`; SPICE folds case, so the first generated netlist joined the input and
output of the port's buf_4 (the same for hdr_b). Fix: tools/yosys2spice.py compares names
without case and renames a clashing net `<name>_n<bit>`; a test covers it.

## Row decoder and header (first-cut runs of each block alone, tt unless named)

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

## Benches

**write_margin tried malformed pulses.** Its first WWL source had 0.2 ns edges, so pulses
shorter than 0.2 ns gave non-increasing PWL times. Fix: a PWL with 20 ps edges and a floor on
the flat top.

## Power-down and wake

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
