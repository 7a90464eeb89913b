// Divider-edge counter in Gray code and its crossing into the reference domain.
`timescale 1ps/1fs

module pesclk_edge_count (
  input  logic       clk,
  input  logic       rst_sync_n,  // reference domain, also asserts the fb domain's reset
  input  logic       fb,
  output logic [7:0] edges        // fb rising edges seen in the last reference cycle
);

  function automatic logic [7:0] bin_to_gray(input logic [7:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  function automatic logic [7:0] gray_to_bin(input logic [7:0] gray);
    logic [7:0] bin;
    bin = gray;
    for (int shift = 1; shift < 8; shift++) bin = bin ^ (gray >> shift);
    return bin;
  endfunction

  // FB DOMAIN
  // The counter leaves reset two fb edges after the reference domain does, and is reset at
  // once however still fb is. Edges lost on release do not matter, since only differences
  // of the count are used.
  logic       fb_rst_n;
  logic [7:0] fb_count;
  logic [7:0] fb_gray;
  logic [7:0] fb_count_next;

  pesclk_reset_sync fb_reset_sync (
    .clk        (fb),
    .rst_n      (rst_sync_n),
    .rst_sync_n (fb_rst_n)
  );

  assign fb_count_next = fb_count + 8'd1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= bin_to_gray(fb_count_next);
    end
  end

  // CROSSING
  // fb_gray changes one bit an edge, so a sample taken during a change is off by one at most.
  logic [7:0] gray_sync1;
  logic [7:0] gray_sync2;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      gray_sync1 <= '0;
      gray_sync2 <= '0;
    end else begin
      gray_sync1 <= fb_gray;
      gray_sync2 <= gray_sync1;
    end
  end

  // DIFFERENCE MODULO 256
  logic [7:0] count_now;
  logic [7:0] count_last;

  assign count_now = gray_to_bin(gray_sync2);

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      count_last <= '0;
      edges      <= '0;
    end else begin
      count_last <= count_now;
      edges      <= count_now - count_last;
    end
  end

endmodule
