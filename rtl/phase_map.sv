`timescale 1ns/1ps

// Phase word to channel codes, with carry-save steps and short ripples over 40 logic cycles.
module phase_map
  import distal_arith::*;
#(
  parameter int FineMax = 20            // top fine code
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  word,
  input  logic [9:0]  coarse_sum,      // n over a block of 16 decisions
  input  logic [8:0]  fine_sum,        // F over the same block
  input  logic [11:0] k,               // K, 6.6 fixed point
  input  logic        start,           // inputs moved, so take them at the next load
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

  // The load cycle publishes one result and, with start high, latches the
  // inputs of the next on the same edge, so a result is published 40 cycles
  // after its inputs are taken. Without start the mapper waits in idle with
  // its clock stopped until start rises. Every result is taken by the
  // channel, so the walk starts from the last published set delay.
  typedef enum logic [3:0] {
    StateLoad        = 4'd0,
    StatePeriod      = 4'd1,
    StatePeriodSum   = 4'd2,
    StateMultiply    = 4'd3,
    StateProductSum  = 4'd4,
    StateClamp       = 4'd5,
    StateSetDivide   = 4'd6,
    StateSetSum      = 4'd7,
    StateRealise     = 4'd8,
    StateWrap        = 4'd9,
    StateResetDivide = 4'd10,
    StateResetSum    = 4'd11,
    StateIdle        = 4'd12
  } state_t;

  // RESET VALUES
  // Every code resets to tap 0 and fine 0, the mapping of a zero period.
  localparam int KReset = 256;   // 4.0

  localparam int WalkBits = 11;  // a walk step of 2^11, 32 fine steps

  // CLOCK GATE
  // The mapper's clock runs while it maps and for the cycle after a load,
  // which clears valid.
  state_t state;
  logic   map_clk, taking, running;

  assign running = state != StateIdle || start || restart || valid;

  distal_clock_gate gate (.clk, .enable(running), .gclk(map_clk));

  // SEQUENCER
  logic [2:0] step;                      // radix-4 digit, chunk or quotient bit
  logic       first_pass;                // nothing to publish yet

  assign taking = state == StateLoad && (start || first_pass) || state == StateIdle && start;

  // A restart drops the result in progress. Its walk starts again from the
  // last published set delay.
  always_ff @(posedge map_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= StateLoad;
      step       <= '0;
      first_pass <= 1'b1;
    end else if (restart) begin
      state      <= StateLoad;
      first_pass <= 1'b1;
    end else begin
      step <= step - 3'd1;
      case (state)
        StateLoad, StateIdle: begin
          state <= StateIdle;
          step  <= 3'd4;
          if (taking) begin
            state      <= StatePeriod;
            first_pass <= 1'b0;
          end
        end
        StatePeriod: if (step == 3'd0) begin
          state <= StatePeriodSum;
          step  <= 3'd2;
        end
        StatePeriodSum: if (step == 3'd0) begin
          state <= StateMultiply;
          step  <= 3'd3;
        end
        StateMultiply: if (step == 3'd0) begin
          state <= StateProductSum;
          step  <= 3'd3;
        end
        StateProductSum: if (step == 3'd0) state <= StateClamp;
        StateClamp: begin
          state <= StateSetDivide;
          step  <= 3'd5;
        end
        StateSetDivide: if (step == 3'd0) begin
          state <= StateSetSum;
          step  <= 3'd3;
        end
        StateSetSum:  if (step == 3'd0) state <= StateRealise;
        StateRealise: state <= StateWrap;
        StateWrap: begin
          state <= StateResetDivide;
          step  <= 3'd5;
        end
        StateResetDivide: if (step == 3'd0) begin
          state <= StateResetSum;
          step  <= 3'd3;
        end
        StateResetSum: if (step == 3'd0) state <= StateLoad;
        default: state <= StateLoad;
      endcase
    end
  end

  // WORKING REGISTERS
  // Sums and remainders are kept as a sum word and a carry word, and turn
  // binary five bits a cycle. Every working register is written after a load
  // before it is read, so none has a reset.
  logic [19:0] sum_word, carry_word;
  logic        overflow;                 // carry-save pair holds 2^20 over its value
  logic        carry_bit;                // radix-4 carry, then the ripple carry between chunks
  logic [17:0] period_held, product, set_ideal_work;
  logic [11:0] k_held;
  logic [7:0]  multiplier;
  logic [18:0] divisor;                  // 2P for the wrap
  logic [5:0]  quotient;
  logic        converting, dividing, multiplying;

  assign converting  = state == StatePeriodSum || state == StateProductSum
                    || state == StateSetSum || state == StateResetSum;
  assign dividing    = state == StateSetDivide || state == StateResetDivide;
  assign multiplying = state == StatePeriod || state == StateMultiply;

  // RADIX-4 PRODUCTS
  // P = (64 F + K n) / 16 and the product w P / 256 each take two multiplier
  // bits a cycle through two carry-save rows and shift right by two. The two
  // bits that fall out are exact apart from the carry between them, which
  // enters the next step at bit 0. The low bits of P come from the bits that
  // fall out of the period's product.
  logic [19:0] operand, operand_low, operand_high, row_sum, step_sum;
  logic [20:0] row_carries, step_carries;
  logic [1:0]  digit;

  assign operand      = state == StatePeriod ? {8'b0, k_held} : {2'b0, period_held};
  assign digit        = state == StatePeriod ? divisor[1:0] : multiplier[1:0];
  assign operand_low  = digit[0] ? operand : '0;
  assign operand_high = digit[1] ? {operand[18:0], 1'b0} : '0;
  assign {row_carries, row_sum}   = save(sum_word, carry_word, operand_low, carry_bit);
  assign {step_carries, step_sum} = save(row_sum, row_carries[19:0], operand_high, 1'b0);

  // CHUNK SUM
  // Five bits of the pair a cycle go binary, the carry waiting in carry_bit,
  // while both words rotate down, so four cycles leave the sum in sum_word.
  logic [5:0] chunk;

  assign chunk = 6'(add(20'(sum_word[4:0]), 20'(carry_word[4:0]), carry_bit));

  // WALK LIMITS
  // The limits one walk step either side of the last set delay wait in the
  // divisor register from the first product step to the clamp.
  logic [7:0] walk_top_up;               // set delay bits 18 to 11 of the upper limit
  logic [6:0] walk_top_down;
  logic       walk_down_exists;

  assign walk_top_up      = 8'(increment(10'(set_ideal[17:WalkBits])));
  assign walk_top_down    = 7'(decrement(10'(set_ideal[17:WalkBits])));
  assign walk_down_exists = |set_ideal[17:WalkBits];

  // WALK CLAMP
  // The binary product is compared with both limits by carry trees, so the
  // clamp takes one cycle with no carry chain.
  logic [19:0] upper_limit, lower_limit;
  logic [17:0] walk_up_end, walk_down_end, clamp_ideal;
  logic        walk_up, walk_down, clamp_active;

  assign upper_limit   = {1'b0, divisor[7:0], set_ideal[WalkBits-1:0]};
  assign lower_limit   = {2'b0, divisor[14:8], set_ideal[WalkBits-1:0]};
  assign walk_up_end   = {divisor[6:0], set_ideal[WalkBits-1:0]};
  assign walk_down_end = {divisor[14:8], set_ideal[WalkBits-1:0]};

  assign walk_up      = carry_out(sum_word, ~upper_limit);                  // u > last + 2048
  assign walk_down    = divisor[15] && carry_out(lower_limit, ~sum_word);   // u < last - 2048
  assign clamp_active = !walk_off && (walk_up || walk_down);
  assign clamp_ideal  = !clamp_active ? sum_word[17:0] : walk_up ? walk_up_end : walk_down_end;

  // RESTORING DIVISION
  // Delays are divided by 2K in 1/128 step, one quotient bit a cycle from bit
  // 5, on the carry-save remainder. A carry-save row forms the remainder less
  // the divisor and a carry tree gives its sign. A quotient of 64 or more
  // needs no special case, because every trial then fits. The tap reads 63
  // and the remainder is the dividend less 63 divisors. In 1/128 step the
  // period reads 2P, so the reset delay is the realised set delay plus P,
  // less 2P where that fits, which takes the wrap at one period.
  logic [19:0] trial_sum;
  logic [20:0] trial_carries;
  logic        trial_carry, fits;

  assign {trial_carries, trial_sum} = save(sum_word, carry_word, ~{1'b0, divisor}, 1'b1);
  assign trial_carry = carry_out(trial_sum, trial_carries[19:0]);
  assign fits        = overflow ? trial_carries[20] && trial_carry : trial_carries[20] || trial_carry;

  // SET CODES
  // The realised set delay 2 u - r + 128 f, with P added for the wrap, comes
  // from two carry-save rows on the set remainder. A fine code above FineMax,
  // which only a K above FineMax or a tap held at 63 can give, is held at
  // FineMax.
  logic [5:0]  rounded;
  logic [4:0]  remainder_fine;
  logic [19:0] realised_sum, reset_sum;
  logic [20:0] realised_carries, reset_carries;

  assign rounded        = 6'(add(20'(sum_word[11:7]), 20'd0, sum_word[6]));
  assign remainder_fine = sum_word[19:12] != '0 || rounded > FineMax ? 5'(FineMax) : rounded[4:0];

  assign {realised_carries, realised_sum} = save({1'b0, set_ideal_work, 1'b0}, ~sum_word,
                                                 {8'b0, remainder_fine, 7'b0}, 1'b1);
  assign {reset_carries, reset_sum}       = save(realised_sum, realised_carries[19:0], {2'b0, period_held}, 1'b0);

  // DATAPATH REGISTERS
  always_ff @(posedge map_clk) begin
    if (taking) begin
      k_held     <= k;
      multiplier <= word;
    end else if (state == StateMultiply) begin
      multiplier <= multiplier >> 2;
    end

    if (taking) begin
      sum_word   <= {5'b0, fine_sum, 6'b0};
      carry_word <= '0;
      carry_bit  <= 1'b0;
    end else if (multiplying) begin
      sum_word   <= {2'b0, step_sum[19:2]};
      carry_word <= {1'b0, step_carries[20:2]};
      carry_bit  <= step_sum[1] & step_carries[1];
    end else if (state == StatePeriodSum && step == 3'd0) begin
      sum_word   <= '0;
      carry_word <= '0;
      carry_bit  <= 1'b0;
    end else if (converting) begin
      sum_word   <= {chunk[4:0], sum_word[19:5]};
      carry_word <= {5'b0, carry_word[19:5]};
      carry_bit  <= chunk[5];
    end else if (state == StateClamp) begin
      sum_word   <= {1'b0, clamp_ideal, 1'b0};
      carry_word <= '0;
      overflow   <= 1'b0;
      carry_bit  <= 1'b0;
    end else if (state == StateRealise) begin
      sum_word   <= reset_sum;
      carry_word <= reset_carries[19:0];
      overflow   <= !(realised_carries[20] || reset_carries[20]);
      carry_bit  <= 1'b0;
    end else if ((dividing || state == StateWrap) && fits) begin
      sum_word   <= trial_sum;
      carry_word <= trial_carries[19:0];
      overflow   <= trial_carry;
    end

    // The sum of n shifts out two bits a period step. The walk limits take
    // its place until the clamp, and 2P waits there for the wrap.
    if (taking)                     divisor <= {9'b0, coarse_sum};
    else if (state == StatePeriod)  divisor <= divisor >> 2;
    else if (state == StateMultiply && step == 3'd3)
      divisor <= {3'b0, walk_down_exists, walk_top_down, walk_top_up};
    else if (state == StateClamp || state == StateWrap) divisor <= {1'b0, k_held, 6'b0};
    else if (state == StateRealise) divisor <= {period_held, 1'b0};
    else if (dividing)              divisor <= divisor >> 1;

    if (state == StatePeriod)
      period_held[5:0] <= {step_sum[1] ^ step_carries[1], step_sum[0], period_held[5:2]};
    if (state == StatePeriodSum && step == 3'd0)
      period_held[17:6] <= {chunk[1:0], sum_word[19:10]};

    if (dividing) quotient <= {quotient[4:0], fits};

    if (state == StateClamp) begin
      product        <= sum_word[17:0];
      set_ideal_work <= clamp_ideal;
      clamped_work   <= clamp_active;
    end
    if (state == StateRealise) begin
      set_tap_work  <= quotient;
      set_fine_work <= remainder_fine;
    end
  end

  assign ready           = state == StateLoad && !first_pass;
  assign load_cycle      = taking;
  assign reset_tap_work  = quotient;
  assign reset_fine_work = remainder_fine;

  // OUTPUTS
  // The published set delay is where the next walk starts, so it keeps its reset.
  always_ff @(posedge map_clk or negedge rst_n) begin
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
