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
  output logic        valid,
  // Working registers for a reader on the same clock. P, K and the set
  // results hold through the load cycle with ready high and through the
  // cycle of valid, the reset codes through the cycle of valid, and the
  // product through the clamp cycle alone.
  output logic        ready,           // load cycle with a result
  output logic        clamp_cycle,
  output logic [17:0] product_work,
  output logic [17:0] period_work,
  output logic [11:0] k_work,
  output logic [17:0] set_ideal_work,
  output logic        clamped_work,
  output logic [5:0]  set_tap_work,
  output logic [4:0]  set_fine_work,
  output logic [5:0]  reset_tap_work,
  output logic [4:0]  reset_fine_work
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

  // RIPPLE ARITHMETIC
  // Sums and differences are written as ripple chains, two XOR gates and one
  // multiplexer a bit, where the generic adder would build a carry tree.
  function automatic logic [20:0] add(input logic [19:0] a, b, input logic carry);
    logic [20:0] sum;
    for (int i = 0; i < 20; i++) begin
      sum[i] = a[i] ^ b[i] ^ carry;
      carry  = a[i] ^ b[i] ? carry : a[i];
    end
    sum[20] = carry;
    return sum;
  endfunction

  // {borrow, a - b}
  function automatic logic [20:0] subtract(input logic [19:0] a, b);
    logic [20:0] difference;
    logic        borrow;
    borrow = 1'b0;
    for (int i = 0; i < 20; i++) begin
      difference[i] = a[i] ^ b[i] ^ borrow;
      borrow        = a[i] ^ b[i] ? b[i] : borrow;
    end
    difference[20] = borrow;
    return difference;
  endfunction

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
  // Results stay in place through the cycle of valid, so the first product
  // step adds to zero rather than to a cleared register.
  logic [17:0] period_held, product;
  logic [11:0] k_held;
  logic [7:0]  multiplier;
  logic [17:0] divisor;
  logic [19:0] remainder;                // 1/128 step
  logic [5:0]  quotient;
  logic        first_step;

  assign first_step = state == StateMultiply && step == 3'd7;

  // SHARED ADDER
  // The product, 2 u less the set remainder, 128 f added back and the half
  // period go through one adder, one operation a cycle.
  logic [19:0] adder_a, adder_b, adder_sum;
  logic        adder_carry;

  assign adder_a = state == StateRound ? {1'b0, set_ideal_work, 1'b0}
                 : first_step          ? 20'd0
                 : remainder;
  assign adder_b = state == StateRound   ? ~remainder
                 : state == StateRealise ? {8'b0, set_fine_work, 7'b0}
                 : multiplier[0] || state == StateWrap ? {2'b0, period_held} : 20'd0;
  assign adder_carry = state == StateRound;
  assign adder_sum   = 20'(add(adder_a, adder_b, adder_carry));

  // INPUT LATCH AND PRODUCT
  // The product builds up in the remainder register, shifting right one
  // multiplier bit a cycle and dropping the bit that falls out, which leaves
  // w P / 256 after eight. The applied delay waits in the divisor register,
  // which is free until the clamp.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period_held <= 18'(PeriodReset);
      k_held      <= 12'(KReset);
      multiplier  <= '0;
      product     <= '0;
    end else begin
      if (state == StateLoad) begin
        period_held <= period;
        k_held      <= k;
        multiplier  <= word;
      end else if (state == StateMultiply) begin
        multiplier <= multiplier >> 1;
      end
      if (state == StateClamp) product <= remainder[17:0];
    end
  end

  // WALK CLAMP
  // The offset of the target from the applied delay comes from the divider's
  // subtractor, with the product still in the remainder register. The limit
  // tests read the bits of the offset, because the flow synthesises without ABC
  // and would build each comparison with a constant as another carry chain on
  // the longest path.
  logic [20:0]        trial;
  logic signed [18:0] ideal_offset;
  logic [17:0]        clamp_ideal;
  logic [6:0]         walk_end;
  logic               walk_up, walk_down, clamp_active;

  assign trial        = subtract(remainder, {2'b0, divisor});
  assign ideal_offset = trial[18:0];
  assign walk_up      = !ideal_offset[18] && (|ideal_offset[17:WalkBits+1]
                        || ideal_offset[WalkBits] && |ideal_offset[WalkBits-1:0]);
  assign walk_down    = ideal_offset[18] && !(&ideal_offset[17:WalkBits]);
  assign clamp_active = walk_up || walk_down;
  assign walk_end     = 7'(add(20'(divisor[17:WalkBits]), {13'b0, {6{walk_down}}, 1'b1}, 1'b0));
  assign clamp_ideal  = clamp_active ? {walk_end, divisor[WalkBits-1:0]} : remainder[17:0];

  // RESTORING DIVISION
  // Delays are divided by 2K in 1/128 step, one quotient bit a cycle from bit 5.
  // A quotient of 64 or more needs no special case, because every trial then
  // fits. The tap reads 63 and the remainder is the dividend less 63 divisors.
  // In 1/128 step the period reads 2P, so the reset delay is the realised set
  // delay plus P, or less P where that fits, which takes the wrap at one period.
  logic fits, dividing;

  assign fits     = !trial[20];
  assign dividing = state == StateSetDivide || state == StateResetDivide;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
    end else begin
      if (state == StateClamp)                              remainder <= {1'b0, clamp_ideal, 1'b0};
      else if (state == StateMultiply)                      remainder <= {2'b0, adder_sum[18:1]};
      else if ((dividing || state == StateWrap) && fits)    remainder <= {1'b0, trial[18:0]};
      else if (state == StateRound || state == StateRealise
               || state == StateWrap)                       remainder <= adder_sum;

      if (state == StateLoad)                             divisor <= applied_ideal;
      else if (state == StateClamp || state == StateWrap) divisor <= {k_held, 6'b0};
      else if (state == StateRealise)                     divisor <= period_held;
      else if (dividing)                                  divisor <= divisor >> 1;

      if (dividing) quotient <= {quotient[4:0], fits};
    end
  end

  // SET CODES
  // The realised set delay 2 u - r + 128 f takes the place of the set
  // remainder. A wrap keeps 19 bits.
  logic [5:0] rounded;
  logic [4:0] remainder_fine;

  assign rounded        = 6'(add(20'(remainder[11:7]), 20'd0, remainder[6]));
  assign remainder_fine = rounded[4:0] | {5{rounded[5] || |remainder[19:12]}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      set_ideal_work <= '0;
      clamped_work   <= 1'b0;
      set_tap_work   <= '0;
      set_fine_work  <= '0;
    end else begin
      if (state == StateClamp) begin
        set_ideal_work <= clamp_ideal;
        clamped_work   <= clamp_active;
      end
      if (state == StateRound) begin
        set_tap_work  <= quotient;
        set_fine_work <= remainder_fine;
      end
    end
  end

  assign ready           = state == StateLoad && !first_pass;
  assign period_work     = period_held;
  assign k_work          = k_held;
  assign clamp_cycle     = state == StateClamp;
  assign product_work    = remainder[17:0];
  assign reset_tap_work  = quotient;
  assign reset_fine_work = remainder_fine;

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
      valid <= ready;
      if (ready) begin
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
