# Isaram

## 1. Description

Isaram is a 16-word by 16-bit 8T SRAM hard macro for a SKY130 microcontroller, on 1.8 V devices.
It replaces a register-flop scratchpad, so it is smaller, leaks far less, and has a retention
power-down with a defined wake-up. Each read bitline (RBL) is single-ended. A StrongARM latch
reads it against RREF, a reference sampled for each column from the VREF pin at the end of
every precharge, so that the latch's kick and any supply step after precharge land on both
inputs alike.

An access happens at a rising CLK edge when READY was high before it and CE is high there.
Rising-edge flops capture A, WE, CE and D. The wordline enable rises only after the row select
has settled. For a read, RWL rises, a stored 0 discharges RBL, SAE fires the latch, and an SR
latch drives Q, which holds through writes and idle cycles. After CLK falls the wordlines and
SAE fall, WEN falls after the wordlines, and PRE_B falls twelve delay cells after that, so every
sense amp has reset before precharge joins RREF to VREF. The periphery runs on VDDP behind a
soft-started header, and the array and the precharge run on VDD. In power-down pd_seq lowers
READY, raises ISO one edge later and turns the header off one edge after that. The header then
discharges VDDP, so every wake starts from a collapsed VDDP.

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

## 2. Pins

The macro's pins are given below in their SPICE order.

| pin       | direction | function |
|-----------|-----------|----------|
| VDD, VSS  | supply    | 1.8 V supply (1.62 to 1.98 V) and ground |
| VREF      | input     | read reference, a tap 100 mV below VDD at 1.8 V (a ratio of VDD) |
| CLK       | input     | 25 MHz clock, 50 % duty |
| RST_N     | input     | asynchronous reset, active low, puts pd_seq in power-down; hold low from power-up until VDD is within its range |
| PD        | input     | power-down request, synchronous |
| CE, WE    | input     | access enable and write enable, synchronous |
| A0..A3    | input     | word address |
| D0..D15   | input     | write data |
| Q0..Q15   | output    | read data, valid t_access after a read's edge, 0 while ISO is high |
| READY     | output    | high when the next edge may start an access |

VREF is loaded by the 16 columns' precharge at every read. PRE_B falls at least 2 ns after
SAE, so the latch's kick is back before the precharge joins RREF to VREF, and on the benches'
tap (37 µA at tt, 2.3 to 2.8 kΩ) the RBL-RREF gap settles within 1 mV over consecutive reads at
every corner (design notes, section 14.7). The VREF source may be off from the edge after the
one that samples PD high until PD falls (datasheet, section 3.1).

## 3. Results

The figures below are from the clean-clone CI run of commit 91ed986 (`.ci/run`, 2026-12-27)
on eight cores. Against the CI run of commit 5946579, the reference tap is back at 37 µA (18
units of 0.35 x 1.75 µm) and is switched off in the ripple run's power-down, PRE_B falls at
least 2 ns after SAE (design notes, section 14.7), the offset bench holds both row wirings and
the access bench measures the heavier even-bit line of column 14 beside column 15 (section 13).
The sense amp's redesign of section 14 was drawn and then not adopted (section 14.6), so the
sense column is the first cut.
Every bench that holds the sense column simulates Magic's extraction of its drawn layout, and
every other block its schematic. The kit's standard cells (timing_ctrl, the synthesised pd_seq,
the top level's ISO, HDR_B and PRE_B gates and buffers) are simulated from the kit's
sky130_fd_sc_hd SPICE netlists, which give no junction areas and no layout parasitics, so the
timing and power figures are lower than the drawn cells give (datasheet, sections 4 and 5).
header_ramp and write_margin hold no sense column and run on the schematic alone. Routes
outside the sense column are still estimated in the benches: the array's wordlines and
bitlines, PRE_B, SAE and VREF across the 16 columns (12 fF each), and 5 fF on each Q. Where a
row holds at several corners, the worst corner is given and the range covers all five. The
model and logic rows below the table come from later runs, named there.

