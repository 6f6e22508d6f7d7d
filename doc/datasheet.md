# Isaram datasheet

16 x 16 bit 8T SRAM hard macro, SKY130 1.8 V devices

## 1. Description

Isaram is a 16-word by 16-bit 8T SRAM macro for a SKY130 microcontroller. Each 8T cell keeps a
6T store on the always-on supply VDD and reads through a two-transistor port onto a single-ended
read bitline (RBL). Each column's StrongARM latch compares RBL with RREF, a reference sampled
from the VREF pin through a device identical to the precharge device on the same PRE_B, so the
latch's kick and any supply step after precharge land on both inputs alike. The periphery
(input flops, decoder, write drivers, latches) runs on VDDP behind a soft-started header, which
a power-down sequencer (pd_seq) switches off while the array keeps its data.

The block diagram below shows the supplies and the main signals.

```
 VDD (always on) ──┬──────────────┬─────────────────────┬──────────────────────────────┐
                   │              │                     │                              │
 PD,RST_N,CLK ─► pd_seq ─ HDR_B ─► header ─► VDDP (gated periphery, soft start, discharged while off)
  (kit clock gate ─ ISO ───────────────────────┐         │                              │
   stops its clock)─ RDY_I ─► READY             │         ▼                              ▼
 A,WE,CE,D ─► timing_ctrl (VDDP): input flops, decode-then-enable timing, SAE delay, WEN, PRE_B
                   │ RDEN/WREN, A_q          │ WEN, D_q          │ SAE     PRE_B (forced low by ISO)
                   ▼                         ▼                   ▼          ▼
           row_decoder (VDDP)       write_driver[16]     sense_col[16], drawn, in two staggered rows:
           ─► RWL/WWL[15:0]         ─► WBL/WBLB            precharge and RREF sample (VDD)
              (ISO clamps low)                             + StrongARM + SR latch (VDDP)
                   │                         │             + ISO-gated output stage (VDD) ─► Q[15:0]
                   ▼                         ▼                   ▲ RBL (an even column's RBL
           bitcell8t array 16x16 on VDD ────────────────────────┘  passes the odd cell as RBLN)
                                                         VREF pin ─► RREF of each column
```

An access happens at a rising CLK edge when READY was high before it and CE is high there.
Rising-edge flops capture A, WE, CE and D. The wordline enable rises only after the row select
has settled. For a read, RWL rises, a stored 0 discharges RBL, SAE fires the latch and an SR
latch drives Q, which then holds through writes and idle cycles. After CLK falls the wordlines
and SAE fall, WEN falls after the wordlines, and PRE_B falls twelve delay cells after that, so
every sense amp has reset before precharge joins RREF to VREF again.

The macro contains no feedback amplifier and no self-biased block. The StrongARM latch is
clocked and reset every cycle and carries no bias, so no stability or start-up figure applies.

## 2. Pins

The pins are given below in the macro's SPICE order.

| pin       | direction | function |
|-----------|-----------|----------|
| VDD, VSS  | supply    | supply and ground |
| VREF      | input     | read reference, a tap 100 mV below VDD at 1.8 V (a ratio of VDD) |
| CLK       | input     | clock |
| RST_N     | input     | asynchronous reset, active low, puts pd_seq in power-down; hold low from power-up until VDD is within its range |
| PD        | input     | power-down request, sampled at the rising edge |
| CE, WE    | input     | access enable and write enable, sampled at the rising edge |
| A0..A3    | input     | word address, sampled at the rising edge |
| D0..D15   | input     | write data, sampled at the rising edge |
| Q0..Q15   | output    | read data, valid t_access after a read's edge, held until the next read, 0 while isolated |
| READY     | output    | high when the next rising edge may start an access |

## 3. Operating conditions

The macro is specified and simulated over the conditions below.

