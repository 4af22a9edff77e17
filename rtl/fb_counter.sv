// free-running count of fb edges, carried into the reference domain in Gray code
module fb_counter
  import txpll_ctrl_pkg::*;
(
  input  logic                     fb,
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     clk_rst_n,
  output logic [FB_COUNT_BITS-1:0] count
);

  logic fb_rst_n;
  logic [FB_COUNT_BITS-1:0] binary, binary_next, gray, gray_sync;

  reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  sync2 #(.WIDTH(FB_COUNT_BITS)) gray_crossing (.clk(clk), .rst_n(clk_rst_n), .d(gray), .q(gray_sync));

  for (genvar bit_index = 0; bit_index < FB_COUNT_BITS; bit_index++) begin : gray_to_binary
    assign count[bit_index] = ^gray_sync[FB_COUNT_BITS-1:bit_index];
  end

endmodule
