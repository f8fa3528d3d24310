// Gray-coded feedback counter on fb_clk, read in the clk domain through a two-flop synchroniser.
module waimea_fb_counter
  import waimea_pkg::*;
(
  input  logic                  fb_clk,
  input  logic                  fb_rst_n,   // released on fb_clk
  input  logic                  clk,
  input  logic                  rst_n,      // released on clk
  output logic [COUNT_BITS-1:0] count       // binary, in the clk domain
);

  // FEEDBACK DOMAIN
  // The counter is cleared by the chip reset alone. Windows take differences of its samples, so it
  // wraps freely and is never cleared between windows.
  logic [COUNT_BITS-1:0] binary, binary_next, gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // SYNCHRONISER
  logic [COUNT_BITS-1:0] gray_meta, gray_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // GRAY TO BINARY
  logic [COUNT_BITS-1:0] decoded;

  always_comb begin
    decoded[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      decoded[i] = decoded[i+1] ^ gray_sync[i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= decoded;
  end

endmodule