| parameter                         | min   | typ   | max   | unit |
|-----------------------------------|-------|-------|-------|------|
| VDD                               | 1.62  | 1.80  | 1.98  | V    |
| junction temperature              | −40   | 25    | 85    | °C   |
| CLK frequency, 50 % duty          |       | 25    | 25    | MHz  |
| VREF, as a fraction of VDD        |       | 17/18 |       |      |
| VREF source resistance at 25 MHz  |       |       | 2.8   | kΩ   |
| Q load (kit inv_1 and wire)       |       |       | 5     | fF of wire |

The five corners of the tables below are tt (1.8 V, 25 °C), ss_cold (ss, 1.62 V, −40 °C),
ff_hot (ff, 1.98 V, 85 °C), fs_cold (fs, 1.62 V, −40 °C) and sf_hot (sf, 1.62 V, 85 °C).

### 3.1 VREF source

The VREF source is loaded by the 16 columns' precharge at every read. PRE_B falls at least 2 ns
after SAE, so the latch's kick on RBL and RREF is back before the precharge joins RREF to VREF
(design notes, section 14.7), and on the benches' tap below the RBL-RREF gap settles within
1 mV over consecutive reads at 25 MHz at every corner. The tap's Thevenin resistance at ss_cold,
2.8 kΩ, sets the limit in the table above, since no higher one was simulated.

The benches feed VREF from a tap of 18 identical kit poly units (res_high_po, 0.35 x 1.75 µm)
between VDD and VSS, one above VREF and 17 below, so VREF is 17/18 of VDD at every corner. Its
Thevenin resistance is 2.3 to 2.8 kΩ over the corners, and it draws 37.0 µA at tt. The tap's
top is a kit pfet switch of about 1 % of that resistance. The following table gives the tap's
figures (`signoff sim` at each corner on the commits named, or the clean-clone CI run named,
extracted sense column). The ripple figures are those of the run of section 6, with the tap
switched off in power-down as described below.

| figure                                            | tt     | ss_cold | ff_hot | fs_cold | sf_hot | run |
|---------------------------------------------------|-------:|--------:|-------:|--------:|-------:|-----|
| tap current (µA)                                  | 37.0   |         |        |         |        | pattern, 89a23ea |
| read power with the tap (µW)                      | 353.7  |         |        |         |        | CI 91ed986 |
| gap lost over five reads, vref_settle ≤ 1 mV (mV) | 0.40   | 0.68    | 0.38   | 0.42    | 0.74   | vref_step, first-cut column, SAE 2 ns before PRE_B |
| tap current while powered down (nA)               | 6.7    | 10.2    | 3.9    | 4.9     | 7.8    | ripple, 89a23ea and d9c9cf1 |
| VREF after PD falls, within 1 mV (ns)             | 96.3   | 102.2   | 87.9   | 97.1    | 98.5   | ripple, 89a23ea and d9c9cf1 |

Read power with the tap is held at 400 µW at tt by the project's own row read_power_tap.

The VREF source may be switched off while the macro is powered down, from the rising CLK edge
k+1 after the edge k that samples PD high (section 6). The access of edge k, which may be a
read, has sampled VREF by then, and from k+1 on ISO holds PRE_B low and no read starts. The
source must be on again from PD falling at the release, and VREF must be within 1 mV of its
level before the first read, which can start at edge E0+3 at the earliest, 120 ns after E0 at
25 MHz.

The ripple run switches its tap exactly so. While off, VREF falls to about 26 mV and the tap
draws 3.9 to 10.2 nA. In that run PD falls 39 ns before E0, and VREF is within 1 mV of its level
87.9 to 102.2 ns after PD falls, that is 48.9 to 63.2 ns after E0. Most of that time follows
E0, because the header's turn-on lifts VREF by about 30 mV through the columns. A release
closer to E0 leaves the tap less time to rise before the header turns on, and it was not
simulated. A source left on in power-down draws its own current (37.0 µA for the benches' tap
at tt), which is not part of the power-down current of section 5.

## 4. Timing

