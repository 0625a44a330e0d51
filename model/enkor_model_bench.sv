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
  logic       cmp, rst, cmp_clk, h, g, bias_settle, cal_done, cal_range;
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

  // A third channel for one line at a held code, its lines set by the bench
  logic       held_rst = 1'b1;
  logic       held_g = 1'b0;
  logic       held_h = 1'b0;
  logic [6:0] held_t = '0;
  logic [3:0] held_b = '0;
  real        held_i_column = 0.0;
  logic       held_cmp;
  real        held_i_dac, held_i_net, held_v_int, held_v_sum;

  enkor_channel held_channel (
      .rst(held_rst), .cmp_clk(1'b0), .t(held_t), .b(held_b), .h(held_h), .g(held_g), .i_column(held_i_column),
      .cmp(held_cmp), .i_dac(held_i_dac), .i_net(held_i_net), .v_int(held_v_int), .v_sum(held_v_sum)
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

  // Hold a code, release RST and read INT at two times after the release
  // The pixel's current follows the summing node through its 1 GOhm leak.
  task automatic held_line(input int value, input logic half, input logic low_gain, input real pedestal,
                           input real signal, input real release_at, input real read_a, input real read_b);
    held_t = 7'((1 << (value >> 4)) - 1);
    held_b = 4'(value & 15);
    held_h = half;
    held_g = low_gain;
    held_rst = 1'b1;
    held_i_column = pedestal + signal - held_channel.sum_now() / R_PIXEL;
    #(release_at) held_rst = 1'b0;
    while ($realtime < release_at + read_b) begin
      #(100.0) held_i_column = pedestal + signal - held_channel.sum_now() / R_PIXEL;
      if ($realtime == release_at + read_a || $realtime == release_at + read_b) begin
        held_channel.update();
        $display("held %0.1f %.9f %.6e", $realtime - release_at, held_v_int, held_i_net);
      end
    end
  endtask

  // Select the run from plusargs
  string params;
  string mode;
  real   residual;
  real   from, to, step;
  int    value, half, low_gain;
  real   signal, release_at, read_a, read_b;

  initial begin
    if ($value$plusargs("params=%s", params)) begin
      channel.load_parameters(params);
      code_channel.load_parameters(params);
      held_channel.load_parameters(params);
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

    end else if (mode == "line") begin
      // One line at a held code, as the low-gain line on transistors
      if (!$value$plusargs("code=%d", value) || !$value$plusargs("half=%d", half)
          || !$value$plusargs("gain_low=%d", low_gain) || !$value$plusargs("iped=%f", i_pedestal)
          || !$value$plusargs("isig=%f", signal) || !$value$plusargs("release=%f", release_at)
          || !$value$plusargs("read_a=%f", read_a) || !$value$plusargs("read_b=%f", read_b))
        $fatal(1, "line needs +code, +half, +gain_low, +iped, +isig, +release, +read_a and +read_b");
      held_line(value, half[0], low_gain[0], i_pedestal, signal, release_at, read_a, read_b);

    end else $fatal(1, "unknown mode %s", mode);
    $finish;
  end

endmodule
