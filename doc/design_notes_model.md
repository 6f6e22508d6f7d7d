# Isaram design notes: the real-number model

## 1. Model and its bench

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
| offset_mean, offset_sigma                  | offset decks: bisection with no mismatch, and 10 kit mismatch seeds |
| tau_hdr_on, tau_hdr_off, i_pd              | header: soft start and turn-off, a held-off header, two cells and an isolated sense column |

The model's access time is the sum of its equations: CLK to SAE, then the latch's decision
delay at the input V(RBL) − V(RREF) less the column's offset, then the output stage.

## 2. What the model does not model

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

## 3. Failures met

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

## 4. Results at tt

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
and the first attempt timed out at 10 minutes.

## 5. Record: model-offset-sweep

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
