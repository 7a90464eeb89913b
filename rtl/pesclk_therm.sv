// Thermometer decoder for the replica cells.
`timescale 1ps/1fs

module pesclk_therm #(
  parameter logic [4:0] RESET_CODE = 5'd16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  code,
  output logic [30:0] therm
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 31; k++) therm[k] <= (RESET_CODE > 5'(k));
    end else begin
      for (int k = 0; k < 31; k++) therm[k] <= (code > 5'(k));
    end
  end

endmodule