| row (locked unless marked *own*)            | limit     | figure, worst          | corner  | range over corners | sense column | status |
|---------------------------------------------|-----------|------------------------|---------|--------------------|--------------|--------|
| function_tt, pattern read errors            | 0 bits    | 0                      | tt      |                    | extracted    | met    |
| function, full pattern on the ripple run    | 0 bits    | 0                      | all     |                    | extracted    | met    |
| access_time, clock edge to valid Q          | ≤ 6 ns    | 3.99                   | ss_cold | 1.94 to 3.99       | extracted    | met    |
| access_time_stretch                         | ≤ 3 ns    | 3.99                   | ss_cold | 3 corners over     | extracted    | missed (stretch) |
| offset_sigma, 30 samples                    | ≤ 8 mV    | 5.69                   | tt      |                    | extracted    | met    |
| offset_sigma_stretch                        | ≤ 4 mV    | 5.69                   | tt      |                    | extracted    | missed (stretch) |
| rbl_swing, read-0 swing at SAE              | ≥ 250 mV  | 369                    | ss_cold |                    | extracted    | met    |
| ripple_errors, full pattern under ripple    | 0 bits    | 0                      | all     |                    | extracted    | met    |
| wake_time, release to first correct read    | ≤ 200 ns  | 163.2 (under ripple)   | ss_cold | 160.9 to 163.2     | extracted    | met    |
| retention_errors, from PD rising on         | 0 bits    | 0 (under ripple)       | all     |                    | extracted    | met    |
| pd_current, settled, CLK running            | ≤ 5 µA    | 1.29 (VDDP 0.46 mV)    | ff_hot  |                    | extracted    | met    |
| read_power, continuous 25 MHz reads         | ≤ 400 µW  | 287.2 (tap apart, 37 µA) | tt    |                    | extracted    | met    |
| *own* read_power_tap, with the VREF tap     | ≤ 400 µW  | 353.7                  | tt      |                    | extracted    | met    |
| *own* ripple_phase_gaps                     | 0 steps   | 0 (21 of 21)           | tt      |                    | extracted    | met    |
| *own* ripple_read1_margin                   | ≥ 24 mV   | 78.9                   | ss_cold | 78.9 to 101.3      | extracted    | met    |
| *own* ripple_read1_after_offset             | ≥ 70 mV   | 78.9                   | ss_cold | 78.9 to 101.3      | extracted    | met    |
| *own* standby_state_errors                  | 0 bits    | 0 of 256 cells         | ff_hot  |                    | extracted    | met    |
| *own* vref_step_loss, 50 mV step at PRE_B   | ≤ 5 mV    | 4.31                   | fs_cold | 3.36 to 4.31       | extracted    | met    |
| *own* vref_settle, five consecutive reads   | ≤ 1 mV    | 0.74                   | sf_hot  | 0.38 to 0.74       | extracted    | met    |
| *own* access_read1_margin                   | ≥ 24 mV   | 87.1                   | fs_cold | 87.1 to 105.7      | extracted    | met    |
| *own* access_read0_margin                   | ≥ 24 mV   | 196.9                  | fs_cold | 196.9 to 314.5     | extracted    | met    |
| *own* decode_enable_margin                  | ≥ 100 ps  | 212                    | ff_hot  | 212 to 460         | extracted    | met    |
| *own* sae_to_precharge                      | ≥ 2.0 ns  | 2.14                   | ff_hot  | 2.14 to 4.66       | extracted    | met    |
| *own* offset_mean, 30 samples               | ±5 mV     | −1.09                  | tt      |                    | extracted    | met    |
| *own* offset_nominal, no mismatch           | ≤ 5 mV    | 0.96                   | ss_cold | −1.37 to 0.96      | extracted    | met    |
| *own* offset_nominal_second_row             | ≤ 5 mV    | 1.06                   | ss_cold | −1.26 to 1.06      | extracted    | met    |
| *own* offset_mean_second_row, 30 samples    | ±5 mV     | 1.20                   | tt      |                    | extracted    | met    |
| *own* offset_sigma_second_row, 30 samples   | ≤ 8 mV    | 5.62                   | tt      |                    | extracted    | met    |
| *own* offset_sigma_second_row_stretch       | ≤ 4 mV    | 5.62                   | tt      |                    | extracted    | missed (stretch) |
| *own* sa_iso_current                        | ≤ 100 nA  | 6.67                   | ff_hot  |                    | extracted    | met    |
| *own* sa_iso_q                              | ≤ 100 mV  | 3.4e-5                 | ff_hot  |                    | extracted    | met    |
| *own* write_margin, shortest WWL pulse      | ≤ 5 ns    | 0.16                   | fs_cold |                    | none         | met    |
| *own* write_end_lag, WEN after far-end WWL  | ≥ 100 ps  | 390                    | ff_hot  | 390 to 858         | extracted    | met    |
| *own* write_end_disturb, written 0 node     | ≤ 50 mV   | 0.59                   | ff_hot  | 0.40 to 0.59       | extracted    | met    |
| *own* write_end_errors                      | 0 bits    | 0                      | all     |                    | extracted    | met    |
| *own* wen_next_edge                         | ≤ 100 mV  | 0.58                   | ff_hot  | 0.17 to 0.58       | extracted    | met    |
| *own* header_settle, HDR_B to VDDP at 99 %  | ≤ 36 ns   | 29.9                   | ss_cold | 14.2 to 29.9       | none         | met    |
| *own* header_inrush                         | ≤ 5 mA    | 2.84                   | ff_hot  | 1.35 to 2.84       | none         | met    |

