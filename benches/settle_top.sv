// Register sequence of the settle run around the DISTAL logic, for ngspice's d_cosim.
`timescale 1ns/1ps
module settle_top #(
  parameter int  Band       = 0,
  parameter int  Coarse     = 32,
  parameter int  Fine       = 16,
  parameter int  Kcal       = 256,    // 6.6 fixed point
  parameter int  LockCnt    = 2,
  parameter real StartNs    = 30.0,   // first register write, at the first clock edge after this
  parameter real StepNs     = 400.0,  // reference period step
  parameter int  SkipCycles = 4,      // decisions after the step still from the old period
  parameter int  HoldCycles = 8,      // logic cycles held after the second reversal
  parameter int  MaxCycles  = 160     // logic cycles after the step before giving up
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  output logic       band,
  output logic [7:0] line_en,
  output logic [5:0] m_coarse,
  output logic [4:0] m_fine,
  output logic       m_load,
  output logic       cal,
  output logic       locked,
  output logic       lost,
  output logic       tracking,     // the sequencer is in tracking
  output logic       done          // resettled and held, or given up: the run can stop
);

  logic       reg_en, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [5:0] s_coarse, r_coarse;
  logic [4:0] s_fine, r_fine;
  logic       ch_load, cal_fail, ck_en;

  distal_logic logic_core (.*);

  // Brought out because the period step comes once the sequencer has begun tracking.
  assign tracking = logic_core.ctrl.in_track;

  // REGISTER WRITES
  // Preset in manual mode, then release.
  localparam int Writes = 8;
  logic [11:0] script [Writes];
  assign script[0] = {4'd0, 8'h05};                  // enable, manual
  assign script[1] = {4'd3, 8'(Band)};
  assign script[2] = {4'd4, 8'(Coarse)};
  assign script[3] = {4'd5, 8'(Fine)};
  assign script[4] = {4'd6, 8'(Kcal & 255)};
  assign script[5] = {4'd7, 8'(Kcal >> 8)};
  assign script[6] = {4'd8, 8'(LockCnt)};
  assign script[7] = {4'd0, 8'h01};                  // release

  // The writes start at a set time rather than a count of clock edges, so that the
  // transistor run and the model write at the same moment.
  int step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 0;
      reg_en <= 1'b0;
      reg_we <= 1'b0;
      reg_addr <= '0;
      reg_wdata <= '0;
    end else begin
      reg_en <= 1'b0;
      reg_we <= 1'b0;
      if ($realtime >= StartNs && step < Writes) begin
        reg_en <= 1'b1;
        reg_we <= 1'b1;
        {reg_addr, reg_wdata} <= script[step];
        step <= step + 1;
      end
    end
  end

  // END OF RUN
  // A shorter period leaves the master late, so the decisions read late until the
  // master is back at lock, which the first reversal shows; the second reversal
  // starts the hold. A run that is not tracking at the step ends there.
  logic stepped, untracked_at_step, resettling, last_early;
  int   after_step, held, reversals;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stepped <= 1'b0;
      untracked_at_step <= 1'b0;
      resettling <= 1'b0;
      last_early <= 1'b0;
      after_step <= 0;
      held <= 0;
      reversals <= 0;
      done <= 1'b0;
    end else if (!stepped) begin
      if ($realtime >= StepNs) begin
        stepped <= 1'b1;
        untracked_at_step <= !tracking;
        done <= !tracking;
      end
    end else begin
      after_step <= after_step + 1;
      last_early <= early;
      if (after_step >= SkipCycles && early != last_early) reversals <= reversals + 1;
      if (reversals >= 2) resettling <= 1'b1;
      if (resettling) held <= held + 1;
      if (held >= HoldCycles || after_step >= MaxCycles) done <= 1'b1;
    end
  end

  // RUN LOG
  int log_file;

  initial log_file = $fopen("logic.log", "w");

  always @(posedge clk) begin
    $fwrite(log_file, "%0.3f %0d %b %0d %0d %b %b %b %b %b\n",
            $realtime, step, band, m_coarse, m_fine, early, tracking, locked, lost, done);
    $fflush(log_file);
  end

endmodule
