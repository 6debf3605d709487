`timescale 1ns/1ps

// Sequencer, master loop, calibration, channel control and register block of one DISTAL channel.
module distal_ctrl
  import distal_arith::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,   // registered, one cycle after the read
  output logic       band,        // b0 of every coarse cell, high in band 1
  output logic [7:0] line_en,
  output logic [5:0] m_coarse,
  output logic [4:0] m_fine,
  output logic [5:0] s_coarse,
  output logic [4:0] s_fine,
  output logic [5:0] r_coarse,
  output logic [4:0] r_fine,
  output logic       m_load,      // the master register writes on its edges while high
  output logic       ch_load,
  output logic       cal,
  output logic       locked,
  output logic       lost,
  output logic       cal_fail,
  output logic       ck_en        // combiner enable, high once the channel is mapped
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

  // NOMINAL K
  // Band 0 is taken at 7.0 fine steps a cell and band 1 at BandRatio times
  // that, both in 6.6 fixed point.
  localparam real BandRatio = 2.1;   // band 1 cell delay over band 0's, coarse bench at tt
  localparam int  KBand0    = 448;
  localparam int  KBand1    = $rtoi(KBand0 * BandRatio + 0.5);

  // RESET VALUES
  // Every path code resets to tap 0 and fine 0, as its holding register does,
  // so that the first code the logic drives after a reset is always loaded.
  localparam int KReset    = KBand0;
  localparam int LockReset = 16;

  // SEQUENCE AND LOOP LIMITS
  localparam int WaitCycles     = 16;
  localparam int SearchStart    = 20;
  localparam int SearchEnd      = 59;
  localparam int SearchStride   = 4;
  localparam int StaleDecisions = 3;     // decisions still from the old codes after a change
  localparam int LockWindow     = 2;     // fine steps either side of the tracking start

  // FINE LINE
  // Fine codes run from 0 to FineMax, one heavy cell a code, and cal takes
  // every replica cell heavy. The relock aims F2 below mid-range, because
  // the nominal K sits at the top of each band's spread and leaves F2 high.
  localparam int FineMax     = 20;
  localparam int CalSteps    = FineMax;   // replica delay added by cal, in fine steps
  localparam int ApproxFirst = 16;        // first trial of the successive approximation
  localparam int RelockAim   = 7;         // F2 aimed at, in fine steps

  // Groups 0 to g of the coarse line for the highest g of six group codes.
  function automatic logic [7:0] groups_to(input logic [17:0] groups);
    logic [2:0] group, any;
    logic       high_pair, outer_pair, low_pair, all;
    any = '0;
    {high_pair, outer_pair, low_pair, all} = '0;
    for (int i = 0; i < 6; i++) begin
      group      = groups[3 * i +: 3];
      any        = any | group;
      high_pair  = high_pair | group[2] & group[1];
      outer_pair = outer_pair | group[2] & group[0];
      low_pair   = low_pair | group[1] & group[0];
      all        = all | &group;
    end
    return {all, high_pair, high_pair | outer_pair, any[2], any[2] | low_pair, any[2] | any[1], |any, 1'b1};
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
  logic [5:0]  coarse;
  logic [4:0]  fine;
  logic [11:0] k_cal;

  logic [7:0] write_low;   // addresses 0 to 7

  assign write_strobe = reg_en && reg_we;
  assign read_strobe  = reg_en && !reg_we;
  assign write_low    = {8{write_strobe && !reg_addr[3]}} & 8'(8'b1 << reg_addr[2:0]);

  assign write_ctrl       = write_low[AddrCtrl];
  assign write_phase      = write_low[AddrPhase];
  assign write_status     = write_low[AddrStatus];
  assign write_lock_count = write_strobe && reg_addr == AddrLockCount;

  // Loop codes take register writes in manual mode only.
  assign write_band      = manual && write_low[AddrBand];
  assign write_coarse    = manual && write_low[AddrCoarse];
  assign write_fine      = manual && write_low[AddrFine];
  assign write_kcal_low  = manual && write_low[AddrKcalLow];
  assign write_kcal_high = manual && write_low[AddrKcalHigh];

  // CONTROL REGISTERS
  // The register block clocks only while the bus is in use or a restart
  // pulse has to clear.
  logic register_clk;

  distal_clock_gate register_gate (.clk, .enable(reg_en || restart), .gclk(register_clk));

  always_ff @(posedge register_clk or negedge rst_core_n) begin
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
  // A tree on the address bits, since a case statement becomes a wide
  // one-hot selector with a decoder per register.
  logic [7:0] read_ctrl_phase, read_status_band, read_coarse_fine, read_kcal, read_low, read_high, read_value;

  assign read_ctrl_phase  = reg_addr[0] ? phase_word : {4'b0, hold, manual, 1'b0, enable};
  assign read_status_band = reg_addr[0] ? {7'b0, band} : {1'b0, state, 1'b0, cal_fail, lost, locked};
  assign read_coarse_fine = reg_addr[0] ? {3'b0, fine} : {2'b0, coarse};
  assign read_kcal        = reg_addr[0] ? {4'b0, k_cal[11:8]} : k_cal[7:0];
  assign read_low         = reg_addr[1] ? read_status_band : read_ctrl_phase;
  assign read_high        = reg_addr[1] ? read_kcal : read_coarse_fine;
  assign read_value       = reg_addr[2] ? read_high : read_low;

  always_ff @(posedge register_clk or negedge rst_core_n) begin
    if (!rst_core_n)      reg_rdata <= '0;
    else if (read_strobe) reg_rdata <= !reg_addr[3] ? read_value
                                     : reg_addr[2:0] == 3'd0 ? lock_limit : 8'h00;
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
  // delay changes by the step alone. A carry by the span of the line would
  // reverse it. The fine code less and plus round(K) are registered, so the
  // four possible steps need only a constant added to a register, which is
  // written in the cycle after the fine code or K moves. A step needs a fresh
  // decision, which never comes in the cycle after a code change, so the
  // registers always hold the codes in use. K reaches the carry a cycle after
  // calibration writes it.
  logic              step_large, k_moved, code_moved;
  logic signed [7:0] fine_less_k, fine_more_k;   // fine - round(K), fine + round(K)
  logic signed [7:0] up_one, up_four, down_one, down_four;
  logic              carry_request, carry_up, carry_down;
  logic              request_one, request_four, below_one, below_four;
  logic        [4:0] fine_stepped;

  function automatic logic [4:0] fine_limit(input logic signed [7:0] code);
    return code < 0 ? 5'd0 : code > FineMax ? 5'(FineMax) : code[4:0];
  endfunction

  logic step_clk;

  distal_clock_gate step_gate (.clk, .enable(code_moved || k_moved), .gclk(step_clk));

  always_ff @(posedge step_clk) begin
    fine_less_k <= 8'(add(20'(fine), 20'({2'b11, ~k_cal[11:6]}), !k_cal[5]));
    fine_more_k <= 8'(add(20'(fine), 20'(k_cal[11:6]), k_cal[5]));
  end

  assign request_one  = fine >= 5'(FineMax);          // fine + 1 above FineMax
  assign request_four = fine >= 5'(FineMax - 3);
  assign below_one    = fine == 5'd0;                 // fine - 1 below 0
  assign below_four   = fine < 5'd4;

  assign up_one    = request_one && coarse != 6'd63 ? fine_less_k + 8'sd1 : 8'(fine) + 8'sd1;
  assign up_four   = request_four && coarse != 6'd63 ? fine_less_k + 8'sd4 : 8'(fine) + 8'sd4;
  assign down_one  = below_one && coarse != 6'd0 ? fine_more_k - 8'sd1 : 8'(fine) - 8'sd1;
  assign down_four = below_four && coarse != 6'd0 ? fine_more_k - 8'sd4 : 8'(fine) - 8'sd4;

  assign carry_request = decision && (step_large ? request_four : request_one);
  assign carry_up      = carry_request && coarse != 6'd63;
  assign carry_down    = !decision && (step_large ? below_four : below_one) && coarse != 6'd0;
  assign fine_stepped  = fine_limit(decision ? (step_large ? up_four : up_one) : (step_large ? down_four : down_one));

  // HARMONIC PROBES
  // The master is probed at P/2 - 2K and P/2 + 2K with P = n K + F of the codes
  // saved before the check. A lock at 2T reads early then late there, which a
  // lock at T never reads for any high time of the master path. The first
  // probe's codes are formed from the codes as they are saved.
  logic [5:0] saved_coarse, probe_low, probe_low_next;
  logic [4:0] saved_fine, probe_fine, probe_fine_next;
  logic [6:0] probe_twice;        // 2 (P/2 - n/2 K) + 1, in fine steps

  assign probe_low_next  = |coarse[5:2] ? {1'b0, 4'(decrement(10'(coarse[5:2]))), coarse[1]} : 6'd0;
  assign probe_twice     = 7'(add(20'(fine), 20'(k_cal[11:6] & {6{coarse[0]}}), 1'b1));
  assign probe_fine_next = probe_twice[6:1] > FineMax ? 5'(FineMax) : probe_twice[5:1];

  // RELOCK COUNT
  // The relock count adds K/2 to F1 + M - RelockAim in band 1, or to 4 K in
  // band 0, then takes K away a cycle at a time. The count is kept as a sum
  // word and a carry word, which hold 2^14 over its value while relock_over
  // is set, so a step is one carry-save row and a carry tree for the sign.
  logic [12:0] cal_work;       // F1 + M - RelockAim or 4 K, then dividend and quotient
  logic [13:0] relock_sum, relock_carry;
  logic        relock_over, relock_fits, relock_tree;
  logic        relock_wait, relock_fits_held, relock_act;   // a step every other cycle, on the held sign
  logic [19:0] relock_trial_sum;
  logic [20:0] relock_trial_carries;

  assign {relock_trial_carries, relock_trial_sum} = save(20'(relock_sum), 20'(relock_carry), 20'(~{2'b0, k_cal}), 1'b1);
  assign relock_tree = carry_out({relock_trial_sum[13:0], 6'b0}, {relock_trial_carries[13:0], 6'b0});
  assign relock_fits = relock_over ? relock_trial_carries[14] && relock_tree
                                   : relock_trial_carries[14] || relock_tree;

  // SEQUENCER
  logic [2:0] state_next, phase_next;
  logic [3:0] count, count_next;
  logic       fresh, fresh_last, fault, step_request;
  logic       cold, cold_next, periodic_next, from_preset, from_preset_next, slewing, slewing_next;
  logic       seen_early, seen_early_next, backing, backing_next, probe_early, probe_early_next;
  logic       acquire_first, acquire_up, last_decision;
  logic [1:0] agree_count;
  logic [9:0] run_length;
  logic [7:0] check_timer;
  logic       range_fault, slip_fault, search_top, past_window;
  logic       lock_seen, channel_used, walk_off;
  logic [3:0] count_up, count_down;
  logic       cal_next, cal_fail_set, k_divided;

  // code actions, in priority order below
  logic load_saved, load_probe, load_start, load_end, coarse_move, coarse_up4, coarse_down;
  logic fine_mid, fine_approximate, band_first, band_up, save_codes;

  // calibration datapath
  logic [9:0]  cal_sum, cal_sum_next;   // 16 (M + F1 - F2)
  logic        fine_subtract;
  logic [5:0]  cal_remainder, cal_divisor;
  logic [6:0]  remainder_shifted;
  logic [7:0]  remainder_difference;
  logic [4:0]  sar_kept, sar_next;
  logic [3:0]  sar_bit;
  logic        sar_more;

  assign range_fault = coarse[5:4] == 2'b00;                   // n below 16
  assign slip_fault  = (lock_seen || slewing) && run_length[9];   // 512 decisions without a reversal
  assign past_window = coarse >= 6'(SearchEnd);                 // n at the window's top or past it
  assign search_top  = coarse[5] && coarse[4] && (coarse[3] || &coarse[2:0]);   // SearchEnd - SearchStride or more
  assign count_up    = 4'(increment(10'(count)));
  assign count_down  = 4'(decrement(10'(count)));

  assign remainder_shifted    = {cal_remainder, cal_work[11]};
  assign remainder_difference = 8'(subtract(20'(remainder_shifted), 20'(cal_divisor)));

  // SUCCESSIVE APPROXIMATION
  // Each fresh decision keeps or clears the trial bit, and the next trial is
  // the highest lower bit that leaves the code inside the fine range. The
  // search ends when no bit is left, so no code above FineMax goes out.
  always_comb begin
    sar_kept = decision ? fine : fine & ~(5'd1 << count);
    sar_next = sar_kept;
    sar_bit  = '0;
    sar_more = 1'b0;
    for (int trial = 3; trial >= 0; trial--)
      if (!sar_more && trial < count && (sar_kept | 5'(1 << trial)) <= FineMax) begin
        sar_next = sar_kept | 5'(1 << trial);
        sar_bit  = 4'(trial);
        sar_more = 1'b1;
      end
  end

  // Every event below belongs to one state, and the events of a state exclude
  // each other. A stop overrides them all, outside reset and wait.
  logic stop_active, count_zero;
  logic wait_go, wait_preset, wait_done, wait_count;
  logic search_fresh, search_found, search_back, search_turn, search_up, search_up4, search_end, search_last;
  logic search_fail, search_band;
  logic check_probe, check_first, check_second, check_end;
  logic acquire_fresh, acquire_agree, acquire_step, acquire_done, acquire_top, top_band, top_fail;
  logic track_fault, track_ready, track_slew, track_check, track_step, track_entry, error_fault;
  logic cal_start, start_up, start_down, start_two, start_moved, cal_search, search_end_phase, cal_retry;
  logic cal_mean, mean_out, mean_fail, mean_step, mean_end;
  logic cal_round, cal_relock, relock_step, relock_fail, relock_done, cal_restored, dividing, divide_end, divide_fail;
  logic go_wait, go_search, go_check, go_acquire, go_track, go_calibrate, go_error, go_any;
  logic phase_zero, phase_load, count_four;
  logic [2:0] state_target, phase_target;

  assign stop_active = stop && !in_reset && !in_wait;
  assign count_zero  = count == 4'd0;

  // A release from manual mode goes straight to the harmonic check and
  // acquisition from the preset codes. A cold start waits first.
  assign wait_go     = in_wait && enable && !manual;
  assign wait_preset = wait_go && from_preset;
  assign wait_done   = wait_go && !from_preset && &count;
  assign wait_count  = wait_go && !from_preset && !(&count);

  // Late readings before the first early one are the slope toward the
  // stable point at zero delay and are passed over.
  assign search_fresh = in_search && fresh;
  assign search_found = search_fresh && backing && decision;
  assign search_back  = search_fresh && !decision && (backing || seen_early);
  assign search_turn  = search_fresh && !decision && !backing && seen_early;
  assign search_up    = search_fresh && !backing && (decision || !seen_early);
  assign search_up4   = search_up && !search_top;
  assign search_last  = search_up && search_top && coarse == 6'(SearchEnd);
  assign search_end   = search_up && search_top && coarse != 6'(SearchEnd);
  assign search_fail  = search_last && band;
  assign search_band  = search_last && !band;

  // early then late at the probes: 2T
  // Each probe is judged on its second fresh decision. At the slow corner the
  // first can still come from an edge that crossed the fine line on the old code.
  assign check_probe  = in_check && phase == 3'd0;
  assign check_first  = in_check && fresh && fresh_last && phase == 3'd1;
  assign check_second = in_check && fresh && fresh_last && phase == 3'd2;
  assign check_end    = in_check && fresh && (phase[2] || &phase[1:0]);

  // A carry request at the window's top is a range fault, which hands over
  // to band 1 as the search does, or stops in ERROR in band 1. Without it the
  // master would stay pinned at (63, 31) in a band too light for the period.
  assign acquire_fresh = in_acquire && !range_fault && !slip_fault && fresh;
  assign acquire_agree = acquire_fresh && (acquire_first || decision == acquire_up);
  assign acquire_top   = acquire_agree && carry_request && past_window;
  assign acquire_step  = acquire_agree && !(carry_request && past_window);
  assign acquire_done  = acquire_fresh && !(acquire_first || decision == acquire_up);
  assign top_band      = acquire_top && !band;
  assign top_fail      = acquire_top && band;

  // A run of 32 equal decisions in tracking after the first lock is a large
  // period change, which has already cleared locked by leaving the window. The
  // master then slews in acquisition, four codes a fresh decision, until the
  // first reversal. The run goes on counting there, so a slip of 512 still
  // sets lost.
  assign track_fault = in_track && (range_fault || slip_fault);
  assign track_ready = in_track && !(range_fault || slip_fault);
  assign track_slew  = track_ready && lock_seen && run_length[5];
  assign track_check = track_ready && !track_slew && &check_timer;
  assign track_step  = track_ready && !track_slew && !(&check_timer)
                    && decision == last_decision && &agree_count;

  // Calibration: successive approximation of F1 at n1 and 16 decisions of it,
  // cal high and the master moved to n2, the same for F2, then the division
  // with the master back at (n1, F1). K is resolved to about a fine step over
  // n2 - n1 cells, so F1 is taken high in the range and the relock spans as
  // many cells as it can. In band 0 the master moves down two cells before
  // the first approximation and relocks at n2 = n1 + 4, which keeps F1 and F2
  // inside the range for a true K of 5.5 to 7.5. In band 1 it moves down a
  // cell where the fine code plus round(K) still fits, and relocks at
  // n2 = n1 + round((F1 + M - RelockAim) / K). Both bands move up a cell from
  // the top code. A true K above the move's estimate can leave F1 above the
  // top, so a mean of F1 that steps above the range moves the master back up
  // a cell and searches again.
  assign cal_start        = in_calibrate && phase == CalStart;
  assign start_up         = cal_start && fine == FineMax && coarse != 6'd63;
  assign start_two        = cal_start && !band && fine != FineMax && coarse >= 6'd18;
  assign start_down       = start_two
                         || cal_start && band && fine_more_k <= FineMax && coarse >= 6'd16;
  assign cal_search       = in_calibrate && fresh && (phase == CalSearch1 || phase == CalSearch2);
  assign search_end_phase = cal_search && !sar_more;
  assign cal_mean         = in_calibrate && (phase == CalMean1 || phase == CalMean2);
  assign mean_out         = cal_mean && fresh && (decision ? request_one : below_one);
  assign cal_retry        = mean_out && phase == CalMean1 && start_moved && decision;
  assign mean_fail        = mean_out && !cal_retry;
  assign mean_step        = cal_mean && fresh && !mean_out;
  assign mean_end         = cal_mean && count_zero && !cal_retry;
  assign cal_round        = in_calibrate && phase == CalRound;
  assign cal_relock       = in_calibrate && phase == CalRelock;
  // The relock acts on the sign found in the cycle before, since the carry
  // tree and the coarse step would not fit one logic cycle at the slow corner.
  assign relock_act       = cal_relock && !relock_wait;
  assign relock_step      = relock_act && relock_fits_held && !(&coarse);
  assign relock_fail      = relock_act && relock_fits_held && &coarse;
  assign relock_done      = relock_act && !relock_fits_held;
  // Tracking starts with the master back at (n1, F1) while the division runs
  // on, which it does in 12 cycles, before the first P of tracking is due.
  assign cal_restored     = mean_end && phase == CalMean2 && !mean_fail;
  assign dividing         = (in_calibrate || in_track) && phase == CalDivide;
  assign divide_end       = dividing && count_zero;
  // a quotient below 2.0 or no relock step is a failure
  assign divide_fail      = divide_end && (cal_divisor == 6'd0 || cal_work[10:6] == 5'd0);
  assign k_divided        = divide_end && !divide_fail;
  assign cal_fail_set     = mean_fail || relock_fail || divide_fail;

  assign error_fault = search_fail || top_fail;
  assign fault       = error_fault || check_end && probe_early || in_acquire && (range_fault || slip_fault)
                    || track_fault;

  // CODE ACTIONS
  // A failed calibration keeps the nominal K and acquires again from the
  // codes it started from. Stops leave the master at the codes held before a
  // probe or a calibration.
  assign step_request     = acquire_step || track_step || mean_step;
  assign step_large       = acquire_agree;
  assign load_saved       = check_second || mean_end && phase == CalMean2 || cal_fail_set
                         || stop_active && (in_check || in_calibrate);
  assign load_probe       = check_probe;
  assign load_start       = wait_done || search_band || top_band;
  assign load_end         = search_end;
  assign coarse_up4       = search_up4 || check_first;
  assign coarse_down      = search_back || start_down;
  assign coarse_move      = coarse_up4 || coarse_down || start_up || relock_step || cal_retry;
  assign fine_mid         = cal_start || relock_done || cal_retry;
  assign fine_approximate = cal_search;
  assign band_first       = wait_done;
  assign band_up          = search_band || top_band;
  assign save_codes       = !in_check && !in_calibrate || mean_end && phase == CalMean1;

  // NEXT STATE
  assign track_entry  = !stop && (acquire_done && !cold || cal_restored);
  assign go_wait      = in_reset || stop_active || fault && !hold && !error_fault;
  assign go_error     = !stop_active && fault && (hold || error_fault);
  assign go_search    = wait_done || !stop && top_band;
  assign go_check     = wait_preset || !stop && (search_found || track_check);
  assign go_acquire   = !stop && (cal_fail_set || check_end && !probe_early && !periodic || track_slew);
  assign go_track     = track_entry || !stop && check_end && !probe_early && periodic;
  assign go_calibrate = !stop && acquire_done && cold;
  assign go_any       = go_wait || go_error || go_search || go_check || go_acquire || go_track || go_calibrate;

  assign state_target = {go_acquire || go_track || go_calibrate || go_error,
                         go_search || go_check || go_calibrate || go_error,
                         go_wait || go_check || go_track || go_error};
  assign state_next   = go_any ? state_target : state;

  // phase 1 to 7 in binary from the events that set it
  assign phase_zero   = wait_preset || search_found || track_check || acquire_done && cold || divide_end;
  assign phase_target = {relock_done || search_end_phase && phase[2] || mean_end,
                         check_first || check_second || cal_round || mean_end || search_end_phase && !phase[2],
                         check_probe || cal_start || cal_retry || check_second || cal_round
                         || search_end_phase && phase[2] || mean_end && !phase[2]};
  assign phase_load   = phase_zero || |phase_target || search_end_phase;
  assign phase_next   = phase_load ? phase_target : phase;

  assign count_four = cal_start || relock_done || cal_retry;
  assign count_next = in_wait ? count_up & {4{wait_count}}
                    : count_four ? 4'($clog2(ApproxFirst))
                    : mean_end && phase == CalMean2 ? 4'd11
                    : search_end_phase ? 4'd15          // 16 decisions of the mean
                    : cal_search ? sar_bit
                    : cal_mean || dividing ? count_down
                    : count;

  assign cold_next        = wait_done || top_band || cold && !wait_preset && !cal_fail_set && !k_divided;
  assign slewing_next     = track_slew || slewing && in_acquire && state_next == StateAcquire;
  assign periodic_next    = track_check || periodic && !wait_preset && !search_found;
  assign from_preset_next = !restart && (manual || from_preset && !wait_preset && !(fault && !hold && !error_fault));
  assign seen_early_next  = !wait_done && !search_band && !top_band && (seen_early || search_fresh && decision);
  assign backing_next     = !wait_done && !top_band && (backing || search_turn);
  assign probe_early_next = check_first ? decision : check_second ? probe_early && !decision : probe_early;
  assign cal_next         = !stop_active && !fault && !cal_fail_set && (mean_end ? phase == CalMean1 : cal);

  // MASTER CODES
  logic        band_next;
  logic [5:0]  coarse_next;
  logic [4:0]  fine_next;
  logic [11:0] k_next;
  logic        code_change, output_update, code_pending, handshake_idle, coarse_back;
  logic [1:0]  settle;

  assign coarse_back = coarse_down || (step_request && carry_down);   // else up by 4 or 1, down by 2 with start_two

  // Each move of the coarse code is formed beside the others from the register,
  // which keeps the selection logic off the carry chain.
  logic [5:0] coarse_up_one, coarse_up_four, coarse_down_one, coarse_down_two;

  assign coarse_up_one   = 6'(increment(10'(coarse)));
  assign coarse_up_four  = {4'(increment(10'(coarse[5:2]))), coarse[1:0]};
  assign coarse_down_one = 6'(decrement(10'(coarse)));
  assign coarse_down_two = {5'(decrement(10'(coarse[5:1]))), coarse[0]};

  always_comb begin
    coarse_next = coarse;
    if (write_coarse)     coarse_next = reg_wdata[5:0];
    else if (load_saved)  coarse_next = saved_coarse;
    else if (load_probe)  coarse_next = probe_low;
    else if (load_start)  coarse_next = 6'(SearchStart);
    else if (load_end)    coarse_next = 6'(SearchEnd);
    else if (coarse_move || (step_request && (carry_up || carry_down)))
      coarse_next = coarse_back ? (start_two ? coarse_down_two : coarse_down_one)
                                : (coarse_up4 ? coarse_up_four : coarse_up_one);

    fine_next = fine;
    if (write_fine)            fine_next = reg_wdata > FineMax ? 5'(FineMax) : reg_wdata[4:0];
    else if (load_saved)       fine_next = saved_fine;
    else if (load_probe)       fine_next = probe_fine;
    else if (load_start)       fine_next = '0;
    else if (fine_mid)         fine_next = 5'(ApproxFirst);
    else if (fine_approximate) fine_next = sar_next;
    else if (step_request)     fine_next = fine_stepped;

    band_next = band;
    if (write_band)      band_next = reg_wdata[0];
    else if (band_first) band_next = 1'b0;
    else if (band_up)    band_next = 1'b1;

    k_next = k_cal;
    if (write_kcal_low)  k_next[7:0] = reg_wdata;
    if (write_kcal_high) k_next[11:8] = reg_wdata[3:0];
    if (band_first || band_up) k_next = band_next ? 12'(KBand1) : 12'(KBand0);
    if (k_divided)             k_next = {cal_work[10:0], !remainder_difference[7]};
  end

  // The codes saved before a probe or a calibration are written in every
  // other state, so they need no reset. Their clock runs only where the saved
  // codes or the probe codes would change.
  logic saved_clk;

  distal_clock_gate saved_gate (
    .clk,
    .enable (save_codes && (coarse != saved_coarse || fine != saved_fine || k_moved)),
    .gclk   (saved_clk)
  );

  always_ff @(posedge saved_clk) begin
    saved_coarse <= coarse;
    saved_fine   <= fine;
    probe_low    <= probe_low_next;
    probe_fine   <= probe_fine_next;
  end

  // K BANK
  logic k_write, k_clk;

  assign k_write = write_kcal_low || write_kcal_high || band_first || band_up || k_divided;

  distal_clock_gate k_gate (.clk, .enable(k_write), .gclk(k_clk));

  always_ff @(posedge k_clk or negedge rst_core_n) begin
    if (!rst_core_n) k_cal <= 12'(KReset);
    else             k_cal <= k_next;
  end

  // A code or K written at the last edge
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      k_moved    <= 1'b0;
      code_moved <= 1'b0;
    end else begin
      k_moved    <= k_write;
      code_moved <= code_change;
    end
  end

  // MASTER HANDSHAKE
  // The master register writes on every master edge while m_load is high, so
  // m_coarse and m_fine change only after m_load has been low for a whole
  // cycle, and m_load is high for the one cycle after they have held for a
  // whole cycle. A code that changes again before then waits and goes out
  // at the next chance, and decisions count as fresh only from the code out.
  // A code out at edge k is first seen in the decision used at edge k+4.
  logic load_changed;   // code out at the last edge, m_load next

  assign code_change    = coarse_next != coarse || fine_next != fine;
  assign handshake_idle = !m_load && !load_changed;
  assign output_update  = handshake_idle && (code_change || code_pending);
  assign fresh          = settle == 2'd0 && !code_pending;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      band         <= 1'b0;
      coarse       <= '0;
      fine         <= '0;
      cal          <= 1'b0;
      settle       <= '0;
      m_coarse     <= '0;
      m_fine       <= '0;
      load_changed <= 1'b0;
      m_load       <= 1'b0;
      code_pending <= 1'b0;
      fresh_last   <= 1'b0;
    end else begin
      band   <= band_next;
      coarse <= coarse_next;
      fine   <= fine_next;
      cal    <= cal_next;
      if (output_update || band_next != band || cal_next != cal) settle <= 2'(StaleDecisions);
      else if (settle != 2'd0) settle <= {settle[1] && settle[0], !settle[0]};
      if (output_update) begin
        m_coarse <= coarse_next;
        m_fine   <= fine_next;
      end
      load_changed <= output_update;
      m_load       <= load_changed;
      code_pending <= !handshake_idle && (code_pending || code_change);
      fresh_last   <= fresh && !code_change;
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
      slewing     <= 1'b0;
      start_moved <= 1'b0;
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
      slewing     <= slewing_next;
      if (cal_start)      start_moved <= start_down;
      else if (cal_retry) start_moved <= 1'b0;
      if (band_first)        cal_fail <= 1'b0;
      else if (cal_fail_set) cal_fail <= 1'b1;
    end
  end

  // CALIBRATION DATAPATH
  // Each register is set in calibration before it is read, so none has a
  // reset. The bank clocks only in calibration and through the division.
  logic calibration_clk;

  distal_clock_gate calibration_gate (.clk, .enable(in_calibrate || dividing), .gclk(calibration_clk));

  always_ff @(posedge calibration_clk) begin
    if (phase == CalStart || cal_retry)              cal_sum <= 10'(CalSteps * 16);
    else if (phase == CalMean1 || phase == CalMean2) cal_sum <= cal_sum_next;

    if (dividing) cal_work <= {cal_work[11:0], !remainder_difference[7]};
    else if (in_calibrate)
      case (phase)
        CalMean1:  cal_work <= band ? 13'(add(20'({fine, 6'b0}), 20'((CalSteps - RelockAim) * 64), 1'b0))
                                    : 13'({k_cal, 2'b0});
        CalMean2:  cal_work <= {1'b0, cal_sum_next, 2'b0};
        default: ;
      endcase

    if (in_calibrate && phase == CalRound) begin
      relock_sum   <= {1'b0, cal_work};
      relock_carry <= {3'b0, k_cal[11:1]};
      relock_over  <= 1'b0;
    end else if (relock_act && relock_fits_held) begin
      relock_sum   <= relock_trial_sum[13:0];
      relock_carry <= relock_trial_carries[13:0];
      relock_over  <= relock_tree;
    end

    relock_wait      <= !cal_relock || !relock_wait;
    relock_fits_held <= relock_fits;

    // restoring division by n2 - n1, one quotient bit a cycle
    if (dividing)          cal_remainder <= remainder_difference[7] ? remainder_shifted[5:0]
                                                                    : remainder_difference[5:0];
    else if (in_calibrate) cal_remainder <= '0;

    if (in_calibrate && phase == CalRound)                           cal_divisor <= '0;
    else if (relock_act && relock_fits_held) cal_divisor <= 6'(increment(10'(cal_divisor)));
  end

  // ACQUISITION, HYSTERESIS AND REVERSALS
  // Stale decisions count toward the hysteresis and the run length. A periodic
  // probe freezes both, together with the lock window and the check timer.
  // The run length keeps its bit 9 once set and its low bits running, so the
  // low two bits count the agreeing decisions as well.
  logic [9:0] run_length_up;

  assign agree_count   = run_length[1:0];
  assign run_length_up = 10'(add(20'(run_length[8:0]), 20'd0, 1'b1));

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      acquire_first <= 1'b1;
      acquire_up    <= 1'b0;
      last_decision <= 1'b0;
      run_length    <= '0;
      check_timer   <= '0;
    end else begin
      if (!in_acquire) acquire_first <= 1'b1;
      else if (step_request) begin
        acquire_first <= 1'b0;
        acquire_up    <= decision;
      end

      if (!probing) last_decision <= decision;
      if (in_track || slewing) begin
        if (decision != last_decision) run_length <= 10'd1;
        else                           run_length <= {run_length[9] || run_length_up[9], run_length_up[8:0]};
      end else if (!probing) begin
        run_length <= 10'd1;
      end
      if (in_track)      check_timer <= 8'(increment(10'(check_timer)));
      else if (!probing) check_timer <= '0;
    end
  end

  // LOCK DETECTOR
  // The window counts the tracking steps taken in one direction since the last
  // step the other way, so a slow drift stays inside it while a step in the
  // period leaves it. Leaving it clears locked. Locked is set after LOCKCNT
  // decisions inside it, counted from the first reversal in tracking.
  // Acquisition ends up to four steps past lock, so without that reversal a
  // short LOCKCNT could declare lock while the master still slews. Locked
  // also waits for the channel to be mapped from a period measured in
  // tracking and loaded, so that the channel is right when locked rises.
  logic signed [2:0] window_offset, window_offset_next;
  logic [7:0]        window_left;
  logic              window_turn, window_exit, lost_set, dithering, channel_ready, channel_quiet;

  assign window_turn        = decision ? window_offset[2] : !window_offset[2] && window_offset != 3'd0;
  assign window_offset_next = window_turn ? {!decision, !decision, 1'b1}
                            : 3'(add(20'(window_offset), 20'({!decision, !decision, 1'b1}), 1'b0));
  assign window_exit        = step_request && (window_offset_next == 3'(LockWindow + 1)
                                               || window_offset_next[2:1] == 2'b10);   // 3, -3 or -4
  assign lost_set           = fault && !in_wait;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      window_offset <= '0;
      window_left   <= '0;
      dithering     <= 1'b0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else begin
      if ((!in_track && !probing) || (in_track && window_exit)) begin
        window_offset <= '0;
        window_left   <= lock_limit;
        dithering     <= 1'b0;
      end else if (in_track) begin
        if (step_request)                       window_offset <= window_offset_next;
        if (decision != last_decision)          dithering     <= 1'b1;
        if (dithering && window_left != 8'd0) window_left   <= 8'(decrement(10'(window_left)));
      end

      if (lost_set || stop || track_slew || (!in_track && !probing) || (in_track && window_exit)) locked <= 1'b0;
      else if (in_track && window_left[7:1] == 7'd0 && channel_ready && channel_quiet)
        locked <= 1'b1;

      if (lost_set)                          lost <= 1'b1;
      else if (write_status && reg_wdata[1]) lost <= 1'b0;
    end
  end

  // FIRST LOCK
  // Until the first lock after an enable or a restart the output is not in
  // use, so the mapper applies its codes at once, without the walk. Manual
  // mode keeps the walk. Once the channel has been in use, P is averaged in
  // tracking only, so that a restart, a slew or a band handover does not
  // remap the channel from search codes.
  assign walk_off = enable && !manual && !lock_seen;

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      lock_seen    <= 1'b0;
      channel_used <= 1'b0;
    end else begin
      if (!enable || restart) lock_seen <= 1'b0;
      else if (locked)        lock_seen <= 1'b1;
      if (!enable)     channel_used <= 1'b0;
      else if (locked) channel_used <= 1'b1;
    end
  end

  // PERIOD MEAN
  // P = n K + F is averaged over blocks of 16 decisions and kept as the sums
  // of n and F over the last block, which the mapper multiplies out. Probes
  // and calibration are left out, so P holds through both, and after the
  // first lock so is every state but tracking. Entering tracking starts a new
  // block, so the first P of tracking holds no decision of the search, the
  // acquisition or the calibration.
  logic [3:0] mean_count;
  logic [9:0] coarse_total, coarse_total_next, coarse_held;
  logic [8:0] fine_total, fine_total_next, fine_held;
  logic       mean_run, period_done, period_tracked, map_restart;

  // Each sum ripples through its low bits only. The carry out of them picks
  // the high bits as they stand or one up (or one down for the calibration's
  // difference), which are formed beside the ripple.
  logic [6:0] coarse_low;
  logic [5:0] fine_low, cal_low;

  assign coarse_low        = 7'(add(20'(coarse_total[5:0]), 20'(coarse), 1'b0));
  assign coarse_total_next = {coarse_low[6] ? 4'(increment(10'(coarse_total[9:6]))) : coarse_total[9:6],
                              coarse_low[5:0]};
  assign fine_low          = 6'(add(20'(fine_total[4:0]), 20'(fine), 1'b0));
  assign fine_total_next   = {fine_low[5] ? 4'(increment(10'(fine_total[8:5]))) : fine_total[8:5], fine_low[4:0]};
  assign mean_run          = !in_check && !in_calibrate && !track_entry && (in_track || !channel_used);
  assign period_done       = mean_run && &mean_count;
  assign map_restart       = period_done && in_track && !period_tracked;

  // The calibration's sum adds F1 and takes away F2.
  assign fine_subtract = phase == CalMean2;
  assign cal_low       = 6'(add(20'(cal_sum[4:0]), 20'({5{fine_subtract}} ^ fine), fine_subtract));
  assign cal_sum_next  = {cal_low[5] == fine_subtract ? cal_sum[9:5]
                          : cal_low[5] ? 5'(increment(10'(cal_sum[9:5]))) : 5'(decrement(10'(cal_sum[9:5]))),
                          cal_low[4:0]};

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      mean_count     <= '0;
      coarse_total   <= '0;
      fine_total     <= '0;
      period_tracked <= 1'b0;
    end else begin
      if (track_entry || period_done) begin
        mean_count   <= '0;
        coarse_total <= '0;
        fine_total   <= '0;
      end else if (mean_run) begin
        mean_count   <= 4'(increment(10'(mean_count)));
        coarse_total <= coarse_total_next;
        fine_total   <= fine_total_next;
      end

      if (!in_track && !probing) period_tracked <= 1'b0;
      else if (period_done)      period_tracked <= 1'b1;
    end
  end

  logic held_clk;

  distal_clock_gate held_gate (.clk, .enable(period_done), .gclk(held_clk));

  always_ff @(posedge held_clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      coarse_held <= '0;
      fine_held   <= '0;
    end else begin
      coarse_held <= coarse_total_next;
      fine_held   <= fine_total_next;
    end
  end

  // PHASE MAPPING
  logic [5:0]  set_tap, reset_tap;
  logic [4:0]  set_fine_code, reset_fine_code;
  logic        walk_clamped, map_ready, map_load, map_valid;
  logic        map_tracked, map_word_fresh, load_request, channel_change;

  // The channel takes the results from the mapper's working registers in the
  // load cycle. The mapper's output registers serve a reader that samples
  // after valid and are unused here, so synthesis drops all but the set delay.
  // The first P of tracking restarts the mapper, which saves up to a mapping
  // before locked.
  // The mapper runs only after its inputs have moved: a new word, a new K, a
  // result that the walk clamped, or a P whose sum of n differs from the one
  // last taken or whose sum of F lies a quarter fine step (4 in the sum of 16)
  // or more from it. The master's dither then leaves the mapper idle, and P
  // is mapped to within a quarter step. The test reads the held sums a cycle
  // after the block ends, from limits formed when the mapper takes its inputs.
  logic       map_due, period_new, period_moved;
  logic [9:0] coarse_mapped, fine_upper, fine_lower;
  logic       lower_exists, mapped_clk;

  assign period_moved = coarse_held != coarse_mapped
                     || !carry_out(20'(fine_upper), ~20'(fine_held))
                     || lower_exists && !carry_out(20'(fine_held), ~20'(fine_lower));

  distal_clock_gate mapped_gate (.clk, .enable(map_load), .gclk(mapped_clk));

  always_ff @(posedge mapped_clk) begin
    coarse_mapped <= coarse_held;
    fine_upper    <= {8'(increment(10'(fine_held[8:2]))), fine_held[1:0]};
    fine_lower    <= {8'(decrement(10'(fine_held[8:2]))), fine_held[1:0]};
    lower_exists  <= |fine_held[8:2];
  end

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      map_due    <= 1'b0;
      period_new <= 1'b0;
    end else begin
      period_new <= period_done;
      if (write_phase || k_moved || period_new && period_moved || map_ready && walk_clamped)
        map_due <= 1'b1;
      else if (map_load)
        map_due <= 1'b0;
    end
  end

  phase_map #(.FineMax(FineMax)) mapper (
    .clk,
    .rst_n           (rst_core_n),
    .word            (phase_word),
    .coarse_sum      (coarse_held),
    .fine_sum        (fine_held),
    .k               (k_cal),
    .start           (map_due),
    .restart         (map_restart),
    .walk_off,
    .target_ideal    (),
    .set_ideal       (),
    .walk_clamped    (),
    .set_tap         (),
    .set_fine        (),
    .reset_tap       (),
    .reset_fine      (),
    .map_period      (),
    .map_k           (),
    .valid           (map_valid),
    .ready           (map_ready),
    .load_cycle      (map_load),
    .clamped_work    (walk_clamped),
    .set_tap_work    (set_tap),
    .set_fine_work   (set_fine_code),
    .reset_tap_work  (reset_tap),
    .reset_fine_work (reset_fine_code)
  );

  // CHANNEL APPLICATION
  // Every result is applied in the load cycle. P is held through a probe
  // and the word is the same, so the channel stays still there. The holding
  // registers write on every path clock edge while ch_load is high, so codes
  // also stay still on the edge where ch_load falls, and an application that
  // changes a code takes three clocks.
  // The channel is ready for lock after an application whose inputs held a P
  // of tracking and the word as it stands, with no walk step left.
  assign channel_change = set_tap != s_coarse || set_fine_code != s_fine
                       || reset_tap != r_coarse || reset_fine_code != r_fine;
  assign channel_quiet  = !map_ready && !load_request && !ch_load;

  logic channel_clk;

  distal_clock_gate channel_gate (.clk, .enable(map_ready), .gclk(channel_clk));

  always_ff @(posedge channel_clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      s_coarse <= '0;
      s_fine   <= '0;
      r_coarse <= '0;
      r_fine   <= '0;
    end else begin
      s_coarse <= set_tap;
      s_fine   <= set_fine_code;
      r_coarse <= reset_tap;
      r_fine   <= reset_fine_code;
    end
  end

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      load_request   <= 1'b0;
      ch_load        <= 1'b0;
      map_tracked    <= 1'b0;
      map_word_fresh <= 1'b0;
      channel_ready  <= 1'b0;
    end else begin
      load_request <= map_ready && channel_change;
      ch_load      <= load_request;

      if (!in_track && !probing) map_tracked <= 1'b0;
      else if (map_load)         map_tracked <= period_tracked;
      if (map_load)         map_word_fresh <= !write_phase;
      else if (write_phase) map_word_fresh <= 1'b0;

      if (!in_track && !probing)                                       channel_ready <= 1'b0;
      else if (map_ready && map_tracked && map_word_fresh && !walk_clamped) channel_ready <= 1'b1;
    end
  end

  // CLOCK ENABLE
  // ck_en rises as ch_load falls after the first application mapped from a P
  // of tracking, once every holding register has had its path edges under the
  // load. An application of that kind that changes no code raises it in the
  // next cycle. It holds until a disable or a reset.
  logic load_tracked;   // the application under ch_load is from a P of tracking

  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      load_tracked <= 1'b0;
      ck_en        <= 1'b0;
    end else begin
      if (map_ready) load_tracked <= map_tracked;
      if (!enable)                                                    ck_en <= 1'b0;
      else if (ch_load && load_tracked
               || map_ready && map_tracked && !channel_change)        ck_en <= 1'b1;
    end
  end

  // LINE ENABLES
  // A group runs while any holding register may still select a tap in it or
  // in the group below. The registers load only on a path edge while their
  // load is high, so their old codes stay covered until a cycle after the
  // load. Enables are registered from the next codes.
  logic [5:0] master_next;
  logic [2:0] set_group_next, reset_group_next, set_held, reset_held, set_held_next, reset_held_next;
  logic [2:0] master_held, master_held_next;
  logic       ch_load_last, m_load_last;

  assign master_next      = output_update ? coarse_next : m_coarse;
  assign set_group_next   = map_ready ? set_tap[5:3] : s_coarse[5:3];
  assign reset_group_next = map_ready ? reset_tap[5:3] : r_coarse[5:3];
  assign master_held_next = m_load_last ? m_coarse[5:3] : master_held;
  assign set_held_next    = ch_load_last ? s_coarse[5:3] : set_held;
  assign reset_held_next  = ch_load_last ? r_coarse[5:3] : reset_held;

  // The bank clocks only while a code goes out, loads or has just loaded.
  logic line_clk;

  distal_clock_gate line_gate (
    .clk,
    .enable (output_update || m_load || m_load_last || map_ready || ch_load || ch_load_last),
    .gclk   (line_clk)
  );

  always_ff @(posedge line_clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      master_held  <= '0;
      set_held     <= '0;
      reset_held   <= '0;
      m_load_last  <= 1'b0;
      ch_load_last <= 1'b0;
      line_en      <= groups_to('0);
    end else begin
      master_held  <= master_held_next;
      set_held     <= set_held_next;
      reset_held   <= reset_held_next;
      m_load_last  <= m_load;
      ch_load_last <= ch_load;
      line_en      <= groups_to({master_next[5:3], master_held_next, set_group_next, set_held_next,
                                 reset_group_next, reset_held_next});
    end
  end

endmodule
