// ENKOR bank logic bench: the eight-column sequencer around eight channel models

`timescale 1ns / 1ps

module enkor_bank_logic_bench;

  localparam int COLUMNS = 8;
  localparam real PERIOD = 5000.0;
  localparam real MARGIN = 1e-9;
  localparam int TRIALS = 7;
  localparam int RESET_CYCLES = 2;
  localparam int RELEASE_CYCLES = 20;
  localparam int WINDOW = 256;

  // Controller
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic line_start = 1'b0;
  logic gain_low = 1'b0;

  // Sequencer and columns
  logic [COLUMNS-1:0]   cmp, cal_range;
  logic                 rst, cmp_clk, h, g, bias_settle, cal_done;
  logic [7*COLUMNS-1:0] t, code;
  logic [4*COLUMNS-1:0] b;

  enkor_bank_cal sequencer (.*);

  // Pedestal and net current of each column
  // Each column's model reads its pedestal from pedestals[] when the bench
  // raises set_pedestals, and copies its net current into net[].
  real  pedestals[COLUMNS];
  real  net[COLUMNS];
  event set_pedestals;

  for (genvar c = 0; c < COLUMNS; c++) begin : g_column
    real i_column = 0.0;
    real i_dac, i_net, v_int, v_sum;

    enkor_channel channel (
        .rst, .cmp_clk, .t(t[7*c+:7]), .b(b[4*c+:4]), .h, .g, .i_column,
        .cmp(cmp[c]), .i_dac, .i_net, .v_int, .v_sum
    );

    always @(set_pedestals) i_column = pedestals[c];
    always @(i_net) net[c] = i_net;
  end

  // One more model, driven by nothing, gives the ideal search its currents
  logic reference_cmp;
  real  reference_i_dac, reference_i_net, reference_v_int, reference_v_sum;

  enkor_channel reference (
      .rst(1'b1), .cmp_clk(1'b0), .t(7'd0), .b(4'd0), .h(1'b0), .g(1'b0), .i_column(0.0),
      .cmp(reference_cmp), .i_dac(reference_i_dac), .i_net(reference_i_net), .v_int(reference_v_int),
      .v_sum(reference_v_sum)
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

  // Check that codes and H change only while RST is held
  always @(t or b or h) begin
    #1;
    if (rst !== 1'b1) fail($sformatf("codes %h and H %b applied while RST low", code, h));
  end

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  // DAC lines of a code, T6 to T0 and B3 to B0
  function automatic logic [10:0] lines_of(input int value);
    return {7'((1 << (value >> 4)) - 1), 4'(value & 15)};
  endfunction

  function automatic int column_code(input int c);
    return int'(code[7*c+:7]);
  endfunction

  // Check that each column's lines decode its own code
  function automatic int undecoded();
    int wrong;
    wrong = 0;
    for (int c = 0; c < COLUMNS; c++)
      if ({t[7*c+:7], b[4*c+:4]} !== lines_of(column_code(c))) wrong++;
    return wrong;
  endfunction

  function automatic logic ideal_decision(input real pedestal, input int trial);
    return pedestal > reference.dac_current(lines_of(trial), 1'b0, reference.v_ref);
  endfunction

  // Search the model's own DAC currents with H off
  function automatic int ideal_code(input real pedestal);
    int  kept;
    int  trial;
    real current;
    kept = 0;
    for (int k = 0; k < TRIALS; k++) begin
      trial = kept | (64 >> k);
      current = reference.dac_current(lines_of(trial), 1'b0, reference.v_ref);
      if (pedestal - current < MARGIN && current - pedestal < MARGIN)
        fail($sformatf("pedestal %.4g A lies within 1 nA of code %0d, so rounding would decide", pedestal, trial));
      if (pedestal > current) kept = trial;
    end
    return kept;
  endfunction

  // Samples of one search, one each cycle at the falling clock edge
  logic                 seen_rst[WINDOW];
  logic                 seen_strobe[WINDOW];
  logic [COLUMNS-1:0]   seen_cmp[WINDOW];
  logic                 seen_h[WINDOW];
  logic                 seen_g[WINDOW];
  logic                 seen_done[WINDOW];
  logic [COLUMNS-1:0]   seen_range[WINDOW];
  int                   seen_undecoded[WINDOW];
  logic [7*COLUMNS-1:0] seen_code[WINDOW];
  int                   length;

  task automatic take(input int index);
    seen_rst[index] = rst;
    seen_strobe[index] = cmp_clk;
    seen_cmp[index] = cmp;
    seen_h[index] = h;
    seen_g[index] = g;
    seen_done[index] = cal_done;
    seen_range[index] = cal_range;
    seen_undecoded[index] = undecoded();
    seen_code[index] = code;
  endtask

  // Give the columns their pedestals, raise cal_start for one cycle and
  // check the search that follows, trial by trial and column by column
  task automatic search(input int set);
    logic [7*COLUMNS+1:0] previous;
    logic                 held;
    int                   waited;
    int                   first_strobe;
    int                   index;
    int                   high;
    int                   low;
    int                   trial_strobes;
    int                   trial;
    int                   kept[COLUMNS];
    logic [6:0]           decisions[COLUMNS];
    logic [COLUMNS-1:0]   decision;
    logic                 wanted_range;

    give(set);
    previous = {code, h, cal_done};
    held = rst;
    first_strobe = strobes;
    cal_start = 1'b1;

    // Wait for the synchronised edge, RST kept if held
    waited = 0;
    do begin
      cycles(1);
      waited++;
      if (waited == 1) cal_start = 1'b0;
      if (held === 1'b1 && rst !== 1'b1) fail("RST released before the first trial");
    end while ({code, h, cal_done} === previous && waited < 6);
    if ({code, h, cal_done} === previous) begin
      fail("no search started");
      return;
    end
    if (waited < 2 || waited > 3) fail($sformatf("search started %0d cycles after cal_start", waited));

    // Sample up to cal_done
    length = 0;
    take(length++);
    while (cal_done !== 1'b1 && length < WINDOW) begin
      cycles(1);
      take(length++);
    end
    if (cal_done !== 1'b1) begin
      fail("no cal_done");
      return;
    end

    // Check each trial in every column
    index = 0;
    foreach (kept[c]) begin
      kept[c] = 0;
      decisions[c] = '0;
    end
    for (int k = 0; k < TRIALS && index < length - 1; k++) begin
      for (int c = 0; c < COLUMNS; c++) begin
        trial = kept[c] | (64 >> k);
        if (seen_code[index][7*c+:7] !== 7'(trial))
          fail($sformatf("column %0d: trial %0d at code %0d, not %0d", c, k + 1, seen_code[index][7*c+:7], trial));
      end

      // Hold RST with the trial codes
      high = 0;
      while (index < length - 1 && seen_rst[index] === 1'b1) begin
        if (seen_code[index] !== seen_code[index-high]) fail($sformatf("codes moved during trial %0d", k + 1));
        index++;
        high++;
      end
      if (high != RESET_CYCLES) fail($sformatf("RST held %0d cycles at trial %0d", high, k + 1));

      // Release RST and take one strobe for all columns
      low = 0;
      trial_strobes = 0;
      decision = 'x;
      while (index < length - 1 && seen_rst[index] === 1'b0) begin
        if (seen_code[index] !== seen_code[index-1]) fail($sformatf("codes moved while RST low at trial %0d", k + 1));
        if (seen_strobe[index] === 1'b1) begin
          trial_strobes++;
          decision = seen_cmp[index];
        end
        index++;
        low++;
      end
      if (low != RELEASE_CYCLES) fail($sformatf("RST released %0d cycles at trial %0d", low, k + 1));
      if (trial_strobes != 1) fail($sformatf("%0d strobes at trial %0d", trial_strobes, k + 1));

      // Each column keeps its bit on its own decision
      for (int c = 0; c < COLUMNS; c++) begin
        trial = kept[c] | (64 >> k);
        if (decision[c] !== ideal_decision(pedestals[c], trial))
          fail($sformatf("column %0d: CMP %b at trial %0d (code %0d) for %.4g A", c, decision[c], k + 1, trial,
                         pedestals[c]));
        decisions[c][6-k] = decision[c];
        if (decision[c] === 1'b1) kept[c] = trial;
      end
    end
    if (index != length - 1) fail($sformatf("search did not end after %0d trials", TRIALS));
    if (strobes - first_strobe != TRIALS) fail($sformatf("%0d strobes in the search", strobes - first_strobe));

    // Check the whole window
    for (int i = 0; i < length; i++) begin
      if (seen_undecoded[i] != 0) begin
        fail($sformatf("t and b of %0d columns do not decode their codes in cycle %0d", seen_undecoded[i], i));
        break;
      end
      if (i < length - 1 && (seen_h[i] !== 1'b0 || seen_g[i] !== 1'b0 || seen_done[i] !== 1'b0 || seen_range[i] !== '0)) begin
        fail($sformatf("H %b, G %b, cal_done %b, cal_range %b during the search", seen_h[i], seen_g[i], seen_done[i],
                       seen_range[i]));
        break;
      end
    end

    // Check each column's result
    for (int c = 0; c < COLUMNS; c++) begin
      wanted_range = (kept[c] == 127 && decisions[c] == 7'h7f) || (kept[c] == 0 && decisions[c] == 7'h00);
      if (column_code(c) != kept[c])
        fail($sformatf("column %0d: code %0d after the search, decisions keep %0d", c, column_code(c), kept[c]));
      if (column_code(c) != ideal_code(pedestals[c]))
        fail($sformatf("column %0d: code %0d for %.4g A, the ideal search gives %0d", c, column_code(c), pedestals[c],
                       ideal_code(pedestals[c])));
      if (cal_range[c] !== wanted_range) fail($sformatf("column %0d: cal_range %b at code %0d", c, cal_range[c], kept[c]));
    end
    if (h !== 1'b1 || rst !== 1'b1 || g !== 1'b0) fail($sformatf("H %b, RST %b and G %b at cal_done", h, rst, g));
  endtask

  // Check that nothing moves: RST held, no strobe, outputs kept
  task automatic quiet(input int n, input string what);
    logic [8*COLUMNS+3:0] previous;
    int                   first_strobe;
    int                   moved;
    previous = {code, cal_range, h, g, cal_done, bias_settle};
    first_strobe = strobes;
    moved = 0;
    if (rst !== 1'b1) moved++;
    repeat (n) begin
      cycles(1);
      if (rst !== 1'b1 || {code, cal_range, h, g, cal_done, bias_settle} !== previous) moved++;
    end
    if (moved > 0) fail($sformatf("%s: RST released or outputs moved in %0d of %0d cycles", what, moved, n + 1));
    if (strobes != first_strobe) fail($sformatf("%s: %0d strobes", what, strobes - first_strobe));
  endtask

  // Read one dark line after a search: every column in range must be left
  // within half an LSB once H is on, and the codes must hold
  task automatic line(input string what);
    logic [7*COLUMNS-1:0] held;
    held = code;
    line_start = 1'b1;
    cycles(4);
    line_start = 1'b0;
    cycles(10);
    if (rst !== 1'b0) fail($sformatf("%s: RST %b ten cycles into the line", what, rst));
    for (int c = 0; c < COLUMNS; c++)
      if (cal_range[c] !== 1'b1 && (net[c] > reference.i_half + 1e-15 || -net[c] > reference.i_half + 1e-15))
        fail($sformatf("%s: column %0d left %.3g A with H at code %0d for %.4g A", what, c, net[c], column_code(c),
                       pedestals[c]));
    cycles(26);
    if (code !== held) fail($sformatf("%s: codes moved during the line", what));
  endtask

  // Assert rst_n in the third trial of a search and check every output
  task automatic interrupt(input int set);
    give(set);
    cal_start = 1'b1;
    cycles(1);
    cal_start = 1'b0;
    cycles(3 + 2 * (RESET_CYCLES + RELEASE_CYCLES) + 10);
    if (rst !== 1'b0) fail("the search was not in its third trial");
    #1000 rst_n = 1'b0;
    #1;
    if (rst !== 1'b1 || cmp_clk !== 1'b0 || code !== '0 || h !== 1'b0 || g !== 1'b0 || bias_settle !== 1'b1
        || cal_done !== 1'b0 || cal_range !== '0)
      fail($sformatf("rst_n left RST %b, CMP_CLK %b, codes %h, H %b, G %b, BIAS_SETTLE %b, cal_done %b, cal_range %b",
                     rst, cmp_clk, code, h, g, bias_settle, cal_done, cal_range));
    cycles(1);
    quiet(10, "rst_n low");
    rst_n = 1'b1;
    quiet(200, "after reset");
  endtask

  // Sets of pedestals, one row of COLUMNS each
  // SPREAD: over the range, neighbours with different codes. At the nominal
  // 10 nA LSB, columns 1 and 2 sit at codes 42 and 85, whose bits alternate,
  // so a column that decided on its neighbour's comparator would take a
  // wrong bit in every trial.
  // BEYOND: two columns out of range at either end, beside columns in range.
  // MOVED: the spread moved one column on, for a second search.
  // ALIKE, ONE_APART: every column alike, and every column apart from one.
  localparam int SPREAD = 0;
  localparam int BEYOND = 1;
  localparam int MOVED = 2;
  localparam int ALIKE = 3;
  localparam int ONE_APART = 4;

  real sets[5*COLUMNS] = '{
      0.205e-6, 0.425e-6, 0.855e-6, 1.185e-6, 0.305e-6, 0.635e-6, 0.995e-6, 1.105e-6,
      0.635e-6, 2e-6, 0.435e-6, 0.0, 0.845e-6, 1.265e-6, 0.5e-9, 1.205e-6,
      1.105e-6, 0.205e-6, 0.425e-6, 0.855e-6, 1.185e-6, 0.305e-6, 0.635e-6, 0.995e-6,
      0.635e-6, 0.635e-6, 0.635e-6, 0.635e-6, 0.635e-6, 0.635e-6, 0.635e-6, 0.635e-6,
      0.635e-6, 0.635e-6, 0.635e-6, 0.635e-6, 0.635e-6, 0.625e-6, 0.635e-6, 0.635e-6
  };

  // Give every column its pedestal from one set
  task automatic give(input int set);
    for (int c = 0; c < COLUMNS; c++) pedestals[c] = sets[set*COLUMNS+c];
    ->set_pedestals;
  endtask

  // Stop a run that hangs
  initial begin
    #(1e8) $fatal(1, "enkor_bank_logic_bench: time-out");
  end

  initial begin
    // RST held from rst_n until the first trial
    scenario = "reset";
    repeat (3) begin
      cycles(1);
      if (rst !== 1'b1) fail("RST low while rst_n is low");
    end
    rst_n = 1'b1;
    if (code !== '0 || h !== 1'b0 || g !== 1'b0 || bias_settle !== 1'b1 || cal_done !== 1'b0 || cal_range !== '0)
      fail($sformatf("codes %h, H %b, G %b, BIAS_SETTLE %b, cal_done %b, cal_range %b after reset",
                     code, h, g, bias_settle, cal_done, cal_range));
    quiet(300, "before cal_start");

    scenario = "pedestals spread";
    search(SPREAD);
    line("first line");
    line("second line");

    scenario = "columns out of range";
    cycles(5);
    search(BEYOND);
    line("line with columns out of range");

    scenario = "second search";
    cycles(5);
    search(MOVED);
    line("line after the second search");
    search(SPREAD);

    scenario = "columns alike";
    cycles(5);
    search(ALIKE);
    search(ONE_APART);

    scenario = "rst_n during a search";
    cycles(5);
    interrupt(MOVED);
    search(SPREAD);
    line("line after reset");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
