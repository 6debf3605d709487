`timescale 1ns/1ps

// DISTAL logic as seen by the analog part and the flow.
module distal_logic (
  input  logic       clk,         // ck_ctl, a quarter of the reference
  input  logic       rst_n,
  input  logic       early,       // pd_early, asynchronous to clk
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       band,        // b0, high in band 1
  output logic [7:0] line_en,
  output logic [5:0] m_coarse,    // binary taps, decoded after the holding registers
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
  output logic       ck_en        // RS-latch combiner enable
);

  distal_ctrl ctrl (
    .clk,
    .rst_n,
    .early,
    .reg_en,
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .band,
    .line_en,
    .m_coarse,
    .m_fine,
    .s_coarse,
    .s_fine,
    .r_coarse,
    .r_fine,
    .m_load,
    .ch_load,
    .cal,
    .locked,
    .lost,
    .cal_fail,
    .ck_en
  );

endmodule
