// ENKOR model bench: calibration trace, code sweep and pedestal sweep

`timescale 1ns / 1ps

module enkor_model_bench;

  localparam real PERIOD = 5000.0;
  localparam real R_PIXEL = 1e9;
  localparam real LINE_SETTLE = 20000.0;

  // Controller and pixel
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic line_start = 1'b0;
  logic gain_low = 1'b0;
  logic selected = 1'b0;
  real  i_pedestal = 0.635e-6;
  real  i_column = 0.0;

  // Calibration logic and channel
  logic       cmp, rst, cmp_clk, h, g, cal_done, cal_range;
  logic [6:0] t, code;
  logic [3:0] b;
  real        i_dac, i_net, v_int, v_sum;

  enkor_cal logic_block (.*);

  enkor_channel channel (
      .rst, .cmp_clk, .t, .b, .h, .g, .i_column,
      .cmp, .i_dac, .i_net, .v_int, .v_sum
  );

  // A second channel for the code sweep, its lines set by the bench
  logic [6:0] sweep_t = '0;
  logic [3:0] sweep_b = '0;
  logic       sweep_cmp;
  real        sweep_i_dac, sweep_i_net, sweep_v_int, sweep_v_sum;

  enkor_channel code_channel (
      .rst(1'b1), .cmp_clk(1'b0), .t(sweep_t), .b(sweep_b), .h(1'b0), .g(1'b0), .i_column(0.0),
      .cmp(sweep_cmp), .i_dac(sweep_i_dac), .i_net(sweep_i_net), .v_int(sweep_v_int), .v_sum(sweep_v_sum)
  );

  // Clock as in the transistor bench, first rising edge at 2.5 us
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Follow the column with the pixel's 1 GOhm leak
  always @(negedge clk) i_column = (selected ? i_pedestal : 0.0) - channel.sum_now() / R_PIXEL;

  // Print every edge of the lines that reach the channel
  logic trace = 1'b0;
  always @(rst) if (trace) $display("edge %0.1f rst %0d", $realtime, rst);
  always @(cmp_clk) if (trace) $display("edge %0.1f cmp_clk %0d", $realtime, cmp_clk);
  always @(t) if (trace) $display("edge %0.1f t %0d", $realtime, t);
  always @(b) if (trace) $display("edge %0.1f b %0d", $realtime, b);
  always @(h) if (trace) $display("edge %0.1f h %0d", $realtime, h);

  // Print each strobe with the net current that it decides on
  int strobes = 0;
  always @(posedge cmp_clk) begin
    #1;
    strobes++;
    if (trace)
      $display("strobe %0d %0.1f %0d %.6e %.6f %0d", strobes, $realtime, code, i_net, v_int, cmp);
  end

  // Power up, start a search and read the first dark line
  // Times count from a clock period boundary, as from power-up in the
  // transistor bench: rst_n at 15 us, the dark row at 40 us, cal_start at
  // 135 us and the first line_start two cycles after cal_done.
  task automatic calibrate(output real residual);
    real start;
    rst_n = 1'b0;
    cal_start = 1'b0;
    line_start = 1'b0;
    selected = 1'b0;
    start = $realtime - $realtime % PERIOD;

    #(start + 15000.0 - $realtime) rst_n = 1'b1;
    #25000 selected = 1'b1;
    #95000 cal_start = 1'b1;
    #10000 cal_start = 1'b0;

    wait (cal_done);
    #(PERIOD * 2) line_start = 1'b1;
    #20000 line_start = 1'b0;
    wait (!rst);
    #(LINE_SETTLE);
    channel.update();
    residual = i_net;
  endtask

  // Select the run from plusargs
  string params;
  string mode;
  real   residual;
  real   from, to, step;

  initial begin
    if ($value$plusargs("params=%s", params)) begin
      channel.load_parameters(params);
      code_channel.load_parameters(params);
    end
    if (!$value$plusargs("mode=%s", mode)) mode = "calibrate";

    if (mode == "calibrate") begin
      void'($value$plusargs("iped=%f", i_pedestal));
      trace = 1'b1;
      calibrate(residual);
      $display("final %0.1f %0d %.6e %0d %0d", $realtime, code, residual, cal_done, cal_range);

    end else if (mode == "codes") begin
      // Step the DAC through every code, H off, and read its current
      for (int value = 0; value < 128; value++) begin
        sweep_t = 7'((1 << (value >> 4)) - 1);
        sweep_b = 4'(value & 15);
        #1000 $display("code %0d %.6e", value, sweep_i_dac);
      end

    end else if (mode == "sweep") begin
      // Calibrate at each pedestal of a dense sweep
      if (!$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to)
          || !$value$plusargs("step=%f", step))
        $fatal(1, "sweep needs +from, +to and +step");
      for (i_pedestal = from; i_pedestal <= to + step / 2; i_pedestal += step) begin
        calibrate(residual);
        $display("pedestal %.6e %0d %.6e %0d %0d", i_pedestal, code, residual, cal_done, cal_range);
      end

    end else $fatal(1, "unknown mode %s", mode);
    $finish;
  end

endmodule
