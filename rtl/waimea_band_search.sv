// Binary band search that compares the feedback count with the reference count at the middle preset.
module waimea_band_search
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  abort,
  input  logic                  band_rising,   // set when frequency rises with band code
  input  logic [COUNT_BITS-1:0] fb_count,
  output logic [3:0]            band,
  output logic                  done,
  output logic [COUNT_BITS-1:0] last_count
);

  // WINDOW
  logic                  window_start, window_done;
  logic [11:0]           settle;
  logic [COUNT_BITS-1:0] window_count;

  waimea_window window (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (window_start),
    .abort         (abort),
    .repeat_window (1'b0),
    .settle_cycles (settle),
    .window_cycles (12'(SEARCH_WINDOW)),
    .fb_count      (fb_count),
    .done          (window_done),
    .count         (window_count)
  );

  // DECISION
  // A count at or above the target means the VCO runs fast, so the search keeps the trial bit when a
  // higher code is a slower band. The model's copy of the sequence settles a tie the same way.
  logic high, keep;

  assign high = window_count >= COUNT_BITS'(SEARCH_WINDOW);

  always_comb begin
    if (high) keep = !band_rising;
    else keep = band_rising;
  end

  // SUCCESSIVE APPROXIMATION
  logic [1:0] bit_index;
  logic       busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= 4'd8;
      bit_index <= 2'd3;
      busy <= 1'b0;
      done <= 1'b0;
      window_start <= 1'b0;
      settle <= '0;
      last_count <= '0;
    end else begin
      done <= 1'b0;
      window_start <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        band <= 4'b1000;
        bit_index <= 2'd3;
        busy <= 1'b1;
        window_start <= 1'b1;
        settle <= 12'(SEARCH_FIRST_SETTLE + SEARCH_SETTLE);
      end else if (busy && window_done) begin
        last_count <= window_count;
        if (!keep) band[bit_index] <= 1'b0;
        if (bit_index == 0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          band[bit_index - 1'b1] <= 1'b1;
          bit_index <= bit_index - 1'b1;
          window_start <= 1'b1;
          settle <= 12'(SEARCH_SETTLE);
        end
      end
    end
  end

endmodule
