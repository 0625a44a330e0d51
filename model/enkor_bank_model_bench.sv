// ENKOR bank model bench

`timescale 1ns / 1ps

module enkor_bank_model_bench;

  localparam int COLUMNS = 8;
  localparam real PERIOD = 5000.0;
  localparam real R_PIXEL = 1e9;
  localparam real LINE_SETTLE = 20000.0;
  localparam real TIME_LIMIT = 5e6;

  // Controller and pixels
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic line_start = 1'b0;
  logic gain_low = 1'b0;
  logic selected = 1'b0;
  real  pedestals[COLUMNS];

  // Sequencer
  logic [COLUMNS-1:0]   cmp, cal_range;
  logic                 rst, cmp_clk, h, g, bias_settle, cal_done;
  logic [7*COLUMNS-1:0] t, code;
  logic [4*COLUMNS-1:0] b;

  enkor_bank_cal sequencer (.*);

  // Columns
  // Each column copies its net current into net[] when the bench raises
  // read_columns, because a generate block cannot be indexed at run time.
  real  net[COLUMNS];
  event read_columns;

  for (genvar c = 0; c < COLUMNS; c++) begin : g_column
    real i_column = 0.0;
    real i_dac, i_net, v_int, v_sum;

    enkor_channel channel (
        .rst, .cmp_clk, .t(t[7*c+:7]), .b(b[4*c+:4]), .h, .g, .i_column,
        .cmp(cmp[c]), .i_dac, .i_net, .v_int, .v_sum
    );

    // Follow the column with the pixel's 1 GOhm leak
    always @(negedge clk) i_column = (selected ? pedestals[c] : 0.0) - channel.sum_now() / R_PIXEL;

    // Load this corner's block parameters
    string params;
    initial if ($value$plusargs("params=%s", params)) channel.load_parameters(params);

    always @(read_columns) begin
      channel.update();
      net[c] = i_net;
    end
  end

  // Clock as in the transistor bench, first rising edge at 2.5 us
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Stop a search that never ends
  initial begin
    #(TIME_LIMIT) $fatal(1, "enkor_bank_model_bench: no cal_done by %0.1f us", $realtime / 1000.0);
  end

  real pedestal;

  initial begin
    // Give each column its pedestal
    for (int c = 0; c < COLUMNS; c++) begin
      if (!$value$plusargs($sformatf("iped%0d=%%f", c), pedestal)) $fatal(1, "enkor_bank_model_bench: no +iped%0d", c);
      pedestals[c] = pedestal;
    end

    // Power up, start the search and read the first dark line
    // Times as in the channel's model bench: rst_n at 15 us, the dark row
    // at 40 us, cal_start at 135 us and the first line_start two cycles
    // after cal_done.
    #15000 rst_n = 1'b1;
    #25000 selected = 1'b1;
    #95000 cal_start = 1'b1;
    #10000 cal_start = 1'b0;

    wait (cal_done);
    #(PERIOD * 2) line_start = 1'b1;
    #20000 line_start = 1'b0;
    wait (!rst);
    #(LINE_SETTLE);
    ->read_columns;

    // Print the columns one step after they have copied their currents
    #0.001;
    for (int c = 0; c < COLUMNS; c++)
      $display("column %0d %.6e %0d %.6e %0d", c, pedestals[c], code[7*c+:7], net[c], cal_range[c]);
    $display("cal_done %0d", cal_done);
    $finish;
  end

endmodule
