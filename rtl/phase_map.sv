`timescale 1ns/1ps

// Phase word to channel codes, one multiply or divide step a logic cycle.
module phase_map (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  word,
  input  logic [17:0] period,          // P, 1/64 step
  input  logic [11:0] k,               // K, 6.6 fixed point
  input  logic [17:0] applied_ideal,   // 1/64 step
  output logic [17:0] target_ideal,
  output logic [17:0] set_ideal,
  output logic        walk_clamped,
  output logic [5:0]  set_tap,
  output logic [4:0]  set_fine,
  output logic [5:0]  reset_tap,
  output logic [4:0]  reset_fine,
  output logic [17:0] map_period,
  output logic [11:0] map_k,
  output logic        valid
);

  // The load cycle publishes one result and latches the inputs of the next on
  // the same edge, so a result is published 25 cycles after its inputs are
  // taken, and every 25 cycles.
  typedef enum logic [2:0] {
    StateLoad        = 3'd0,
    StateMultiply    = 3'd1,
    StateClamp       = 3'd2,
    StateSetDivide   = 3'd3,
    StateRound       = 3'd4,
    StateRealise     = 3'd5,
    StateWrap        = 3'd6,
    StateResetDivide = 3'd7
  } state_t;

  // RESET VALUES
  localparam int KReset         = 256;   // 4.0
  localparam int PeriodReset    = 32 * KReset + 16 * 64;
  localparam int ResetTapReset  = (PeriodReset / 2) / KReset;
  localparam int ResetFineReset = ((PeriodReset / 2) % KReset + 32) / 64;

  localparam int WalkBits  = 11;
  localparam int WalkLimit = 1 << WalkBits;   // 32 fine steps

  // SEQUENCER
  state_t     state;
  logic [2:0] step;                      // multiplier or quotient bit
  logic       first_pass;                // nothing to publish yet

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= StateLoad;
      step       <= '0;
      first_pass <= 1'b1;
    end else begin
      case (state)
        StateLoad: begin
          state      <= StateMultiply;
          step       <= 3'd7;
          first_pass <= 1'b0;
        end
        StateMultiply: begin
          step <= step - 3'd1;
          if (step == 3'd0) state <= StateClamp;
        end
        StateClamp: begin
          state <= StateSetDivide;
          step  <= 3'd5;
        end
        StateSetDivide: begin
          step <= step - 3'd1;
          if (step == 3'd0) state <= StateRound;
        end
        StateRound:   state <= StateRealise;
        StateRealise: state <= StateWrap;
        StateWrap: begin
          state <= StateResetDivide;
          step  <= 3'd5;
        end
        StateResetDivide: begin
          step <= step - 3'd1;
          if (step == 3'd0) state <= StateLoad;
        end
        default: state <= StateLoad;
      endcase
    end
  end

  // WORKING REGISTERS
  logic [17:0] period_held, product, set_ideal_work;
  logic [11:0] k_held;
  logic [7:0]  multiplier;
  logic [18:0] divisor;
  logic [19:0] remainder;                // 1/128 step
  logic [19:0] reset_sum;
  logic [5:0]  quotient, set_tap_work;
  logic [4:0]  set_fine_work;
  logic        clamped_work;

  // SHARED ADDER
  // The product, 2 u + P, the set remainder taken off it and 128 f added back
  // go through one adder, one operation a cycle.
  logic [19:0] adder_a, adder_b, adder_sum;
  logic        adder_carry;

  assign adder_a = state == StateMultiply  ? {2'b0, product}
                 : state == StateSetDivide ? {1'b0, set_ideal_work, 1'b0}
                 : reset_sum;
  assign adder_b = state == StateRound   ? ~remainder
                 : state == StateRealise ? {8'b0, set_fine_work, 7'b0}
                 : multiplier[0] || state == StateSetDivide ? {2'b0, period_held} : 20'd0;
  assign adder_carry = state == StateRound;
  assign adder_sum   = adder_a + adder_b + 20'(adder_carry);

  // INPUT LATCH AND PRODUCT
  // The product shifts right one multiplier bit a cycle and drops the bit that
  // falls out, which leaves w P / 256 after eight. The applied delay waits in
  // the divisor register, which is free until the clamp.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period_held <= 18'(PeriodReset);
      k_held      <= 12'(KReset);
      multiplier  <= '0;
      product     <= '0;
    end else if (state == StateLoad) begin
      period_held <= period;
      k_held      <= k;
      multiplier  <= word;
      product     <= '0;
    end else if (state == StateMultiply) begin
      multiplier <= multiplier >> 1;
      product    <= adder_sum[18:1];
    end
  end

  // WALK CLAMP
  // The offset of the target from the applied delay comes from the divider's
  // subtractor, with the product copied into the remainder register. The limit
  // tests read the bits of the offset, because the flow synthesises without ABC
  // and would build each comparison with a constant as another carry chain on
  // the longest path.
  logic [20:0]        trial;
  logic signed [18:0] ideal_offset;
  logic [17:0]        clamp_ideal;
  logic               walk_up, walk_down, clamp_active;

  assign trial        = {1'b0, remainder} - {2'b0, divisor};
  assign ideal_offset = trial[18:0];
  assign walk_up      = !ideal_offset[18] && (|ideal_offset[17:WalkBits+1]
                        || ideal_offset[WalkBits] && |ideal_offset[WalkBits-1:0]);
  assign walk_down    = ideal_offset[18] && !(&ideal_offset[17:WalkBits]);
  assign clamp_active = walk_up || walk_down;
  assign clamp_ideal  = walk_up   ? divisor[17:0] + 18'(WalkLimit)
                      : walk_down ? divisor[17:0] - 18'(WalkLimit)
                      : product;

  // RESTORING DIVISION
  // Delays are divided by 2K in 1/128 step, one quotient bit a cycle from bit 5.
  // A quotient of 64 or more needs no special case, because every trial then
  // fits. The tap reads 63 and the remainder is the dividend less 63 divisors.
  // The wrap at one period is one more trial, against 2P.
  logic fits, dividing;

  assign fits     = !trial[20];
  assign dividing = state == StateSetDivide || state == StateResetDivide;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
    end else begin
      if (state == StateClamp)                            remainder <= {1'b0, clamp_ideal, 1'b0};
      else if (state == StateMultiply)                    remainder <= {2'b0, adder_sum[18:1]};
      else if (state == StateRealise)                     remainder <= adder_sum;
      else if ((dividing || state == StateWrap) && fits)  remainder <= {1'b0, trial[18:0]};

      if (state == StateLoad)                             divisor <= {1'b0, applied_ideal};
      else if (state == StateClamp || state == StateWrap) divisor <= {1'b0, k_held, 6'b0};
      else if (state == StateRealise)                     divisor <= {period_held, 1'b0};
      else if (dividing)                                  divisor <= divisor >> 1;

      if (dividing) quotient <= {quotient[4:0], fits};
    end
  end

  // SET CODES AND RESET DELAY
  // The reset delay 2 u - r + 128 f + P is built up modulo 2^20 as 2 u + P,
  // less r, plus 128 f. A sum of 2^19 or more always wraps, and the wrap keeps
  // 19 bits.
  logic [19:0] rounded;
  logic [4:0]  remainder_fine;

  assign rounded        = (remainder + 20'd64) >> 7;
  assign remainder_fine = |rounded[19:5] ? 5'd31 : rounded[4:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      set_ideal_work <= '0;
      clamped_work   <= 1'b0;
      set_tap_work   <= '0;
      set_fine_work  <= '0;
      reset_sum      <= '0;
    end else begin
      if (state == StateClamp) begin
        set_ideal_work <= clamp_ideal;
        clamped_work   <= clamp_active;
      end
      if (state == StateSetDivide || state == StateRound) reset_sum <= adder_sum;
      if (state == StateRound) begin
        set_tap_work  <= quotient;
        set_fine_work <= remainder_fine;
      end
    end
  end

  // OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target_ideal <= '0;
      set_ideal    <= '0;
      walk_clamped <= 1'b0;
      set_tap      <= '0;
      set_fine     <= '0;
      reset_tap    <= 6'(ResetTapReset);
      reset_fine   <= 5'(ResetFineReset);
      map_period   <= 18'(PeriodReset);
      map_k        <= 12'(KReset);
      valid        <= 1'b0;
    end else begin
      valid <= state == StateLoad && !first_pass;
      if (state == StateLoad && !first_pass) begin
        target_ideal <= product;
        set_ideal    <= set_ideal_work;
        walk_clamped <= clamped_work;
        set_tap      <= set_tap_work;
        set_fine     <= set_fine_work;
        reset_tap    <= quotient;
        reset_fine   <= remainder_fine;
        map_period   <= period_held;
        map_k        <= k_held;
      end
    end
  end

endmodule
