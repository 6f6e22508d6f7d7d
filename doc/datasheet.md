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
                   ▼                         ▼                   ▲ RBL (odd columns pass the
           bitcell8t array 16x16 on VDD ────────────────────────┘  even cell as shielded RBLN)
                                                         VREF pin ─► RREF of each column
```

An access happens at a rising CLK edge when READY was high before it and CE is high there.
Rising-edge flops capture A, WE, CE and D. The wordline enable rises only after the row select
has settled. For a read, RWL rises, a stored 0 discharges RBL, SAE fires the latch and an SR
latch drives Q, which then holds through writes and idle cycles. After CLK falls the wordlines
and SAE fall, WEN falls after the wordlines, and PRE_B falls four delay cells after that, so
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
| RST_N     | input     | asynchronous reset, active low, puts pd_seq in power-down |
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
| VREF source resistance at 25 MHz  |       |       | 1.6   | kΩ   |
| Q load                            |       |       | one kit inverter and 5 fF | |

The VREF source is loaded by the 16 columns' precharge at every read. Above about 1.6 kΩ the
RBL-RREF gap settles by more than 1 mV between consecutive reads at 25 MHz (design notes,
section 8.2). The benches feed VREF from 18 kit poly resistors in series between VDD and VSS
(1.14 to 1.40 kΩ Thevenin over the corners, 74 µA at tt).

The five corners of the tables below are tt (1.8 V, 25 °C), ss_cold (ss, 1.62 V, −40 °C),
ff_hot (ff, 1.98 V, 85 °C), fs_cold (fs, 1.62 V, −40 °C) and sf_hot (sf, 1.62 V, 85 °C).

## 4. Timing

The input setup and hold times below are measured at the pins by bisection (`make setup-hold`,
{{SH_RUN}}, schematic of timing_ctrl and the header, inputs through 200 Ω with 0.2 ns edges).
Setup is the least time the input must be stable before CLK's 50 % point and hold the least
time after it, the worse of a rising and a falling input. A negative figure means the input may
change after (setup) or before (hold) the edge.

{{SH_TABLE}}

Every whole-macro bench moves its inputs 1 ns after each rising edge, which meets these times
at every corner.

The access time is measured from CLK's 50 % point to the last Q at 50 % on the critical row and
column (row 14 then row 15, column 15, all 16 sense amps on one VREF tap), with the sense
column extracted from its layout. The following table gives it and the read margins at the
latch's decision (clean-clone CI run of commit {{CI}}).

| corner  | access time (ns) | read-1 margin (mV) | read-0 margin (mV) | RBL swing at SAE (mV) |
|---------|-----------------:|-------------------:|-------------------:|----------------------:|
| tt      | 2.48             | 102.9              | 310.5              |                       |
| ss_cold | 3.98             | 92.3               | 322.4              | 425                   |
| ff_hot  | 1.94             | 113.4              | 386.0              |                       |
| fs_cold | 3.03             | 92.7               | 240.3              |                       |
| sf_hot  | 3.05             | 92.5               | 347.8              |                       |

The limit is 6 ns at every corner. The 3 ns stretch is missed at ss_cold, fs_cold and sf_hot.
The split of the access time at ss_cold is given in section 9.

![access time and margins over the corners](access_corners.png)

## 5. Power

Read power is the average power into the VDD pin over continuous 25 MHz reads of the full
pattern at tt, with the VREF tap's current reported apart. Power-down current is the average
VDD current over whole clock periods in a settled power-down with CLK running.

| parameter                               | figure      | corner | limit    | run |
|-----------------------------------------|-------------|--------|----------|-----|
| read power, 25 MHz continuous reads     | 278.5 µW    | tt     | 400 µW   | clean-clone CI, commit {{CI}} |
| VREF tap current                        | 74.1 µA     | tt     |          | same |
| power-down current                      | 1.282 µA    | ff_hot | 5 µA     | same |
| VDDP in power-down                      | 0.46 mV     | ff_hot |          | same |

The power-down current at each corner is plotted below ({{PD_RUN}}).

![power-down current over the corners](pd_current.png)

## 6. Power-down and wake

PD is sampled at a rising edge k, where the access of edge k still completes. READY falls after
k, ISO rises at k+1 (wordlines clamped low, Q forced to 0, PRE_B held low from the VDD side), and
HDR_B rises at k+2, after which pd_seq's kit clock gate stops its clock. A PD pulse that ends
at k+1 or k+2 walks back before the header switches off. On release, the first edge E0 turns
the header on, ISO falls one edge later, and READY rises at the edge after that. The header
discharges VDDP while off, so every wake starts from a collapsed VDDP.

| parameter                                       | figure              | limit   |
|-------------------------------------------------|---------------------|---------|
| release to first correct read                   | 160.9 to 163.2 ns   | 200 ns  |
| bits lost over 2 µs of power-down               | 0 at every corner   | 0       |
| VDD − VDDP when READY rises                     | 0.26 to 0.70 mV     |         |
| header, HDR_B falling to VDDP at 99 %           | 14.2 to 29.9 ns     | 36 ns   |
| header inrush, peak VDD current                 | 1.35 to 2.84 mA     | 5 mA    |

Figures are from the clean-clone CI run of commit {{CI}}, over the five corners.

## 7. Results

The following table gives every row of the sign-off with its worst figure, its corner, the
netlist it was simulated on and the run that made it. "Extracted" means the sense column is
Magic's extraction of its layout and every other block its schematic. Rows marked *own* are
the project's own.

{{RESULTS}}

## 8. Sense column

The sense column is drawn in Magic at a pitch of two bitcell columns, 7.36 x 49.77 µm
(366.34 µm²). Its input pair is an ABBA column with dummies at both ends in its own ring, the
cross-coupled pairs are matched, RBL and RREF enter the pair as mirror images, and the
neighbour column's RBL passes as RBLN between two VSS shields. RREF carries 20 replica read
ports in place of the array's ports and wire on RBL. DRC, LVS and extraction pass in
`signoff run signoff/sense_col.toml`.

![sense column layout](../layout/sense_col.png)

The offset of 300 fixed-seed samples on the extracted column (`make offset300`, commit ea58616,
tt) is plotted below. Its sigma is 5.89 mV against 5.72 mV over the 30 samples of CI, and the
samples lie between −18.1 and +15.1 mV.

![offset of 300 samples](offset_hist.png)

Noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. {{NOISE}}

## 9. Access time split

{{SPLIT}}

## 10. Model

{{MODEL}}

## 11. Logic

pd_seq is synthesised by Yosys to kit cells and simulated in every whole-macro bench as that
netlist. Its self-checking bench runs it inside the model in Icarus, and its reset test runs
the synthesised netlist with the kit's cell models. The stock OpenROAD flow places and routes
it on sky130hd with slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty corners and
a 5 % derate. The following table gives their figures.

{{LOGIC}}

![pd_seq routed](pd_seq_routed.png)
