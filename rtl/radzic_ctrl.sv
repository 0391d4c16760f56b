// Conversion controller and decimator of the RADZIC incremental ADC.
module radzic_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic [1:0]  CYCLES,
  input  logic        Y,
  input  logic        CYC,
  output logic        PD,
  output logic        RST_INT,
  output logic        RUN,
  output logic [16:0] DOUT,
  output logic        DONE,
  output logic        BUSY,
  output logic        OVR
);

  localparam int WAKE_CLOCKS = 12;
  localparam int P0_CLOCKS = 3;
  localparam int WATCHDOG_CLOCKS = 16;
  localparam int QUOTIENT_BITS = 17;
  localparam logic signed [17:0] CLIP_HIGH = 18'sd36045;
  localparam logic signed [17:0] CLIP_LOW = -18'sd36045;
  localparam logic signed [17:0] QUOTIENT_OFFSET = 18'sd65536;

  typedef enum logic [2:0] {
    SLEEP,
    WAKE,
    P0,       // start phase, modulator held in reset
    CONVERT,
    DIVIDE,
    HOLD      // DONE high until START falls
  } state_t;

  state_t state;
  logic [1:0] cycles;        // CYCLES captured at START
  logic [4:0] phase_count;

  // RESET SYNCHRONISER
  // RST_N comes from the power-down island and falls asynchronously. Its release is taken
  // through two CLK edges, because the island releases it from the rail sense, at any time.
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CLOCK GATE
  logic clock_enable;
  logic enable_latched;
  logic gated_clock;

  // START enters the gate directly, because in sleep no clock edge would reach a register.
  // With the result held, only a falling START opens it.
  always_comb
    case (state)
      SLEEP: clock_enable = START;
      HOLD: clock_enable = !START;
      default: clock_enable = 1'b1;
    endcase

  always_latch
    if (!CLK)
      enable_latched = clock_enable;

  assign gated_clock = CLK & enable_latched;

  // DECIMATOR
  logic signed [11:0] running_sum;   // R, equal to S1 at the end
  logic signed [11:0] next_running_sum;
  logic signed [21:0] sum_of_sums;   // S2
  logic [9:0] cycle_count;
  logic [9:0] last_cycle;
  logic finished;
  logic cycle_toggle;

  always_comb
    case (cycles)
      2'd0: last_cycle = 10'd127;
      2'd1: last_cycle = 10'd255;
      2'd2: last_cycle = 10'd511;
      default: last_cycle = 10'd1023;
    endcase

  assign next_running_sum = Y ? running_sum + 12'sd1 : running_sum - 12'sd1;

  // RUN rises only while the sequencer is stopped, so CYC is quiet when this reset is released.
  always_ff @(posedge CYC or negedge RUN)
    if (!RUN) begin
      running_sum <= 12'sd1;
      sum_of_sums <= 22'sd1;
      cycle_count <= '0;
      finished <= 1'b0;
      cycle_toggle <= 1'b0;
    end else if (!finished) begin
      cycle_toggle <= ~cycle_toggle;
      if (cycle_count == last_cycle)
        finished <= 1'b1;
      else begin
        running_sum <= next_running_sum;
        sum_of_sums <= sum_of_sums + 22'(next_running_sum);
        cycle_count <= cycle_count + 10'd1;
      end
    end

  // DOMAIN CROSSING
  logic [1:0] finished_sync;
  logic [2:0] toggle_sync;
  logic cycle_seen;

  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      finished_sync <= '0;
      toggle_sync <= '0;
    end else begin
      finished_sync <= {finished_sync[0], finished};
      toggle_sync <= {toggle_sync[1:0], cycle_toggle};
    end

  assign cycle_seen = toggle_sync[2] ^ toggle_sync[1];

  // CODE SCALING
  // The CLK domain reads S1 and S2 only once the decimator has stopped (finished, or CYC silent
  // for the watchdog time), so these paths carry static values.
  logic signed [22:0] weighted_sum;   // S2 + 2 S1
  logic [20:0] denominator;           // N (N + 5)
  logic [21:0] divisor;
  logic signed [38:0] weighted_wide;
  logic signed [38:0] denominator_wide;
  logic signed [38:0] dividend;

  always_comb
    case (cycles)
      2'd0: denominator = 21'd17024;
      2'd1: denominator = 21'd66816;
      2'd2: denominator = 21'd264704;
      default: denominator = 21'd1053696;
    endcase

  assign divisor = {denominator, 1'b0};
  assign weighted_sum = 23'(sum_of_sums) + 23'(running_sum) + 23'(running_sum);
  assign weighted_wide = 39'(weighted_sum);
  assign denominator_wide = {18'd0, denominator};

  // 2 num + den = 163840 (S2 + 2 S1) + den, plus 2^16 divisors (2^17 den) so that the dividend is
  // positive for every reachable code. The restoring divider then floors negative codes too, and
  // the offset comes off the quotient.
  assign dividend = (weighted_wide <<< 17) + (weighted_wide <<< 15) + (denominator_wide <<< 17) + denominator_wide;

  // DIVIDER
  logic [21:0] remainder;
  logic [16:0] quotient;
  logic [22:0] partial;
  logic [21:0] difference;
  logic subtract;
  logic signed [17:0] code;

  assign partial = {remainder, quotient[16]};
  assign subtract = partial >= {1'b0, divisor};
  assign difference = 22'(partial - {1'b0, divisor});
  assign code = $signed({1'b0, quotient}) - QUOTIENT_OFFSET;

  // CONTROL
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      state <= SLEEP;
      cycles <= 2'd0;
      phase_count <= '0;
      remainder <= '0;
      quotient <= '0;
      PD <= 1'b1;
      RST_INT <= 1'b1;
      RUN <= 1'b0;
      BUSY <= 1'b0;
      DONE <= 1'b0;
      OVR <= 1'b0;
      DOUT <= '0;
    end else begin
      case (state)
        SLEEP:
          if (START) begin
            state <= WAKE;
            cycles <= CYCLES;
            phase_count <= '0;
            PD <= 1'b0;
            BUSY <= 1'b1;
            DONE <= 1'b0;
            OVR <= 1'b0;
            DOUT <= '0;
          end

        WAKE:
          if (phase_count == 5'(WAKE_CLOCKS - 1)) begin
            state <= P0;
            phase_count <= '0;
          end else
            phase_count <= phase_count + 5'd1;

        P0:
          if (phase_count == 5'(P0_CLOCKS - 1)) begin
            state <= CONVERT;
            phase_count <= '0;
            RST_INT <= 1'b0;
            RUN <= 1'b1;
          end else
            phase_count <= phase_count + 5'd1;

        CONVERT:
          if (finished_sync[1]) begin
            state <= DIVIDE;
            phase_count <= '0;
            RUN <= 1'b0;
            remainder <= dividend[38:17];
            quotient <= dividend[16:0];
          end else if (cycle_seen)
            phase_count <= '0;
          else if (phase_count == 5'(WATCHDOG_CLOCKS - 1)) begin
            state <= HOLD;
            RUN <= 1'b0;
            RST_INT <= 1'b1;
            PD <= 1'b1;
            BUSY <= 1'b0;
            DONE <= 1'b1;
            OVR <= 1'b1;
            DOUT <= running_sum[11] ? CLIP_LOW[16:0] : CLIP_HIGH[16:0];
          end else
            phase_count <= phase_count + 5'd1;

        // PD stays low while dividing, so the sequencer can finish the cycle in which RUN fell
        DIVIDE:
          if (phase_count == 5'(QUOTIENT_BITS)) begin
            state <= HOLD;
            RST_INT <= 1'b1;
            PD <= 1'b1;
            BUSY <= 1'b0;
            DONE <= 1'b1;
            if (code > CLIP_HIGH) begin
              DOUT <= CLIP_HIGH[16:0];
              OVR <= 1'b1;
            end else if (code < CLIP_LOW) begin
              DOUT <= CLIP_LOW[16:0];
              OVR <= 1'b1;
            end else
              DOUT <= code[16:0];
          end else begin
            phase_count <= phase_count + 5'd1;
            remainder <= subtract ? difference : partial[21:0];
            quotient <= {quotient[15:0], subtract};
          end

        // The gated clock reaches this state only once START has fallen
        HOLD:
          if (!START) begin
            state <= SLEEP;
            DONE <= 1'b0;
            OVR <= 1'b0;
            DOUT <= '0;
          end

        default:
          state <= SLEEP;
      endcase
    end

endmodule
