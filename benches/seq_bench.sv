// ----------------------------------------------------------------------------
// seq_bench.sv   Self-checking bench of pd_seq inside the macro model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_bench;

  localparam real PERIOD    = 40.0;
  localparam real T_Q       = 15.0;    // read edge to Q sampled, under CLK falling
  localparam real T_WAKE    = 200.0;   // release to the first correct read
  localparam int  OFF_EDGES = 50;      // 2 us of power-down

  real         VDD  = 1.8;
  real         VSS  = 0.0;
  real         VREF = 1.7;
  logic        CLK   = 1'b0;
  logic        RST_N = 1'bx;
  logic        PD    = 1'b1;
  logic        CE    = 1'b0;
  logic        WE    = 1'b0;
  logic [3:0]  A     = '0;
  logic [15:0] D     = '0;
  logic [15:0] Q;
  logic        READY;

  isaram dut (.*);

  integer wake_edges;
  initial wake_edges = dut.u_seq.WAKE_EDGES;

  always #(PERIOD / 2.0) CLK = ~CLK;

  // ---- check count --------------------------------------------------------------------------
  integer checks   = 0;
  integer failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // ---- edges and events ---------------------------------------------------------------------
  // Rising edges come at PERIOD/2 + n*PERIOD, so an event's edge is its time in whole periods.
  // Outputs move on an edge (in its delta cycles or a gate delay after), never between edges.
  integer edge_count = 0;
  integer gclk_edges = 0;
  real    t_ready_rise = -1.0, t_ready_fall = -1.0;
  real    t_iso_rise   = -1.0, t_iso_fall   = -1.0;
  real    t_hdr_rise   = -1.0, t_hdr_fall   = -1.0;
  real    t_q          = -1.0;

  function automatic integer edge_of(input real t);
    return (t < 0.0) ? -1 : $rtoi($floor((t - PERIOD / 2.0) / PERIOD));
  endfunction

  always @(posedge CLK)            edge_count++;
  always @(posedge dut.u_seq.gclk) gclk_edges++;
  always @(posedge READY)          t_ready_rise = $realtime;
  always @(negedge READY)          t_ready_fall = $realtime;
  always @(posedge dut.u_seq.ISO)  t_iso_rise   = $realtime;
  always @(negedge dut.u_seq.ISO)  t_iso_fall   = $realtime;
  always @(posedge dut.u_seq.HDR_B) t_hdr_rise  = $realtime;
  always @(negedge dut.u_seq.HDR_B) t_hdr_fall  = $realtime;
  always @(Q)                      t_q          = $realtime;

  // ---- READY against the periphery ----------------------------------------------------------
  always @(posedge READY) begin
    check(dut.periph_ok === 1'b1, "READY rose while the periphery could not read");
    check(dut.u_seq.ISO === 1'b0, "READY rose with ISO high");
  end

  always @(negedge dut.periph_ok)
    check(READY !== 1'b1, "the periphery fell below its readable level with READY high");

  // ---- no clock edge while off (R6) ---------------------------------------------------------
  // Off means HDR_B and ISO high with PD high; the gate must stay closed through such an edge.
  always @(posedge CLK) begin
    integer gclk_seen;
    if (dut.u_seq.HDR_B === 1'b1 && dut.u_seq.ISO === 1'b1 && PD === 1'b1) begin
      gclk_seen = gclk_edges;
      #2.0;
      check(gclk_edges == gclk_seen, "a gated clock edge reached the flops while off");
    end
  end

  // A hang is the bench's own fault, never a count: stop with an error.
  initial begin
    #(200.0 * 1000.0);
    $fatal(1, "seq_bench: no end after 200 us");
  end

  // ---- stimulus -----------------------------------------------------------------------------
  // Inputs change at CLK falling and are taken at the next rising edge, whose count returns.
  task automatic step(input logic pd, input logic ce, input logic we,
                      input logic [3:0] a, input logic [15:0] d, output integer k);
    @(negedge CLK);
    PD = pd; CE = ce; WE = we; A = a; D = d;
    @(posedge CLK);
    k = edge_of($realtime);
  endtask

  task automatic idle(input integer n);
    integer k;
    repeat (n) step(PD, 1'b0, 1'b0, '0, '0, k);
  endtask

  task automatic write_word(input logic [3:0] a, input logic [15:0] d);
    integer k;
    step(1'b0, 1'b1, 1'b1, a, d, k);
  endtask

  task automatic read_word(input logic [3:0] a, input logic [15:0] expect_q, input string what);
    integer k;
    step(1'b0, 1'b1, 1'b0, a, '0, k);
    #(T_Q);
    check(Q === expect_q, $sformatf("%s: Q = %h, expected %h", what, Q, expect_q));
  endtask

  // Entry with PD first seen at edge k: READY falls after k, ISO at k+1, HDR_B at k+2 (R9).
  task automatic check_entry(input integer k, input string what);
    check(edge_of(t_ready_fall) == k,    $sformatf("%s: READY fell at edge %0d, not %0d", what, edge_of(t_ready_fall), k));
    check(edge_of(t_iso_rise)   == k + 1, $sformatf("%s: ISO rose at edge %0d, not %0d", what, edge_of(t_iso_rise), k + 1));
    check(edge_of(t_hdr_rise)   == k + 2, $sformatf("%s: HDR_B rose at edge %0d, not %0d", what, edge_of(t_hdr_rise), k + 2));
  endtask

  // Release between edges: E0 must reach the flops and turn the header on (R6), ISO falls
  // wake_edges edges later and READY at the edge after that.
  task automatic wake(output real t_release, input string what);
    integer e0, gclk_seen;
    @(negedge CLK);
    PD = 1'b0; CE = 1'b0; WE = 1'b0;
    t_release = $realtime;
    gclk_seen = gclk_edges;
    @(posedge CLK);
    e0 = edge_of($realtime);
    #2.0;
    check(gclk_edges == gclk_seen + 1, $sformatf("%s: release not taken at the first edge", what));
    check(edge_of(t_hdr_fall) == e0, $sformatf("%s: HDR_B fell at edge %0d, not E0 = %0d", what, edge_of(t_hdr_fall), e0));
    wait (READY === 1'b1 || edge_count > e0 + wake_edges + 4);
    check(edge_of(t_iso_fall) == e0 + wake_edges,
          $sformatf("%s: ISO fell at edge %0d, not %0d", what, edge_of(t_iso_fall), e0 + wake_edges));
    check(READY === 1'b1 && edge_of(t_ready_rise) == e0 + wake_edges + 1,
          $sformatf("%s: READY rose at edge %0d, not %0d", what, edge_of(t_ready_rise), e0 + wake_edges + 1));
  endtask

  // The first read after a wake, held to the wake-up time from release to correct data.
  task automatic first_read(input real t_release, input logic [3:0] a, input logic [15:0] expect_q,
                            input string what);
    read_word(a, expect_q, what);
    check(t_q - t_release <= T_WAKE,
          $sformatf("%s: first correct read %0.1f ns after release", what, t_q - t_release));
  endtask

  task automatic stay_off(input integer n, input string what);
    repeat (n) begin
      @(posedge CLK);
      #2.0;
      check(dut.u_seq.HDR_B === 1'b1 && dut.u_seq.ISO === 1'b1 && READY === 1'b0 && Q === '0,
            $sformatf("%s: left the off state", what));
    end
  endtask

  // ---- cases --------------------------------------------------------------------------------
  localparam logic [15:0] W0 = 16'hA5C3, W1 = 16'h3C96, W2 = 16'h0FF0, W3 = 16'hC0DE;

  initial begin
    integer k;
    real    t_release;
    logic [15:0] q_read;

    // reset with RST_N from unknown, PD high: off, and held off after release
    #0.5;
    RST_N = 1'b0;
    #1.0;
    check(dut.u_seq.HDR_B === 1'b1 && dut.u_seq.ISO === 1'b1 && READY === 1'b0 && Q === '0,
          "reset: not in the off state");
    stay_off(2, "reset");
    @(negedge CLK);
    RST_N = 1'b1;
    stay_off(3, "after reset, PD high");
    wake(t_release, "wake from reset");

    // accesses once awake
    write_word(4'd0, W0);
    write_word(4'd1, W1);
    write_word(4'd2, W2);
    write_word(4'd3, W3);
    read_word(4'd0, W0, "awake, word 0");
    read_word(4'd3, W3, "awake, word 3");

    // R9: a read on the PD edge completes and Q holds it up to k+1; the write offered at k+1
    // is refused, as READY was low before it
    step(1'b1, 1'b1, 1'b0, 4'd1, '0, k);
    #(T_Q);
    q_read = Q;
    check(q_read === W1, $sformatf("read on the PD edge: Q = %h, expected %h", q_read, W1));
    @(negedge CLK);
    CE = 1'b1; WE = 1'b1; A = 4'd3; D = 16'hFFFF;
    #(PERIOD / 2.0 - 0.5);
    check(Q === W1, $sformatf("read on the PD edge: Q = %h just before k+1", Q));
    @(posedge CLK);
    #2.0;
    check(Q === '0, $sformatf("read on the PD edge: Q = %h after k+1, ISO not forcing 0", Q));
    @(posedge CLK);
    #2.0;
    check_entry(k, "read on the PD edge");

    // 2 us off: no clock edge reaches the flops, then wake and read both words back
    stay_off(OFF_EDGES, "read on the PD edge, off");
    wake(t_release, "wake after the read on the PD edge");
    first_read(t_release, 4'd1, W1, "word read on the PD edge, after wake");
    read_word(4'd3, W3, "word offered at k+1, after wake");

    // R9: a write on the PD edge completes and is read back after wake
    step(1'b1, 1'b1, 1'b1, 4'd2, 16'h5AF0, k);
    idle(2);
    #2.0;
    check_entry(k, "write on the PD edge");
    stay_off(OFF_EDGES, "write on the PD edge, off");
    wake(t_release, "wake after the write on the PD edge");
    first_read(t_release, 4'd2, 16'h5AF0, "word written on the PD edge, after wake");
    read_word(4'd0, W0, "word 0 kept through power-down");

    // S2: a one-cycle PD pulse walks back from HOLD, and the header stays on
    step(1'b1, 1'b0, 1'b0, '0, '0, k);
    step(1'b0, 1'b0, 1'b0, '0, '0, k);
    idle(3);
    check(edge_of(t_ready_fall) == k - 1, "one-cycle pulse: READY did not fall at its edge");
    check(edge_of(t_ready_rise) == k,     "one-cycle pulse: READY not back at the next edge");
    check(edge_of(t_iso_rise) < k - 1 && edge_of(t_hdr_rise) < k - 1,
          "one-cycle pulse: ISO or HDR_B rose");
    read_word(4'd3, W3, "after the one-cycle pulse");

    // S2: a two-cycle PD pulse walks back from ISOL, and the header stays on
    step(1'b1, 1'b0, 1'b0, '0, '0, k);
    step(1'b1, 1'b0, 1'b0, '0, '0, k);
    step(1'b0, 1'b0, 1'b0, '0, '0, k);
    idle(wake_edges + 2);
    check(edge_of(t_ready_fall) == k - 2, "two-cycle pulse: READY did not fall at its first edge");
    check(edge_of(t_iso_rise)   == k - 1, "two-cycle pulse: ISO did not rise at its second edge");
    check(edge_of(t_hdr_rise) < k - 2,   "two-cycle pulse: HDR_B rose");
    check(edge_of(t_iso_fall) == k + wake_edges - 1 && edge_of(t_ready_rise) == k + wake_edges,
          "two-cycle pulse: ISO and READY not back in order");
    read_word(4'd2, 16'h5AF0, "after the two-cycle pulse");

    // reset with RST_N while awake: straight to off, no clock edge while held
    @(negedge CLK);
    RST_N = 1'b0;
    PD    = 1'b1;
    #1.0;
    check(dut.u_seq.HDR_B === 1'b1 && dut.u_seq.ISO === 1'b1 && READY === 1'b0 && Q === '0,
          "reset while awake: not in the off state");
    stay_off(3, "reset while awake");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
