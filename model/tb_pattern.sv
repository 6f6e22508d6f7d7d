// ----------------------------------------------------------------------------
// tb_pattern.sv   Checkerboard and inverse through the model at 25 MHz
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_pattern;

  real         vdd, vref_ratio, period, ripple_mv, ripple_ns;
  real         VDD, VSS, VREF;
  logic        CLK = 1'b0, RST_N = 1'b0, PD = 1'b0, CE = 1'b0, WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  logic        READY;
  integer      errors = 0, reads = 0, rounds;
  real         t_edge = 0.0, worst = 0.0, t_first = 0.0, e_first = 0.0;

  isaram dut (.*);

  // ---- supply, reference tap and clock -------------------------------------------------------
  initial begin
    if (!$value$plusargs("vdd=%f", vdd))          vdd        = 1.8;
    if (!$value$plusargs("vref_ratio=%f", vref_ratio)) vref_ratio = 17.0 / 18.0;
    if (!$value$plusargs("period=%f", period))    period     = 40.0;
    if (!$value$plusargs("ripple_mv=%f", ripple_mv)) ripple_mv = 0.0;
    if (!$value$plusargs("ripple_ns=%f", ripple_ns)) ripple_ns = 33.0;
    if (!$value$plusargs("rounds=%d", rounds))    rounds     = 1;
    VSS  = 0.0;
    VDD  = vdd;
    VREF = vref_ratio * VDD;
  end

  // square ripple on VDD; the tap follows it
  always begin
    #(ripple_ns / 2.0);
    if (ripple_mv > 0.0) begin
      VDD  = (VDD > vdd) ? vdd - ripple_mv * 0.5e-3 : vdd + ripple_mv * 0.5e-3;
      VREF = vref_ratio * VDD;
    end
  end

  always #(period / 2.0) CLK = ~CLK;
  always @(posedge CLK) t_edge = $realtime;

  // ---- access time: CLK edge to each Q edge of a read ------------------------------------------
  always @(Q) if (WE == 1'b0 && READY === 1'b1 && $realtime - t_edge > 0.0 && $realtime - t_edge > worst)
    worst = $realtime - t_edge;

  // ---- stimulus ----------------------------------------------------------------------------------
  task automatic cycle(input logic ce, input logic we, input logic [3:0] a, input logic [15:0] d);
    @(posedge CLK);
    #1;
    CE = ce; WE = we; A = a; D = d;
  endtask

  function automatic logic [15:0] word(input int r, input logic inv);
    return (((r % 2) == 0) ? 16'h5555 : 16'hAAAA) ^ {16{inv}};
  endfunction

  // The word expected from the read set up before each edge, judged as CLK falls.
  logic        expect_valid = 1'b0;
  logic [15:0] expect_word;

  logic        pending_valid = 1'b0;
  logic [15:0] pending_word;

  always @(posedge CLK) begin
    pending_valid <= expect_valid;
    pending_word  <= expect_word;
  end

  always @(negedge CLK) if (pending_valid) begin
    reads++;
    for (int b = 0; b < 16; b++)
      if (Q[b] !== pending_word[b]) errors++;
  end

  initial begin
    #(3 * period + 5) RST_N = 1'b1;
    wait (READY === 1'b1);
    @(posedge CLK);
    #1;
    t_first = $realtime;
    e_first = dut.energy_pj;
    for (int k = 0; k < rounds; k++) begin
      for (int inv = 0; inv < 2; inv++) begin
        for (int r = 0; r < 16; r++) begin
          cycle(1, 1, r, word(r, inv[0]));
          expect_valid = 1'b0;
        end
        for (int r = 0; r < 16; r++) begin
          cycle(1, 0, r, '0);
          expect_valid = 1'b1;
          expect_word  = word(r, inv[0]);
        end
      end
    end
    cycle(0, 0, 0, '0);
    expect_valid = 1'b0;
    @(posedge CLK);
    @(posedge CLK);
    $display("model_errors = %0d", errors);
    $display("model_reads = %0d", reads);
    $display("model_access_ns = %.4f", worst);
    $display("model_rbl_swing_mv = %.2f", dut.swing0_min_mv);
    $display("model_read1_margin_mv = %.2f", dut.margin1_min_mv);
    $display("model_read_power_uw = %.2f",
             (dut.energy_pj - e_first) / ($realtime - t_first) * 1e3);
    $finish;
  end

endmodule
