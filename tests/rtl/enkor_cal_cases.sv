// Sequence cases of enkor_cal from the second plan review (C2, C3, C4)
// A behavioural comparator stands in for the channel: a trial keeps its bit
// while the trial code is at or below the pedestal code TARGET. The bench
// prints "failures = N" and one line per failed check.

`timescale 1ns / 1ps

module enkor_cal_cases;

  localparam real PERIOD = 5000.0;  // 200 kHz clock

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_start = 1'b0;
  logic       line_start = 1'b0;
  logic       cmp;
  logic       rst, cmp_clk, h, cal_done, cal_range;
  logic [6:0] t, code;
  logic [3:0] b;

  int         target;
  int         failures = 0;
  int         done_rises;
  int         rst_rises;

  enkor_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // INT ends below VREF while the DAC sinks no more than the pedestal
  assign cmp = (int'(code) <= target);

  logic cal_done_q = 1'b0;
  logic rst_q = 1'b1;
  always @(posedge clk) begin
    cal_done_q <= cal_done;
    rst_q      <= rst;
    if (cal_done && !cal_done_q) done_rises++;
    if (rst && !rst_q) rst_rises++;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0t ns", what, $time);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  // Count the cycles, up to limit, for which RST stays at level
  task automatic rst_cycles(input logic level, input int limit, output int n);
    n = 0;
    while (rst === level && n < limit) begin
      cycles(1);
      n++;
    end
  endtask

  // Raise cal_start at a row boundary and wait for cal_done, checking that
  // RST stays high from rst_n release until the first trial releases it
  task automatic search(input int pedestal, input int hold_cycles);
    int waited;
    target = pedestal;
    cal_start = 1'b1;
    waited = 0;
    // A search clears cal_done within the synchroniser's delay
    while (cal_done && waited < 5) begin
      cycles(1);
      waited++;
      if (hold_cycles > 0 && waited == hold_cycles) cal_start = 1'b0;
    end
    if (cal_done) fail($sformatf("cal_start edge started no search for %0d", pedestal));
    while (!cal_done && waited < 400) begin
      cycles(1);
      waited++;
      if (hold_cycles > 0 && waited == hold_cycles) cal_start = 1'b0;
    end
    if (!cal_done) fail($sformatf("no cal_done for pedestal code %0d", pedestal));
    if (hold_cycles == 0) begin
      // Controller holds cal_start past cal_done, then drops it
      cycles(100);
      cal_start = 1'b0;
    end
  endtask

  initial begin
    int held;
    int latency;

    target = 0;

    // C2: RST is high from rst_n until the first trial, across a long wait
    cycles(3);
    rst_n = 1'b1;
    repeat (300) begin
      cycles(1);
      if (rst !== 1'b1) fail("RST low before cal_start");
      if (cal_done !== 1'b0) fail("cal_done before any search");
    end
    target = 100;
    cal_start = 1'b1;
    rst_cycles(1'b1, 10, latency);
    if (latency < 3) fail($sformatf("first trial released RST after %0d cycles", latency));
    cal_start = 1'b0;
    while (!cal_done) cycles(1);
    if (code !== 7'd100) fail($sformatf("search gave %0d for 100", code));
    if (h !== 1'b1) fail("H off after the search");

    // Search results across the range, with cal_range at the ends
    for (int k = 0; k < 6; k++) begin
      int want;
      want = (k == 0) ? 0 : (k == 1) ? 1 : (k == 2) ? 63 : (k == 3) ? 64 : (k == 4) ? 126 : 127;
      cycles(5);
      search(want, 1);
      if (code !== want[6:0]) fail($sformatf("search gave %0d for %0d", code, want));
      if (cal_range !== ((want == 0) || (want == 127)))
        fail($sformatf("cal_range %0b for %0d", cal_range, want));
      if (int'(t) != ((1 << want[6:4]) - 1) || b !== want[3:0])
        fail($sformatf("decoder t %b b %b for %0d", t, b, want));
    end

    // C4: cal_start held high past cal_done starts no second search
    cycles(5);
    done_rises = 0;
    search(42, 0);
    if (done_rises != 1) fail($sformatf("%0d searches from one held cal_start", done_rises));
    if (cal_done !== 1'b1 || code !== 7'd42) fail("held cal_start changed the code");
    target = 90;  // exposed rows would move a second search
    rst_rises = 0;
    cycles(200);
    if (rst_rises != 0 || code !== 7'd42) fail("activity after cal_done without line_start");

    // C3: each line's RST follows line_start at any phase after the search
    for (int phase = 0; phase < 40; phase += 3) begin
      cycles(5);
      search(77, 1);
      // Rows may change at any time until the first line: RST stays high
      repeat (phase) begin
        cycles(1);
        if (rst !== 1'b1) fail($sformatf("phase %0d: RST released before line_start", phase));
      end
      // RST is still high from the search; the first line releases it
      line_start = 1'b1;
      rst_cycles(1'b1, 10, latency);
      line_start = 1'b0;
      if (latency != 5) fail($sformatf("phase %0d: first line released RST after %0d cycles", phase, latency));
      // Two more lines, 40 cycles apart: RST rises within 3 cycles of the
      // edge and is held for 2 cycles
      repeat (2) begin
        cycles(40 - 1 - latency);
        line_start = 1'b1;
        rst_cycles(1'b0, 6, latency);
        if (latency != 3) fail($sformatf("phase %0d: RST %0d cycles after line_start", phase, latency));
        rst_cycles(1'b1, 10, held);
        if (held != 2) fail($sformatf("phase %0d: RST held %0d cycles", phase, held));
        line_start = 1'b0;
        latency = latency + held;
      end
      if (code !== 7'd77) fail($sformatf("phase %0d: code %0d after lines", phase, code));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