The last line of `signoff run signoff/isaram.toml` in that run was `SIGNOFF OPEN`: not signed
off, with all 44 rows met, four of the five planted faults caught, and the fifth, a slip that
is not caught, standing in `signoff/pending` as a listed miss. signoff names each transistor
row "on the schematic" in its table because the blocks other than the sense column are not
drawn.

The model and logic rows of the same run are given below; the datasheet (doc/datasheet.md,
sections 7, 10 and 11) gives them in full.

| row (locked unless marked *own*)            | limit     | figure, worst       | corner  | run |
|---------------------------------------------|-----------|---------------------|---------|-----|
| model_agreement, model against transistors  | ≤ 15 %    | 2.2 %               | tt      | model, CI 91ed986 |
| *own* model_agreement_corners               | ≤ 15 %    | 3.8 % (1.2 to 3.8)  | sf_hot  | model, CI 91ed986 |
| *own* model_function, model read errors     | 0 bits    | 0                   | all     | model, CI 91ed986 |
| *own* model_rbl_swing, model read-0 swing   | ≥ 250 mV  | 522.3               | ss_cold | model, CI 91ed986 |
| seq_bench_failures                          | 0 checks  | 0 of 268            |         | seq_bench, CI 91ed986 |
| seq_reset_unknowns                          | 0 outputs | 0                   |         | seq_bench, CI 91ed986 |
| seq_setup_slack, slow and fast              | ≥ 0 ns    | 16.99               | slow    | seq_flow, CI 91ed986 |
| seq_hold_slack, slow and fast               | ≥ 0 ns    | 0.112               | fast    | seq_flow, CI 91ed986 |
| seq_route_violations                        | 0         | 0                   |         | seq_flow, CI 91ed986 |

The model's figures compare its own equations with the transistors' critical read, which the
model bench runs itself on the extracted sense column. Its planted fault (the bitcell's
read-stack device at L 1.5 um) gave a model read-0 swing of 186.1 mV at ss_cold, under the row,
on a patched copy. The same slip at L 0.5 um gave 371.3 mV and is not caught; it stays in
signoff/pending as a listed miss. The logic fault (ISO raised on the edge that lowers READY)
gave 11 failed checks in seq_bench on a patched copy. The CI run's fault check found the four
caught and the L 0.5 um case not caught, as listed.

## 4. Sense column

The sense column is drawn by `layout/sense_col.tcl` with Magic's device generators, at a pitch
of two bitcell columns (7.36 x 49.77 µm, 366.34 µm² as `signoff run signoff/sense_col.toml`
prints it). The input pair is an ABBA column with dummies at both ends in its own ring, RBL and
RREF enter it as mirror images, and the neighbour column's RBL passes as RBLN between two VSS
shields. RREF carries 20 replica read ports in place of the array's 16 on RBL and its wire.
The image below is `layout/sense_col.png`, rendered from the built GDS by `layout/render.py`.

![sense column layout](layout/sense_col.png)

The sense column's own configuration gave the following, on its extraction alone (same CI run).
Its last line was `SIGNOFF PASS`.

| item                                   | limit      | tt    | ss_cold | ff_hot | status |
|----------------------------------------|------------|-------|---------|--------|--------|
| DRC, LVS, capacitance extraction       |            |       |         |        | pass   |
| trip_point, no mismatch                | ≤ 5 mV     | 0.49  | 1.08    | 0.18   | met    |
| trip_point_second_row, no mismatch     | ≤ 5 mV     | 0.77  | 1.18    | 0.72   | met    |
| decision_delay, SAE to Q (stretch)     | ≤ 1.1 ns   | 1.04  | 1.52    | 0.83   | missed at ss_cold (stretch) |

## 5. Records outside CI

The make targets in `records/records.mk` run once outside CI. Their figures, with the run that
made each, are in the design notes (sections 9, 10 and 11) and the datasheet. In short:

