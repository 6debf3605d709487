`timescale 1ns/1ps

// Phase word to channel codes, one multiply or divide step a logic cycle.
module phase_map #(
  parameter int FineMax = 20            // top fine code
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  word,
  input  logic [9:0]  coarse_sum,      // n over a block of 16 decisions
  input  logic [8:0]  fine_sum,        // F over the same block
  input  logic [11:0] k,               // K, 6.6 fixed point
  input  logic        restart,         // drop the result in progress and take new inputs
  input  logic        walk_off,        // codes at once, no walk
  output logic [17:0] target_ideal,
  output logic [17:0] set_ideal,
  output logic        walk_clamped,
  output logic [5:0]  set_tap,
  output logic [4:0]  set_fine,
  output logic [5:0]  reset_tap,
  output logic [4:0]  reset_fine,
  output logic [17:0] map_period,      // P, 1/64 step
  output logic [11:0] map_k,
  output logic        valid,
  // Working registers for a reader on the same clock, which hold the
  // results through the load cycle with ready high.
  output logic        ready,           // load cycle with a result
  output logic        load_cycle,      // inputs taken at the end of this cycle
  output logic        clamped_work,
  output logic [5:0]  set_tap_work,
  output logic [4:0]  set_fine_work,
  output logic [5:0]  reset_tap_work,
  output logic [4:0]  reset_fine_work
);

  // The load cycle publishes one result and latches the inputs of the next on
  // the same edge, so a result is published 35 cycles after its inputs are
  // taken, and every 35 cycles. Every result is taken by the channel, so the
  // walk starts from the last published set delay.
  typedef enum logic [3:0] {
    StateLoad        = 4'd0,
    StatePeriod      = 4'd1,
    StateMultiply    = 4'd2,
    StateClamp       = 4'd3,
    StateSetDivide   = 4'd4,
    StateRound       = 4'd5,
    StateRealise     = 4'd6,
    StateWrap        = 4'd7,
    StateResetDivide = 4'd8
  } state_t;

  // RESET VALUES
  // Every code resets to tap 0 and fine 0, the mapping of a zero period.
  localparam int KReset = 256;   // 4.0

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
  logic [3:0] step;                      // multiplier or quotient bit
  logic       first_pass;                // nothing to publish yet

  // A restart drops the result in progress. Its walk starts again from the
  // last published set delay, since the clamp may have moved the working one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= StateLoad;
      step       <= '0;
      first_pass <= 1'b1;
    end else if (restart) begin
      state      <= StateLoad;
      first_pass <= 1'b1;
    end else begin
      case (state)
        StateLoad: begin
          state      <= StatePeriod;
          step       <= 4'd9;
          first_pass <= 1'b0;
        end
        StatePeriod: begin
          step <= step - 4'd1;
          if (step == 4'd0) begin
            state <= StateMultiply;
            step  <= 4'd7;
          end
        end
        StateMultiply: begin
          step <= step - 4'd1;
          if (step == 4'd0) state <= StateClamp;
        end
        StateClamp: begin
          state <= StateSetDivide;
          step  <= 4'd5;
        end
        StateSetDivide: begin
          step <= step - 4'd1;
          if (step == 4'd0) state <= StateRound;
        end
        StateRound:   state <= StateRealise;
        StateRealise: state <= StateWrap;
        StateWrap: begin
          state <= StateResetDivide;
          step  <= 4'd5;
        end
        StateResetDivide: begin
          step <= step - 4'd1;
          if (step == 4'd0) state <= StateLoad;
        end
        default: state <= StateLoad;
      endcase
    end
  end

  // WORKING REGISTERS
  // Every working register is written after a load before it is read, so
  // none has a reset.
  logic [17:0] period_held, product;
  logic [11:0] k_held;
  logic [7:0]  multiplier;
  logic [17:0] divisor;
  logic [19:0] remainder;                // 1/128 step
  logic [5:0]  quotient;
  logic [17:0] set_ideal_work;
  logic        period_last, first_step;

  assign period_last = state == StatePeriod && step == 4'd0;
  assign first_step  = state == StateMultiply && step == 4'd7;

  // SHARED ADDER
  // The period, the product, 2 u less the set remainder, 128 f added back
  // and the half period go through one adder, one operation a cycle.
  logic [19:0] adder_a, adder_b, adder_sum;
  logic        adder_carry;

  assign adder_a = state == StateRound ? {1'b0, set_ideal_work, 1'b0}
                 : first_step          ? 20'd0
                 : remainder;
  assign adder_b = state == StateRound   ? ~remainder
                 : state == StateRealise ? {8'b0, set_fine_work, 7'b0}
                 : state == StatePeriod  ? (divisor[0] ? {8'b0, k_held} : 20'd0)
                 : multiplier[0] || state == StateWrap ? {2'b0, period_held} : 20'd0;
  assign adder_carry = state == StateRound;
  assign adder_sum   = 20'(add(adder_a, adder_b, adder_carry));

  // PERIOD AND PRODUCT
  // P = (64 F + K n) / 16 over the block builds up in the remainder register,
  // from 64 F, with the sum of n shifting out of the low divisor bits as the
  // low bits of the sum shift in. The product w P / 256 builds up the same
  // way, shifting right one multiplier bit a cycle and dropping the bit that
  // falls out. The last set delay waits in the divisor register from the end
  // of the period to the clamp.
  always_ff @(posedge clk) begin
    if (state == StateLoad) begin
      k_held     <= k;
      multiplier <= word;
    end else if (state == StateMultiply) begin
      multiplier <= multiplier >> 1;
    end
    if (period_last)         period_held <= {adder_sum[12:0], divisor[9:5]};
    if (state == StateClamp) product     <= remainder[17:0];
  end

  // WALK CLAMP
  // The offset of the target from the last set delay comes from the divider's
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
  assign clamp_active = !walk_off && (walk_up || walk_down);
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

  always_ff @(posedge clk) begin
    // A product step sums two values below 2^18, so both shifts keep bit 19.
    if (state == StateLoad)                               remainder <= {5'b0, fine_sum, 6'b0};
    else if (state == StatePeriod || state == StateMultiply) remainder <= {1'b0, adder_sum[19:1]};
    else if (state == StateClamp)                         remainder <= {1'b0, clamp_ideal, 1'b0};
    else if ((dividing || state == StateWrap) && fits)    remainder <= {1'b0, trial[18:0]};
    else if (state == StateRound || state == StateRealise
             || state == StateWrap)                       remainder <= adder_sum;

    // The sum of n holds bits 9 to 0 only, so the low bit of each period step
    // enters at bit 9 of the same shift that the divisions use.
    if (state == StateLoad)                             divisor <= {8'b0, coarse_sum};
    else if (period_last)                               divisor <= set_ideal;
    else if (state == StateClamp || state == StateWrap) divisor <= {k_held, 6'b0};
    else if (state == StateRealise)                     divisor <= period_held;
    else if (state == StatePeriod || dividing)
      divisor <= {1'b0, divisor[17:11], divisor[10] || state == StatePeriod && adder_sum[0], divisor[9:1]};

    if (dividing) quotient <= {quotient[4:0], fits};
  end

  // SET CODES
  // The realised set delay 2 u - r + 128 f takes the place of the set
  // remainder. A wrap keeps 19 bits. A fine code above FineMax, which only a
  // K above FineMax or a tap held at 63 can give, is held at FineMax.
  logic [5:0] rounded;
  logic [4:0] remainder_fine;

  assign rounded        = 6'(add(20'(remainder[11:7]), 20'd0, remainder[6]));
  assign remainder_fine = remainder[19:12] != '0 || rounded > FineMax ? 5'(FineMax) : rounded[4:0];

  always_ff @(posedge clk) begin
    if (state == StateClamp) begin
      set_ideal_work <= clamp_ideal;
      clamped_work   <= clamp_active;
    end
    if (state == StateRound) begin
      set_tap_work  <= quotient;
      set_fine_work <= remainder_fine;
    end
  end

  assign ready           = state == StateLoad && !first_pass;
  assign load_cycle      = state == StateLoad;
  assign reset_tap_work  = quotient;
  assign reset_fine_work = remainder_fine;

  // OUTPUTS
  // The published set delay is where the next walk starts, so it keeps its reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target_ideal <= '0;
      set_ideal    <= '0;
      walk_clamped <= 1'b0;
      set_tap      <= '0;
      set_fine     <= '0;
      reset_tap    <= '0;
      reset_fine   <= '0;
      map_period   <= '0;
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
