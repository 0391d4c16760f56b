// Self-checking testbench of radzic_ctrl against vectors from the Python reference.
`timescale 1ns / 1ps

module radzic_ctrl_tb;

  localparam real CLOCK_PERIOD = 125.0;
  localparam real FIRST_CYCLE = 1000.0;
  localparam int MAX_BITS = 1024;
  localparam int WAKE_CLOCKS = 12;
  localparam int P0_CLOCKS = 3;
  localparam int DIVIDE_CLOCKS = 18;

  // State encoding of radzic_ctrl
  localparam logic [2:0] STATE_WAKE = 3'd1;
  localparam logic [2:0] STATE_P0 = 3'd2;

  logic CLK = 1'b0;
  logic RST_N;
  logic START = 1'b0;
  logic [1:0] CYCLES = 2'd0;
  logic Y = 1'b0;
  logic CYC = 1'b0;
  logic PD, RST_INT, RUN, DONE, BUSY, OVR;
  logic [16:0] DOUT;

  radzic_ctrl dut (.*);

  always #(CLOCK_PERIOD / 2) CLK = ~CLK;

  int failures = 0;
  int case_index = -1;

  task automatic fail(input string message);
    failures++;
    $display("FAIL case %0d at %0.1f ns: %s", case_index, $realtime, message);
  endtask

  // Exact match of PD, RST_INT, RUN, BUSY and DONE, so that X fails too
  function automatic bit flags_are(input logic [4:0] expected);
    return {PD, RST_INT, RUN, BUSY, DONE} === expected;
  endfunction

  // VECTORS
  int cycles_code, period_ps, cyc_edges, cycles_change, expected_code, expected_overflow, bit_count;
  logic bits [MAX_BITS];

  task automatic read_case(input int file);
    int value;
    if ($fscanf(file, "%d %d %d %d %d %d %d", cycles_code, period_ps, cyc_edges, cycles_change,
                expected_code, expected_overflow, bit_count) != 7)
      $fatal(1, "vector file ends early");
    if (bit_count > MAX_BITS || bit_count != (128 << cycles_code))
      $fatal(1, "vector file holds %0d bits for cycles code %0d", bit_count, cycles_code);
    for (int i = 0; i < bit_count; i++) begin
      if ($fscanf(file, "%d", value) != 1 || (value != 0 && value != 1))
        $fatal(1, "vector file holds a bad bit");
      bits[i] = value[0];
    end
  endtask

  // MONITORS
  realtime pd_fall, pd_rise, run_rise, run_fall, rst_int_rise, done_rise, last_edge, final_edge;
  int edges_played;
  int wake_clocks, p0_clocks, gated_edges;
  int rule_breaks;

  always @(negedge PD) pd_fall = $realtime;
  always @(posedge PD) pd_rise = $realtime;
  always @(posedge RUN) run_rise = $realtime;
  always @(negedge RUN) run_fall = $realtime;
  always @(posedge RST_INT) rst_int_rise = $realtime;
  always @(posedge DONE) done_rise = $realtime;
  always @(posedge dut.gated_clock) gated_edges++;

  always @(negedge CLK)
    if (RST_N) begin
      if (dut.state == STATE_WAKE)
        wake_clocks++;
      if (dut.state == STATE_P0)
        p0_clocks++;
      if (PD !== !BUSY || (DONE && BUSY) || (RUN && RST_INT) || (RUN && PD))
        rule_breaks++;
    end

  // CYC AND Y
  logic [15:0] noise = 16'hace1;

  // The next cycle starts only while RUN is high, as the sequencer does. Bits past y[N-1] are noise.
  task automatic play_cycles(input real period, input int edges, input int n);
    // Icarus 12 has neither break nor return in tasks, so a flag ends the loop
    bit last = edges == 0;
    edges_played = 0;
    if (!last)
      #(FIRST_CYCLE - period);
    for (int k = 1; k <= 2 * MAX_BITS && !last; k++) begin
      #(period - 50.0);
      if (k < n)
        Y = bits[k];
      else begin
        noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
        Y = noise[0];
      end
      #20.0 CYC = 1'b1;
      last_edge = $realtime;
      if (k == n)
        final_edge = last_edge;
      edges_played = k;
      #30.0 CYC = 1'b0;
      last = !RUN || k == edges;
    end
  endtask

  // START is a level: it stays high until the host has read the result
  task automatic raise_start(input logic [1:0] cycles);
    @(posedge CLK);
    #10.0;
    CYCLES = cycles;
    START = 1'b1;
    for (int i = 0; i < 4 && !BUSY; i++)
      @(posedge CLK);
    #1.0;
  endtask

  // Waits at most the given number of clocks for RUN to reach a level
  task automatic wait_run(input logic level, input int limit);
    for (int i = 0; i < limit && RUN !== level; i++)
      @(posedge CLK);
    #1.0;
  endtask

  // CYCLES moves while busy and must not change the captured count
  task automatic cycles_while_busy(input int phase);
    if (phase >= 1 && phase <= 3) begin
      case (phase)
        1: repeat (5) @(posedge CLK);
        2: begin
          wait_run(1'b1, 40);
          repeat (20) @(posedge CLK);
        end
        default: begin
          wait_run(1'b1, 40);
          wait_run(1'b0, 20 * (bit_count + 40));
          repeat (5) @(posedge CLK);
        end
      endcase
      if (!BUSY)
        fail("the conversion ended before CYCLES moved");
      #10.0 CYCLES = ~CYCLES;
    end
  endtask

  // ONE CONVERSION
  task automatic run_case();
    int n = bit_count;
    int clocks;
    realtime delay;
    logic [16:0] held_code;

    // Start
    wake_clocks = 0;
    p0_clocks = 0;
    rule_breaks = 0;
    raise_start(cycles_code[1:0]);
    if (!flags_are(5'b01010) || OVR !== 1'b0 || DOUT !== '0)
      fail($sformatf("outputs after START: BUSY %b PD %b DONE %b OVR %b DOUT %0d RST_INT %b RUN %b",
                     BUSY, PD, DONE, OVR, DOUT, RST_INT, RUN));

    fork
      cycles_while_busy(cycles_change);
      begin
        wait_run(1'b1, 40);
        if (!RUN)
          fail("RUN never rose");
        else begin
          if (run_rise - pd_fall != (WAKE_CLOCKS + P0_CLOCKS) * CLOCK_PERIOD)
            fail($sformatf("PD fall to RUN rise took %0.1f ns", run_rise - pd_fall));
          if (wake_clocks != WAKE_CLOCKS || p0_clocks != P0_CLOCKS)
            fail($sformatf("wake %0d and P0 %0d clocks", wake_clocks, p0_clocks));
          if (RST_INT)
            fail("RST_INT still high with RUN");
          play_cycles(period_ps / 1000.0, cyc_edges, n);
        end
      end
      begin
        wait_run(1'b1, 40);
        if (RUN) begin
          wait_run(1'b0, 20 * (n + 40));
          if (RUN)
            fail("RUN never fell");
        end
      end
    join

    // End of conversion
    if (cyc_edges < 0) begin
      delay = run_fall - final_edge;
      if (edges_played < n)
        fail($sformatf("RUN fell after %0d of %0d cycles", edges_played, n));
      else if (delay < 2 * CLOCK_PERIOD || delay > 3 * CLOCK_PERIOD)
        fail($sformatf("RUN fell %0.1f ns after the last CYC edge", delay));
      clocks = 0;
      while (!DONE && clocks < 2 * DIVIDE_CLOCKS) begin
        @(posedge CLK);
        clocks++;
      end
      #1.0;
      if (done_rise - run_fall != DIVIDE_CLOCKS * CLOCK_PERIOD)
        fail($sformatf("DONE came %0.1f ns after RUN fell", done_rise - run_fall));
    end else begin
      delay = run_fall - (cyc_edges == 0 ? run_rise : last_edge);
      if (edges_played != cyc_edges)
        fail($sformatf("%0d CYC edges played, %0d planned", edges_played, cyc_edges));
      else if (cyc_edges == 0 && delay != 16 * CLOCK_PERIOD)
        fail($sformatf("watchdog fired %0.1f ns after RUN rose", delay));
      else if (cyc_edges > 0 && (delay < 18 * CLOCK_PERIOD || delay > 19 * CLOCK_PERIOD))
        fail($sformatf("watchdog fired %0.1f ns after the last CYC edge", delay));
      if (done_rise != run_fall)
        fail("DONE and the watchdog's RUN fall are apart");
    end

    // Result
    if (!flags_are(5'b11001))
      fail($sformatf("outputs at the end: DONE %b BUSY %b PD %b RST_INT %b RUN %b", DONE, BUSY, PD, RST_INT, RUN));
    if (pd_rise != done_rise || rst_int_rise != done_rise)
      fail("PD or RST_INT rose apart from DONE");
    if (DOUT !== expected_code[16:0] || OVR !== expected_overflow[0])
      fail($sformatf("DOUT %0d OVR %b, expected %0d and %0d", $signed(DOUT), OVR, expected_code, expected_overflow));
    if (rule_breaks != 0)
      fail($sformatf("output rules broken on %0d clocks", rule_breaks));

    // Result held with the clock gated while START stays high
    held_code = DOUT;
    repeat (2) @(posedge CLK);
    gated_edges = 0;
    repeat (16) @(posedge CLK);

    // A START that falls and rises again while CLK is high is never seen
    #10.0 START = 1'b0;
    #30.0 START = 1'b1;
    repeat (2) @(posedge CLK);
    #1.0;
    if (gated_edges != 0)
      fail($sformatf("%0d gated clock edges with the result held", gated_edges));
    if (DOUT !== held_code || !flags_are(5'b11001) || OVR !== expected_overflow[0])
      fail("result not held while START stays high");

    // Handshake: DONE falls on the first CLK edge after START falls
    #9.0 START = 1'b0;
    @(posedge CLK);
    #1.0;
    if (!flags_are(5'b11000) || OVR !== 1'b0 || DOUT !== '0)
      fail($sformatf("outputs after START fell: DONE %b BUSY %b PD %b OVR %b DOUT %0d", DONE, BUSY, PD, OVR, DOUT));
    gated_edges = 0;
    @(posedge CLK);
    #1.0;
    if (gated_edges != 0)
      fail("gated clock running in sleep");
  endtask

  // RESET DURING A CONVERSION
  task automatic reset_while_running();
    int n = bit_count;
    raise_start(cycles_code[1:0]);
    fork
      begin
        wait_run(1'b1, 40);
        play_cycles(period_ps / 1000.0, -1, n);
      end
      begin
        wait_run(1'b1, 40);
        repeat (40) @(posedge CLK);
        #37.0 RST_N = 1'b0;
        START = 1'b0;
        #1.0;
        if (!flags_are(5'b11000) || OVR !== 1'b0 || DOUT !== '0)
          fail("outputs not at their reset values with RST_N low");
        repeat (3) @(posedge CLK);
        #29.0 RST_N = 1'b1;
      end
    join
  endtask

  // SEQUENCE
  initial begin
    string vector_path;
    int file, case_count;

    if (!$value$plusargs("vectors=%s", vector_path))
      $fatal(1, "no +vectors= file given");
    file = $fopen(vector_path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", vector_path);
    if ($fscanf(file, "%d", case_count) != 1 || case_count < 1)
      $fatal(1, "vector file has no case count");

    RST_N = 1'b0;
    #200.0;
    if (!flags_are(5'b11000) || OVR !== 1'b0 || DOUT !== '0)
      fail("outputs not at their reset values");
    #813.0 RST_N = 1'b1;
    repeat (4) @(posedge CLK);

    for (int i = 0; i < case_count; i++) begin
      read_case(file);
      case_index = i;
      run_case();
      if (i == 0) begin
        reset_while_running();
        run_case();
      end
    end
    $fclose(file);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
