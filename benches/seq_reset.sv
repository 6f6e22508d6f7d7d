// ----------------------------------------------------------------------------
// seq_reset.sv   Reset test of pd_seq's gate-level netlist
// ----------------------------------------------------------------------------
// +no_reset holds RST_N high from the start instead of driving it low, so the flops keep the
// unknown state they power up in. The script runs it to show that the count sees unknowns.
`timescale 1ns / 1ps

module seq_reset;

  localparam real PERIOD  = 40.0;
  localparam int  PD_EDGES  = 4;   // edges with PD high after release
  localparam int  RUN_EDGES = 6;   // edges with PD low, through the wake to READY

  logic CLK   = 1'b0;
  logic RST_N = 1'bx;
  logic PD    = 1'b1;
  wire  HDR_B, ISO, RDY_I, READY;

  pd_seq dut (.*);

  always #(PERIOD / 2.0) CLK = ~CLK;

  // ---- unknown outputs ----------------------------------------------------------------------
  // Each output counts once, however often it is seen unknown.
  logic [3:0] unknown = '0;
  integer     samples = 0;

  task automatic sample(input string when);
    logic [3:0] now;
    now = {$isunknown(HDR_B), $isunknown(ISO), $isunknown(RDY_I), $isunknown(READY)};
    samples++;
    if (now != 4'b0000)
      $display("unknown at %0.1f ns (%s): HDR_B=%b ISO=%b RDY_I=%b READY=%b",
               $realtime, when, HDR_B, ISO, RDY_I, READY);
    unknown |= now;
  endtask

  // ---- stimulus -----------------------------------------------------------------------------
  initial begin
    // two edges with RST_N unknown, so the flops start unknown
    repeat (2) @(posedge CLK);
    #(PERIOD / 4.0);
    RST_N = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
    #2.0;
    sample("reset asserted");

    repeat (2) begin
      @(posedge CLK);
      #2.0;
      sample("edge in reset");
    end

    // release between edges, then sample after every edge and before the next
    @(negedge CLK);
    RST_N = 1'b1;
    #2.0;
    sample("reset released");

    repeat (PD_EDGES) begin
      @(posedge CLK);
      #2.0;
      sample("edge, PD high");
      @(negedge CLK);
      sample("mid-cycle, PD high");
    end

    PD = 1'b0;
    repeat (RUN_EDGES) begin
      @(posedge CLK);
      #2.0;
      sample("edge, PD low");
      @(negedge CLK);
      sample("mid-cycle, PD low");
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
