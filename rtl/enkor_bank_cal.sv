// ENKOR bank sequencer: enkor_cal for the bank's eight columns
// Column c's bits are t[7c+6:7c], b[4c+3:4c] and code[7c+6:7c].

`timescale 1ns / 1ps

module enkor_bank_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        line_start,
    input  logic        gain_low,
    input  logic [ 7:0] cmp,
    output logic        rst,
    output logic        cmp_clk,
    output logic [55:0] t,
    output logic [31:0] b,
    output logic        h,
    output logic        g,
    output logic        bias_settle,
    output logic [55:0] code,
    output logic        cal_done,
    output logic [ 7:0] cal_range
);

  enkor_cal #(
      .COLUMNS(8)
  ) sequencer (
      .*
  );

endmodule
