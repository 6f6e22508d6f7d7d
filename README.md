# Isaram

Isaram is a 16-word by 16-bit 8T SRAM hard macro for a SKY130 microcontroller, on 1.8 V devices.
Each read bitline is single-ended and is read through a StrongARM latch against a reference
sampled for each column from a resistive tap on the macro supply. It replaces a register-flop
scratchpad: smaller, far less leaky, with a retention power-down and a defined wake-up.

This is the first cut: every block at transistor level on the schematic, nothing drawn yet.

## Block diagram

```
 VDD (always on) ──┬──────────────┬─────────────────────┬──────────────────────────────┐
                   │              │                     │                              │
 PD,RST_N,CLK ─► pd_seq ─ HDR_B ─► header ─► VDDP (gated periphery; soft start, discharged while off)
  (kit clock gate ─ ISO ───────────────────────┐         │                              │
   stops its clock)─ RDY_I ─► READY             │         ▼                              ▼
 A,WE,CE,D ─► timing_ctrl (VDDP): input flops, decode-then-enable timing, SAE delay, WEN
                   │ RDEN/WREN, A_q          │ WEN, D_q          │ SAE     PRE_B (forced low by ISO)
                   ▼                         ▼                   ▼          ▼
           row_decoder (VDDP)       write_driver[16]     sense_col[16]: precharge + RREF sample (VDD)
           ─► RWL/WWL[15:0]         ─► WBL/WBLB             + StrongARM + SR latch (VDDP)
              (ISO clamps low)                              + ISO-gated output stage (VDD) ─► Q[15:0]
                   │                         │                   ▲ RBL
                   ▼                         ▼                   │
           bitcell8t array 16x16 on VDD ────────────────────────┘        VREF pin ─► RREF of each column
```

## Results

Figures from the clean-clone CI run of 2026-12-25 (`.ci/run`, `signoff run signoff/isaram.toml`,
commit 5adff47; the clean-clone run of commit 6535e70 gave every figure the same), all on the
**schematic** with estimated wire loads: nothing is drawn or extracted yet, and the model is not
built. Where a row holds at several corners, the worst corner is given and the others follow.

| row (locked unless marked *own*) | limit | figure | corner | status |
|---|---|---|---|---|
| function_tt: pattern read errors | 0 bits | 0 | tt | met |
| function: pattern read errors | 0 bits | 0 at every corner | all five | met |
| access_time: clock edge to valid Q | ≤ 6 ns | 3.87 (tt 2.28, ff_hot 1.79, fs_cold 2.76, sf_hot 2.83) | ss_cold | met on the schematic; the row asks for the extracted column (not drawn yet) |
| access_time_stretch | ≤ 3 ns | 3.87 | ss_cold | missed (stretch) |
| offset_sigma: sense amp offset, untrimmed | ≤ 8 mV | 5.69, sigma of 30 samples | tt | met on the schematic; the row asks for extracted mismatch |
| offset_sigma_stretch | ≤ 4 mV | 5.69 | tt | missed (stretch) |
| rbl_swing: read-0 swing at SAE | ≥ 250 mV | 587 | ss_cold | met |
| ripple_errors: pattern under 50 mV pp ripple | 0 bits | 0 at every corner | all five | met |
| wake_time: release to first correct read | ≤ 200 ns | 162.61 (tt 161.19, ff_hot 160.68, fs_cold 161.69, sf_hot 161.67) | ss_cold | met |
| retention_errors: bits lost over 2 us off | 0 bits | 0 at every corner | all five | met |
| pd_current: power-down current | ≤ 5 uA | 1.33 (VDDP 0.49 mV) | ff_hot | met |
| read_power: continuous 25 MHz reads | ≤ 400 uW | 210.6 (tap apart: 37 uA) | tt | met |
| model_agreement | ≤ 15 % | model not built | tt | pending |
| seq_* (bench, reset, slack, routing) | | not built | | pending |
| *own* ripple_phase_gaps | 0 steps | 0 (41 of 41 covered) | tt | met |
| *own* ripple_read1_margin | ≥ 24 mV | 82.6 (tt 93.2, ff_hot 103.6, fs_cold 86.6, sf_hot 86.0) | ss_cold | met |
| *own* ripple_read1_after_offset | ≥ 70 mV | 82.6 | ss_cold | met |
| *own* vref_step_loss: gap lost to a 50 mV step before PRE_B rises | ≤ 5 mV | 4.24 | fs_cold | met |
| *own* access_read1_margin, with 1.5 fF of neighbour coupling | ≥ 24 mV | 78.9 (sf_hot 79.1) | ss_cold | met |
| *own* access_read0_margin | ≥ 24 mV | 316 | fs_cold | met |
| *own* decode_enable_margin | ≥ 100 ps | 250 (ss_cold 482) | ff_hot | met |
| *own* offset_mean | ±5 mV | −1.11, mean of 30 samples | tt | met |
| *own* sa_iso_current (R7) | ≤ 100 nA | 31.9 | ff_hot | met |
| *own* sa_iso_q (R7) | ≤ 100 mV | 0.00005 | ff_hot | met |
| *own* write_margin: shortest WWL pulse that writes both ways | ≤ 5 ns | 0.18 | fs_cold | met |
| *own* header_settle: HDR_B falling to VDDP at 99 % | ≤ 36 ns | 29.9 (tt 20.0, ff_hot 14.2, fs_cold 23.7, sf_hot 22.1) | ss_cold | met |
| *own* header_inrush: peak current into a collapsed VDDP | ≤ 5 mA | 2.84 (tt 2.04, ss_cold 1.35, fs_cold 1.64, sf_hot 1.63) | ff_hot | met |

