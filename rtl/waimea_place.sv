// Place step that keeps the lock point near the middle of the preset span or fails the calibration.
module waimea_place
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [3:0]            band,
  input  logic                  band_rising,
  input  logic [COUNT_BITS-1:0] count_low,
  input  logic [COUNT_BITS-1:0] count_high,
  input  logic                  second,        // the neighbour has been measured
  input  logic [3:0]            first_band,
  input  logic [COUNT_BITS-1:0] first_low,
  input  logic [COUNT_BITS-1:0] first_high,
  output logic                  accept,
  output logic                  move,
  output logic                  fail,
  output logic [3:0]            result_band,   // band kept, or the neighbour to measure
  output logic                  use_first
);

  localparam int TARGET = GAIN_WINDOW;
  localparam int WIDE = COUNT_BITS + 2;

  // LOCK POINT OF ONE BAND
  // p = offset / span. Everything is kept as integer products so no divider is needed.
  typedef struct packed {
    logic signed [WIDE-1:0] span;
    logic signed [WIDE-1:0] offset;
    logic                   bracketed;
    logic                   centred;
    logic                   faster;        // target above the middle of the band
    logic [WIDE-1:0]        distance;      // |2 offset - span|, the distance from p = 0.5 times 2 span
  } point_t;

  function automatic point_t evaluate(input logic [COUNT_BITS-1:0] low, input logic [COUNT_BITS-1:0] high);
    point_t point;
    logic signed [WIDE+10:0] scaled, lower, upper;
    logic signed [WIDE-1:0] twice;
    point.span = $signed({2'b00, high}) - $signed({2'b00, low});
    point.offset = $signed(WIDE'(TARGET)) - $signed({2'b00, low});
    point.bracketed = point.span > 0 && point.offset >= 0 && point.offset <= point.span;
    scaled = point.offset * 1000;
    lower = point.span * PLACE_LOW_PERMILLE;
    upper = point.span * PLACE_HIGH_PERMILLE;
    point.centred = point.bracketed && scaled >= lower && scaled <= upper;
    twice = (point.offset <<< 1) - point.span;
    point.faster = twice > 0;
    point.distance = twice < 0 ? -twice : twice;
    return point;
  endfunction

  point_t current, earlier;

  assign current = evaluate(count_low, count_high);
  assign earlier = evaluate(first_low, first_high);

  // NEIGHBOUR TOWARD THE TARGET
  logic       toward_higher_code, at_end;
  logic [3:0] neighbour;

  assign toward_higher_code = current.faster == band_rising;
  assign at_end = toward_higher_code ? band == 4'd15 : band == 4'd0;
  assign neighbour = toward_higher_code ? band + 1'b1 : band - 1'b1;

  // NEARER THE MIDDLE
  // Compares distance / span of both bands by cross products. A tie keeps the first band.
  logic [2*WIDE-1:0] cross_current, cross_earlier;
  logic              first_nearer;

  assign cross_current = current.distance * earlier.span;
  assign cross_earlier = earlier.distance * current.span;
  assign first_nearer = cross_earlier <= cross_current;

  // DECISION
  // The decision is registered so that the cross products have a whole cycle. The counts settle on the
  // cycle that the gain step reports done, one cycle before the sequencer reads the decision.
  logic       accept_next, move_next, fail_next, use_first_next;
  logic [3:0] result_next;

  always_comb begin
    accept_next = 1'b0;
    move_next = 1'b0;
    fail_next = 1'b0;
    use_first_next = 1'b0;
    result_next = band;
    if (second) begin
      if (!current.bracketed && !earlier.bracketed) begin
        fail_next = 1'b1;
      end else begin
        accept_next = 1'b1;
        use_first_next = earlier.bracketed && (!current.bracketed || first_nearer);
        if (use_first_next) result_next = first_band;
      end
    end else if (current.centred) begin
      accept_next = 1'b1;
    end else if (at_end) begin
      // An end band is kept when it brackets the target. Otherwise the target lies beyond the outer
      // end of the range.
      if (current.bracketed) accept_next = 1'b1;
      else fail_next = 1'b1;
    end else begin
      move_next = 1'b1;
      result_next = neighbour;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accept <= 1'b0;
      move <= 1'b0;
      fail <= 1'b0;
      use_first <= 1'b0;
      result_band <= '0;
    end else begin
      accept <= accept_next;
      move <= move_next;
      fail <= fail_next;
      use_first <= use_first_next;
      result_band <= result_next;
    end
  end

endmodule
