// ----------------------------------------------------------------------------
// pd_seq.sv   Power-down sequencer of Isaram
// ----------------------------------------------------------------------------
module pd_seq #(
  parameter int WAKE_EDGES = 1  // edges from header on (E0) to ISO falling; >= 1
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  output logic HDR_B,  // header gate, low = on
  output logic ISO,    // high = periphery isolated, wordlines clamped, Q forced 0
  output logic RDY_I,  // to timing_ctrl: qualifies CE
  output logic READY   // pin
);

  localparam int CW = (WAKE_EDGES > 1) ? $clog2(WAKE_EDGES) : 1;

  // State flops are the outputs themselves, and each edge moves at most one of them, so no
  // output glitches and a late reset release costs at most one edge.
  //   state   hdr_b  iso  rdy
  //   RUN       0     0    1    the next edge may start an access
  //   HOLD      0     0    0    the access of the last READY edge completes
  //   ISOL      0     1    0    periphery isolated, header on
  //   OFF       1     1    0    header off, clock stopped while PD stays high
  logic hdr_b, iso, rdy;
  logic [CW-1:0] cnt;   // edges spent in ISOL while PD is low
  logic settled;
  logic gate, gclk;

  if (WAKE_EDGES > 1) begin : g_cnt
    assign settled = (cnt == CW'(WAKE_EDGES - 1));
  end else begin : g_nocnt
    assign settled = 1'b1;
  end

  // Clock gate: closed only in OFF with PD high; PD falling opens it at once, so the
  // first edge after release (E0) already turns the header on. The latch inside is
  // transparent while CLK is low, so state changes after an edge cannot glitch GCLK.
  assign gate = ~(hdr_b & iso) | ~PD;

  (* keep *)
  sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(CLK), .GATE(gate), .GCLK(gclk));

  // Entry at edge k walks RUN, HOLD, ISOL, OFF on k, k+1, k+2. A PD pulse that ends at k+1
  // or k+2 walks back from HOLD or ISOL, so the header never switches off. Exit turns the
  // header on at the first edge, then releases ISO WAKE_EDGES edges later, once VDDP has
  // settled from collapse.
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      hdr_b <= 1'b1;
      iso   <= 1'b1;
      rdy   <= 1'b0;
      cnt   <= '0;
    end else if (PD) begin
      if (rdy)         rdy   <= 1'b0;                  // k: READY falls, access at k completes
      else if (!iso) begin iso <= 1'b1; cnt <= '0; end // k+1: isolate
      else if (!hdr_b) hdr_b <= 1'b1;                  // k+2: header off
    end else begin
      if (hdr_b) begin hdr_b <= 1'b0; cnt <= '0; end   // E0: header on
      else if (iso) begin
        if (settled) iso <= 1'b0;                      // E(WAKE_EDGES): release isolation
        else         cnt <= cnt + 1'b1;
      end
      else if (!rdy)   rdy   <= 1'b1;                  // next edge: READY
    end
  end

  assign HDR_B = hdr_b;
  assign ISO   = iso;
  assign RDY_I = rdy;
  assign READY = rdy;

endmodule