The input setup and hold times below are measured at the pins by bisection (`make setup-hold`,
schematic of timing_ctrl and the header, inputs through 200 Ω with 0.2 ns edges). D0 and CE are
from commit 280df81. A0 was added to the bench later and run on commit 91ed986, whose flops and
clock are those of 280df81. It gave D0's and CE's figures again at tt, ff_hot and sf_hot, and
its runs at ss_cold and fs_cold passed the record's 20-minute time-out beside a CI run, so A0
has no figure there.
Setup is the least time the input must be stable before CLK's 50 % point and hold the least
time after it, the worse of a rising and a falling input. A negative figure means the input may
change after (setup) or before (hold) the edge. With the kit cells' junction areas and layout
parasitics, which the benches leave out (section 7), the hold times are larger and the setup
times less negative than given here.

| input       | figure      | tt     | ss_cold | ff_hot | fs_cold | sf_hot | worst  |
|-------------|-------------|-------:|--------:|-------:|--------:|-------:|-------:|
| D0          | setup (ns)  | −0.125 | −0.195  | −0.102 | −0.172  | −0.125 | −0.102 |
| D0          | hold (ns)   |  0.203 |  0.297  |  0.180 |  0.227  |  0.250 |  0.297 |
| A0          | setup (ns)  | −0.125 |         | −0.102 |         | −0.125 |        |
| A0          | hold (ns)   |  0.203 |         |  0.180 |         |  0.250 |        |
| CE (and WE) | setup (ns)  | −0.031 | −0.031  | −0.031 | −0.078  |  0.016 |  0.016 |
| CE (and WE) | hold (ns)   |  0.109 |  0.156  |  0.109 |  0.086  |  0.133 |  0.156 |

The bisection resolves 23 ps. A's flops are the same kit cell as D0's on the same clock branch,
and WE enters the same two gates as CE, which was not measured apart. The clock reaches the
flops through two buffers, so the setup times are near zero or negative and the hold times
positive.

Every whole-macro bench moves its inputs 1 ns after each rising edge, which meets these times
at every corner.

The access time is measured from CLK's 50 % point to the last Q at 50 % on the critical row and
column (rows 14 and 15, columns 14 and 15, all 16 sense amps on one VREF tap), with the sense
column extracted from its layout. Column 14 is an even bit, whose RBL also carries the RBLN
track through its neighbour's cell, and column 15 an odd one. The table gives the later access
of the two and the lesser margins at the latch's decision (clean-clone CI run of commit
91ed986).

| corner  | access time (ns) | read-1 margin (mV) | read-0 margin (mV) | read-0 swing at SAE (mV) |
|---------|-----------------:|-------------------:|-------------------:|-------------------------:|
| tt      | 2.48             | 96.1               | 253.7              | 362.1                    |
| ss_cold | 3.99             | 87.1               | 270.6              | 369.4                    |
| ff_hot  | 1.94             | 105.7              | 314.5              | 434.7                    |
| fs_cold | 3.03             | 87.1               | 196.9              | 293.7                    |
| sf_hot  | 3.05             | 87.6               | 289.6              | 390.3                    |

The limit is 6 ns at every corner. The 3 ns stretch is missed at ss_cold, fs_cold and sf_hot.
With the kit cells' junction areas and layout parasitics (section 7), the access time is longer
than given.
The read-0 swing is held at 250 mV at ss_cold. The split of the access time is given in
section 9. The plot below shows the critical read at ss_cold from the same run: column 15 reads
0 and column 14 reads 1, each line against its RREF. The pair's kick moves both lines and their
references alike at SAE, and they come back as the latch resets, before PRE_B falls at 105.3 ns.

![critical read at ss_cold](critical_read.png)

![access time and margins over the corners](access_corners.png)

## 5. Power

Read power is the average power into the VDD pin over continuous 25 MHz reads of the full
pattern at tt, given alone and with the benches' VREF tap counted in over the same window.
Power-down current is the average VDD current over whole clock periods in a settled
power-down with CLK running, and it leaves out the VREF source.

