// ENKOR calibration logic
// One sequencer for COLUMNS columns that search in step: 1 for the channel,
// 8 for the bank (enkor_bank_cal). Each column has its own cmp input, search
// register, code, DAC lines and cal_range; rst, cmp_clk, h, g and
// bias_settle are shared. Column c's bits are t[7c+6:7c], b[4c+3:4c] and
// code[7c+6:7c], so the highest column comes first in every vector.

`timescale 1ns / 1ps

module enkor_cal #(
    parameter int COLUMNS = 1
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 cal_start,
    input  logic                 line_start,
    input  logic                 gain_low,
    input  logic [  COLUMNS-1:0] cmp,
    output logic                 rst,
    output logic                 cmp_clk,
    output logic [7*COLUMNS-1:0] t,
    output logic [4*COLUMNS-1:0] b,
    output logic                 h,
    output logic                 g,
    output logic                 bias_settle,
    output logic [7*COLUMNS-1:0] code,
    output logic                 cal_done,
    output logic [  COLUMNS-1:0] cal_range
);

  localparam int RESET_CYCLES = 2;
  localparam int TRIAL_CYCLES = 22;

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    READY,
    LINE
  } state_t;

  state_t     state;
  logic [4:0] count;
  logic [6:0] trial_bit;

  // Search register of each column
  logic [COLUMNS-1:0][6:0] kept;
  logic [COLUMNS-1:0][6:0] kept_next;

  logic [1:0] reset_sync;
  logic       reset_q_n;

  logic [2:0] start_sync;
  logic [2:0] line_sync;
  logic       start_rise;
  logic       line_rise;

  logic [1:0] gain_sync;

  // Release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_q_n = reset_sync[1];

  // Synchronise and edge-detect the controller inputs
  // The chains reset to ones, so an input already high at reset release is
  // taken as a level and starts nothing.
  always_ff @(posedge clk or negedge reset_q_n) begin
    if (!reset_q_n) begin
      start_sync <= 3'b111;
      line_sync  <= 3'b111;
    end else begin
      start_sync <= {start_sync[1:0], cal_start};
      line_sync  <= {line_sync[1:0], line_start};
    end
  end

  assign start_rise = start_sync[1] & ~start_sync[2];
  assign line_rise  = line_sync[1] & ~line_sync[2];

  // Keep the trial bit in each column whose INT ended below VREF
  for (genvar c = 0; c < COLUMNS; c++) begin : g_keep
    assign kept_next[c] = cmp[c] ? (kept[c] | trial_bit) : kept[c];
  end

  // Sequence search and lines
  always_ff @(posedge clk or negedge reset_q_n) begin
    if (!reset_q_n) begin
      state     <= IDLE;
      count     <= '0;
      trial_bit <= '0;
      kept      <= '0;
      rst       <= 1'b1;
      cmp_clk   <= 1'b0;
      h         <= 1'b0;
      cal_done  <= 1'b0;
      cal_range <= '0;
    end else if (start_rise) begin
      state     <= SEARCH;
      count     <= '0;
      trial_bit <= 7'b100_0000;
      kept      <= '0;
      rst       <= 1'b1;
      cmp_clk   <= 1'b0;
      h         <= 1'b0;
      cal_done  <= 1'b0;
      cal_range <= '0;
    end else begin
      case (state)
        SEARCH: begin
          if (count == TRIAL_CYCLES - 1) begin
            // Decide and start the next trial
            // The next code leaves on the same edge as the rising rst, so
            // its skew through the shifters falls inside the 2-cycle reset
            // and no trial integrates on the old code.
            kept    <= kept_next;
            count   <= '0;
            rst     <= 1'b1;
            cmp_clk <= 1'b0;
            if (trial_bit[0]) begin
              state     <= READY;
              trial_bit <= '0;
              h         <= 1'b1;
              cal_done  <= 1'b1;
              for (int c = 0; c < COLUMNS; c++)
                cal_range[c] <= (kept_next[c] == 7'd127) || (kept_next[c] == 7'd0);
            end else begin
              trial_bit <= trial_bit >> 1;
            end
          end else begin
            count   <= count + 5'd1;
            rst     <= (count + 5'd1) < RESET_CYCLES;
            cmp_clk <= (count + 5'd1) == TRIAL_CYCLES - 1;
          end
        end

        READY: begin
          if (line_rise) begin
            state <= LINE;
            count <= '0;
          end
        end

        LINE: begin
          if (line_rise) begin
            count <= '0;
            rst   <= 1'b1;
          end else if (count < RESET_CYCLES - 1) begin
            count <= count + 5'd1;
          end else begin
            rst <= 1'b0;
          end
        end

        default: begin
          rst     <= 1'b1;
          cmp_clk <= 1'b0;
        end
      endcase
    end
  end

  // Synchronise the gain setting
  always_ff @(posedge clk or negedge reset_q_n) begin
    if (!reset_q_n) gain_sync <= 2'b00;
    else gain_sync <= {gain_sync[0], gain_low};
  end

  // Switch the gain inside the reset
  // g moves on the edge that ends the first RST cycle of a line or a trial,
  // so RST is high for a whole cycle on either side of it. Searches run at
  // high gain. rst_n clears g at once, as it raises RST.
  always_ff @(posedge clk or negedge reset_q_n) begin
    if (!reset_q_n) g <= 1'b0;
    else if (!start_rise && count == '0) begin
      if (state == SEARCH) g <= 1'b0;
      else if (state == LINE && !line_rise) g <= gain_sync[1];
    end
  end

  // Close the bias bypass until the first trial
  // Only rst_n raises bias_settle, so a later search leaves the filtered
  // gate line of the bank undisturbed.
  always_ff @(posedge clk or negedge reset_q_n) begin
    if (!reset_q_n) bias_settle <= 1'b1;
    else if (start_rise) bias_settle <= 1'b0;
  end

  // Decode each column's DAC segments
  for (genvar c = 0; c < COLUMNS; c++) begin : g_column
    logic [6:0] column_code;
    assign column_code  = kept[c] | trial_bit;
    assign code[7*c+:7] = column_code;
    assign b[4*c+:4]    = column_code[3:0];

    for (genvar i = 0; i < 7; i++) begin : g_thermometer
      assign t[7*c+i] = column_code[6:4] > i;
    end
  end

endmodule
