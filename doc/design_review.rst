=================================
Isaram design review
=================================

1. Scope
========

The plan was reviewed before any circuit (findings R1 to R11), a second reading added S1 to S3,
and a reading of the landed first cut added L1 to L5. Later work that changed the architecture
was held to the same standard, and the cases it found are C1 to C10. The review of the drawn
column added V1 to V3, and the review of the CI cuts added V4 to V6. The sense amp's redesign
(design notes, section 14) was read and run on the schematic by a reviewer with no part in it
before it was drawn, and added V7 to V9; it showed no serious fault. The redesign was drawn
and then not adopted, because its read power with the tap was 466 µW (section 14.6). Each case is given once,
with the failing case, its severity, the fix or the reason for none, and the test or run that
covers it with the figure it printed.

Unless a cell names another run, figures are from the clean-clone CI run of commit 529b1f7
(``.ci/run``, ``signoff run signoff/isaram.toml``, 2026-12-26), whose transistor figures equal
those of the earlier CI run of commit 46555af. In that run the sense column
is simulated from its extracted layout and every other block from its schematic. Where a row
holds at several corners, the worst figure is given with its corner, and a range covers the
five corners.

2. Review table
===============

Severity is *serious* where the case breaks a binding row or leaves it untested as the
specification states it, and *minor* where it costs margin or leaves a budget without a row.
The following table holds every case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 20 15

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
     - Figure
   * - R1
     - serious
     - Write 0x5555 to row r, then 0xAAAA to row r′. The input latch reopening at CLK fall
       reaches the write driver before the far-end WWL(r) falls, and a stale row select can
       pulse a wordline at the next edge.
     - Rising-edge input flops for A, WE, CE and D in timing_ctrl. The wordline enable rises
       only after the row select has settled.
     - The full pattern (address order 0, 15, 1, 14, ..., opposite data in neighbours, inputs
       moved 1 ns after each edge) in ``ripple`` at every corner and in ``pattern`` at tt.
       Row decode_enable_margin (≥ 100 ps) from ``access`` at ss_cold and ff_hot.
     - 0 errors at all five corners. Decode-to-enable margin 213 ps (ff_hot), 459 ps
       (ss_cold).
   * - R2
     - serious
     - At SAE the input pair kicks a floating RBL of about 20 fF by 100 to 150 mV against one
       shared, driven VREF, so a stored 1 can read 0 when all 16 sense amps fire.
     - A sampled reference RREF for each column, taken from VREF through a device identical to
       the precharge device on the same PRE_B. RREF's capacitance to VSS and VDD matches RBL's
       (C2 changed how).
     - ``access`` with all 16 sense amps on one VREF tap. Rows access_read1_margin and
       access_read0_margin (≥ 24 mV).
     - Read-1 margin 92.3 mV (ss_cold) to 113.4 mV. Read-0 margin 240.3 mV (fs_cold) to
       386.0 mV.
   * - R3
     - serious
     - ss_cold with a +50 mV supply step between PRE_B and SAE overspends the stored-1 margin
       (−4 mV by the plan's budget), and the ripple run without mismatch cannot show it.
     - The sampled RREF makes a step after precharge common mode. The budget is restated to
       55 mV and the offset planned at σ ≤ 5 mV.
     - ``ripple`` at every corner (rows ripple_read1_margin ≥ 24 mV and
       ripple_read1_after_offset ≥ 70 mV). ``make ripple-mismatch`` outside CI: ripple at
       ss_cold, fs_cold and sf_hot with three fixed mismatch seeds each.
     - Least read-1 margin 78.7 mV (ss_cold) to 100.2 mV, 0 errors. With mismatch, 0 errors
       in all 9 runs and a least read-1 margin of 74.9 mV (ss_cold, commit c709576).
   * - R4
     - serious
     - RBL was precharged to the gated VDDP while VREF is a ratio of VDD. At 95 % VDDP the RBL
       sits 9 mV above VREF, and the wake test assumed readiness at 95 %.
     - Precharge and RREF sampling run from VDD. PRE_B is held low from the VDD side while ISO
       is high. Wake readiness is measured.
     - ``ripple`` prints VDD − VDDP when READY rises after its power-down. ``access`` prints
       VDD − V(RBL) at SAE for a stored 1.
     - VDD − VDDP 0.23 to 0.68 mV at all five corners, under ripple (CI of commit 5946579). VDD − V(RBL) −11 to −21 mV (RBL above
       VDD by the precharge device's feed-through).
   * - R5
     - serious
     - The kit's sf is fast n and slow p, and fs the reverse. Write sizing aimed at the
       wrongly named corner would meet the easiest write corner and fail at fs.
     - Locked corners fs_cold (write) and sf_hot (retention, droop).
     - The full pattern in ``ripple`` at both. Row write_margin (shortest WWL pulse that
       writes both ways, ≤ 5 ns) at fs_cold.
     - 0 errors at fs_cold and sf_hot. Shortest pulse 0.162 ns.
   * - R6
     - serious
     - pd_seq clocked at 25 MHz through power-down draws 2.5 µA at ff_hot, which puts the
       total over 5 µA.
     - The kit clock gate sky130_fd_sc_hd__dlclkp_1 stops pd_seq's clock while off and is
       opened combinationally by PD falling.
     - ``standby`` averages I(VDD) over whole clock periods with CLK running. ``seq_bench``
       checks at every CLK edge while off that no gated clock edge occurs, and that release is
       taken at the first edge.
     - 1.287 µA at ff_hot (CI of commit 5946579). seq_bench 0 failed checks of 268.
   * - R7
     - serious
     - A clamp on Q fights VDD drivers fed from a collapsing VDDP. At ff_hot with VDDP near 1 V
       one column can draw over 5 µA.
     - An ISO-gated NOR at the VDDP-to-VDD crossing in each sense amp, with high-Vt pfets on
       the VDD side.
     - ``sa_iso`` at ff_hot: ISO high, VDDP ramped 0 to 1.98 V and back over 100 µs each way
       (rows sa_iso_current ≤ 100 nA, sa_iso_q ≤ 100 mV).
     - 6.67 nA and 3.4e-5 mV at ff_hot. At the crossings 5.3 to 8.5 nA (section 3).
   * - R8
     - serious
     - Power-down current taken in the wake bench's 2 µs window reads low, before VDDP
       settles, and no corner woke from a collapsed VDDP.
     - A short ``standby`` bench from a settled power-down state. The header discharges VDDP
       while off, so every wake starts from a collapsed VDDP.
     - ``standby`` prints v(VDDP) beside i_pd_ua, on the stored checkerboard (V6). ``make
       standby-header-x4`` outside CI. The power-down of ``ripple`` at every corner.
     - 1.287 µA with VDDP at 0.46 mV (ff_hot, CI of commit 5946579). Header four times wider:
       1.577 µA (commit 00d97f3). Wake 160.9 to 163.2 ns under ripple, 0 bits lost.
   * - R9
     - serious
     - A write at edge k with ISO and HDR_B rising 0.5 ns later leaves a cell half-flipped.
     - Entry order in pd_seq: READY falls after k, ISO at k+1, HDR_B at k+2, Q forced to 0
       only by ISO.
     - ``ripple`` reads one word on the edge before the PD edge and writes another on it, and
       reads every word after the wake. ``seq_bench`` checks the order with a read and with a
       write on the PD edge, inside the model. fault_logic (ISO on the READY edge) must fail
       it, and ``make ripple-iso-pd`` (C10) on the transistors.
     - 0 errors and 0 bits lost at all five corners (CI of commit 5946579). seq_bench 0 failures, 11 with the fault
       (patched copy).
   * - R10
     - serious
     - A true σ of 7.2 mV gives an 18 % chance that 30 samples show more than 8 mV. A
       minimum-length pair gives about 16 mV.
     - Input pair W 4 L 1 (about 1.7 mV Vt σ a device), latch and reset devices of 1 µm²,
       the column at a two-column pitch, the pair drawn ABBA with dummies.
     - Rows offset_sigma and offset_mean (30 fixed-seed samples at tt, extracted column).
       ``make offset300`` outside CI.
     - σ 5.72 mV, mean −0.35 mV over 30 samples. Over 300 samples σ 5.89 mV (section 3).
   * - R11
     - serious
     - Fifteen long runs and a 1 ns ripple phase sweep do not fit in about 30 minutes.
     - Ripple in one run a corner, with a ripple period that the pattern's own reads sweep,
       and the main function at every corner held on it, so pattern runs at tt alone. Long
       runs shortened (clock stopped while off, 5 ns largest step in pattern, fewer idle
       edges, noopiter, design notes section 9.5). The wake folded into the ripple run (C9),
       four offset samples in the model bench. signoff run -j sized from the cores and free
       memory.
     - Row ripple_phase_gaps, with known-answer tests in pytest. Minutes of each run from the
       clean-clone CI, in the README.
     - 0 gaps (21 of 21 steps). Clean-clone CI of commit 5946579: 34 minutes on eight cores,
       98.5 held to two, against 113 and 147 for the two earlier attempts on two cores, so the
       aim of 90 on two cores and 30 on eight is not met (signoff/pending: ci_time).
   * - S1
     - serious
     - At 1.62 V, VDD falls 50 mV in 1 ns ending as PRE_B rises. RBL follows, VREF moves
       5 mV, and the gap is 45 mV instead of 90.
     - VREF's decoupling and both line capacitors return to VDD. C4 added to VREF's share.
     - Row vref_step_loss (≤ 5 mV at the 1.62 V corners). Ripple read-1 margin ≥ 70 mV.
     - 4.30 mV (fs_cold), 3.35 mV (ss_cold), 3.57 mV (sf_hot). At the crossings 4.46 mV
       (x_ss_pass_low).
   * - S2
     - serious
     - PD high at k and k+1 only. The header goes off at k+2 and on at k+3, and wake takes
       204 to 245 ns.
     - pd_seq steps back from its entry when PD is low at k+1 or k+2.
     - ``seq_bench`` with one-cycle and two-cycle PD pulses, inside the model.
     - HDR_B stays low in both, 0 failures.
   * - S3
     - minor
     - Column A reads 1 while its neighbour B reads 0 beside it. About 1.5 fF into 35 fF costs
       11 mV.
     - The neighbour's RBL passes the column as a feed-through shielded by VSS on both sides
       in the drawn sense column.
     - ``access`` with column 14 reading 0 beside column 15's 1, on the extracted column, so
       the estimated 1.5 fF is gone.
     - Read-1 margin 92.3 mV at ss_cold.
   * - L1
     - minor
     - 16 columns on the tap, three reads at 25 MHz, ss_cold: the gap at PRE_B rising fell
       90.46, 89.19, 88.78 mV, against a 1 mV settling budget.
     - Tap units of half the resistance (1.14 to 1.40 kΩ Thevenin, 74 µA at tt). PRE_B falls
       four delay cells after CLKd2. A VREF source must stay under about 1.6 kΩ at 25 MHz.
     - Row vref_settle (gap lost over five consecutive reads ≤ 1 mV) at every corner. Row
       sae_to_precharge (≥ 1.0 ns).
     - 0.93 mV (ss_cold), 0.36 to 0.79 mV elsewhere. SAE to PRE_B 1.15 ns (ff_hot) to
       2.53 ns.
   * - L2
     - serious
     - The ripple run wrote the checkerboard only, so a cell failing on its other value
       passed ripple_errors.
     - The ripple run holds the full pattern, checkerboard and inverse, under a 21 ns ripple
       that the pattern's own reads sweep.
     - Rows ripple_errors and ripple_phase_gaps at every corner.
     - 0 errors at all five corners, 0 gaps.
   * - L3
     - minor
     - With no mismatch the trip point moved from −0.2 mV (tt) to −8.0 mV (ff_hot), and no row
       saw it.
     - Replica read ports (C2) instead of the MIM reference capacitor. The trip point is held
       at every corner.
     - Row offset_nominal (≤ 5 mV on the read-1 side) at every corner, extracted column.
     - −1.37 (fs_cold) to +0.96 mV (ss_cold). At the crossings 0.11 to 0.88 mV.
   * - L4
     - minor
     - WEN fell 151 to 237 ps before the far-end WWL, and the written 0 node rose to 0.23 to
       0.33 V. write_margin used the opposite order.
     - WEN ends after CLKd2 (an a32o before the buf_8). write_margin applies the macro's
       least lead and lag at the WWL pin.
     - Rows write_end_lag (≥ 100 ps), write_end_disturb (≤ 50 mV), write_end_errors and
       wen_next_edge at every corner.
     - Lag 389 ps (ff_hot) to 862 ps. Written 0 at most 0.60 mV. 0 errors.
   * - L5
     - minor
     - Access time 3.87 ns at ss_cold against the split's 3.6 ns (the 6 ns limit still holds).
     - The datasheet gives the measured split, which the access bench prints.
     - Row access_time at every corner on the extracted column. Split from ``access``.
     - 3.98 ns (ss_cold), 1.94 ns (ff_hot). At ss_cold the latch and output stage take 1.54 ns
       against the split's 1.1, and the flop and predecode 1.16 against 0.9.
   * - C1
     - serious
     - First drawn column, no mismatch: trip point +27.4 mV at tt. The crossing of XN and XP
       sat at unequal distances under the SAEI bar, and the SAE driver stood beside one latch
       buffer, so the clock nets kicked the latch unequally at the decision.
     - The crossing sits under M3 and M4, equally far from the SAEI bar for both nets. The SAE
       driver has its own row, and SAEI rises on the axis between the mirrored buffers.
     - Row offset_nominal and the sense column's own row trip_point (tt, ss_cold, ff_hot).
     - Trip point 0.45, 1.04, 0.15 mV.
   * - C2
     - serious
     - Crossings on the schematic: trip point +9.36 mV at x_ff_pass_high and −10.3 mV at
       x_ss_pass_low. CREF, a MIM, does not follow the read ports' junction capacitance.
     - CREF replaced by 20 replica read ports on RREF.
     - ``make crossings`` outside CI. Row offset_nominal at the locked corners.
     - 0.11 to 0.88 mV at the crossings on the extracted column.
   * - C3
     - minor
     - Drawn column at ss_cold: consecutive-read loss 1.07 mV, because the drawn latch resets
       more slowly and more kick returns after PRE_B has joined RREF to VREF.
     - PRE_B falls four delay cells after CLKd2. vref_step takes the resulting 1.0 ns bound.
     - Rows vref_settle and sae_to_precharge.
     - 0.93 mV at ss_cold.
   * - C4
     - minor
     - Step loss 5.08 mV at x_ss_pass_low on the drawn column, over the 5 mV of
       vref_step_loss, where the MIMs are at their smallest.
     - CVR2, a further MIM from VREF to VDD in the column (27 % more MIM area).
     - ``make crossings``. Row vref_step_loss.
     - 4.46 mV at x_ss_pass_low, 4.30 mV at fs_cold.
   * - C5
     - minor
     - sa_iso read 90 nA at x_ss_cold, against 100 nA. The input pair's gate charge was drawn
       from VDD as VDDP passed the reset devices' threshold, a displacement current set by the
       bench's 10 µs ramp.
     - No circuit change. The bench ramps VDDP over 100 µs each way, so the figure is the
       static current the row asks for.
     - Row sa_iso_current. ``signoff sim records/isaram_records.toml sa_iso``.
     - 6.67 nA (ff_hot), 8.5 nA (x_ss_cold).
   * - C6
     - minor
     - The drawn latch decides in 1.52 ns at ss_cold against the sense column's 1.1 ns
       stretch row.
     - None. The access time holds at 3.98 ns against 6 ns, and a faster latch would cost
       offset.
     - Row decision_delay in signoff/sense_col.toml (tt, ss_cold, ff_hot).
     - 1.04, 1.52, 0.83 ns. Stretch missed at ss_cold.
   * - C7
     - serious
     - A second-row sense amp takes its RBL from the first row's RBLN feed-through. With its
       own RBLN left on a precharged source its RREF is the lighter line, and its trip point
       was −28.9 mV at tt (two cells on one offset bench).
     - RREF is a pin of the cell. The level above ties each second-row cell's RBLN to it, so
       the feed-through loads that cell's reference as the array loads its RBL.
     - Dev runs of two cells on one offset bench, outside CI. In CI, ``ripple`` at every
       corner and ``pattern`` at tt read every column, the second row's included.
     - Second-row trip point +0.62 mV (tt), +1.03 mV (ss_cold), +0.55 mV (ff_hot). 0 errors
       in ripple at all five corners and in pattern at tt.
   * - C8
     - minor
     - A whole ripple run at ss_cold with ``reltol=2e-3`` read four words as 0000 with every
       margin at SAE positive, and one with ``trtol=20`` read 80 bits wrong. The latch decides
       within about 0.3 ns from an XN − XP of about one Newton tolerance, and the default
       tolerances cross SAE at ss_cold in one 155 ps step.
     - No circuit change. The long runs keep the default reltol and trtol, and no tolerance
       is loosened to save CI time (design notes, sections 9.4 and 9.5).
     - ``make latch-tolerance``, outside CI: two sense columns reading 70 mV, drawn and
       schematic, at tt and ss_cold.
     - Drawn column at ss_cold, wrong reads of 16: 0 at the default, 6 with reltol 2e-3, 13
       with trtol 20, 0 with chgtol 1e-16.
   * - V1
     - serious
     - No CI row held the trip point of the second-row sense amps (the even bits), which take
       RBL through the first row's RBLN track and tie their own RBLN track to RREF. The offset
       bench held only the first-row wiring, and access read column 15 (first row), so a
       systematic second-row shift of about −118 to +78 mV passed CI.
     - The offset bench holds both wirings, each cell on its own column load and bench-held
       reference: the second cell's RBL on the first cell's RBLN track, its RBLN tied to its
       RREF. It prints offset_mv and offset2_mv, and the window-edge exit holds for both
       (design notes, section 13). access reads column 14 as well.
     - Own rows offset_nominal_second_row (every corner), offset_mean_second_row,
       offset_sigma_second_row and its stretch row (30 samples at tt), and
       trip_point_second_row in signoff/sense_col.toml. ``signoff sim`` of ``offset`` and
       ``access`` on commit 1d8792a, extracted column.
     - Second-row trip point −1.26 to +1.06 mV over the five corners (1.06 at ss_cold). Over
       30 samples at tt σ 5.62 mV, mean 1.20 mV (stretch missed). Column 14's read-1 margin
       86.9 mV at fs_cold. The planted layout fault: 16.57 and 17.07 mV at tt.
   * - V2
     - minor
     - The swing and read-0 margin were quoted for the lighter bitline. An even bit's RBL also
       carries the 50 µm RBLN track through its neighbour's cell, and access measured RBL15, an
       odd bit.
     - access holds column 14 whole (rows 0 to 13 holding 0 with their read stacks on) and
       measures both columns. It prints each column's figures, and the later access time and
       the lesser swing and margins under the rows' names.
     - Rows access_time, rbl_swing, access_read1_margin and access_read0_margin on the worse of
       columns 14 and 15. ``signoff sim`` of ``access`` at five corners on commit 1d8792a,
       extracted column.
     - Column 14 is the weaker at every corner: swing 367.8 mV at ss_cold (column 15 425.8),
       read-0 margin 197.6 mV at fs_cold (241.9). Column 15 stays the slower, 3.994 ns at
       ss_cold against 3.974.
   * - V3
     - serious
     - The L1 mend halved the benches' tap resistance (74.1 µA at tt) instead of mending the
       cause, the latch's kick returning while PRE_B already joins RREF to VREF. Counted with
       the tap, read power was 278.5 + 133.4 = 411.9 µW, over 400 µW. In power-down that tap
       would draw 12 to 15 times the 5 µA limit unless switched off, and nothing said whether
       it may be.
     - The tap is back to 18 units of 0.35 x 1.75 µm (37 µA at tt) in every bench. PRE_B now
       falls on CLKd14, at least 2 ns after SAE at every corner, so the kick is back before
       the precharge joins RREF to VREF. The row sae_to_precharge holds 2.0 ns and vref_step
       takes that bound (design notes, section 14.7). The pattern bench prints read power
       with the tap, held at 400 µW at tt by the own row read_power_tap. The datasheet
       (section 3.1) lets the VREF source be off from edge k+1 to PD falling, and the ripple
       run switches its tap exactly so through a kit pfet. The sense amp's redesign, which
       mended the kick by resetting the tail node, drew 466 µW with the tap and was not
       adopted (section 14.6).
     - ``vref_step`` at the five corners (rows vref_settle, vref_step_loss), ``access`` (row
       sae_to_precharge), ``pattern`` at tt (rows read_power, read_power_tap), ``ripple`` at
       the five corners with the tap off in power-down (rows function, wake_time,
       retention_errors and the ripple margins, with vref_wake_ns and tap_off_na printed).
     - vref_settle 0.38 to 0.74 mV (sf_hot), vref_step_loss 4.31 mV at fs_cold at worst of the
       1.62 V corners, sae_to_precharge 2.14 ns at ff_hot, read power 287.2 µW and 353.7 µW
       with the tap (tt), clean-clone CI of commit 91ed986. Before the PRE_B change, on
       the restored tap, vref_settle missed at 1.71 mV (sf_hot), 1.68 mV (ss_cold) and 1.04
       mV (fs_cold) (``signoff sim``, commit d9c9cf1).
   * - V4
     - minor
     - The offset bisection spans ±40 mV in 12 steps and had no edge check. A trip point
       beyond the window was reported as the window's edge: with a 60 mV offset put into a
       copy of the bench, offset_mv read −20.23 and trip_mv 39.99, and offset_nominal was met.
     - A search that ends with a bound still at its edge of the window prints the bounds and
       ends ngspice with exit status 1, so the run gives no figure and fails (design notes,
       section 9.9). The model bench's offset decks share the file.
     - ``make offset-window-edge`` outside CI: the 60 mV patch on a copy of the tree, at tt.
       ``offset`` at five corners and 30 samples at tt before and after the change.
     - The patched run failed with the bench's message. Every offset_mv and trip_mv equal to
       the last digit before and after.
   * - V5
     - minor
     - Away from tt the main function is read under ripple only, and each row's reads meet
       one plateau or the other: a defect confined to one row and one supply level could pass
       ``function`` at a 1.62 V corner.
     - Accepted as the lock writes it. The row-to-plateau map is printed and held by a test,
       and the datasheet gives it (section 7).
     - ``test_ripple_plateau_map_of_rows`` and ``test_ripple_reads_keep_the_phases_of_the_
       patterns_timing`` (pytest, over the stimulus, no simulation).
     - Over each read from its clock edge to 3.3 ns after it, rows 2, 8 and 13 meet only the
       +25 mV plateau and row 6 only the −25 mV one. Every read of the merged run meets the
       phase it met in the pattern's own timing.
   * - V6
     - serious
     - noopiter on standby was compared at ff_hot only, and the one state check, cell_split_mv
       on r0c0, was held by no row. The .nodeset checkerboard was not held: at ff_hot every
       cell stored a 1, at the crossings and with the x4 header whole rows sat at 0, 1 or
       mid-rail, and every standby figure came from an array with 128 cells wrong.
     - The checkerboard is set by .ic on each q. ``isaram_meas.standby`` counts the cells off
       the written value or between 20 % and 80 % of VDD over the averaging window, and the
       own row standby_state_errors holds it at 0. noopiter is kept, since transient starts
       with and without it agree at every node (design notes, section 9.7).
     - ``standby`` at ff_hot (rows pd_current, standby_state_errors). Transient starts with
       and without noopiter at ff_hot, the x4 header and the four crossings.
     - 0 cells wrong, 1.287 µA with VDDP at 0.46 mV (ff_hot, CI of commit 5946579). Crossings 0.160 to 1.287 µA and the x4 header 1.577 µA, each with 0 cells
       wrong (``signoff sim``, commit 00d97f3). 0 of 15,784 nodes differ with noopiter at all
       six.
   * - V7
     - minor
     - The redesign's kick is larger: MRT holds T at VDDP, so the whole channel of the W 8 pair
       forms at every SAE rise, and RBL falls from 1.628 to 1.12 V at ss_cold (1.29 V before).
       Each fF of imbalance between RBL and RREF then moves the trip point by 6.0 to 7.4 mV at
       ff_hot (4.3 before), so an RBL 2 fF lighter than the estimate put the trip point at
       +9.9 mV at ff_hot (schematic with the wire lumped, reviewer's runs).
     - The drawn redesign held RBL and RREF to the estimate's difference (RREF 3.41 fF over RBL
       against 3.40 fF, design notes, section 14.4). The redesign was then not adopted for its
       read power (section 14.6), and the first cut's column stands.
     - Rows offset_nominal, offset_nominal_second_row (every corner) and trip_point,
       trip_point_second_row.
     - On the drawn redesign, trip point −2.72 to +2.22 mV (first row) and −2.53 to +3.26 mV
       (second row) over the five corners (``signoff sim``, commit 48625e2). The first cut's
       figures are those of V1.
   * - V8
     - minor
     - The second-row figures of the redesign's plan came from an uncommitted copy of the offset
       bench with RBLN's track added to RBL alone. Run as described, that copy gives −37.2 mV
       at ss_cold, since in the macro the second cell's RREF carries its own RBLN track as
       well.
     - The committed offset bench holds both wirings on the drawn column, each cell on its own
       16-port load, so the second-row figures are the extraction's (design notes, sections 13
       and 14.4).
     - Rows offset_nominal_second_row, offset_mean_second_row, offset_sigma_second_row and its
       stretch row.
     - On the drawn redesign, second-row sigma 2.81 to 3.71 mV over 30 samples at each corner
       (commit 48625e2). On the first cut, as V1.
   * - V9
     - minor
     - The datasheet's setup and hold table said that A's flops are D0's cell on D0's clock
       branch, which the redesign's timing changed (dfxtp_4 address flops, and the access
       flops one buffer earlier), and A was never measured.
     - The setup and hold bench measures A0 as well, and the datasheet gives it (section 4).
       The first cut's timing stands, with the flops as before.
     - ``make setup-hold`` at five corners.
     - A0 setup −0.125 ns and hold 0.203 ns at tt, equal to D0's at tt, ff_hot and sf_hot
       (commit 91ed986). ss_cold and fs_cold ran past the record's 20-minute time-out beside
       CI and gave no figure.
   * - C9
     - serious
     - CI on two cores took 161 minutes on a slower host of this machine's kind, and its
       ripple run at fs_cold came within 1.4 minutes of the bench's 30-minute time-out. The
       wake bench ran a whole-macro run of its own at every corner.
     - Every bench's time-out at least twice its slowest run on either host. The ripple run
       holds the macro's whole cycle: the pattern, a read with PD high at the pin, the last
       write on the PD edge, 2.36 µs of power-down, the wake and every word read back, each
       read at its earlier ripple phase, at a 1 ns largest step. wake_time and
       retention_errors come from it, and the wake bench is a record on a flat supply (design
       notes, section 9.6).
     - ``ripple`` at every corner (rows function, ripple_errors, wake_time, retention_errors
       and the ripple margins). Comparison with the ripple and wake benches of commit ecb4a84
       at every corner. ``make wake-flat`` outside CI.
     - 0 errors and 0 retention errors at every corner, wake 160.90 to 163.23 ns, least read-1
       margin 78.74 mV (ss_cold), 21 of 21 phase steps (CI of commit 5946579). Against the
       ripple and wake runs of ecb4a84: errors and coverage equal, t_wake within 0.08 %, read-1
       margins within 0.49 mV, read-0 within 0.5 mV except 1.15 mV at ss_cold (design notes,
       section 9.6). Time-outs 40 (pattern) and 80 minutes (ripple). Two-core CI 98.5 minutes.
   * - C10
     - serious
     - Every sense column's ISO tied to the PD pin forces Q low on the edge before the PD edge,
       before that edge's read has been read out. Only the merged ripple run reads Q there.
     - A planted case, run as a record since a [[fault]] would repeat the whole cycle at five
       corners.
     - ``make ripple-iso-pd``: the deliberate-test-bug patch on a copy of the tree, ripple at
       tt.
     - retention_errors 16 (word 9 read 0000 on the edge before the PD edge, word 8 written on
       the PD edge read back ffff). Without the patch 0.

3. Records outside CI
=====================

The make targets of ``records/records.mk`` run outside CI. Their figures are given in the
design notes, section 10, with the run that made each. All of them are on the extracted sense
column.
