// ENKOR bank sequencer for ngspice's d_cosim
// d_cosim's Icarus shim reads each port's value as one 32-bit word. With
// enkor_bank_cal's 56-bit ports the transient stalled at the first trial,
// where more than 32 bits of t change at once, so t, b and code leave here
// as one port a column, in enkor_bank_cal's bit order.

`timescale 1ns / 1ps

module bank_cal_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       line_start,
    input  logic       gain_low,
    input  logic [7:0] cmp,
    output logic       rst,
    output logic       cmp_clk,
    output logic [6:0] t_7,
    output logic [6:0] t_6,
    output logic [6:0] t_5,
    output logic [6:0] t_4,
    output logic [6:0] t_3,
    output logic [6:0] t_2,
    output logic [6:0] t_1,
    output logic [6:0] t_0,
    output logic [3:0] b_7,
    output logic [3:0] b_6,
    output logic [3:0] b_5,
    output logic [3:0] b_4,
    output logic [3:0] b_3,
    output logic [3:0] b_2,
    output logic [3:0] b_1,
    output logic [3:0] b_0,
    output logic       h,
    output logic       g,
    output logic       bias_settle,
    output logic [6:0] code_7,
    output logic [6:0] code_6,
    output logic [6:0] code_5,
    output logic [6:0] code_4,
    output logic [6:0] code_3,
    output logic [6:0] code_2,
    output logic [6:0] code_1,
    output logic [6:0] code_0,
    output logic       cal_done,
    output logic [7:0] cal_range
);

  logic [55:0] t, code;
  logic [31:0] b;

  enkor_bank_cal sequencer (
      .clk, .rst_n, .cal_start, .line_start, .gain_low, .cmp, .rst, .cmp_clk, .t, .b, .h, .g,
      .bias_settle, .code, .cal_done, .cal_range
  );

  assign {t_7, t_6, t_5, t_4, t_3, t_2, t_1, t_0} = t;
  assign {b_7, b_6, b_5, b_4, b_3, b_2, b_1, b_0} = b;
  assign {code_7, code_6, code_5, code_4, code_3, code_2, code_1, code_0} = code;

endmodule
