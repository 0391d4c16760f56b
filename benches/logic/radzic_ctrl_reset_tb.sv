// Reset test of radzic_ctrl, which counts the outputs left unknown by RST_N.
`timescale 1ns / 1ps

module radzic_ctrl_reset_tb;

  logic CLK = 1'b0;
  logic RST_N;   // X until the pin is driven low at time 0
  logic START = 1'b0;
  logic [1:0] CYCLES = 2'd0;
  logic Y = 1'b0;
  logic CYC = 1'b0;
  logic PD, RST_INT, RUN, DONE, BUSY, OVR;
  logic [16:0] DOUT;

  radzic_ctrl dut (.*);

  always #62.5 CLK = ~CLK;

  logic [6:0] unknown = '0;   // one flag per output, set on any X or Z bit

  task automatic sample();
    if ($isunknown(PD)) unknown[0] = 1'b1;
    if ($isunknown(RST_INT)) unknown[1] = 1'b1;
    if ($isunknown(RUN)) unknown[2] = 1'b1;
    if ($isunknown(DOUT)) unknown[3] = 1'b1;
    if ($isunknown(DONE)) unknown[4] = 1'b1;
    if ($isunknown(BUSY)) unknown[5] = 1'b1;
    if ($isunknown(OVR)) unknown[6] = 1'b1;
  endtask

  initial begin
    // Under reset
    RST_N = 1'b0;
    #1.0 sample();
    repeat (8) begin
      @(negedge CLK);
      sample();
    end

    // Release away from a clock edge, then idle
    #41.0 RST_N = 1'b1;
    #1.0 sample();
    repeat (8) begin
      @(negedge CLK);
      sample();
    end

    // A conversion with no CYC, ended by the watchdog, then START lowered
    @(posedge CLK);
    #10.0 START = 1'b1;
    repeat (48) begin
      @(negedge CLK);
      sample();
    end
    #10.0 START = 1'b0;
    repeat (4) begin
      @(negedge CLK);
      sample();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
