// Register block of the clock PLL controller.
`timescale 1ps/1fs

module pesclk_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,       // registered, one cycle after addr

  output logic       enable,
  output logic       standby,
  output logic       restart,     // pulse
  output logic [4:0] div_ratio,
  output logic       div_write,   // pulse on every accepted DIV write
  output logic [2:0] icp,
  output logic       lol_clear,   // pulse
  output logic       cfg_err,

  input  logic [4:0] band,
  input  logic [4:0] trim,
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic [7:0] cal_delta,
  input  logic [7:0] band_error,
  input  logic [3:0] state_code
);

  // ADDRESS MAP
  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_DIV      = 4'd1;
  localparam logic [3:0] ADDR_BAND     = 4'd2;
  localparam logic [3:0] ADDR_TRIM     = 4'd3;
  localparam logic [3:0] ADDR_ICP      = 4'd4;
  localparam logic [3:0] ADDR_STATUS   = 4'd5;
  localparam logic [3:0] ADDR_CALDELTA = 4'd6;
  localparam logic [3:0] ADDR_BANDCNT  = 4'd7;

  localparam logic [7:0] DIV_MIN   = 8'd14;
  localparam logic [7:0] DIV_MAX   = 8'd18;
  localparam logic [4:0] DIV_RESET = 5'd16;
  localparam logic [2:0] ICP_RESET = 3'd4;

  // WRITES
  logic write_ctrl;
  logic write_div;
  logic write_icp;
  logic write_status;
  logic div_in_range;

  assign write_ctrl   = we && (addr == ADDR_CTRL);
  assign write_div    = we && (addr == ADDR_DIV);
  assign write_icp    = we && (addr == ADDR_ICP);
  assign write_status = we && (addr == ADDR_STATUS);
  assign div_in_range = (wdata >= DIV_MIN) && (wdata <= DIV_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable    <= 1'b1;
      standby   <= 1'b0;
      restart   <= 1'b0;
      div_ratio <= DIV_RESET;
      div_write <= 1'b0;
      icp       <= ICP_RESET;
      lol_clear <= 1'b0;
      cfg_err   <= 1'b0;
    end else begin
      restart   <= write_ctrl && wdata[2];
      div_write <= write_div && div_in_range;
      lol_clear <= write_status && wdata[1];

      if (write_ctrl) begin
        enable  <= wdata[0];
        standby <= wdata[1];
      end

      if (write_div && div_in_range) div_ratio <= wdata[4:0];

      if (write_icp) icp <= wdata[2:0];

      if (write_div && !div_in_range) cfg_err <= 1'b1;
      else if (write_status && wdata[3]) cfg_err <= 1'b0;
    end
  end

  // READS
  logic [7:0] read_value;

  always_comb begin
    case (addr)
      ADDR_CTRL:     read_value = {6'd0, standby, enable};
      ADDR_DIV:      read_value = {3'd0, div_ratio};
      ADDR_BAND:     read_value = {3'd0, band};
      ADDR_TRIM:     read_value = {3'd0, trim};
      ADDR_ICP:      read_value = {5'd0, icp};
      ADDR_STATUS:   read_value = {state_code, cfg_err, cal_fail, lol, lock};
      ADDR_CALDELTA: read_value = cal_delta;
      ADDR_BANDCNT:  read_value = band_error;
      default:       read_value = 8'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 8'd0;
    else        rdata <= read_value;
  end

endmodule
