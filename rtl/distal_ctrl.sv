`timescale 1ns/1ps

// Sequencer, master loop, calibration, channel control and register block of one DISTAL channel.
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

  // STATES
  localparam logic [2:0] StateReset     = 3'd0;
  localparam logic [2:0] StateWait      = 3'd1;
  localparam logic [2:0] StateSearch    = 3'd2;
  localparam logic [2:0] StateCheck     = 3'd3;
  localparam logic [2:0] StateAcquire   = 3'd4;
  localparam logic [2:0] StateTrack     = 3'd5;
  localparam logic [2:0] StateCalibrate = 3'd6;
  localparam logic [2:0] StateError     = 3'd7;

  // CALIBRATION PHASES
  localparam logic [2:0] CalStart    = 3'd0;
  localparam logic [2:0] CalSearch1  = 3'd1;   // successive approximation of F1
  localparam logic [2:0] CalMean1    = 3'd2;   // 16 decisions of F1
  localparam logic [2:0] CalRelock   = 3'd3;   // cal high, master to n2
  localparam logic [2:0] CalSearch2  = 3'd4;
  localparam logic [2:0] CalMean2    = 3'd5;
  localparam logic [2:0] CalDivide   = 3'd6;
  localparam logic [2:0] CalRound    = 3'd7;   // K/2 into the relock count

  // REGISTER ADDRESSES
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
  localparam int CoarseReset    = 32;
  localparam int FineReset      = 16;
  localparam int KReset         = 448;   // 7.0, the nominal K of band 0
  localparam int LockReset      = 16;
  localparam int PeriodReset    = CoarseReset * KReset + FineReset * 64;
  localparam int ResetTapReset  = (PeriodReset / 2) / KReset;   // word 0, half a period
  localparam int ResetFineReset = ((PeriodReset / 2) % KReset + 32) / 64;

  // SEQUENCE AND LOOP LIMITS
  localparam int WaitCycles     = 16;
  localparam int SearchStart    = 20;
  localparam int SearchEnd      = 59;
  localparam int SearchStride   = 4;
  localparam int StaleDecisions = 2;     // decisions still from the old codes after a change
  localparam int LockWindow     = 2;     // fine steps either side of the tracking start
  localparam int CalSteps       = 32;    // replica delay added by cal, in fine steps

  // Nominal K of each band, band 0 at 7.0 fine steps a cell and each heavier
  // band 1.6 times the one below, 6.6 fixed point.
  function automatic logic [11:0] k_nominal(input logic [1:0] band_index);
    case (band_index)
      2'd0:    return 12'd448;    // 7.0
      2'd1:    return 12'd717;    // 11.2
      2'd2:    return 12'd1147;   // 17.92
      default: return 12'd1835;   // 28.67
    endcase
  endfunction

  // Groups 0 to g of the coarse line.
  function automatic logic [7:0] groups_to(input logic [2:0] group);
    return {&group, group[2] & group[1], group[2] & (group[1] | group[0]), group[2],
            group[2] | (group[1] & group[0]), group[2] | group[1], |group, 1'b1};
  endfunction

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
  logic [2:0]  state;
  logic [1:0]  band;
  logic [5:0]  coarse;
  logic [4:0]  fine;
  logic [11:0] k_cal;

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
        AddrStatus:    reg_rdata <= {1'b0, state, 1'b0, cal_fail, lost, locked};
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

  // STATE DECODE
  logic in_reset, in_wait, in_search, in_check, in_acquire, in_track, in_calibrate;
  logic periodic, probing, stop;
  logic [2:0] phase;

  assign in_reset     = state == StateReset;
  assign in_wait      = state == StateWait;
  assign in_search    = state == StateSearch;
  assign in_check     = state == StateCheck;
  assign in_acquire   = state == StateAcquire;
  assign in_track     = state == StateTrack;
  assign in_calibrate = state == StateCalibrate;
  assign probing      = in_check && periodic;
  assign stop         = !enable || manual || restart;

  // MASTER STEP WITH CARRY BY K
  // A carry moves the coarse code by one and the fine code by round(K), so the
  // delay changes by the step alone. A carry by the span of 32 would reverse it.
  logic              step_large;
  logic signed [6:0] step_amount, fine_sum, fine_carried;
  logic        [5:0] k_round;
  logic              carry_up, carry_down;
  logic        [4:0] fine_stepped;

  assign k_round      = k_cal[11:6] + 6'(k_cal[5]);
  assign step_amount  = step_large ? (decision ? 7'sd4 : -7'sd4) : (decision ? 7'sd1 : -7'sd1);
  assign fine_sum     = $signed({2'b0, fine}) + step_amount;
  assign carry_up     = !fine_sum[6] && fine_sum[5] && coarse != 6'd63;
  assign carry_down   = fine_sum[6] && coarse != 6'd0;
  assign fine_carried = fine_sum + (carry_up ? -$signed({1'b0, k_round}) : carry_down ? $signed({1'b0, k_round}) : 7'sd0);
  assign fine_stepped = fine_carried[6] ? 5'd0 : fine_carried[5] ? 5'd31 : fine_carried[4:0];

  // HARMONIC PROBES
  // The master is probed at P/2 - 2K and P/2 + 2K with P = n K + F of the codes
  // saved before the check. A lock at 2T reads early then late there, which a
  // lock at T never reads for any high time of the master path.
  logic [5:0] saved_coarse, probe_low;
  logic [4:0] saved_fine, probe_fine;
  logic [6:0] probe_twice;        // 2 (P/2 - n/2 K) + 1, in fine steps

  assign probe_low   = saved_coarse[5:2] == 4'd0 ? 6'd0 : {1'b0, saved_coarse[5:1]} - 6'd2;
  assign probe_twice = 7'(saved_fine) + 7'd1 + (saved_coarse[0] ? {1'b0, k_cal[11:6]} : 7'd0);
  assign probe_fine  = probe_twice[6] ? 5'd31 : probe_twice[5:1];

  // SHARED ADDER
  // The period multiplier and the calibration's relock count take turns on one
  // adder. The relock count starts more than 30 cycles into a calibration, when
  // the multiplier has long finished, and the mean is held during calibration.
  logic [25:0] product;        // partial sum above the multiplier bits left
  logic [3:0]  product_count;
  logic [13:0] cal_work;       // relock count, then dividend and quotient
  logic [16:0] shared_a, shared_b, shared_sum;
  logic        shared_carry;

  always_comb begin
    if (product_count != 4'd0) begin
      shared_a     = {1'b0, product[25:10]};
      shared_b     = product[0] ? {5'b0, k_cal} : 17'd0;
      shared_carry = 1'b0;
    end else if (phase == CalRound) begin
      shared_a     = {3'b0, cal_work};
      shared_b     = {6'b0, k_cal[11:1]};
      shared_carry = 1'b0;
    end else begin
      shared_a     = {3'b0, cal_work};
      shared_b     = ~{5'b0, k_cal};
      shared_carry = 1'b1;
    end
  end

  assign shared_sum = shared_a + shared_b + 17'(shared_carry);

  // SEQUENCER
  logic [2:0] state_next, phase_next;
  logic [3:0] count, count_next;
  logic       fresh, fault, step_request;
  logic       cold, cold_next, periodic_next, from_preset, from_preset_next;
  logic       seen_early, seen_early_next, backing, backing_next, probe_early, probe_early_next;
  logic       acquire_first, acquire_up, last_decision;
  logic [1:0] agree_count;
  logic [9:0] run_length;
  logic [7:0] check_timer;
  logic       range_fault, slip_fault;
  logic       cal_next, cal_fail_set, k_divided;

  // code actions, in priority order below
  logic load_saved, load_probe, load_start, load_end, coarse_move, coarse_up4, coarse_down;
  logic fine_mid, fine_approximate, band_first, band_up, save_codes;

  // calibration datapath
  logic [9:0]  cal_sum, cal_sum_next;   // 16 (M + F1 - F2)
  logic [13:0] cal_difference;
  logic [5:0]  cal_remainder, cal_divisor;
  logic [6:0]  remainder_shifted;
  logic [7:0]  remainder_difference;
  logic [4:0]  sar_mask, sar_below, sar_next;

  assign range_fault = coarse[5:4] == 2'b00;      // n below 16
  assign slip_fault  = locked && run_length[9];   // 512 decisions without a reversal

  assign sar_mask             = 5'b1 << count[2:0];
  assign sar_below            = sar_mask >> 1;
  assign sar_next             = (decision ? fine : fine & ~sar_mask) | sar_below;
  assign cal_sum_next         = cal_sum + (phase == CalMean2 ? ~10'(fine) : 10'(fine)) + 10'(phase == CalMean2);
  assign cal_difference       = shared_sum[13:0];
  assign remainder_shifted    = {cal_remainder, cal_work[11]};
  assign remainder_difference = {1'b0, remainder_shifted} - {2'b0, cal_divisor};

  always_comb begin
    state_next       = state;
    phase_next       = phase;
    count_next       = count;
    cold_next        = cold;
    periodic_next    = periodic;
    from_preset_next = from_preset;
    seen_early_next  = seen_early;
    backing_next     = backing;
    probe_early_next = probe_early;
    cal_next         = cal;
    cal_fail_set     = 1'b0;
    k_divided        = 1'b0;
    fault            = 1'b0;
    step_request     = 1'b0;
    step_large       = 1'b0;
    load_saved       = 1'b0;
    load_probe       = 1'b0;
    load_start       = 1'b0;
    load_end         = 1'b0;
    coarse_move      = 1'b0;
    coarse_up4       = 1'b0;
    coarse_down      = 1'b0;
    fine_mid         = 1'b0;
    fine_approximate = 1'b0;
    band_first       = 1'b0;
    band_up          = 1'b0;
    save_codes       = !in_check && !in_calibrate;

    if (in_reset) state_next = StateWait;

    // A release from manual mode goes straight to the harmonic check and
    // acquisition from the preset codes. A cold start waits first.
    if (in_wait) begin
      count_next = '0;
      if (enable && !manual) begin
        if (from_preset) begin
          state_next       = StateCheck;
          phase_next       = '0;
          periodic_next    = 1'b0;
          cold_next        = 1'b0;
          from_preset_next = 1'b0;
        end else if (count == 4'(WaitCycles - 1)) begin
          state_next      = StateSearch;
          load_start      = 1'b1;
          band_first      = 1'b1;
          seen_early_next = 1'b0;
          backing_next    = 1'b0;
          cold_next       = 1'b1;
        end else begin
          count_next = count + 4'd1;
        end
      end
    end

    // Late readings before the first early one are the slope toward the
    // stable point at zero delay and are passed over.
    if (in_search && fresh) begin
      if (decision) seen_early_next = 1'b1;
      if (backing) begin
        if (decision) begin
          state_next    = StateCheck;
          phase_next    = '0;
          periodic_next = 1'b0;
        end else begin
          coarse_move = 1'b1;
          coarse_down = 1'b1;
        end
      end else if (decision || !seen_early) begin
        if (coarse < 6'(SearchEnd - SearchStride)) begin
          coarse_move = 1'b1;
          coarse_up4  = 1'b1;
        end else if (coarse != 6'(SearchEnd)) begin
          load_end = 1'b1;
        end else if (band == 2'd3) begin
          fault = 1'b1;
        end else begin
          band_up         = 1'b1;
          load_start      = 1'b1;
          seen_early_next = 1'b0;
        end
      end else begin
        backing_next = 1'b1;
        coarse_move  = 1'b1;
        coarse_down  = 1'b1;
      end
    end

    if (in_check) begin
      if (phase == 3'd0) begin
        load_probe = 1'b1;
        phase_next = 3'd1;
      end else if (fresh) begin
        phase_next = phase + 3'd1;
        if (phase == 3'd1) begin
          probe_early_next = decision;
          coarse_move      = 1'b1;
          coarse_up4       = 1'b1;
        end else if (phase == 3'd2) begin
          probe_early_next = probe_early && !decision;   // early then late: 2T
          load_saved       = 1'b1;
        end else begin
          phase_next = phase;
          if (probe_early)   fault = 1'b1;
          else if (periodic) state_next = StateTrack;
          else               state_next = StateAcquire;
        end
      end
    end

    if (in_acquire) begin
      if (range_fault) fault = 1'b1;
      else if (fresh) begin
        if (acquire_first || decision == acquire_up) begin
          step_request = 1'b1;
          step_large   = 1'b1;
        end else if (cold) begin
          state_next = StateCalibrate;
          phase_next = CalStart;
        end else begin
          state_next = StateTrack;
        end
      end
    end

    if (in_track) begin
      if (range_fault || slip_fault) fault = 1'b1;
      else if (check_timer == 8'hff) begin
        state_next    = StateCheck;
        phase_next    = '0;
        periodic_next = 1'b1;
      end else if (decision == last_decision && agree_count == 2'd3) begin
        step_request = 1'b1;
      end
    end

    // Calibration: successive approximation of F1 at n1 and 16 decisions of it,
    // cal high and the master moved to n2 = n1 + round((F1 + M/2) / K), the same
    // for F2, then the division with the master back at (n1, F1).
    if (in_calibrate) begin
      case (phase)
        CalStart: begin
          // keep the lock inside the fine range of n1
          if (k_round <= 6'd16 && fine > 5'd23) begin
            coarse_move = 1'b1;
          end else if (k_round <= 6'd16 && fine < 5'd8 && coarse[5:4] != 2'b00) begin
            coarse_move = 1'b1;
            coarse_down = 1'b1;
          end
          fine_mid   = 1'b1;
          count_next = 4'd4;
          phase_next = CalSearch1;
        end
        CalSearch1, CalSearch2: if (fresh) begin
          fine_approximate = 1'b1;
          count_next       = count - 4'd1;
          if (count == 4'd0) phase_next = phase + 3'd1;
        end
        CalMean1, CalMean2: begin
          if (fresh) begin
            if (fine_sum[6] || fine_sum[5]) cal_fail_set = 1'b1;
            else                            step_request = 1'b1;
          end
          count_next = count - 4'd1;
          if (count == 4'd0) begin
            if (phase == CalMean1) begin
              save_codes = 1'b1;
              cal_next   = 1'b1;
              phase_next = CalRound;
            end else begin
              cal_next   = 1'b0;
              load_saved = 1'b1;
              count_next = 4'd11;
              phase_next = CalDivide;
            end
          end
        end
        CalRound: phase_next = CalRelock;
        CalRelock: begin
          if (!shared_sum[16]) begin
            if (coarse == 6'd63) cal_fail_set = 1'b1;
            else                 coarse_move = 1'b1;
          end else begin
            fine_mid   = 1'b1;
            count_next = 4'd4;
            phase_next = CalSearch2;
          end
        end
        default: begin
          count_next = count - 4'd1;
          if (count == 4'd0) begin
            // a quotient below 2.0 or no relock step is a failure
            if (cal_divisor == 6'd0 || cal_work[10:6] == 5'd0) cal_fail_set = 1'b1;
            else begin
              k_divided  = 1'b1;
              state_next = StateTrack;
            end
          end
        end
      endcase

      // A failed calibration keeps the nominal K and acquires again from the
      // codes it started from.
      if (cal_fail_set) begin
        cal_next     = 1'b0;
        load_saved   = 1'b1;
        coarse_move  = 1'b0;
        step_request = 1'b0;
        cold_next    = 1'b0;
        state_next   = StateAcquire;
      end
    end

    if (fault) begin
      if (hold || in_search) state_next = StateError;
      else begin
        state_next       = StateWait;
        from_preset_next = 1'b0;
      end
      cal_next = 1'b0;
    end

    // Stops leave the master at the codes held before a probe or a calibration.
    if (stop && !in_reset && !in_wait) begin
      state_next = StateWait;
      cal_next   = 1'b0;
      load_saved = in_check || in_calibrate;
    end
    if (manual)  from_preset_next = 1'b1;
    if (restart) from_preset_next = 1'b0;
  end

  // MASTER CODES
  logic [1:0]  band_next;
  logic [5:0]  coarse_next;
  logic [4:0]  fine_next;
  logic [11:0] k_next;
  logic        master_change;
  logic [1:0]  settle;

  always_comb begin
    coarse_next = coarse;
    if (write_coarse)     coarse_next = reg_wdata[5:0];
    else if (load_saved)  coarse_next = saved_coarse;
    else if (load_probe)  coarse_next = probe_low;
    else if (load_start)  coarse_next = 6'(SearchStart);
    else if (load_end)    coarse_next = 6'(SearchEnd);
    else if (coarse_move || (step_request && (carry_up || carry_down)))
      coarse_next = coarse + (coarse_down || (step_request && carry_down) ? 6'h3f : coarse_up4 ? 6'd4 : 6'd1);

    fine_next = fine;
    if (write_fine)            fine_next = reg_wdata[4:0];
    else if (load_saved)       fine_next = saved_fine;
    else if (load_probe)       fine_next = probe_fine;
    else if (load_start)       fine_next = '0;
    else if (fine_mid)         fine_next = 5'd16;
    else if (fine_approximate) fine_next = sar_next;
    else if (step_request)     fine_next = fine_stepped;

    band_next = band;
    if (write_band)      band_next = reg_wdata[1:0];
    else if (band_first) band_next = '0;
    else if (band_up)    band_next = band + 2'd1;

    k_next = k_cal;
    if (write_kcal_low)  k_next[7:0] = reg_wdata;
    if (write_kcal_high) k_next[11:8] = reg_wdata[3:0];
    if (band_first || band_up) k_next = k_nominal(band_next);
    if (k_divided)             k_next = {cal_work[10:0], !remainder_difference[7]};
  end

  assign master_change = coarse_next != coarse || fine_next != fine || band_next != band || cal_next != cal;
  assign fresh         = settle == 2'd0;

  // A code change made at edge k is first seen in the decision used at edge k+3.
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      band         <= '0;
      coarse       <= 6'(CoarseReset);
      fine         <= 5'(FineReset);
      k_cal        <= 12'(KReset);
      cal          <= 1'b0;
      settle       <= '0;
      saved_coarse <= 6'(CoarseReset);
      saved_fine   <= 5'(FineReset);
    end else begin
      band   <= band_next;
      coarse <= coarse_next;
      fine   <= fine_next;
      k_cal  <= k_next;
      cal    <= cal_next;
      if (master_change)       settle <= 2'(StaleDecisions);
      else if (settle != 2'd0) settle <= settle - 2'd1;
      if (save_codes) begin
        saved_coarse <= coarse;
        saved_fine   <= fine;
      end
    end
  end

  // SEQUENCE REGISTERS
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      state       <= StateReset;
      phase       <= '0;
      count       <= '0;
      cold        <= 1'b0;
      periodic    <= 1'b0;
      from_preset <= 1'b0;
      seen_early  <= 1'b0;
      backing     <= 1'b0;
      probe_early <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      state       <= state_next;
      phase       <= phase_next;
      count       <= count_next;
      cold        <= cold_next;
      periodic    <= periodic_next;
      from_preset <= from_preset_next;
      seen_early  <= seen_early_next;
      backing     <= backing_next;
      probe_early <= probe_early_next;
      if (band_first)        cal_fail <= 1'b0;
      else if (cal_fail_set) cal_fail <= 1'b1;
    end
  end

  // CALIBRATION DATAPATH
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      cal_sum       <= 10'(CalSteps * 16);
      cal_work      <= '0;
      cal_remainder <= '0;
      cal_divisor   <= '0;
    end else if (!in_calibrate) begin
      cal_sum <= 10'(CalSteps * 16);
    end else begin
      if (phase == CalMean1 || phase == CalMean2) cal_sum <= cal_sum_next;

      case (phase)
        CalMean1:  cal_work <= {2'b0, 6'(fine) + 6'd16, 6'b0};
        CalRound:  cal_work <= cal_difference;
        CalRelock: if (!shared_sum[16]) cal_work <= cal_difference;
        CalMean2:  cal_work <= {2'b0, cal_sum_next, 2'b0};
        CalDivide: cal_work <= {cal_work[12:0], !remainder_difference[7]};
        default: ;
      endcase

      // restoring division by n2 - n1, one quotient bit a cycle
      if (phase == CalDivide) cal_remainder <= remainder_difference[7] ? remainder_shifted[5:0]
                                                                       : remainder_difference[5:0];
      else                    cal_remainder <= '0;

      if (phase == CalRound)                                cal_divisor <= '0;
      else if (phase == CalRelock && !shared_sum[16]) cal_divisor <= cal_divisor + 6'd1;
    end
  end

  // ACQUISITION, HYSTERESIS AND REVERSALS
  // Stale decisions count toward the hysteresis and the run length. A periodic
  // probe freezes both, together with the lock window and the check timer.
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      acquire_first <= 1'b1;
      acquire_up    <= 1'b0;
      last_decision <= 1'b0;
      agree_count   <= '0;
      run_length    <= '0;
      check_timer   <= '0;
    end else begin
      if (!in_acquire) acquire_first <= 1'b1;
      else if (step_request) begin
        acquire_first <= 1'b0;
        acquire_up    <= decision;
      end

      if (!probing) last_decision <= decision;
      if (in_track) begin
        if (decision != last_decision) agree_count <= 2'd1;
        else                           agree_count <= agree_count + 2'd1;
        if (decision != last_decision) run_length <= 10'd1;
        else if (!run_length[9])       run_length <= run_length + 10'd1;
        check_timer <= check_timer + 8'd1;
      end else if (!probing) begin
        agree_count <= 2'd1;
        run_length  <= 10'd1;
        check_timer <= '0;
      end
    end
  end

  // LOCK DETECTOR
  // The window follows the tracking steps since tracking began, and locked is
  // set after LOCKCNT decisions inside it.
  logic signed [2:0] window_offset, window_offset_next;
  logic [7:0]        window_left;
  logic              window_exit, lost_set;

  assign window_offset_next = window_offset + (decision ? 3'sd1 : -3'sd1);
  assign window_exit        = step_request && (window_offset_next > LockWindow || window_offset_next < -LockWindow);
  assign lost_set           = fault && !in_wait;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      window_offset <= '0;
      window_left   <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else begin
      if ((!in_track && !probing) || (in_track && window_exit)) begin
        window_offset <= '0;
        window_left   <= lock_limit;
      end else if (in_track) begin
        if (step_request)         window_offset <= window_offset_next;
        if (window_left != 8'd0) window_left   <= window_left - 8'd1;
      end

      if (lost_set || stop || (!in_track && !probing)) locked <= 1'b0;
      else if (in_track && !window_exit && window_left[7:1] == 7'd0) locked <= 1'b1;

      if (lost_set)                          lost <= 1'b1;
      else if (write_status && reg_wdata[1]) lost <= 1'b0;
    end
  end

  // PERIOD MEAN
  // P = n K + F is averaged over blocks of 16 decisions. The sums of n and F
  // are kept apart and multiplied by K afterwards, one bit a cycle, so that
  // no parallel multiplier is needed. Probes and calibration are left out.
  logic [3:0]  mean_count;
  logic [9:0]  coarse_total, coarse_total_next;
  logic [8:0]  fine_total, fine_total_next;
  logic [17:0] period_mean;    // 1/64 fine step

  assign coarse_total_next = coarse_total + 10'(coarse);
  assign fine_total_next   = fine_total + 9'(fine);

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      mean_count    <= '0;
      coarse_total  <= '0;
      fine_total    <= '0;
      product       <= '0;
      product_count <= '0;
      period_mean   <= 18'(PeriodReset);
    end else begin
      if (!in_check && !in_calibrate) begin
        mean_count <= mean_count + 4'd1;
        if (mean_count == 4'd15) begin
          coarse_total <= '0;
          fine_total   <= '0;
        end else begin
          coarse_total <= coarse_total_next;
          fine_total   <= fine_total_next;
        end
      end

      if (!in_check && !in_calibrate && mean_count == 4'd15) begin
        product       <= {1'b0, fine_total_next, 6'b0, coarse_total_next};
        product_count <= 4'd10;
      end else if (product_count != 4'd0) begin
        product       <= {shared_sum, product[9:1]};
        product_count <= product_count - 4'd1;
      end
      if (product_count == 4'd1) period_mean <= 18'({shared_sum, product[9:1]} >> 4);
    end
  end

  // PHASE MAPPING
  logic [17:0]        target_ideal, set_ideal, applied_ideal, applied_period, map_period;
  logic [11:0]        applied_k, map_k;
  logic [5:0]         set_tap, reset_tap;
  logic [4:0]         set_fine_code, reset_fine_code;
  logic               walk_clamped, map_valid;
  logic [18:0]        ideal_offset, period_offset;
  logic               remap, remap_pending, word_stale, write_last;
  logic               apply, load_request, channel_change;

  phase_map mapper (
    .clk,
    .rst_n         (rst_core_n),
    .word          (phase_word),
    .period        (period_mean),
    .k             (k_cal),
    .applied_ideal,
    .target_ideal,
    .set_ideal,
    .walk_clamped,
    .set_tap,
    .set_fine      (set_fine_code),
    .reset_tap,
    .reset_fine    (reset_fine_code),
    .map_period,
    .map_k,
    .valid         (map_valid)
  );

  // |offset| of at least 48 (0.75 step) and 96 (1.5 steps) in 1/64 step
  function automatic logic beyond_48(input logic [18:0] offset);
    logic [18:0] size;
    size = offset[18] ? ~offset : offset;   // |offset| - 1 when negative
    return |size[17:6] || (size[5] && size[4] && (!offset[18] || &size[3:0]));
  endfunction

  function automatic logic beyond_96(input logic [18:0] offset);
    logic [18:0] size;
    size = offset[18] ? ~offset : offset;
    return |size[17:7] || (size[6] && size[5] && (!offset[18] || &size[4:0]));
  endfunction

  // CHANNEL APPLICATION
  // The holding registers write on every path clock edge while ch_load is high.
  // Codes therefore stay still on the edge where ch_load falls as well, which
  // costs a third clock an application.
  assign ideal_offset   = {1'b0, target_ideal} - {1'b0, applied_ideal};
  assign period_offset  = {1'b0, map_period} - {1'b0, applied_period};
  assign remap          = remap_pending || beyond_48(ideal_offset) || beyond_96(period_offset)
                       || map_k != applied_k;
  assign apply          = map_valid && remap && !load_request && !ch_load && !probing;
  assign channel_change = set_tap != s_coarse || set_fine_code != s_fine
                       || reset_tap != r_coarse || reset_fine_code != r_fine;

  // The mapper takes its next inputs on the edge that raises valid, so a word
  // written on that edge or later is missing from the result that follows, and
  // the walk must not end on it.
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
      word_stale     <= 1'b0;
      write_last     <= 1'b0;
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
        applied_period <= map_period;
        applied_k      <= map_k;
      end

      write_last <= write_phase;
      if (write_phase)    word_stale <= 1'b1;
      else if (map_valid) word_stale <= write_last;
      if (write_phase)                                remap_pending <= 1'b1;
      else if (apply && !walk_clamped && !word_stale) remap_pending <= 1'b0;
    end
  end

  // LINE ENABLES
  // A group runs while any holding register may still select a tap in it or
  // in the group below. The channel's registers load only on a path edge while
  // ch_load is high, so their old codes stay covered until a cycle after
  // ch_load. The master register loads on every edge and is covered for one
  // cycle after a change. Enables are registered from the next codes.
  logic [2:0] set_group_next, reset_group_next, set_held, reset_held, set_held_next, reset_held_next;
  logic       ch_load_last;

  assign set_group_next   = apply ? set_tap[5:3] : s_coarse[5:3];
  assign reset_group_next = apply ? reset_tap[5:3] : r_coarse[5:3];
  assign set_held_next    = ch_load_last ? s_coarse[5:3] : set_held;
  assign reset_held_next  = ch_load_last ? r_coarse[5:3] : reset_held;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      set_held     <= '0;
      reset_held   <= 3'(ResetTapReset / 8);
      ch_load_last <= 1'b0;
      line_en      <= groups_to(3'(CoarseReset / 8)) | groups_to(3'(ResetTapReset / 8));
    end else begin
      set_held     <= set_held_next;
      reset_held   <= reset_held_next;
      ch_load_last <= ch_load;
      line_en      <= groups_to(coarse_next[5:3]) | groups_to(coarse[5:3])
                    | groups_to(set_group_next) | groups_to(set_held_next)
                    | groups_to(reset_group_next) | groups_to(reset_held_next);
    end
  end

  // OUTPUTS
  assign band_therm = {band == 2'd3, band >= 2'd2, band >= 2'd1};
  assign m_coarse   = coarse;
  assign m_fine     = fine;
  assign m_load     = 1'b1;

endmodule