The last line of that run was `SIGNOFF OPEN` (exit 0): not signed off, with every failing row
(the model and pd_seq's bench and flow, not built yet) standing in `signoff/pending`. What stays
open is in `signoff/pending`.

## Two commands

    make          # builds every netlist, then simulates the pattern at typical and prints its result
    make test     # the test command: pytest, then signoff run on each configuration in signoff/,
                  # then prints signoff/pending

`make test` is what CI runs (`.ci/run` installs pytest and checks the tools first). Only a last
line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

## Tools it needs

- ngspice (45), xschem, Yosys (with read_slang), Python 3 with pytest, GNU make;
- the SKY130 kit (sky130A) under `PDK_ROOT` (default /opt/pdk);
- `signoff`, the project's sign-off: it runs the benches at the corners of the specification
  and holds each figure to its limit. Its last line, and only `SIGNOFF PASS`, says signed off.

## What is where

| path | what |
|---|---|
| `xschem/` | leaf cells as xschem schematics, a reason for each size beside the device: bitcell8t, row_decoder, precharge, write_driver, sense_amp, header |
| `spice/` | levels above, hand-written: sense_col, array (generated by `tools/gen_array.py`), timing_ctrl, isaram |
| `rtl/pd_seq.sv`, `synth/` | the power-down sequencer; Yosys maps it to kit cells, `tools/yosys2spice.py` writes its SPICE |
| `benches/` | plain ngspice decks, one a bench; whole-macro stimulus from `tools/gen_stimulus.py` |
| `isaram_meas/` | measurements a deck can't print by itself (errors from sampled Q, ripple phases, wake time) |
| `signoff/` | the locked limits (copied unchanged), the configuration, and `pending` |
| `docs/review.md`, `docs/design-notes.md`, `doc/design_review.rst` | review table, design failures, review cases |

## Ports

`isaram` has the architecture's pins in its order: `VDD VSS VREF CLK RST_N PD CE WE A0..A3
D0..D15 Q0..Q15 READY`. One leaf differs from the architecture's port table: `header` is
`HDR_B VDD VDDP VSS`, with VSS added for the device that discharges VDDP while the header is
off, so that power-down always settles with VDDP at 0 V and every wake starts from a collapsed
VDDP (finding R8). `timing_ctrl` takes ISO beside the architecture's inputs
(`CLK CE WE RDY_I ISO A0..A3 D0..D15`, then AQ, DQ, RDEN WREN WEN SAE PRE_B VDDP VSS): ISO holds
its two access flops reset, so a periphery coming up from 0 V cannot start a write before ISO
falls. `sense_col` is `PRE_B VREF RBL SAE ISO Q VDDP VDD VSS`.

## Run times

Minutes of each run in the clean-clone CI run of commit 6535e70 (8 cores, `signoff run -j 6`, so six
runs share the machine; from each run folder's file times): pattern 12.4 to 14.7 a corner, ripple
13.8 to 15.2, wake 11.7 to 13.6, standby 1.3, access 0.3 to 0.5; each offset sample, header_ramp,
vref_step, sa_iso and write_margin under 0.5. The spec group took 2394 s, nearly all of `make test`
(39 minutes as `.ci/run` prints it, whole minutes rounded down; 40 minutes for the whole `.ci/run`;
the run of commit 5adff47, with the same benches, took 46): over the plan's 30 minutes and its 8 minutes a long
run (R11). A run alone is not much faster (pattern at tt: 11.5 to 15 minutes in runs alone). KLU is set for all runs in
signoff/isaram.toml; without it the pattern at tt did not finish in 30 minutes.

Where the time goes: the pattern at tt alone (`signoff sim`, and the same deck straight in
ngspice, on the tree of commit 1a7ebae) took 11.5 minutes, 688 s of ngspice time for 8970 time
points over 2.8 us (77 ms a point for the whole macro on transistors), with 3.1 GB resident
(likely most of it the kit's model library; not measured apart). Six runs side by side take some 19 of the machine's 23 GB,
so eight would not fit. The 2.8 us are 70 clock cycles, nearly all of them the writes and reads
that R1 asks for; no cut was found that keeps the bench's checks. The miss stands in
`signoff/pending` (ci_time).
