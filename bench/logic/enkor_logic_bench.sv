// ENKOR logic bench

`timescale 1ns / 1ps

module enkor_logic_bench;

  localparam real PERIOD = 5000.0;
  localparam real MARGIN = 1e-9;
  localparam int TRIALS = 7;
  localparam int RESET_CYCLES = 2;
  localparam int RELEASE_CYCLES = 20;
  localparam int LINE_CYCLES = 40;
  localparam int LINE_EDGES = 7;
  localparam int WINDOW = 256;

  // Controller and pedestal
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic line_start = 1'b0;
  logic gain_low = 1'b0;
  real  i_pedestal = 0.0;

  // Calibration logic and channel
  logic       cmp, rst, cmp_clk, h, g, bias_settle, cal_done, cal_range;
  logic [6:0] t, code;
  logic [3:0] b;
  real        i_dac, i_net, v_int, v_sum;

  enkor_cal logic_block (.*);

  enkor_channel channel (
      .rst, .cmp_clk, .t, .b, .h, .g, .i_column(i_pedestal),
      .cmp, .i_dac, .i_net, .v_int, .v_sum
  );

  always #(PERIOD / 2) clk = ~clk;

  // Failures
  string scenario = "start";
  int    failures = 0;

  function automatic void fail(input string what);
    failures++;
    $display("FAIL %s: %s at %0.1f us", scenario, what, $realtime / 1000.0);
  endfunction

  // Count strobes, each while RST is released
  int strobes = 0;

  always @(posedge cmp_clk) begin
    strobes++;
    if (rst !== 1'b0) fail("CMP_CLK strobed while RST held");
  end

  // Check that the code and H change only while RST is held
  // The sample is taken 1 ns late because the code leaves on the same clock
  // edge as the rising RST.
  always @(t or b or h) begin
    #1;
    if (rst !== 1'b1) fail($sformatf("code %0d and H %b applied while RST low", code, h));
  end

  // Check that G moves only inside a reset
  // RST must have risen a whole cycle before the edge and still be high just
  // after it. The step out of X at reset is not an edge.
  realtime rst_rise = 0.0;
  logic    g_last = 1'bx;
  int      gain_edges = 0;

  always @(posedge rst) rst_rise = $realtime;

  always @(g) begin
    realtime moment;
    logic    previous;
    moment = $realtime;
    previous = g_last;
    g_last = g;
    if (previous !== 1'bx && g === 1'bx) fail("G unknown");
    if (previous !== 1'bx && g !== 1'bx) begin
      gain_edges++;
      #1;
      if (rst !== 1'b1 || rst_rise > moment - PERIOD)
        fail($sformatf("G %b with RST %b, which rose %0.1f us before", g, rst, (moment - rst_rise) / 1000.0));
    end
  end

  // Check BIAS_SETTLE 1 ns after every falling clock edge
  // It must be high from rst_n until the code first moves, on the edge that
  // starts the first trial, and low from then on until the next rst_n. A run
  // of wrong cycles is reported once.
  logic settle_wanted = 1'b1;
  logic settle_wrong = 1'b0;
  logic settle_last = 1'bx;
  int   settle_falls = 0;

  always @(negedge rst_n) settle_wanted = 1'b1;

  always @(code) if (rst_n === 1'b1) settle_wanted = 1'b0;

  always @(negedge clk) begin
    #1;
    if (settle_last === 1'b1 && bias_settle === 1'b0) settle_falls++;
    settle_last = bias_settle;
    if (bias_settle !== settle_wanted) begin
      if (!settle_wrong) fail($sformatf("BIAS_SETTLE %b, not %b", bias_settle, settle_wanted));
      settle_wrong = 1'b1;
    end else begin
      settle_wrong = 1'b0;
    end
  end

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  // DAC lines of a code, T6 to T0 and B3 to B0
  function automatic logic [10:0] lines_of(input int value);
    return {7'((1 << (value >> 4)) - 1), 4'(value & 15)};
  endfunction

  function automatic logic decoded();
    return t === 7'((1 << code[6:4]) - 1) && b === code[3:0];
  endfunction

  // Search the model's own DAC currents with H off
  function automatic int ideal_code(input real pedestal);
    int   kept;
    int   trial;
    real  current;
    kept = 0;
    for (int k = 0; k < TRIALS; k++) begin
      trial = kept | (64 >> k);
      current = channel.dac_current(lines_of(trial), 1'b0, channel.v_ref);
      if (pedestal - current < MARGIN && current - pedestal < MARGIN)
        fail($sformatf("pedestal %.4g A lies within 1 nA of code %0d, so rounding would decide", pedestal, trial));
      if (pedestal > current) kept = trial;
    end
    return kept;
  endfunction

  function automatic logic ideal_decision(input real pedestal, input int trial);
    return pedestal > channel.dac_current(lines_of(trial), 1'b0, channel.v_ref);
  endfunction

  // Samples of one search, one each cycle at the falling clock edge
  logic       seen_rst[WINDOW];
  logic       seen_strobe[WINDOW];
  logic       seen_cmp[WINDOW];
  logic       seen_h[WINDOW];
  logic       seen_g[WINDOW];
  logic       seen_done[WINDOW];
  logic       seen_range[WINDOW];
  logic       seen_decoded[WINDOW];
  logic [6:0] seen_code[WINDOW];
  int         length;

  task automatic take(input int index);
    seen_rst[index] = rst;
    seen_strobe[index] = cmp_clk;
    seen_cmp[index] = cmp;
    seen_h[index] = h;
    seen_g[index] = g;
    seen_done[index] = cal_done;
    seen_range[index] = cal_range;
    seen_decoded[index] = decoded();
    seen_code[index] = code;
  endtask

  // Raise cal_start and check the search that follows
  // hold gives the cycles after which cal_start falls, 0 leaves it high.
  task automatic search(input real pedestal, input int hold);
    logic [8:0] previous;
    logic       held;
    int         waited;
    int         first_strobe;
    int         index;
    int         high;
    int         low;
    int         trial_strobes;
    int         trial;
    int         kept;
    int         expected;
    int         result;
    logic       decision;
    logic [6:0] decisions;
    logic       wanted_range;
    logic       gain_before;

    i_pedestal = pedestal;
    expected = ideal_code(pedestal);
    previous = {code, h, cal_done};
    gain_before = g;
    held = rst;
    first_strobe = strobes;
    cal_start = 1'b1;

    // Wait for the synchronised edge, RST kept if held
    waited = 0;
    do begin
      cycles(1);
      waited++;
      if (waited == hold) cal_start = 1'b0;
      if (held === 1'b1 && rst !== 1'b1) fail("RST released before the first trial");
    end while ({code, h, cal_done} === previous && waited < 6);
    if ({code, h, cal_done} === previous) begin
      fail($sformatf("no search started for %.4g A", pedestal));
      return;
    end
    if (waited < 2 || waited > 3) fail($sformatf("search started %0d cycles after cal_start", waited));

    // Sample up to cal_done
    length = 0;
    take(length++);
    while (cal_done !== 1'b1 && length < WINDOW) begin
      cycles(1);
      waited++;
      if (waited == hold) cal_start = 1'b0;
      take(length++);
    end
    if (cal_done !== 1'b1) begin
      fail($sformatf("no cal_done for %.4g A", pedestal));
      return;
    end

    // Check each trial
    index = 0;
    kept = 0;
    decisions = '0;
    for (int k = 0; k < TRIALS && index < length - 1; k++) begin
      trial = kept | (64 >> k);
      if (seen_code[index] !== 7'(trial))
        fail($sformatf("trial %0d at code %0d, not %0d", k + 1, seen_code[index], trial));

      // Hold RST with the trial code
      high = 0;
      while (index < length - 1 && seen_rst[index] === 1'b1) begin
        if (seen_code[index] !== 7'(trial)) fail($sformatf("code moved during trial %0d", k + 1));
        index++;
        high++;
      end
      if (high != RESET_CYCLES) fail($sformatf("RST held %0d cycles at trial %0d", high, k + 1));

      // Release RST and take one strobe
      low = 0;
      trial_strobes = 0;
      decision = 1'bx;
      while (index < length - 1 && seen_rst[index] === 1'b0) begin
        if (seen_code[index] !== 7'(trial)) fail($sformatf("code moved while RST low at trial %0d", k + 1));
        if (seen_strobe[index] === 1'b1) begin
          trial_strobes++;
          decision = seen_cmp[index];
          if (seen_g[index] !== 1'b0) fail($sformatf("G %b at the strobe of trial %0d", seen_g[index], k + 1));
        end
        index++;
        low++;
      end
      if (low != RELEASE_CYCLES) fail($sformatf("RST released %0d cycles at trial %0d", low, k + 1));
      if (trial_strobes != 1) fail($sformatf("%0d strobes at trial %0d", trial_strobes, k + 1));
      if (decision !== ideal_decision(pedestal, trial))
        fail($sformatf("CMP %b at trial %0d (code %0d) for %.4g A", decision, k + 1, trial, pedestal));

      decisions[6-k] = decision;
      if (decision === 1'b1) kept = trial;
    end
    if (index != length - 1) fail($sformatf("search did not end after %0d trials", TRIALS));
    if (strobes - first_strobe != TRIALS) fail($sformatf("%0d strobes in the search", strobes - first_strobe));

    // Check the whole window
    for (int i = 0; i < length; i++) begin
      if (seen_decoded[i] !== 1'b1) fail($sformatf("t and b do not decode code %0d", seen_code[i]));
      if (i < length - 1 && (seen_h[i] !== 1'b0 || seen_done[i] !== 1'b0 || seen_range[i] !== 1'b0)) begin
        fail($sformatf("H %b, cal_done %b, cal_range %b during the search", seen_h[i], seen_done[i], seen_range[i]));
        break;
      end
    end

    // Check that G falls, if high, one cycle into the first trial
    if (seen_g[0] !== gain_before) fail($sformatf("G %b at the start of the search, was %b", seen_g[0], gain_before));
    for (int i = 1; i < length; i++) begin
      if (seen_g[i] !== 1'b0) begin
        fail($sformatf("G %b in cycle %0d of the search", seen_g[i], i));
        break;
      end
    end

    // Check the result
    result = int'(code);
    wanted_range = (result == 127 && decisions == 7'h7f) || (result == 0 && decisions == 7'h00);
    if (result != kept) fail($sformatf("code %0d after the search, decisions keep %0d", result, kept));
    if (result != expected) fail($sformatf("code %0d for %.4g A, the ideal search gives %0d", result, pedestal, expected));
    if (cal_range !== wanted_range) fail($sformatf("cal_range %b at code %0d", cal_range, result));
    if (h !== 1'b1 || rst !== 1'b1 || g !== 1'b0) fail($sformatf("H %b, RST %b and G %b at cal_done", h, rst, g));
  endtask

  // Check that nothing moves: RST held, no strobe, outputs kept
  task automatic quiet(input int n, input string what);
    logic [10:0] previous;
    int          first_strobe;
    int          moved;
    previous = {code, h, g, cal_done, cal_range};
    first_strobe = strobes;
    moved = 0;
    if (rst !== 1'b1) moved++;
    repeat (n) begin
      cycles(1);
      if (rst !== 1'b1 || {code, h, g, cal_done, cal_range} !== previous) moved++;
    end
    if (moved > 0) fail($sformatf("%s: RST released or outputs moved in %0d of %0d cycles", what, moved, n + 1));
    if (strobes != first_strobe) fail($sformatf("%s: %0d strobes", what, strobes - first_strobe));
  endtask

  // Raise line_start offset ns after a falling clock edge, record RST and G
  // after each of the next rising edges, and return at the falling edge
  // that ends the line's eighth cycle
  task automatic line(input real offset, output logic [LINE_EDGES-1:0] pattern, output logic [LINE_EDGES-1:0] gains);
    real start;
    start = $realtime;
    #(offset) line_start = 1'b1;
    pattern = '0;
    gains = '0;
    repeat (LINE_EDGES) begin
      @(posedge clk);
      #1;
      pattern = {pattern[LINE_EDGES-2:0], rst};
      gains = {gains[LINE_EDGES-2:0], g};
    end
    #(start + 8 * PERIOD - $realtime) line_start = 1'b0;
  endtask

  // Run lines after a search and check their RST and G
  // G takes gain_low on the edge that ends the first RST cycle, the fourth
  // rising edge after line_start.
  task automatic lines(input int count, input real offset, input string what);
    logic [LINE_EDGES-1:0] pattern;
    logic [LINE_EDGES-1:0] wanted;
    logic [LINE_EDGES-1:0] gains;
    logic [LINE_EDGES-1:0] wanted_gains;
    logic [7:0]            previous;
    int                    first_strobe;
    int                    held;
    int                    moved;
    previous = {code, h};
    first_strobe = strobes;
    for (int n = 0; n < count; n++) begin
      wanted = (n == 0) ? 7'b1111000 : 7'b0011000;
      wanted_gains = {{3{g}}, {4{gain_low}}};
      line(offset, pattern, gains);
      if (pattern !== wanted)
        fail($sformatf("%s: RST %b after line_start %0d, not %b", what, pattern, n + 1, wanted));
      if (gains !== wanted_gains)
        fail($sformatf("%s: G %b after line_start %0d, not %b", what, gains, n + 1, wanted_gains));
      held = 0;
      moved = 0;
      repeat (LINE_CYCLES - 8) begin
        if (rst !== 1'b0) held++;
        if (g !== gain_low) moved++;
        cycles(1);
      end
      if (held > 0) fail($sformatf("%s: RST high in %0d cycles of line %0d", what, held, n + 1));
      if (moved > 0) fail($sformatf("%s: G off gain_low in %0d cycles of line %0d", what, moved, n + 1));
    end
    if ({code, h} !== previous) fail($sformatf("%s: code %0d and H %b after the lines", what, code, h));
    if (strobes != first_strobe) fail($sformatf("%s: %0d strobes during lines", what, strobes - first_strobe));
  endtask

  // Run lines at the gains in settings
  // Line n runs at settings[3-n], and gain_low moves to the next line's
  // setting change cycles after the line's eighth. G must keep the line's own
  // setting to the end of the line, and INT must ramp on the matching
  // feedback capacitance.
  task automatic gain_lines(input logic [3:0] settings, input int count, input int change, input real offset);
    logic [LINE_EDGES-1:0] pattern;
    logic [LINE_EDGES-1:0] gains;
    logic [LINE_EDGES-1:0] wanted;
    logic [LINE_EDGES-1:0] wanted_gains;
    logic                  setting;
    int                    moved;
    real                   v_first;
    real                   t_first;
    real                   ramp;
    real                   expected;
    gain_low = settings[3];
    for (int n = 0; n < count; n++) begin
      setting = settings[3-n];
      wanted = rst === 1'b1 ? 7'b1111000 : 7'b0011000;
      wanted_gains = {{3{g}}, {4{setting}}};
      line(offset, pattern, gains);
      if (pattern !== wanted) fail($sformatf("RST %b after line_start %0d, not %b", pattern, n + 1, wanted));
      if (gains !== wanted_gains)
        fail($sformatf("G %b after line_start %0d at gain_low %b, not %b", gains, n + 1, setting, wanted_gains));

      // Move gain_low in mid-line
      moved = 0;
      v_first = channel.int_now();
      t_first = $realtime;
      for (int k = 0; k < LINE_CYCLES - 8; k++) begin
        if (k == change && n < count - 1) gain_low = settings[2-n];
        if (k == RELEASE_CYCLES) begin
          ramp = v_first - channel.int_now();
          expected = channel.i_net * ($realtime - t_first) * 1e-9 / (setting ? channel.c_f_low : channel.c_f);
          if (ramp - expected > 1e-6 || expected - ramp > 1e-6)
            fail($sformatf("INT ramped %.4g V at G %b in line %0d, not %.4g V", ramp, setting, n + 1, expected));
        end
        if (rst !== 1'b0 || g !== setting) moved++;
        cycles(1);
      end
      if (moved > 0) fail($sformatf("RST or G moved in %0d cycles of line %0d at G %b", moved, n + 1, setting));
    end
  endtask

  // Interrupt a search with rst_n and check that nothing restarts
  task automatic interrupt(input logic keep_start);
    int first_strobe;
    i_pedestal = 0.905e-6;
    cal_start = 1'b1;
    cycles(1);
    if (!keep_start) cal_start = 1'b0;

    // Assert rst_n between clock edges inside the third trial
    cycles(3 + 2 * (RESET_CYCLES + RELEASE_CYCLES) + 10);
    if (rst !== 1'b0) fail("the search was not in its third trial");
    #1000 rst_n = 1'b0;
    #1;
    if (rst !== 1'b1 || cmp_clk !== 1'b0 || code !== 7'd0 || h !== 1'b0 || g !== 1'b0 || bias_settle !== 1'b1 || cal_done !== 1'b0 || cal_range !== 1'b0)
      fail($sformatf("rst_n left RST %b, CMP_CLK %b, code %0d, H %b, G %b, BIAS_SETTLE %b, cal_done %b",
                     rst, cmp_clk, code, h, g, bias_settle, cal_done));
    cycles(1);
    quiet(10, "rst_n low");

    // Release reset and wait for a new edge
    rst_n = 1'b1;
    quiet(200, keep_start ? "after reset with cal_start held" : "after reset");
    cal_start = 1'b0;
    quiet(5, "cal_start low");
    search(0.635e-6, 1);
  endtask

  real pedestals[10] = '{0.0, 5e-9, 15e-9, 0.205e-6, 0.635e-6, 0.645e-6, 1.205e-6, 1.265e-6, 1.3e-6, 2e-6};
  real offsets[4] = '{0.0, 1000.0, 3500.0, 4000.0};
  logic [6:0] searched;

  // Stop a run that hangs
  initial begin
    #(1e8) $fatal(1, "enkor_logic_bench: time-out");
  end

  initial begin
    // RST held from rst_n until the first trial
    scenario = "reset";
    repeat (3) begin
      cycles(1);
      if (rst !== 1'b1) fail("RST low while rst_n is low");
    end
    rst_n = 1'b1;
    if (code !== 7'd0 || h !== 1'b0 || g !== 1'b0 || bias_settle !== 1'b1 || cal_done !== 1'b0 || cal_range !== 1'b0)
      fail($sformatf("code %0d, H %b, G %b, BIAS_SETTLE %b, cal_done %b, cal_range %b after reset",
                     code, h, g, bias_settle, cal_done, cal_range));
    quiet(300, "before cal_start");
    search(1.005e-6, 1);

    // Pedestals across and beyond the range
    scenario = "pedestals";
    foreach (pedestals[k]) begin
      cycles(5);
      search(pedestals[k], 1);
      if (cal_range !== 1'b1) begin
        lines(1, 0.0, "first line");
        if (channel.i_net > channel.i_half + 1e-15 || -channel.i_net > channel.i_half + 1e-15)
          fail($sformatf("residual %.3g A with H for %.4g A", channel.i_net, pedestals[k]));
      end
    end

    // cal_start held past cal_done
    scenario = "cal_start held";
    cycles(5);
    search(0.425e-6, 0);
    quiet(100, "cal_start held");
    cal_start = 1'b0;

    // Move the pedestal, as exposed rows would
    i_pedestal = 0.905e-6;
    quiet(200, "no line_start");

    // cal_start already high at reset
    scenario = "cal_start high at reset";
    lines(1, 0.0, "line before reset");
    rst_n = 1'b0;
    cal_start = 1'b1;
    cycles(5);
    rst_n = 1'b1;
    quiet(200, "cal_start high since reset");
    cal_start = 1'b0;
    quiet(5, "cal_start low");
    search(0.325e-6, 1);

    // line_start at several phases after the search
    scenario = "line phases";
    for (int phase = 0; phase < LINE_CYCLES; phase += 3) begin
      cycles(5);
      search(0.775e-6, 1);
      quiet(phase, $sformatf("%0d cycles before line_start", phase));
      lines(3, offsets[(phase / 3) % 4], $sformatf("phase %0d", phase));
    end

    // Second search from running lines and from the end of a search
    scenario = "second search";
    cycles(5);
    search(1.3e-6, 1);
    lines(2, 1000.0, "lines before the second search");
    cycles(10);
    search(0.635e-6, 1);
    quiet(20, "after the second search");
    search(0.205e-6, 1);

    // rst_n during a search
    scenario = "rst_n during a search";
    cycles(5);
    interrupt(1'b1);
    cycles(5);
    interrupt(1'b0);

    // gain_low moved in mid-line, at several cycles and line_start phases
    scenario = "gain in mid-line";
    cycles(5);
    search(0.635e-6, 1);
    i_pedestal = 0.655e-6;
    gain_lines(4'b1010, 4, 0, 0.0);
    gain_lines(4'b1100, 4, 15, 1000.0);
    gain_lines(4'b0110, 4, LINE_CYCLES - 9, 3500.0);

    // A search from a low-gain line runs at high gain
    // A 4 mV comparator offset is about 0.4 nA of net current over a trial's
    // ramp on 10 pF and 2 nA on 50 pF, so a pedestal 1.2 nA under code 64
    // keeps trial 1's bit only at low gain.
    scenario = "search from a low-gain line";
    channel.v_os_cmp = 4e-3;
    gain_lines(4'b0000, 1, 0, 0.0);
    search(0.6388e-6, 1);
    searched = code;
    gain_lines(4'b1100, 2, 0, 0.0);
    if (g !== 1'b1) fail("no low-gain line before the search");
    search(0.6388e-6, 1);
    if (code !== searched) fail($sformatf("code %0d from a low-gain line, %0d from a high-gain line", code, searched));
    channel.v_os_cmp = 0.0;

    // rst_n in the reset at the head of a low-gain line
    scenario = "rst_n at low gain";
    lines(1, 0.0, "low-gain line");
    line_start = 1'b1;
    cycles(4);
    if (rst !== 1'b1 || g !== 1'b1) fail($sformatf("RST %b and G %b in the line's reset", rst, g));
    rst_n = 1'b0;
    #1;
    if (rst !== 1'b1 || g !== 1'b0 || bias_settle !== 1'b1)
      fail($sformatf("rst_n left RST %b, G %b and BIAS_SETTLE %b", rst, g, bias_settle));
    line_start = 1'b0;
    cycles(5);
    rst_n = 1'b1;
    quiet(20, "after reset at low gain");
    search(0.635e-6, 1);
    lines(2, 1000.0, "low-gain lines after reset");
    gain_lines(4'b0000, 1, 0, 1000.0);

    // Check that the monitor saw the gain switch
    if (gain_edges < 10) fail($sformatf("only %0d G edges checked", gain_edges));
    $display("G edges checked: %0d", gain_edges);

    // Check that BIAS_SETTLE fell after the first reset and after each rst_n
    if (settle_falls != 5) fail($sformatf("BIAS_SETTLE fell %0d times, not 5", settle_falls));
    $display("BIAS_SETTLE falls checked: %0d", settle_falls);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
