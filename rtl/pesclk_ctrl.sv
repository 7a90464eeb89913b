// Controller of the pesclk clock PLL, clocked by the reference.
`timescale 1ps/1fs

module pesclk_ctrl #(
  parameter int BIAS_WAIT      = 500,    // 2 us
  parameter int BAND_SETTLE    = 128,
  parameter int BAND_COUNT     = 256,
  parameter int PRESET_FIRST   = 512,
  parameter int CAL_PRESET     = 128,
  parameter int CAL_WINDOW     = 2048,
  parameter int LOCK_WINDOW    = 256,
  parameter int ACQ_TIMEOUT    = 5000,   // 20 us
  parameter int STANDBY_RELOCK = 5000    // 20 us
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic        en,
  output logic        hold,
  output logic        preset,
  output logic [2:0]  icp,
  output logic [4:0]  band,
  output logic [30:0] therm,
  output logic [3:0]  p,
  output logic        ext,
  output logic        inject_en,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        cfg_err
);

  localparam logic [4:0] MID_CODE = 5'd16;

  logic       rst_sync_n;
  logic [7:0] edges;

  logic       enable;
  logic       standby;
  logic       restart;
  logic       div_write;
  logic       lol_clear;
  logic [4:0] div_ratio;

  logic       band_start;
  logic       band_run;
  logic       band_done;
  logic [7:0] band_error;
  logic       cal_start;
  logic       cal_run;
  logic       cal_done;
  logic       cal_preset;
  logic       cal_inject;
  logic [4:0] trim;
  logic [7:0] cal_delta;
  logic       lock_run;
  logic       lock_ready;
  logic       slip;
  logic [3:0] state_code;

  pesclk_reset_sync reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  pesclk_edge_count edge_count (
    .clk        (clk),
    .rst_sync_n (rst_sync_n),
    .fb         (fb),
    .edges      (edges)
  );

  pesclk_regs regs (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .addr       (addr),
    .wdata      (wdata),
    .we         (we),
    .rdata      (rdata),
    .enable     (enable),
    .standby    (standby),
    .restart    (restart),
    .div_ratio  (div_ratio),
    .div_write  (div_write),
    .icp        (icp),
    .lol_clear  (lol_clear),
    .cfg_err    (cfg_err),
    .band       (band),
    .trim       (trim),
    .lock       (lock),
    .lol        (lol),
    .cal_fail   (cal_fail),
    .cal_delta  (cal_delta),
    .band_error (band_error),
    .state_code (state_code)
  );

  pesclk_seq #(
    .BIAS_WAIT      (BIAS_WAIT),
    .PRESET_FIRST   (PRESET_FIRST),
    .ACQ_TIMEOUT    (ACQ_TIMEOUT),
    .STANDBY_RELOCK (STANDBY_RELOCK)
  ) seq (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .enable     (enable),
    .standby    (standby),
    .restart    (restart),
    .div_write  (div_write),
    .lol_clear  (lol_clear),
    .div_ratio  (div_ratio),
    .band_done  (band_done),
    .cal_done   (cal_done),
    .cal_preset (cal_preset),
    .cal_inject (cal_inject),
    .lock_ready (lock_ready),
    .slip       (slip),
    .band_start (band_start),
    .band_run   (band_run),
    .cal_start  (cal_start),
    .cal_run    (cal_run),
    .lock_run   (lock_run),
    .en         (en),
    .hold       (hold),
    .preset     (preset),
    .inject_en  (inject_en),
    .p          (p),
    .ext        (ext),
    .lock       (lock),
    .lol        (lol),
    .state_code (state_code)
  );

  pesclk_band #(
    .PRESET_FIRST (PRESET_FIRST),
    .BAND_SETTLE  (BAND_SETTLE),
    .BAND_COUNT   (BAND_COUNT),
    .RESET_CODE   (MID_CODE)
  ) band_search (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .start       (band_start),
    .run         (band_run),
    .edges       (edges),
    .band        (band),
    .done        (band_done),
    .count_error (band_error)
  );

  pesclk_rcal #(
    .CAL_PRESET (CAL_PRESET),
    .CAL_WINDOW (CAL_WINDOW),
    .RESET_CODE (MID_CODE)
  ) rcal (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .start      (cal_start),
    .run        (cal_run),
    .edges      (edges),
    .trim       (trim),
    .preset_req (cal_preset),
    .inject_req (cal_inject),
    .done       (cal_done),
    .cal_fail   (cal_fail),
    .delta      (cal_delta)
  );

  pesclk_therm #(
    .RESET_CODE (MID_CODE)
  ) therm_decoder (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .code  (trim),
    .therm (therm)
  );

  pesclk_lockdet #(
    .LOCK_WINDOW (LOCK_WINDOW)
  ) lockdet (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .run        (lock_run),
    .edges      (edges),
    .lock_ready (lock_ready),
    .slip       (slip)
  );

endmodule