| target                   | what                                                       | figure |
|--------------------------|------------------------------------------------------------|--------|
| `make crossings`         | shortest benches at four crossings of the ranges           | every row met |
| `make offset300`         | offset, 300 fixed-seed samples at tt                       | σ 5.89 mV, mean −0.16 mV, worst −18.1 and +15.1 mV |
| `make standby-header-x4` | standby at ff_hot with the header four times wider         | 1.287 µA to 1.577 µA |
| `make ripple-mismatch`   | ripple at ss_cold, fs_cold, sf_hot, three seeds each       | 0 errors in 9 runs, least read-1 margin 74.9 mV |
| `make setup-hold`        | input setup and hold of D and CE by bisection, five corners | setup 0.016 ns, hold 0.297 ns at worst (CE at sf_hot, D at ss_cold) |
| `make sa-noise`          | the latch's noise, an estimate from .noise at tt           | 0.63 mV rms against 5.72 mV of offset sigma |
| `make model-offset-sweep`| the model's checkerboard with drawn offsets, four clock periods, with and without ripple | 0 errors in 8 cases of 512,000 bits (model) |
| `make latch-tolerance`   | two sense columns reading 70 mV under loosened and tightened solver tolerances, tt and ss_cold | at ss_cold, reltol 2e-3 reads 6 of 16 wrong, trtol 20 reads 13, the default and chgtol 1e-16 none |
| `make wake-flat`         | the wake bench on a flat supply, five corners: 2 µs of power-down, every word read back | 160.9 to 163.1 ns, 0 bits lost |
| `make ripple-iso-pd`     | ripple at tt on a copy whose sense columns take ISO from the PD pin (a planted case) | 16 retention errors, caught |
| `make offset-window-edge`| offset at tt on a copy whose trip point lies 60 mV out, past the bisection's window | the run fails, as it must |
| `make sense-record`      | offset sigma by device group (a ±1σ gate source on each device, kit matching) and the access split, drawn column | first cut: latch nfets 4.65, pair 2.81, reset 0.89 mV of 5.51 (design notes, section 14.1) |

## 6. Build and test

The two commands below do all the set-up on a fresh machine.

    make          # builds every netlist and the sense column's layout, then simulates the
                  # pattern at typical and prints its result
    make test     # pytest, then signoff run on each configuration in signoff/, then prints
                  # signoff/pending

`make test` is what CI runs (`.ci/run` checks the tools and installs pytest first). It sizes
`signoff run -j` from the cores and the memory available, at about 3.6 GB a whole-macro run.
The pattern without ripple runs at typical only, for function_tt and read_power. The main
function at the other corners is held on the ripple run, which writes and reads the same full
pattern with 50 mV of square ripple on VDD, and powers the macro down and wakes it between the
inverse writes and the inverse reads.

The project needs ngspice 45, xschem, Magic, Netgen, KLayout with its Python module, Yosys
with read_slang, Icarus Verilog 13, OpenROAD with the stock flow in `FLOW_HOME`, Python 3 with
pytest (and matplotlib for `tools/plot_datasheet.py` only) and GNU make, and the SKY130 kit (sky130A) under
`PDK_ROOT` (default /opt/pdk). It also needs `signoff`, the project's sign-off, which runs
the benches at the specification's corners, checks the layout and holds each figure to its
limit. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means not signed
off, with every failing item standing in `signoff/pending`.

## 7. Run times

CI's limit is 120 minutes, and the project aims at 90 on a machine with two cores and about 30
on eight. Hosts of this machine's kind differ by up to 1.4 times in speed, so every bench's
time-out is at least twice its slowest run measured on either host (signoff/isaram.toml). Two
clean-clone CI runs of commit 5946579 were made, each with an empty HOME. On all eight cores
(`signoff run -j 6`, sized by the memory) with nothing else on the machine, `.ci/run` took 34
minutes (`make test` 34, the spec group 1892 s, the fault check 144 s). Held to two cores
(`taskset -c 0,1`, so `nproc` gave 2 and `make test` ran `signoff run -j 2`) it took 98.5
minutes (`make test` 98, the spec group 5492 s, the fault check 386 s). For the last 30 minutes
of the two-core run, records ran on the other six cores, two whole-macro runs at a time. The
following table gives the minutes of each run of the two-core run from its run folder's file
times, beside the two-core runs of commit 35a94b6 and of another host of the same kind
(commit ecb4a84, the same benches as 35a94b6). The clean-clone CI run of commit 91ed986 (eight cores, `signoff run -j 6`) took 55 minutes
(`make test` 54, the spec group 3052 s, the fault check 199 s). A setup and hold record ran
beside it for its first 35 minutes, and its ripple run at sf_hot took about 50 minutes. No
two-core run of that commit was made.

