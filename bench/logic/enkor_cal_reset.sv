// ENKOR logic reset test

`timescale 1ns / 1ps

module enkor_cal_reset #(
    parameter int COLUMNS = 1
);

  localparam real PERIOD = 5000.0;
  localparam int OUTPUT_BITS = 6 + 19 * COLUMNS;

  // Controller and pedestal
  // rst_n is low from time 0 without an edge, as ngspice's d_cosim gives it,
  // so the first rising clock edge must take the logic out of X.
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic line_start = 1'b0;
  logic gain_low = 1'b0;
  real  i_pedestal = 0.635e-6;

  // Calibration logic for COLUMNS columns, each with a channel model at the
  // same pedestal
  logic [COLUMNS-1:0]   cmp, cal_range;
  logic                 rst, cmp_clk, h, g, bias_settle, cal_done;
  logic [7*COLUMNS-1:0] t, code;
  logic [4*COLUMNS-1:0] b;

  enkor_cal #(
      .COLUMNS(COLUMNS)
  ) logic_block (
      .*
  );

  for (genvar c = 0; c < COLUMNS; c++) begin : g_column
    real i_dac, i_net, v_int, v_sum;

    enkor_channel channel (
        .rst, .cmp_clk, .t(t[7*c+:7]), .b(b[4*c+:4]), .h, .g, .i_column(i_pedestal),
        .cmp(cmp[c]), .i_dac, .i_net, .v_int, .v_sum
    );
  end

  always #(PERIOD / 2) clk = ~clk;

  // Count unknown output bits 1 ns after every rising clock edge
  // BIAS_SETTLE low while rst_n is low is counted with them, because the
  // bank's gate line would then stay on its slow filter from power-up.
  int unknown = 0;
  int unset = 0;
  int checks = 0;

  always @(posedge clk) begin
    #1;
    unknown += $countbits({rst, cmp_clk, t, b, h, g, bias_settle, code, cal_done, cal_range}, 'x, 'z);
    if (rst_n === 1'b0 && bias_settle !== 1'b1) unset++;
    checks++;
  end

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic line();
    line_start = 1'b1;
    cycles(4);
    line_start = 1'b0;
    cycles(36);
  endtask

  // One-cycle pulse on cal_start
  task automatic start();
    cal_start = 1'b1;
    cycles(1);
    cal_start = 1'b0;
  endtask

  initial begin
    // Hold reset with the clock running
    cycles(10);
    rst_n = 1'b1;
    cycles(20);

    // Search and read two lines, the second at low gain
    start();
    cycles(170);
    line();
    gain_low = 1'b1;
    line();

    // Reset inside a second search, then search again
    i_pedestal = 1.205e-6;
    start();
    cycles(60);
    #1000 rst_n = 1'b0;
    cycles(5);
    rst_n = 1'b1;
    cycles(10);
    start();
    cycles(170);

    $display("reset test with %0d column(s): %0d checks of %0d output bits, search ended with codes %h", COLUMNS, checks,
             OUTPUT_BITS, code);
    $display("BIAS_SETTLE off its reset value in %0d checks in reset", unset);
    $display("unknown_outputs = %0d", unknown + unset);
    $finish;
  end

endmodule
