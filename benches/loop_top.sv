// Register sequence of the loop run around the DISTAL logic, for ngspice's d_cosim.
`timescale 1ns/1ps
module loop_top #(
  parameter int Band     = 1,
  parameter int Coarse   = 40,
  parameter int Fine     = 16,
  parameter int Kcal     = 256,   // 6.6 fixed point
  parameter int LockCnt  = 4,
  parameter int Word     = 64,
  parameter int WordWait = 6      // logic cycles from locked to the word write
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  output logic       band,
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
  output logic       cal_fail,
  output logic       ck_en,
  output logic       done          // word window over, the run can stop
);

  logic       reg_en, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;

  distal_logic logic_core (.*);

  // REGISTER WRITES
  // Preset in manual mode, then release. The word is written a few cycles after lock.
  localparam int Writes = 9;
  logic [11:0] script [Writes];
  assign script[0] = {4'd0, 8'h05};                  // enable, manual
  assign script[1] = {4'd3, 8'(Band)};
  assign script[2] = {4'd4, 8'(Coarse)};
  assign script[3] = {4'd5, 8'(Fine)};
  assign script[4] = {4'd6, 8'(Kcal & 255)};
  assign script[5] = {4'd7, 8'(Kcal >> 8)};
  assign script[6] = {4'd8, 8'(LockCnt)};
  assign script[7] = {4'd0, 8'h01};                  // release
  assign script[8] = {4'd1, 8'(Word)};

  localparam int Quiet     = 4;    // the logic's reset synchroniser runs on after rst_n rises
  localparam int AfterWord = 160;  // walk of two or three applications, then a window of three cycles

  int step, wait_count, log_file;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 0;
      wait_count <= 0;
      reg_en <= 1'b0;
      reg_we <= 1'b0;
      reg_addr <= '0;
      reg_wdata <= '0;
      done <= 1'b0;
    end else begin
      reg_en <= 1'b0;
      reg_we <= 1'b0;
      if (wait_count < Quiet && step == 0) begin
        wait_count <= wait_count + 1;
      end else if (step < Writes - 1 || (step == Writes - 1 && locked && wait_count == WordWait)) begin
        reg_en <= 1'b1;
        reg_we <= 1'b1;
        {reg_addr, reg_wdata} <= script[step];
        step <= step + 1;
        if (step == 0) wait_count <= 0;
      end else if (step == Writes - 1 && locked) begin
        wait_count <= wait_count + 1;
      end else if (step == Writes) begin
        wait_count <= wait_count + 1;
        done <= wait_count >= WordWait + AfterWord;
      end
    end
  end

  // RUN LOG
  initial log_file = $fopen("logic.log", "w");

  always @(posedge clk) begin
    $fwrite(log_file, "%0t %0d %b %0d %0d %0d %0d %0d %0d %b %b %b\n",
            $time, step, band, m_coarse, m_fine, s_coarse, s_fine, r_coarse, r_fine, ch_load, locked, lost);
    $fflush(log_file);
  end

endmodule
