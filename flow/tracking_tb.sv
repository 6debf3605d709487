`timescale 1ns/1ps

// Cold start to tracking of the logic around a behavioural master path, for the activity of the power figure.
module tracking_tb;

  // LOOP
  localparam real ReferencePs = 2500.0;   // 400 MHz
  localparam real CellPs      = 68.0;     // band 0 coarse cell, K = 6.8 fine steps
  localparam real BandRatio   = 2.1;
  localparam real FinePs      = 10.0;
  localparam real CalPs       = 200.0;    // 20 heavy replica cells
  localparam real HighPs      = ReferencePs / 2;

  // RUN LENGTH, in logic cycles
  localparam int ResetCycles  = 4;
  localparam int WriteCycle   = 8;
  localparam int LockLimit    = 3000;
  localparam int WindowCycles = 1000;
  localparam int Word         = 64;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early = 1'b0;
  logic       reg_en = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic       band;
  logic [7:0] line_en;
  logic [5:0] m_coarse, s_coarse, r_coarse;
  logic [4:0] m_fine, s_fine, r_fine;
  logic       m_load, ch_load, cal, locked, lost, cal_fail, ck_en;

  distal_logic dut (.*);

  always #5 clk = !clk;

  // MASTER PATH
  // The holding register takes the master code on the path's edges while m_load is high. The
  // detector reads early while the master edge leads the next replica edge by less than the
  // master's high time. Both act on the falling edge of clk, half a cycle from the logic's edges.
  logic [5:0] held_coarse = '0;
  logic [4:0] held_fine = '0;
  real        delay_ps, lead_ps;

  always @(negedge clk) begin
    if (m_load === 1'b1) begin
      held_coarse = m_coarse;
      held_fine   = m_fine;
    end
    delay_ps = held_coarse * (band === 1'b1 ? CellPs * BandRatio : CellPs) + held_fine * FinePs
             - (cal === 1'b1 ? CalPs : 0.0);
    lead_ps  = ReferencePs - delay_ps;
    while (lead_ps < 0.0) lead_ps = lead_ps + ReferencePs;
    while (lead_ps >= ReferencePs) lead_ps = lead_ps - ReferencePs;
    early <= lead_ps < HighPs;
  end

  // SEQUENCE
  // Every input changes on the falling edge of clk and every output is sampled there, so the RTL
  // and the routed netlist, whose registers switch a unit delay after the edge, read alike.
  int        cycle = 0;
  int        lock_cycle = -1;
  int        cal_rises = 0;
  int        lock_drops = 0;
  logic      cal_last = 1'b0;
  logic      locked_last = 1'b0;
  bit [63:0] signature = 64'd0;
  logic [51:0] outputs;

  assign outputs = {reg_rdata, band, line_en, m_coarse, m_fine, s_coarse, s_fine, r_coarse, r_fine,
                    m_load, ch_load, cal, locked, lost, cal_fail, ck_en};

  task automatic write(input logic [3:0] address, input logic [7:0] value);
    reg_en    <= 1'b1;
    reg_we    <= 1'b1;
    reg_addr  <= address;
    reg_wdata <= value;
    @(negedge clk);
    reg_en    <= 1'b0;
    reg_we    <= 1'b0;
  endtask

  initial begin
    repeat (ResetCycles) @(negedge clk);
    rst_n <= 1'b1;
    repeat (WriteCycle) @(negedge clk);
    write(4'd1, 8'(Word));
    write(4'd0, 8'h01);
  end

  always @(negedge clk) begin
    cycle <= cycle + 1;
    if (cal === 1'b1 && cal_last !== 1'b1) cal_rises <= cal_rises + 1;
    cal_last <= cal;

    if (lock_cycle < 0) begin
      if (locked === 1'b1) begin
        lock_cycle = cycle;
        $dumpfile("tracking.vcd");
        $dumpvars(0, dut);
      end else if (cycle >= LockLimit) begin
        $display("locked never rose within %0d logic cycles", LockLimit);
        $fatal(1);
      end
    end else begin
      if (locked_last === 1'b1 && locked !== 1'b1) lock_drops <= lock_drops + 1;
      if ($isunknown(outputs)) begin
        $display("unknown output %b at cycle %0d", outputs, cycle);
        $fatal(1);
      end
      signature <= {signature[62:0], 1'b0} ^ {signature[63], 11'd0, outputs};
      if (cycle == lock_cycle + WindowCycles) finish();
    end
    locked_last <= locked;
  end

  task automatic finish();
    $dumpflush;
    $display("lock_cycle = %0d", lock_cycle);
    $display("cal_rises = %0d", cal_rises);
    $display("lock_drops = %0d", lock_drops);
    $display("window_cycles = %0d", WindowCycles);
    $display("band = %0d", band);
    $display("master = %0d %0d", m_coarse, m_fine);
    $display("set = %0d %0d", s_coarse, s_fine);
    $display("reset = %0d %0d", r_coarse, r_fine);
    $display("signature = %016h", signature);
    if (cal_rises == 0) begin
      $display("the logic locked without a calibration");
      $fatal(1);
    end
    if (lock_drops != 0) begin
      $display("locked fell %0d times in the window", lock_drops);
      $fatal(1);
    end
    $finish;
  endtask

endmodule