| parameter                               | figure      | corner | limit    | run |
|-----------------------------------------|-------------|--------|----------|-----|
| read power, 25 MHz continuous reads     | 287.2 µW    | tt     | 400 µW   | clean-clone CI, commit 91ed986 |
| read power with the VREF tap            | 353.7 µW    | tt     | 400 µW   | same |
| VREF tap current                        | 37.0 µA     | tt     |          | `signoff sim` pattern, commit 89a23ea |
| power-down current                      | 1.287 µA    | ff_hot | 5 µA     | clean-clone CI, commit 5946579 |
| VDDP in power-down                      | 0.46 mV     | ff_hot |          | same |

The power-down current is taken with the written checkerboard held in every cell (0 of 256
cells off it, row standby_state_errors).

With the kit cells' junction areas and layout parasitics, which the benches leave out (section
7), the read power and the power-down current are larger than given.

The power-down current at each corner is plotted below (`signoff sim signoff/isaram.toml
standby` at each corner, commit 5946579, extracted sense column, every cell on the stored
checkerboard).

![power-down current over the corners](pd_current.png)

## 6. Power-down and wake

PD is sampled at a rising edge k, where the access of edge k still completes. READY falls after
k, ISO rises at k+1 (wordlines clamped low, Q forced to 0, PRE_B held low from the VDD side), and
HDR_B rises at k+2, after which pd_seq's kit clock gate stops its clock. A PD pulse that ends
at k+1 or k+2 walks back before the header switches off. On release, the first edge E0 turns
the header on, ISO falls one edge later, and READY rises at the edge after that. The header
discharges VDDP while off, so every wake starts from a collapsed VDDP.

Wake and retention are measured under 50 mV pp square ripple on VDD, in the ripple run, which
powers the macro down for 2.36 µs between the full pattern's inverse writes and its inverse
reads. A read is taken on the edge before the PD edge, while PD is already high at the pin, and
the last inverse write on the PD edge itself. The clock stops in the middle of the power-down.
After the release, word 0 is asked for while READY is still low, and all 16 words are read
back. The following table gives the figures.

| parameter                                       | figure              | limit   |
|-------------------------------------------------|---------------------|---------|
| release to first correct read, under ripple     | 160.9 to 163.2 ns   | 200 ns  |
| bits read wrong from PD rising on (17 reads)    | 0 at every corner   | 0       |
| VDD − VDDP when READY rises                     | 0.23 to 0.68 mV     |         |
| PD falling to VREF within 1 mV, tap switched    | 87.9 to 102.2 ns    |         |
| header, HDR_B falling to VDDP at 99 %           | 14.2 to 29.9 ns     | 36 ns   |
| header inrush, peak VDD current                 | 1.35 to 2.84 mA     | 5 mA    |

The first four rows are from the ripple runs with the VREF tap switched off from edge k+1 to
PD falling (section 3.1), `signoff sim` at each corner on commits d9c9cf1 (ss_cold, fs_cold,
sf_hot) and 89a23ea (tt, ff_hot). Their wake times equal within 0.01 ns those of the
clean-clone CI run of commit 5946579, whose tap of 74 µA stayed on. The header rows are from
that CI run, over the five corners. On a flat
supply (`make wake-flat`, the checkerboard set by .ic, 2 µs of power-down) the wake took
160.91 to 163.14 ns with no bit lost (commit 5946579, design notes, section 9.6).

## 7. Results

The following table gives every row of the sign-off with its worst figure, its corner, the
source of the figure and the run that made it. "Extracted" means a transistor run in which the
sense column is Magic's extraction of its layout and every other block its schematic, "none" a
transistor run that holds no sense column (schematic only), and "model" a figure of the
real-number model, whose parameters come from block runs on the extracted sense column. In
every transistor run the kit's standard cells (timing_ctrl, the synthesised pd_seq, the top
level's ISO, HDR_B and PRE_B gates and buffers) are simulated from the kit's sky130_fd_sc_hd
SPICE netlists, which give no junction areas and no layout parasitics (sections 4 and 5). Rows
marked *own* are the project's own.

