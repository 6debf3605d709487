`timescale 1ns/1ps

// Master loop, phase mapping and register block of one DISTAL channel.
module distal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,   // registered, one cycle after the read
  output logic [2:0] band_therm,
  output logic [7:0] line_en,
  output logic [5:0] m_coarse,
  output logic [4:0] m_fine,
  output logic [5:0] s_coarse,
  output logic [4:0] s_fine,
  output logic [5:0] r_coarse,
  output logic [4:0] r_fine,
  output logic       m_load,
  output logic       ch_load,
  output logic       cal,
  output logic       locked,
  output logic       lost,
  output logic       cal_fail
);

  // Band search (2), harmonic check (3) and calibration (6) are not in this release.
  typedef enum logic [3:0] {
    StateReset   = 4'd0,
    StateIdle    = 4'd1,
    StateAcquire = 4'd4,
    StateTrack   = 4'd5,
    StateError   = 4'd7
  } state_t;

  localparam logic [3:0] AddrCtrl      = 4'd0;
  localparam logic [3:0] AddrPhase     = 4'd1;
  localparam logic [3:0] AddrStatus    = 4'd2;
  localparam logic [3:0] AddrBand      = 4'd3;
  localparam logic [3:0] AddrCoarse    = 4'd4;
  localparam logic [3:0] AddrFine      = 4'd5;
  localparam logic [3:0] AddrKcalLow   = 4'd6;
  localparam logic [3:0] AddrKcalHigh  = 4'd7;
  localparam logic [3:0] AddrLockCount = 4'd8;

  // RESET VALUES
  localparam int CoarseReset = 32;
  localparam int FineReset   = 16;
  localparam int KReset      = 256;   // 4.0
  localparam int LockReset   = 16;
  localparam int PeriodReset = CoarseReset * KReset + FineReset * 64;
  localparam int ResetTapReset  = (PeriodReset / 2) / KReset;   // word 0, half a period
  localparam int ResetFineReset = ((PeriodReset / 2) % KReset + 32) / 64;

  // LOOP AND MAPPING LIMITS
  localparam int LockWindow  = 128;    // 2 fine steps
  localparam int SlipLimit   = 512;    // decisions without a reversal while locked
  localparam int CoarseFloor = 16;
  localparam int RemapIdeal  = 48;     // 0.75 fine step
  localparam int RemapPeriod = 96;     // moves the reset path by 0.75 fine step
  localparam int WalkLimit   = 2048;   // 32 fine steps

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign rst_core_n = reset_pipe[1];

  // DECISION SYNCHRONISER
  logic early_meta, decision;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      early_meta <= 1'b0;
      decision   <= 1'b0;
    end else begin
      early_meta <= early;
      decision   <= early_meta;
    end
  end

  // REGISTER STROBES
  logic write_strobe, read_strobe;
  logic write_ctrl, write_phase, write_status, write_lock_count;
  logic write_band, write_coarse, write_fine, write_kcal_low, write_kcal_high;

  logic        enable, manual, hold, restart;
  logic [7:0]  phase_word;
  logic [7:0]  lock_limit;
  logic [1:0]  band;
  logic [5:0]  coarse;
  logic [4:0]  fine;
  logic [11:0] k_cal;
  state_t      state, state_next;

  assign write_strobe = reg_en && reg_we;
  assign read_strobe  = reg_en && !reg_we;

  assign write_ctrl       = write_strobe && reg_addr == AddrCtrl;
  assign write_phase      = write_strobe && reg_addr == AddrPhase;
  assign write_status     = write_strobe && reg_addr == AddrStatus;
  assign write_lock_count = write_strobe && reg_addr == AddrLockCount;

  // Loop codes take register writes in manual mode only.
  assign write_band      = manual && write_strobe && reg_addr == AddrBand;
  assign write_coarse    = manual && write_strobe && reg_addr == AddrCoarse;
  assign write_fine      = manual && write_strobe && reg_addr == AddrFine;
  assign write_kcal_low  = manual && write_strobe && reg_addr == AddrKcalLow;
  assign write_kcal_high = manual && write_strobe && reg_addr == AddrKcalHigh;

  // CONTROL REGISTERS
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      enable     <= 1'b0;
      manual     <= 1'b0;
      hold       <= 1'b0;
      restart    <= 1'b0;
      phase_word <= '0;
      lock_limit <= 8'(LockReset);
    end else begin
      restart <= write_ctrl && reg_wdata[1];
      if (write_ctrl) begin
        enable <= reg_wdata[0];
        manual <= reg_wdata[2];
        hold   <= reg_wdata[3];
      end
      if (write_phase)      phase_word <= reg_wdata;
      if (write_lock_count) lock_limit <= reg_wdata;
    end
  end

  // READ BACK
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) reg_rdata <= '0;
    else if (read_strobe) begin
      case (reg_addr)
        AddrCtrl:      reg_rdata <= {4'b0, hold, manual, 1'b0, enable};
        AddrPhase:     reg_rdata <= phase_word;
        AddrStatus:    reg_rdata <= {state, 1'b0, cal_fail, lost, locked};
        AddrBand:      reg_rdata <= {6'b0, band};
        AddrCoarse:    reg_rdata <= {2'b0, coarse};
        AddrFine:      reg_rdata <= {3'b0, fine};
        AddrKcalLow:   reg_rdata <= k_cal[7:0];
        AddrKcalHigh:  reg_rdata <= {4'b0, k_cal[11:8]};
        AddrLockCount: reg_rdata <= lock_limit;
        default:       reg_rdata <= 8'h00;
      endcase
    end
  end

  // PERIOD IN FINE STEPS
  logic [17:0] period;        // n K + F
  logic [21:0] mean_sum;      // sixteen times the running mean, weight 1/16
  logic [17:0] period_mean;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) period <= 18'(PeriodReset);
    else             period <= 18'(coarse) * 18'(k_cal) + {7'b0, fine, 6'b0};
  end

  assign period_mean = mean_sum[21:4];

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n)               mean_sum <= 22'(PeriodReset * 16);
    else if (state == StateTrack)  mean_sum <= mean_sum + {4'b0, period} - {4'b0, period_mean};
    else                           mean_sum <= {period, 4'b0};
  end

  // SEQUENCER
  logic       stop, loop_active, fresh;
  logic [1:0] settle;          // stale decisions left after a master code change
  logic       acquire_first;
  logic       acquire_up;
  logic       last_decision;
  logic [1:0] agree_count;
  logic [9:0] run_length;
  logic       range_fault, slip_fault, lost_set;
  logic       step_request, step_large;

  assign stop        = !enable || manual || restart;
  assign loop_active = state == StateAcquire || state == StateTrack;
  assign fresh       = settle == 2'd0;
  assign range_fault = coarse < 6'(CoarseFloor);
  assign slip_fault  = locked && run_length >= 10'(SlipLimit);
  assign lost_set    = loop_active && !stop &&
                       (range_fault || (state == StateTrack && slip_fault));

  // Restarting from codes below the floor would slide into the stable point at
  // zero delay, so a range fault waits in ERROR for a restart.
  always_comb begin
    state_next   = state;
    step_request = 1'b0;
    step_large   = 1'b0;
    case (state)
      StateReset: state_next = StateIdle;
      StateIdle:  if (enable && !manual) state_next = StateAcquire;
      StateAcquire: begin
        if (stop)             state_next = StateIdle;
        else if (range_fault) state_next = StateError;
        else if (fresh) begin
          if (acquire_first || decision == acquire_up) begin
            step_request = 1'b1;
            step_large   = 1'b1;
          end else begin
            state_next = StateTrack;
          end
        end
      end
      StateTrack: begin
        if (stop)             state_next = StateIdle;
        else if (range_fault) state_next = StateError;
        else if (slip_fault && hold) state_next = StateError;
        else if (slip_fault)  state_next = StateIdle;
        else if (decision == last_decision && agree_count == 2'd3) step_request = 1'b1;
      end
      StateError: if (stop) state_next = StateIdle;
      default:    state_next = StateIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      state         <= StateReset;
      acquire_first <= 1'b1;
      acquire_up    <= 1'b0;
      last_decision <= 1'b0;
      agree_count   <= '0;
      run_length    <= '0;
    end else begin
      state <= state_next;

      if (state != StateAcquire) acquire_first <= 1'b1;
      else if (step_request) begin
        acquire_first <= 1'b0;
        acquire_up    <= decision;
      end

      // hysteresis and reversal count, stale decisions included
      last_decision <= decision;
      if (state != StateTrack) begin
        agree_count <= 2'd1;
        run_length  <= 10'd1;
      end else begin
        if (decision != last_decision) agree_count <= 2'd1;
        else                           agree_count <= agree_count + 2'd1;
        if (decision != last_decision)           run_length <= 10'd1;
        else if (run_length < 10'(SlipLimit))    run_length <= run_length + 10'd1;
      end
    end
  end

  // MASTER STEP WITH CARRY BY K
  // A carry moves the coarse code by one and the fine code by round(K), so the
  // delay changes by the step alone. A carry by the span of 32 would reverse it.
  logic signed [8:0] step_amount, fine_sum, fine_carry_up, fine_carry_down;
  logic        [6:0] k_round;
  logic        [5:0] coarse_stepped, coarse_next;
  logic        [4:0] fine_stepped, fine_next;
  logic        [1:0] band_next;
  logic              master_change;

  function automatic logic [4:0] clamp_fine(input logic signed [8:0] value);
    if (value < 0)       return 5'd0;
    else if (value > 31) return 5'd31;
    else                 return 5'(value);
  endfunction

  assign k_round         = 7'((13'(k_cal) + 13'd32) >> 6);
  assign step_amount     = step_large ? (decision ? 9'sd4 : -9'sd4) : (decision ? 9'sd1 : -9'sd1);
  assign fine_sum        = $signed({4'b0, fine}) + step_amount;
  assign fine_carry_up   = fine_sum - $signed({2'b0, k_round});
  assign fine_carry_down = fine_sum + $signed({2'b0, k_round});

  always_comb begin
    coarse_stepped = coarse;
    fine_stepped   = clamp_fine(fine_sum);
    if (fine_sum > 31 && coarse != 6'd63) begin
      coarse_stepped = coarse + 6'd1;
      fine_stepped   = clamp_fine(fine_carry_up);
    end else if (fine_sum < 0 && coarse != 6'd0) begin
      coarse_stepped = coarse - 6'd1;
      fine_stepped   = clamp_fine(fine_carry_down);
    end
  end

  assign band_next   = write_band ? reg_wdata[1:0] : band;
  assign coarse_next = write_coarse ? reg_wdata[5:0] : step_request ? coarse_stepped : coarse;
  assign fine_next   = write_fine ? reg_wdata[4:0] : step_request ? fine_stepped : fine;

  assign master_change = coarse_next != coarse || fine_next != fine || band_next != band;

  // A code change made at edge k is first seen in the decision used at edge k+3.
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      band   <= '0;
      coarse <= 6'(CoarseReset);
      fine   <= 5'(FineReset);
      k_cal  <= 12'(KReset);
      settle <= 2'd2;
    end else begin
      band   <= band_next;
      coarse <= coarse_next;
      fine   <= fine_next;
      if (write_kcal_low)  k_cal[7:0]  <= reg_wdata;
      if (write_kcal_high) k_cal[11:8] <= reg_wdata[3:0];
      if (master_change)       settle <= 2'd2;
      else if (settle != 2'd0) settle <= settle - 2'd1;
    end
  end

  // LOCK DETECTOR
  logic [17:0]       window_start;
  logic [7:0]        window_count;
  logic signed [18:0] window_offset;
  logic              in_window;

  assign window_offset = $signed({1'b0, period}) - $signed({1'b0, window_start});
  assign in_window     = window_offset <= LockWindow && window_offset >= -LockWindow;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      window_start <= 18'(PeriodReset);
      window_count <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      if (state != StateTrack || !in_window) begin
        window_start <= period;
        window_count <= '0;
      end else if (window_count != 8'hff) begin
        window_count <= window_count + 8'd1;
      end

      if (state_next != StateTrack || lost_set) locked <= 1'b0;
      else if (state == StateTrack && in_window && 9'(window_count) + 9'd1 >= 9'(lock_limit))
        locked <= 1'b1;

      if (lost_set)                          lost <= 1'b1;
      else if (write_status && reg_wdata[1]) lost <= 1'b0;
    end
  end

  // PHASE MAPPING
  // Delays in fine steps carry 6 fractional bits, and 7 in the channel
  // arithmetic so that half a period is exact. Set and reset codes are
  // recomputed every clock from the word, the mean period and K.
  // Set: u = w P / 256, k = floor(u / K), f = round(u - k K).
  // Reset: the set path's realised delay plus the unrounded P/2, wrapped at P,
  // so that only the reset fine code adds a rounding of its own.
  // Above K = 31.5 some fine codes cannot be reached, and f is clamped to 31.
  function automatic logic [24:0] divide_tap(input logic [18:0] dividend,
                                             input logic [12:0] divisor);
    logic [18:0] remainder, multiple;
    logic [5:0]  quotient;
    remainder = dividend;
    quotient  = '0;
    if (dividend >= {divisor, 6'b0}) begin
      quotient  = 6'd63;
      remainder = dividend - 19'(divisor * 63);
    end else begin
      for (int bit_index = 5; bit_index >= 0; bit_index--) begin
        multiple = 19'(divisor) << bit_index;
        if (remainder >= multiple) begin
          remainder           = remainder - multiple;
          quotient[bit_index] = 1'b1;
        end
      end
    end
    return {quotient, remainder};
  endfunction

  function automatic logic [4:0] round_fine(input logic [18:0] remainder);
    logic [19:0] rounded;
    rounded = (20'(remainder) + 20'd64) >> 7;
    return rounded > 20'd31 ? 5'd31 : rounded[4:0];
  endfunction

  logic [25:0]        word_product;
  logic [17:0]        target_ideal;                // u of the word, 1/64 step
  logic [17:0]        applied_ideal, set_ideal;
  logic [17:0]        applied_period;
  logic [11:0]        applied_k;
  logic signed [18:0] ideal_offset, period_offset;
  logic               walk_clamped, remap, remap_pending, apply;
  logic               load_request;
  logic [24:0]        set_division, reset_division;
  logic [5:0]         set_tap, reset_tap;
  logic [4:0]         set_fine_code, reset_fine_code;
  logic [19:0]        set_realised, reset_sum;     // 1/128 step
  logic [18:0]        period_double, reset_ideal;
  logic               channel_change;

  assign word_product  = phase_word * period_mean;
  assign target_ideal  = word_product[25:8];
  assign ideal_offset  = $signed({1'b0, target_ideal}) - $signed({1'b0, applied_ideal});
  assign period_offset = $signed({1'b0, period_mean}) - $signed({1'b0, applied_period});

  // walk toward the word, at most 32 fine steps an application
  always_comb begin
    walk_clamped = 1'b1;
    if (ideal_offset > WalkLimit)       set_ideal = applied_ideal + 18'(WalkLimit);
    else if (ideal_offset < -WalkLimit) set_ideal = applied_ideal - 18'(WalkLimit);
    else begin
      set_ideal    = target_ideal;
      walk_clamped = 1'b0;
    end
  end

  assign set_division   = divide_tap({set_ideal, 1'b0}, {k_cal, 1'b0});
  assign set_tap        = set_division[24:19];
  assign set_fine_code  = round_fine(set_division[18:0]);
  assign set_realised   = {1'b0, set_ideal, 1'b0} - {1'b0, set_division[18:0]} + {8'b0, set_fine_code, 7'b0};
  assign reset_sum      = set_realised + {2'b0, period_mean};
  assign period_double  = {period_mean, 1'b0};
  assign reset_ideal    = reset_sum >= {1'b0, period_double} ? 19'(reset_sum - {1'b0, period_double})
                                                             : reset_sum[18:0];
  assign reset_division  = divide_tap(reset_ideal, {k_cal, 1'b0});
  assign reset_tap       = reset_division[24:19];
  assign reset_fine_code = round_fine(reset_division[18:0]);

  // The holding registers write on every path clock edge while ch_load is high.
  // Codes therefore stay still on the edge where ch_load falls as well, which
  // costs a third clock an application.
  assign remap = remap_pending
              || ideal_offset >= RemapIdeal || ideal_offset <= -RemapIdeal
              || period_offset >= RemapPeriod || period_offset <= -RemapPeriod
              || k_cal != applied_k;
  assign apply = remap && !load_request && !ch_load;
  assign channel_change = set_tap != s_coarse || set_fine_code != s_fine
                       || reset_tap != r_coarse || reset_fine_code != r_fine;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      s_coarse       <= '0;
      s_fine         <= '0;
      r_coarse       <= 6'(ResetTapReset);
      r_fine         <= 5'(ResetFineReset);
      applied_ideal  <= '0;
      applied_period <= 18'(PeriodReset);
      applied_k      <= 12'(KReset);
      remap_pending  <= 1'b0;
      load_request   <= 1'b0;
      ch_load        <= 1'b0;
    end else begin
      load_request <= apply && channel_change;
      ch_load      <= load_request;
      if (apply) begin
        s_coarse       <= set_tap;
        s_fine         <= set_fine_code;
        r_coarse       <= reset_tap;
        r_fine         <= reset_fine_code;
        applied_ideal  <= set_ideal;
        applied_period <= period_mean;
        applied_k      <= k_cal;
      end
      if (write_phase)                  remap_pending <= 1'b1;
      else if (apply && !walk_clamped)  remap_pending <= 1'b0;
      else if (apply)                   remap_pending <= 1'b1;
    end
  end

  // LINE ENABLES
  // Groups run up to the one holding the cell after the highest tap in use.
  // They are registered from the next codes to avoid decode glitches.
  logic [5:0] top_tap, set_tap_next, reset_tap_next;

  assign set_tap_next   = apply ? set_tap : s_coarse;
  assign reset_tap_next = apply ? reset_tap : r_coarse;

  always_comb begin
    top_tap = coarse_next;
    if (set_tap_next > top_tap)   top_tap = set_tap_next;
    if (reset_tap_next > top_tap) top_tap = reset_tap_next;
  end

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) line_en <= 8'((2 << (CoarseReset / 8)) - 1);
    else for (int group = 0; group < 8; group++) line_en[group] <= (3'(group) <= top_tap[5:3]);
  end

  // OUTPUTS
  assign band_therm = {band == 2'd3, band >= 2'd2, band >= 2'd1};
  assign m_coarse   = coarse;
  assign m_fine     = fine;
  assign m_load     = 1'b1;
  assign cal        = 1'b0;
  assign cal_fail   = 1'b0;

endmodule
