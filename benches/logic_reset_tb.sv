`timescale 1ps/1fs

module logic_reset_tb;

  localparam time REF_HALF    = 2000ps;   // 250 MHz
  localparam time FB_HALF     = 715ps;    // 700 MHz, the divider at 8
  localparam int  RESET_CYCLES = 16;
  localparam int  FIRST_CHECK  = 4;       // reset cycles before the first sample
  localparam int  AFTER_CYCLES = 1500;    // bias wait and the first band-search count

  logic        clk = 1'b0;
  logic        rst_n;
  logic        fb = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'd0;
  logic        we = 1'b0;

  logic [7:0]  rdata;
  logic        en;
  logic        hold;
  logic        preset;
  logic [2:0]  icp;
  logic [4:0]  band;
  logic [30:0] therm;
  logic [3:0]  p;
  logic        ext;
  logic        inject_en;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic        cfg_err;

  pesclk_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .en        (en),
    .hold      (hold),
    .preset    (preset),
    .icp       (icp),
    .band      (band),
    .therm     (therm),
    .p         (p),
    .ext       (ext),
    .inject_en (inject_en),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  (cal_fail),
    .cfg_err   (cfg_err)
  );

  // CLOCKS
  bit fb_static;

  initial fb_static = $test$plusargs("fb_static");

  always #(REF_HALF) clk = ~clk;
  always #(FB_HALF) if (!fb_static) fb = ~fb;

  // UNKNOWN OUTPUT BITS
  // A bit counts once, however often it is seen unknown.
  localparam int WIDTH = 60;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown_seen = '0;
  bit               sampling = 1'b0;

  assign outputs = {rdata, en, hold, preset, icp, band, therm, p, ext, inject_en, lock, lol,
                    cal_fail, cfg_err};

  always @(negedge clk) begin
    if (sampling) begin
      for (int k = 0; k < WIDTH; k++) begin
        if ($isunknown(outputs[k])) unknown_seen[k] <= 1'b1;
      end
    end
  end

  // SEQUENCE
  // rst_n goes from unknown to low after time zero, so its falling edge is seen everywhere.
  int unknown_count;

  initial begin
    #1ps rst_n = 1'b0;
    repeat (FIRST_CHECK) @(posedge clk);
    sampling = 1'b1;
    repeat (RESET_CYCLES - FIRST_CHECK) @(posedge clk);

    rst_n = 1'b1;
    for (int cycle = 0; cycle < AFTER_CYCLES; cycle++) begin
      @(posedge clk);
      addr <= 4'(cycle);
    end
    sampling = 1'b0;

    unknown_count = 0;
    for (int k = 0; k < WIDTH; k++) begin
      if (unknown_seen[k]) begin
        unknown_count++;
        $display("unknown output bit %0d (fb %s)", k, fb_static ? "static" : "toggling");
      end
    end
    $display("reset_unknown = %0d", unknown_count);
    $finish;
  end

endmodule