| row (locked unless marked *own*)            | limit     | figure, worst            | corner  | from         | run |
|---------------------------------------------|-----------|--------------------------|---------|--------------|-----|
| function_tt, pattern read errors            | 0 bits    | 0                        | tt      | extracted    | CI 91ed986  |
| function, full pattern on the ripple run    | 0 bits    | 0                        | all     | extracted    | CI 91ed986           |
| access_time, clock edge to valid Q          | ≤ 6 ns    | 3.99                     | ss_cold | extracted    | CI 91ed986 |
| access_time_stretch                         | ≤ 3 ns    | 3.99 (stretch missed)    | ss_cold | extracted    | CI 91ed986 |
| offset_sigma, 30 samples                    | ≤ 8 mV    | 5.69                     | tt      | extracted    | CI 91ed986 |
| offset_sigma_stretch                        | ≤ 4 mV    | 5.69 (stretch missed)    | tt      | extracted    | CI 91ed986 |
| rbl_swing, read-0 swing at SAE              | ≥ 250 mV  | 369                      | ss_cold | extracted    | CI 91ed986 |
| ripple_errors, full pattern under ripple    | 0 bits    | 0                        | all     | extracted    | CI 91ed986           |
| wake_time, under ripple                     | ≤ 200 ns  | 163.2                    | ss_cold | extracted    | CI 91ed986           |
| retention_errors, from PD rising on         | 0 bits    | 0                        | all     | extracted    | CI 91ed986           |
| pd_current, settled, CLK running            | ≤ 5 µA    | 1.29 (VDDP 0.46 mV)      | ff_hot  | extracted    | CI 91ed986 |
| read_power, continuous 25 MHz reads         | ≤ 400 µW  | 287.2 (tap apart, 37 µA) | tt      | extracted    | CI 91ed986  |
| *own* read_power_tap, with the VREF tap     | ≤ 400 µW  | 353.7                    | tt      | extracted    | CI 91ed986  |
| *own* ripple_phase_gaps                     | 0 steps   | 0 (21 of 21)             | tt      | extracted    | CI 91ed986           |
| *own* ripple_read1_margin                   | ≥ 24 mV   | 78.9                     | ss_cold | extracted    | CI 91ed986           |
| *own* ripple_read1_after_offset             | ≥ 70 mV   | 78.9                     | ss_cold | extracted    | CI 91ed986           |
| *own* standby_state_errors                  | 0 bits    | 0 of 256 cells           | ff_hot  | extracted    | CI 91ed986 |
| *own* vref_step_loss, 50 mV step at PRE_B   | ≤ 5 mV    | 4.31                     | fs_cold | extracted    | CI 91ed986  |
| *own* vref_settle, five consecutive reads   | ≤ 1 mV    | 0.74                     | sf_hot  | extracted    | CI 91ed986  |
| *own* access_read1_margin                   | ≥ 24 mV   | 87.1                     | fs_cold | extracted    | CI 91ed986 |
| *own* access_read0_margin                   | ≥ 24 mV   | 196.9                    | fs_cold | extracted    | CI 91ed986 |
| *own* decode_enable_margin                  | ≥ 100 ps  | 212                      | ff_hot  | extracted    | CI 91ed986 |
| *own* sae_to_precharge                      | ≥ 2.0 ns  | 2.14                     | ff_hot  | extracted    | CI 91ed986 |
| *own* offset_mean, 30 samples               | ±5 mV     | −1.09                    | tt      | extracted    | CI 91ed986 |
| *own* offset_nominal, no mismatch           | ≤ 5 mV    | 0.96                     | ss_cold | extracted    | CI 91ed986 |
| *own* offset_nominal_second_row             | ≤ 5 mV    | 1.06                     | ss_cold | extracted    | CI 91ed986 |
| *own* offset_mean_second_row, 30 samples    | ±5 mV     | 1.20                     | tt      | extracted    | CI 91ed986 |
| *own* offset_sigma_second_row, 30 samples   | ≤ 8 mV    | 5.62                     | tt      | extracted    | CI 91ed986 |
| *own* offset_sigma_second_row_stretch       | ≤ 4 mV    | 5.62 (stretch missed)    | tt      | extracted    | CI 91ed986 |
| *own* sa_iso_current                        | ≤ 100 nA  | 6.67                     | ff_hot  | extracted    | CI 91ed986 |
| *own* sa_iso_q                              | ≤ 100 mV  | 3.4e-5                   | ff_hot  | extracted    | CI 91ed986 |
| *own* write_margin, shortest WWL pulse      | ≤ 5 ns    | 0.16                     | fs_cold | none         | CI 91ed986 |
| *own* write_end_lag, WEN after far-end WWL  | ≥ 100 ps  | 390                      | ff_hot  | extracted    | CI 91ed986 |
| *own* write_end_disturb, written 0 node     | ≤ 50 mV   | 0.59                     | ff_hot  | extracted    | CI 91ed986 |
| *own* write_end_errors                      | 0 bits    | 0                        | all     | extracted    | CI 91ed986 |
| *own* wen_next_edge                         | ≤ 100 mV  | 0.58                     | ff_hot  | extracted    | CI 91ed986 |
| *own* header_settle, HDR_B to VDDP at 99 %  | ≤ 36 ns   | 29.9                     | ss_cold | none         | CI 91ed986 |
| *own* header_inrush                         | ≤ 5 mA    | 2.84                     | ff_hot  | none         | CI 91ed986 |
| model_agreement, model against transistors  | ≤ 15 %    | 2.2 %                    | tt      | model        | CI 91ed986 |
| *own* model_agreement_corners               | ≤ 15 %    | 3.8 %                    | sf_hot  | model        | CI 91ed986 |
| *own* model_function, model read errors     | 0 bits    | 0                        | all     | model        | CI 91ed986 |
| *own* model_rbl_swing, model read-0 swing   | ≥ 250 mV  | 522.3                    | ss_cold | model        | CI 91ed986 |
| seq_bench_failures                          | 0 checks  | 0 of 268                 |         | Icarus       | CI 91ed986 |
| seq_reset_unknowns                          | 0 outputs | 0                        |         | Icarus       | CI 91ed986 |
| seq_setup_slack, slow and fast, 5 % derate  | ≥ 0 ns    | 16.99                    | slow    | OpenROAD     | CI 91ed986 |
| seq_hold_slack, slow and fast, 5 % derate   | ≥ 0 ns    | 0.112                    | fast    | OpenROAD     | CI 91ed986 |
| seq_route_violations                        | 0         | 0                        |         | OpenROAD     | CI 91ed986 |

