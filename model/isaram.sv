// ----------------------------------------------------------------------------
// isaram.sv   Real-number model of the Isaram macro
// ----------------------------------------------------------------------------
// pd_seq is the real RTL, and its clock gate is the kit's functional Verilog model of
// sky130_fd_sc_hd__dlclkp_1. Compile with the kit's primitives.v and sky130_fd_sc_hd.v from
// $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/ and -DFUNCTIONAL (the kit file holds a
// behavioural and a timing-checked view of every cell; FUNCTIONAL picks the first, without
// power pins, as pd_seq instantiates it).
`timescale 1ns / 1ps

module isaram (
  input  real         VDD,
  input  real         VSS,
  input  real         VREF,
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        READY
);

  // ---- periphery supply ------------------------------------------------------------------
  real  vddp      = 0.0;   // VDDP behind the header
  logic periph_ok = 1'b0;  // VDDP high enough for the model to read

  // ---- parameters from the block runs -----------------------------------------------------
  // Delays in ns, from CLK's 50 % point at the pin.
  real t_clk_pre;        // PRE_B rising, precharge ends
  real t_clk_rwl;        // far-end RWL rising
  real t_clk_sae;        // SAE rising
  real t_clkf_rwl;       // CLK falling to RWL falling
  real t_clkf_pre;       // CLK falling to PRE_B falling
  // Read bitline
  real i_read_ua;        // read port of a stored 0, RBL near VDD
  real i_leak_na;        // read port of a stored 0 with its RWL low
  real c_rbl_ff;         // RBL with its 16 ports, wire and sense column
  real k_rbl;            // dV(RBL)/dV(VDD) while floating
  real k_rref;           // dV(RREF)/dV(VDD) while floating
  // Latch: t_decide = t_dec0 + tau_dec * ln(1 mV / |dv|), SAE to the SR latch, for a
  // rising (read 1) and a falling (read 0) output
  real t_dec0_rise, tau_dec_rise, t_dec0_fall, tau_dec_fall;
  real t_out_rise, t_out_fall;  // SR latch to Q through the isolation gate and buffer
  real offset_mean_mv;
  real offset_sigma_mv;
  // Header: first-order settling, on and off
  real tau_hdr_on;
  real tau_hdr_off;
  real vddp_ok_ratio;    // share of VDD at which the periphery reads
  // Supply currents
  real q_read_pc;        // charge from VDD a read cycle
  real i_idle_ua;        // awake, no access
  real i_pd_ua;          // power-down, settled

  // ---- state -------------------------------------------------------------------------------
  logic [15:0] mem [0:15];
  logic [15:0] qi;                  // SR latch outputs, on VDDP
  logic [15:0] q_out;               // output buffers, on VDD
  logic        rwl_on = 1'b0;       // the addressed RWL
  logic        sae    = 1'b0;
  logic        pre_b  = 1'b0;
  real         offset_mv [0:15];
  real         rbl       [0:15];    // at the last SAE
  real         rref      [0:15];
  real         energy_pj = 0.0;     // drawn from VDD since time 0
  real         t_last_access = 0.0; // CLK edge to the slowest Q of the last read, ns
  integer      reads = 0;
  real         swing0_min_mv  = 1e9;  // least read-0 swing of RBL at SAE
  real         margin1_min_mv = 1e9;  // least read-1 V(RBL) - V(RREF) at SAE, offset apart

  // ---- power-down sequencer ------------------------------------------------------------------
  logic hdr_b, iso, rdy_i;

  pd_seq u_seq (
    .CLK   (CLK),
    .RST_N (RST_N),
    .PD    (PD),
    .HDR_B (hdr_b),
    .ISO   (iso),
    .RDY_I (rdy_i),
    .READY (READY)
  );

  // ---- parameter file ------------------------------------------------------------------------
  function automatic real param(input string name);
    integer fd, n;
    string  line, key, path;
    real    value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "isaram: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "isaram: cannot open %s", path);
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n > 0 && $sscanf(line, "%s = %f", key, value) == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "isaram: %s missing from %s", name, path);
    return 0.0;
  endfunction

  integer seed;

  initial begin
    t_clk_pre       = param("t_clk_pre_ns");
    t_clk_rwl       = param("t_clk_rwl_ns");
    t_clk_sae       = param("t_clk_sae_ns");
    t_clkf_rwl      = param("t_clkf_rwl_ns");
    t_clkf_pre      = param("t_clkf_pre_ns");
    i_read_ua       = param("i_read_ua");
    i_leak_na       = param("i_leak_na");
    c_rbl_ff        = param("c_rbl_ff");
    k_rbl           = param("k_rbl");
    k_rref          = param("k_rref");
    t_dec0_rise     = param("t_dec0_rise_ns");
    tau_dec_rise    = param("tau_dec_rise_ns");
    t_dec0_fall     = param("t_dec0_fall_ns");
    tau_dec_fall    = param("tau_dec_fall_ns");
    t_out_rise      = param("t_out_rise_ns");
    t_out_fall      = param("t_out_fall_ns");
    offset_mean_mv  = param("offset_mean_mv");
    offset_sigma_mv = param("offset_sigma_mv");
    tau_hdr_on      = param("tau_hdr_on_ns");
    tau_hdr_off     = param("tau_hdr_off_ns");
    vddp_ok_ratio   = param("vddp_ok_ratio");
    q_read_pc       = param("q_read_pc");
    i_idle_ua       = param("i_idle_ua");
    i_pd_ua         = param("i_pd_ua");

    // Offsets: one fixed-seed draw a column, +seed=N picks another set.
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    for (int c = 0; c < 16; c++)
      offset_mv[c] = offset_mean_mv + offset_sigma_mv * $dist_normal(seed, 0, 1000) / 1000.0;

    qi    = 'x;
    q_out = 'x;
    for (int r = 0; r < 16; r++) mem[r] = 'x;
  end

  // ---- header and VDDP -------------------------------------------------------------------------
  // VDDP settles toward VDD while HDR_B is low and collapses toward VSS while it is high.
  // The SR latch loses its state once VDDP has fallen below the readable level.
  localparam real STEP = 0.5;

  always begin
    #(STEP);
    if (hdr_b === 1'b0) vddp = VDD - (VDD - vddp) * $exp(-STEP / tau_hdr_on);
    else                vddp = VSS + (vddp - VSS) * $exp(-STEP / tau_hdr_off);
    // Once reached, the level holds until the header turns off: VDDP lags a VDD step by
    // its settling, and a ripple edge must not read as a power loss.
    periph_ok = (vddp >= vddp_ok_ratio * VDD) || (periph_ok && hdr_b === 1'b0);
    if (!periph_ok && vddp < 0.5 * VDD) begin
      qi    = 'x;
      q_out = 'x;
    end
    energy_pj += VDD * ((hdr_b === 1'b1) ? i_pd_ua : i_idle_ua) * STEP * 1e-3;
  end

  // ISO forces Q low with no device fighting the latch.
  assign Q = (iso !== 1'b0) ? 16'h0000 : q_out;

  // ---- access --------------------------------------------------------------------------------
  logic        rd_q, wr_q;
  logic [3:0]  a_q;
  logic [15:0] d_q;
  real         t_edge;

  // Input flops, held reset while ISO is high; RDY_I qualifies CE.
  always @(posedge CLK) begin
    rd_q   = (iso === 1'b0) && CE && rdy_i && !WE;
    wr_q   = (iso === 1'b0) && CE && rdy_i &&  WE;
    a_q    = A;
    d_q    = D;
    t_edge = $realtime;
    if (rd_q) begin
      if (!periph_ok) q_out <= 'x;
      else            fork read_access(a_q, t_edge); join_none
    end
    if (wr_q) begin
      if (!periph_ok) mem[a_q] <= 'x;
      else            mem[a_q] <= #(t_clk_rwl) d_q;
    end
  end

  // RREF is sampled from VREF as PRE_B rises; RBL leaves precharge at VDD. Both then float,
  // so a VDD step moves them by their own coupling ratios. A stored 0 discharges RBL from
  // RWL rising to SAE; the 15 other cells of the column leak into it. The decision is
  // V(RBL) - V(RREF) against the column's offset, and its delay grows as the input shrinks.
  task automatic read_access(input logic [3:0] row, input real t0);
    real    dt_read, dv_mv, dv_abs, t_decide, t_out, t_q, worst, vdd_pre;
    real    rref_pre [0:15];
    logic   bit_value;
    logic [15:0] word;
    fork
      #(t_clk_rwl) rwl_on = 1'b1;
    join_none
    #(t_clk_pre);
    pre_b   = 1'b1;
    vdd_pre = VDD;
    for (int c = 0; c < 16; c++) rref_pre[c] = VREF;
    #(t_clk_sae - t_clk_pre);
    sae     = 1'b1;
    dt_read = (t_clk_sae > t_clk_rwl) ? (t_clk_sae - t_clk_rwl) : 0.0;
    word    = mem[row];
    worst   = 0.0;
    for (int c = 0; c < 16; c++) begin
      rbl[c]  = vdd_pre + k_rbl * (VDD - vdd_pre)
                - 15 * i_leak_na * 1e-3 * (t_clk_sae - t_clk_pre) / c_rbl_ff;
      if (word[c] === 1'b0) rbl[c] -= i_read_ua * dt_read / c_rbl_ff;
      if (rbl[c] < VSS) rbl[c] = VSS;
      rref[c] = rref_pre[c] + k_rref * (VDD - vdd_pre);
      if (word[c] === 1'b0 && (VDD - rbl[c]) * 1e3 < swing0_min_mv) swing0_min_mv = (VDD - rbl[c]) * 1e3;
      if (word[c] === 1'b1 && (rbl[c] - rref[c]) * 1e3 < margin1_min_mv)
        margin1_min_mv = (rbl[c] - rref[c]) * 1e3;
      dv_mv   = (rbl[c] - rref[c]) * 1e3 - offset_mv[c];
      dv_abs  = (dv_mv < 0.0) ? -dv_mv : dv_mv;
      if (dv_abs < 1e-3) dv_abs = 1e-3;
      bit_value = (word[c] === 1'bx) ? 1'bx : (dv_mv > 0.0);
      t_decide  = (dv_mv > 0.0) ? t_dec0_rise + tau_dec_rise * $ln(1.0 / dv_abs)
                                : t_dec0_fall + tau_dec_fall * $ln(1.0 / dv_abs);
      t_out     = (dv_mv > 0.0) ? t_out_rise : t_out_fall;
      if (t_decide < 0.0) t_decide = 0.0;
      t_q = t_clk_sae + t_decide + t_out;
      if (q_out[c] !== bit_value && t_q > worst) worst = t_q;
      qi[c]    <= #(t_decide) bit_value;
      q_out[c] <= #(t_decide + t_out) bit_value;
    end
    t_last_access = worst;
    reads++;
    energy_pj += VDD * q_read_pc;

    // CLK falling ends the access; PRE_B falls last, after the latch has reset.
    @(negedge CLK);
    sae = 1'b0;

    // A stored 0 keeps discharging RBL until RWL falls; precharge then returns that charge.
    for (int c = 0; c < 16; c++) if (word[c] === 1'b0) begin
      dv_mv = i_read_ua * ($realtime - t0 - t_clk_rwl + t_clkf_rwl) / c_rbl_ff;
      if (dv_mv > vdd_pre) dv_mv = vdd_pre;
      energy_pj += VDD * c_rbl_ff * 1e-3 * dv_mv;
    end
    fork
      #(t_clkf_rwl) rwl_on = 1'b0;
    join_none
    #(t_clkf_pre);
    pre_b = 1'b0;
  endtask

endmodule
