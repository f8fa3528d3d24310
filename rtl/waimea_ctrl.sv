// Control logic of the PLL: band search, gain trim, loop closing, lock detection and registers.
module waimea_ctrl
  import waimea_pkg::*;
(
  input  logic       clk,         // reference / 4
  input  logic       fb_clk,      // feedback / 4
  input  logic       rst_n,
  output logic [3:0] band,
  output logic [4:0] icp,
  output logic       cp_en,
  output logic [1:0] preset,
  output logic       lock,
  output logic       error,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata
);

  // RESETS
  logic rst_n_clk, rst_n_fb;

  waimea_reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_n_clk));
  waimea_reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .rst_n_sync(rst_n_fb));

  // FEEDBACK COUNT
  logic [COUNT_BITS-1:0] fb_count;

  waimea_fb_counter counter (
    .fb_clk   (fb_clk),
    .fb_rst_n (rst_n_fb),
    .clk      (clk),
    .rst_n    (rst_n_clk),
    .count    (fb_count)
  );

  // REGISTERS
  logic                  restart, recal_on_loss, manual, band_rising;
  logic [3:0]            manual_band;
  logic [4:0]            manual_code;
  logic [9:0]            k;
  logic                  busy, sequence_error, loop_closed;
  logic [3:0]            calibrated_band;
  logic [1:0]            sequence_preset;
  logic [COUNT_BITS-1:0] search_count, count_low, count_high, lock_count;
  logic signed [7:0]     lock_sum;
  logic [4:0]            trim_code;
  logic                  locked;

  waimea_regs registers (
    .clk           (clk),
    .rst_n         (rst_n_clk),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .restart       (restart),
    .recal_on_loss (recal_on_loss),
    .manual        (manual),
    .band_rising   (band_rising),
    .manual_band   (manual_band),
    .manual_code   (manual_code),
    .k             (k),
    .lock          (locked),
    .error         (sequence_error),
    .cp_en         (loop_closed),
    .busy          (busy),
    .band          (band),
    .search_count  (search_count),
    .count_low     (count_low),
    .count_high    (count_high),
    .lock_count    (lock_count),
    .lock_sum      (lock_sum),
    .trim_code     (trim_code)
  );

  // BAND SEARCH
  logic       search_start, search_done, abort;
  logic [3:0] search_band;

  waimea_band_search search (
    .clk         (clk),
    .rst_n       (rst_n_clk),
    .start       (search_start),
    .abort       (abort),
    .band_rising (band_rising),
    .fb_count    (fb_count),
    .band        (search_band),
    .done        (search_done),
    .last_count  (search_count)
  );

  // GAIN MEASUREMENT
  logic       gain_start, gain_done;
  logic [1:0] gain_preset;

  waimea_gain gain (
    .clk        (clk),
    .rst_n      (rst_n_clk),
    .start      (gain_start),
    .abort      (abort),
    .fb_count   (fb_count),
    .preset     (gain_preset),
    .done       (gain_done),
    .count_low  (count_low),
    .count_high (count_high)
  );

  // PLACE
  logic                  second, place_accept, place_move, place_fail, place_use_first;
  logic [3:0]            first_band, place_band;
  logic [COUNT_BITS-1:0] first_low, first_high;

  waimea_place place (
    .clk         (clk),
    .rst_n       (rst_n_clk),
    .band        (calibrated_band),
    .band_rising (band_rising),
    .count_low   (count_low),
    .count_high  (count_high),
    .second      (second),
    .first_band  (first_band),
    .first_low   (first_low),
    .first_high  (first_high),
    .accept      (place_accept),
    .move        (place_move),
    .fail        (place_fail),
    .result_band (place_band),
    .use_first   (place_use_first)
  );

  // TRIM
  logic                  trim_start, trim_done;
  logic [COUNT_BITS-1:0] difference;

  waimea_trim trim (
    .clk        (clk),
    .rst_n      (rst_n_clk),
    .start      (trim_start),
    .abort      (abort),
    .k          (k),
    .difference (difference),
    .code       (trim_code),
    .done       (trim_done)
  );

  // LOCK DETECTOR
  logic lock_enable, loss;

  waimea_lock_detect lock_detect (
    .clk        (clk),
    .rst_n      (rst_n_clk),
    .enable     (lock_enable),
    .fb_count   (fb_count),
    .lock       (locked),
    .loss       (loss),
    .sum        (lock_sum),
    .last_count (lock_count)
  );

  // SEQUENCER
  waimea_sequencer sequencer (
    .clk             (clk),
    .rst_n           (rst_n_clk),
    .restart         (restart),
    .recal_on_loss   (recal_on_loss),
    .manual          (manual),
    .search_start    (search_start),
    .search_done     (search_done),
    .search_band     (search_band),
    .gain_start      (gain_start),
    .gain_done       (gain_done),
    .gain_preset     (gain_preset),
    .count_low       (count_low),
    .count_high      (count_high),
    .second          (second),
    .first_band      (first_band),
    .first_low       (first_low),
    .first_high      (first_high),
    .place_accept    (place_accept),
    .place_move      (place_move),
    .place_fail      (place_fail),
    .place_band      (place_band),
    .place_use_first (place_use_first),
    .trim_start      (trim_start),
    .difference      (difference),
    .trim_done       (trim_done),
    .abort           (abort),
    .lock_enable     (lock_enable),
    .loss            (loss),
    .band            (calibrated_band),
    .preset          (sequence_preset),
    .cp_en           (loop_closed),
    .error           (sequence_error),
    .busy            (busy)
  );

  // OUTPUTS
  // The manual registers override band and code whenever manual is set.
  always_ff @(posedge clk or negedge rst_n_clk) begin
    if (!rst_n_clk) begin
      band <= 4'd8;
      icp <= 5'(ICP_MIN);
      cp_en <= 1'b0;
      preset <= PRESET_MIDDLE;
      lock <= 1'b0;
      error <= 1'b0;
    end else begin
      band <= manual ? manual_band : calibrated_band;
      icp <= manual ? manual_code : trim_code;
      cp_en <= loop_closed;
      preset <= sequence_preset;
      lock <= locked;
      error <= sequence_error;
    end
  end

endmodule
