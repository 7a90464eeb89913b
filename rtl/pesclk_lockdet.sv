// Lock detector on divider-edge counts over reference windows.
`timescale 1ps/1fs

module pesclk_lockdet #(
  parameter int LOCK_WINDOW = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,         // low clears the history
  input  logic [7:0] edges,
  output logic       lock_ready,  // pulse at a window end
  output logic       slip         // pulse at a window end
);

  localparam int EDGE_RATE_MAX   = 4;   // fb edges a reference cycle, with room above 700 MHz
  localparam int COUNT_W         = $clog2(LOCK_WINDOW * EDGE_RATE_MAX) + 1;
  localparam int ERROR_W         = COUNT_W + 1;
  localparam int TIMER_W         = $clog2(LOCK_WINDOW + 1);
  localparam int SUM_W           = 6;
  localparam int RUN_W           = 3;
  localparam int COUNT_TOLERANCE = 1;   // counts off the target in a good window

  localparam logic [RUN_W-1:0]        RUN_NEEDED = 3'd4;   // good windows in a row for lock
  localparam logic signed [SUM_W-1:0] SUM_LIMIT  = 6'sd2;
  localparam logic signed [SUM_W-1:0] SUM_MAX    = 6'sd31;
  localparam logic signed [SUM_W-1:0] SUM_MIN    = -6'sd31;

  logic [TIMER_W-1:0] timer;
  logic [COUNT_W-1:0] count;
  logic [COUNT_W:0]   count_sum;
  logic [COUNT_W-1:0] count_next;
  logic               window_end;

  logic signed [ERROR_W-1:0] error;
  logic                      error_small;
  logic signed [SUM_W-1:0]   sum;
  logic signed [SUM_W-1:0]   sum_next;
  logic [RUN_W-1:0]          good_run;
  logic [RUN_W-1:0]          good_run_next;
  logic                      sum_large;

  // WINDOW COUNT
  assign count_sum  = {1'b0, count} + (COUNT_W + 1)'(edges);
  assign count_next = count_sum[COUNT_W] ? '1 : count_sum[COUNT_W-1:0];
  assign window_end = (timer == TIMER_W'(LOCK_WINDOW - 1));

  // WINDOW ERROR AND RUNNING SUM
  assign error       = $signed({1'b0, count_next}) - ERROR_W'(LOCK_WINDOW);
  assign error_small = (error >= -ERROR_W'(COUNT_TOLERANCE)) && (error <= ERROR_W'(COUNT_TOLERANCE));

  always_comb begin
    if (!error_small) begin
      sum_next      = '0;
      good_run_next = '0;
    end else begin
      if (error > 0)      sum_next = (sum == SUM_MAX) ? sum : sum + 6'sd1;
      else if (error < 0) sum_next = (sum == SUM_MIN) ? sum : sum - 6'sd1;
      else                sum_next = sum;
      good_run_next = (good_run == RUN_NEEDED) ? good_run : good_run + 3'd1;
    end
  end

  assign sum_large = (sum_next >= SUM_LIMIT) || (sum_next <= -SUM_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer      <= '0;
      count      <= '0;
      sum        <= '0;
      good_run   <= '0;
      lock_ready <= 1'b0;
      slip       <= 1'b0;
    end else if (!run) begin
      timer      <= '0;
      count      <= '0;
      sum        <= '0;
      good_run   <= '0;
      lock_ready <= 1'b0;
      slip       <= 1'b0;
    end else if (window_end) begin
      timer      <= '0;
      count      <= '0;
      sum        <= sum_next;
      good_run   <= good_run_next;
      lock_ready <= (good_run_next == RUN_NEEDED) && !sum_large;
      slip       <= !error_small || sum_large;
    end else begin
      timer      <= timer + TIMER_W'(1);
      count      <= count_next;
      lock_ready <= 1'b0;
      slip       <= 1'b0;
    end
  end

endmodule