| runs                                   | 35a94b6, minutes a run | ecb4a84 on the slower host | 5946579, minutes a run | 5946579, sum (min) |
|----------------------------------------|------------------------|----------------------------|------------------------|-------------------:|
| pattern, tt                            | 13.8                   | 19.5                       | 13.7                   | 13.7               |
| ripple, five corners                   | 16.2 to 20.5           | 21.6 to 28.6               | 22.3 to 25.2, with the power-down and wake | 117.7 |
| wake, five corners                     | 8.8 to 10.9            | 14 to 17                   | a record, out of CI    |                    |
| model bench, five corners (two threads)| 5.2 to 6.3             | not given                  | 3.7 to 5.2             | 22.3               |
| access, five corners                   | 1.5 to 1.8             | not given                  | 1.5 to 1.7             | 7.7                |
| offset, 30 samples and five nominal    | 0.2 to 0.3             | not given                  | 0.1 to 0.2             | 7.0                |
| write_end, five corners                | 0.9 to 1.7             | not given                  | 0.9 to 1.7             | 6.2                |
| vref_step, five corners                | 0.4 to 0.5             | not given                  | 0.7 to 0.8             | 3.6                |
| seq_flow, standby, write_margin, header_ramp, sa_iso, seq_bench | under 1.5 | not given          | standby 2.4, seq_flow 1.5, the rest under 0.3 | 6.7 |

The runs add up to 185 minutes, against 208 for commit 35a94b6. The merged ripple runs take
118 of them, 22 fewer than the ripple and wake runs took apart, and the model bench 6 fewer
with four offset samples. The run is 8.5 minutes over the 90 aimed at on two cores, and 4 over
the 30 on eight, where a single ripple run of 24 to 27 minutes beside five others sets the
length. ci_time stays in `signoff/pending` with both figures. This is the third recorded
attempt (147 minutes for commit a4496b7, 113 for 35a94b6, 98.5 here). The cost of the long
runs is set by Newton iterations at about 16 ms each on some 4,200 transistors (design notes,
sections 9.5 and 9.6). Scaled by 1.4, a slower host would take about 138 minutes on two
cores, over CI's limit. No run of this commit was made on a slower host.

## 8. Files

The source tree is laid out as follows.

| path                          | contents |
|-------------------------------|----------|
| `xschem/`                     | leaf cells as xschem schematics, with the reason for each size beside the device: bitcell8t, row_decoder (generated by `tools/gen_row_decoder.py`), precharge, sense_amp, sense_col, write_driver, header |
| `spice/`                      | levels above the leaves, hand-written: timing_ctrl, isaram, array (generated by `tools/gen_array.py`) |
| `layout/`                     | the sense column's Magic script, its render script and PNG |
| `rtl/pd_seq.sv`, `synth/`     | the power-down sequencer; Yosys maps it to kit cells and `tools/yosys2spice.py` writes its SPICE |
| `model/`                      | the real-number model (`isaram.sv`), its checkerboard testbench and its typical parameters, written by the model bench |
| `flow/`                       | pd_seq through the stock OpenROAD flow: config.mk, SDC, the corner-slack hook, the script the seq_flow bench runs, the render script of `doc/pd_seq_routed.png` |
| `benches/`                    | plain ngspice decks, one a bench; whole-macro stimulus generated by `tools/gen_stimulus.py`; pd_seq's SystemVerilog bench and reset test with their script |
| `tools/`                      | generators (array, row decoder, stimulus), yosys2spice, the model bench's script, the datasheet's plot script |
| `isaram_meas/`                | measurements a deck can't print by itself (errors from sampled Q, retention, ripple phases, wake time, the standby array's stored state) |
| `signoff/`                    | the locked limits (copied unchanged), the two configurations, and `pending` |
| `records/`                    | targets and corners of the records outside CI |
| `tests/`                      | pytest for the measurement code, generators and scripts; `tests/cases/` holds the project's test inputs and planted faults |
| `doc/datasheet.md`            | the datasheet, with its plots (`access_corners.png`, `offset_hist.png`, `pd_current.png`, `pd_seq_routed.png`) |
| `doc/design_review.rst`       | the review table |
| `doc/design_notes.md`         | design failures, each with its cause and fix, and the records |
