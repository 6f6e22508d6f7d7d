# Isaram review table

Each finding of the plan's design review (R1 to R11), with the test or run that answers it and
the figure it printed. Figures are from the schematic (nothing is drawn yet), from the run
named in the column "run": the clean-clone CI run of 2026-12-25 (`signoff run signoff/isaram.toml`, commit 5adff47), unless a cell names another.

| # | finding | test or run | figure |
|---|---|---|---|
| R1 | A write's end raced the input latches; a stale row select could pulse a wordline | rising-edge input flops in timing_ctrl; `pattern` at every corner with the address order 0, 15, 1, 14, ..., opposite data in neighbours, writes and reads interleaved, inputs moved 1 ns after each edge; `access` prints the decode-to-enable margin, held ≥ 100 ps at ss_cold and ff_hot (row decode_enable_margin) | pattern.errors 0 at all five corners; dec_en_margin_ps 250 at ff_hot, 482 at ss_cold |
| R2 | StrongARM kickback on a floating RBL against one shared VREF | a sampled RREF for each column (precharge: MREF identical to MPRE on the same PRE_B, CREF and CRB so that RREF's capacitance to VSS and VDD matches RBL's); `access` with all 16 sense amps on one VREF tap prints the margins at the decision (rows access_read1_margin, access_read0_margin ≥ 24 mV) | read1_margin_mv 78.9 (ss_cold) to 98.7; read0_margin_mv 316 (fs_cold) to 487; the read-1 figure carries an estimated 1.5 fF from the neighbour's falling RBL |
| R3 | The stored-1 margin at 1.62 V was overspent, and no bench with mismatch could show it | `ripple` prints the least read1_margin_mv over all reads (rows ripple_read1_margin ≥ 24 mV, ripple_read1_after_offset ≥ 70 mV); ripple with fixed mismatch seeds at the 1.62 V corners as a make target: **not built yet** (signoff/pending: ripple_mismatch) | ripple.errors 0 at all five corners; read1_margin_mv 82.6 (ss_cold) to 103.6 |
| R4 | RBL precharged to the gated VDDP while VREF is a ratio of VDD | precharge and RREF sampling from VDD; PRE_B forced low from the VDD side by an inputiso gate while ISO is high; `wake` prints VDD − VDDP when READY rises; `access` prints VDD − V(RBL) at SAE for a stored 1 | wake vdd_minus_vddp_mv 0.25 to 0.65 at all five corners; access vdd_minus_rbl_mv −6.5 to 3.4 (RBL sits above VDD by the precharge device's feed-through at PRE_B rise) |
| R5 | Cross corners named the wrong way round for this kit | corners fs_cold and sf_hot (locked); `pattern` at both; `write_margin` prints the shortest WWL pulse that writes a cell both ways at fs_cold (row write_margin ≤ 5 ns) | pattern.errors 0 at fs_cold and sf_hot; wwl_min_ns 0.18 at fs_cold |
| R6 | pd_seq clocked through power-down, outside the leakage budget | the kit clock gate sky130_fd_sc_hd__dlclkp_1 in rtl/pd_seq.sv, closed in OFF and opened combinationally by PD falling; `standby` averages I(VDD) over whole clock periods with CLK running; seq_bench's check that no edge reaches a flop while off: **not built yet** (signoff/pending: seq_bench) | standby.i_pd_ua 1.33 at ff_hot with CLK running |
| R7 | Isolation was a clamp on Q fighting VDD drivers on a collapsing VDDP | an ISO-gated NOR at the VDDP-to-VDD crossing in each sense amp, high-Vt pfets on the VDD side; leaf bench `sa_iso` at ff_hot, ISO high, VDDP swept 0 to 1.98 V and back (rows sa_iso_current ≤ 100 nA, sa_iso_q ≤ 100 mV) | i_vdd_max_na 31.9, q_max_mv 0.00005 at ff_hot (a standard-Vt output stage gave 108 nA in a dev run; see the design notes) |
| R8 | Power-down current taken before VDDP settled; no wake from a collapsed VDDP | `standby` from a settled power-down state prints v(VDDP) beside i_pd_ua; the header discharges VDDP while off, so every wake starts from a collapsed VDDP; a header four times wider must move i_pd_ua: **not built yet** (signoff/pending: standby_header_x4) | i_pd_ua 1.33 with v(VDDP) 0.49 mV at ff_hot; wake from VDDP at 0 V: t_wake_ns 160.68 to 162.61 and 0 retention errors at all five corners; header_ramp: VDDP at 99 % 14.2 to 29.9 ns after HDR_B falls, peak 1.3 to 2.8 mA |
| R9 | Power-down entry had no order against an access on the edge that samples PD | rtl/pd_seq.sv: READY falls after k, ISO at k+1, HDR_B at k+2, Q forced 0 only by ISO; `wake` writes one word and reads another on the PD edge and reads all after wake; seq_bench cases: **not built yet** (signoff/pending: seq_bench) | wake: PD on a write edge after a read, every word read back after the wake at all five corners (0 errors); an Icarus check of rtl/pd_seq.sv and its netlist outside the project (throwaway bench) showed the entry order and short PD pulses keeping HDR_B low |
| R10 | The offset budget left no room for a 30-sample estimate; a minimum-length pair can't meet it | input pair W 4 L 1 (kit Vt sigma 1.7 mV a device), latch and reset devices of 1 um2; `offset` with 30 fixed-seed samples (rows offset_sigma, offset_mean); 300 samples outside CI: **not built yet** (signoff/pending: offset_300) | offset sigma 5.69 mV, mean −1.11 mV over 30 samples at tt (schematic) |
| R11 | CI could not hold the long runs and a ripple phase sweep in about 30 minutes | ripple in one run a corner (41 ns ripple against the 40 ns clock, 48 consecutive reads); the phase-coverage measurement counts missing 1 ns steps, with known-answer tests (a 40 ns ripple must fail coverage; a missing read is one gap); minutes per run in the README | phase_gaps 0 (41 of 41 steps) at tt; `make test` took 46 minutes (spec group 2811 s), long runs 13.8 to 18.6 minutes with six side by side; in the clean-clone run of commit 6535e70, 39 minutes (spec group 2394 s), long runs 11.7 to 15.2 minutes: the 30-minute aim is not met (signoff/pending: ci_time) |