Runs named "CI 91ed986" are the clean-clone CI run of that commit (`.ci/run`, 2026-12-27) on
eight cores, with the first-cut sense column, the 37 µA tap switched off in the ripple run's
power-down and PRE_B falling at least 2 ns after SAE. Its last line of `signoff run
signoff/isaram.toml` was `SIGNOFF OPEN`: all 44 rows met, four of the five planted faults
caught, and the fifth (fault_read_stack_half, not caught) standing in `signoff/pending` as a
listed miss. The pattern without ripple runs at tt alone, for function_tt and read_power. The
main function at the other corners is held on the ripple run, which writes and reads the same
full pattern with 50 mV of square ripple on VDD and powers the macro down and wakes it in
between.

Under the ripple each row is read on one supply level or on both. Taken over each read from
its clock edge to 3.3 ns after it (the latch's decision at ss_cold), rows 2, 8 and 13 are read
only on the +25 mV plateau and row 6 only on the −25 mV one, and every other row on both or
across an edge. A test over the stimulus holds this map (`tests/test_stimulus.py`). The sense column's own configuration signs off with `SIGNOFF PASS` (section 8).

## 8. Sense column

The sense column is drawn in Magic at a pitch of two bitcell columns, 7.36 x 49.77 µm
(366.34 µm²). Its input pair is an ABBA column with dummies at both ends in its own ring, the
cross-coupled pairs are matched, RBL and RREF enter the pair as mirror images, and the
neighbour column's RBL passes as RBLN between two VSS shields. RREF carries 20 replica read
ports in place of the array's ports and wire on RBL. The cell's own configuration
(`signoff run signoff/sense_col.toml`, clean-clone CI of commit 91ed986) gave the following on
its extraction alone, with the last line `SIGNOFF PASS`.

| item                                   | limit      | tt    | ss_cold | ff_hot | status |
|----------------------------------------|------------|-------|---------|--------|--------|
| DRC, LVS, capacitance extraction       |            |       |         |        | pass   |
| trip_point, no mismatch (mV)           | ≤ 5        | 0.49  | 1.08    | 0.18   | met    |
| trip_point_second_row (mV)             | ≤ 5        | 0.77  | 1.18    | 0.72   | met    |
| decision_delay, SAE to Q (ns)          | ≤ 1.1      | 1.04  | 1.52    | 0.83   | stretch, missed at ss_cold |

![sense column layout](../layout/sense_col.png)

The offset of 300 fixed-seed samples on the extracted column (`make offset300`, commit ea58616,
tt) is plotted below. Its sigma is 5.89 mV against 5.72 mV over the 30 samples of CI, and the
samples lie between −18.1 and +15.1 mV.

![offset of 300 samples](offset_hist.png)

Noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The input pair and tail of the latch, biased as in its integration phase (283 µA
a side, drains near 1.2 V), give a white input-referred density of 12.6 nV/√Hz at 1 GHz in
.noise (`make sa-noise`, tt, schematic devices). Over the bandwidth 1/(2 t_int) of an
integration time t_int of 0.3 ns, about SAEI rising to XN falling at tt, that is 0.51 mV rms.
kT/C of the two floating lines, each 62.7 fF (the model bench's column run at tt), adds
0.36 mV rms in difference. Together about 0.63 mV rms, a ninth of the 5.72 mV offset sigma,
so the read margins are set by offset and not by noise. The estimate scales with
1/√t_int, and it leaves out the latch's regeneration and the reset devices.

## 9. Access time split

The access bench prints the split of its read 0 (row 15, Q15 falling) along the path, from
CLK's 50 % point: the row select settled (input flop and predecode), RDEN rising, RWL15
rising, SAE rising, and Q15 at 50 %. The following table gives it in ns (`signoff sim
signoff/isaram.toml access` at each corner, commit ffc1da7, extracted sense column), beside the
architecture's plan at ss_cold.

| step                                   | plan, ss_cold |    tt | ss_cold | ff_hot | fs_cold | sf_hot |
|----------------------------------------|--------------:|------:|--------:|-------:|--------:|-------:|
| CLK to row select (flop, predecode)    |           0.9 | 0.734 |   1.163 |  0.568 |  0.874 |  0.874 |
| row select to RDEN (enable margin)     | 0.6 with next | 0.254 |   0.459 |  0.213 |  0.310 |  0.355 |
| RDEN to RWL15                          |               | 0.152 |   0.259 |  0.110 |  0.203 |  0.183 |
| RWL15 to SAE (bitline)                 |           1.0 | 0.324 |   0.557 |  0.250 |  0.407 |  0.389 |
| SAE to Q15 (latch, SR latch, output)   |           1.1 | 1.018 |   1.541 |  0.801 |  1.232 |  1.252 |
| access time                            |           3.6 | 2.482 |   3.979 |  1.942 |  3.026 |  3.054 |

The plan gives 0.6 ns to the enable, driver and wordline together. At ss_cold the path is
0.38 ns over the plan's 3.6 ns, nearly all of it in the latch and output stage (1.54 ns against
1.1) and the input flop and predecode (1.16 against 0.9). The bitline needs about half of its
1.0 ns. The 3 ns stretch would need the latch and output stage faster by about 1 ns at
ss_cold, which the design notes (section 7) put in stronger buffers, SR latch and output stage.

## 10. Model

`model/isaram.sv` is a real-number SystemVerilog model of the macro with the same pins and
cycle, run in Icarus with the real pd_seq inside it. Its read is the sum of its equations: CLK
to SAE from the timing run, RBL falling at the read current over the line capacitance, the
latch's decision delay t_dec0 + tau ln(1 mV / |V(RBL) − V(RREF) − offset|) with each column's
offset drawn from the measured sigma with a fixed seed, then the output stage. A VDD step after
precharge moves RBL and RREF by their measured coupling to VDD (k_rbl, k_rref). The header's
soft start and turn-off follow time constants from the header run, and READY comes from
pd_seq's own edges. Each parameter comes from a block run that the `model` bench makes at the
corner it runs at, through the extracted sense column; the design notes (section 11) list them
and what the model leaves out.

The following table gives the model's access time against the transistors' critical
row-and-column read, which the model bench runs itself (the `model` bench in the clean-clone
CI of commit 5946579, with four offset samples a corner for the model's offset sigma).

| corner  | model (ns) | transistors (ns) | error | model read errors | offset sigma (mV) | limit |
|---------|-----------:|-----------------:|------:|------------------:|------------------:|------:|
| tt      | 2.543      | 2.482            | 2.5 % | 0                 | 8.23              | 15 %  |
| ss_cold | 4.152      | 3.979            | 4.4 % | 0                 | 7.82              | 15 % (own) |
| ff_hot  | 1.967      | 1.942            | 1.3 % | 0                 | 8.78              | 15 % (own) |
| fs_cold | 3.078      | 3.026            | 1.7 % | 0                 | 7.56              | 15 % (own) |
| sf_hot  | 3.167      | 3.054            | 3.7 % | 0                 | 8.26              | 15 % (own) |

The four samples set each column's offset in the model only. Their sigma lies 24 to 27 % above
that of ten samples at every corner, and it moves the model's access time by 0.1 % at most
(design notes, section 9.8).

The model overstates the read-0 swing (542.7 mV against 423.4 mV at tt), because it holds the
read current constant as RBL falls. Its read power (165.5 µW at tt) leaves out the write
drivers and most of the array, so the transistors' 287.2 µW (CI 91ed986) stands.

`make model-offset-sweep` uses the model for a record too long for CI: the checkerboard 50
rounds a run with each column's offset drawn from 20 seeds, at clock periods of 40, 20, 10 and
6 ns, with and without 50 mV pp square ripple, on the typical parameters. All eight cases read
their 512,000 bits without error (model only). The tap's impedance is not a parameter of the
model.

## 11. Logic

pd_seq is synthesised by Yosys to kit cells and simulated in every whole-macro bench as that
netlist. Its self-checking bench runs it inside the model in Icarus, and its reset test runs
the synthesised netlist with the kit's cell models. The stock OpenROAD flow places and routes
it on sky130hd with slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty corners and
a 5 % derate. The following table gives their figures.

| figure                                    | slow          | fast          | limit | run |
|-------------------------------------------|---------------|---------------|-------|-----|
| self-checking bench, failed checks        | 0 of 268      |               | 0     | CI 529b1f7 |
| outputs unknown after reset (netlist)     | 0 of 4        |               | 0     | CI 529b1f7 |
| setup slack after routing, 5 % derate     | 16.99 ns      | 18.88 ns      | ≥ 0   | CI 529b1f7 |
| hold slack after routing, 5 % derate      | 0.138 ns      | 0.112 ns      | ≥ 0   | CI 529b1f7 |
| detailed routing violations               | 0             |               | 0     | CI 529b1f7 |
| cells, area                               | 42, 306.5 µm² |               |       | CI 529b1f7 |

The bench checks the entry order (READY after k, ISO at k+1, HDR_B at k+2), PD on the edge of a
read and of a write with the data read back after 2 µs off and a wake within 200 ns, one-cycle
and two-cycle PD pulses that keep HDR_B low, no gated clock edge while off and release at the
first edge, and READY never rising before the model's periphery can read. The reset test drives
RST_N from unknown to 0 on the synthesised netlist, and counts all four outputs unknown when
RST_N is never asserted. The flow's netlist carries its own port, hold and clock buffers, so it
is not the netlist that the whole-macro benches simulate.

![pd_seq routed](pd_seq_routed.png)
