// Start-up sequencer that runs the search, gain, place and trim steps and then closes the loop.
module waimea_sequencer
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  restart,
  input  logic                  recal_on_loss,
  input  logic                  manual,

  // STEPS
  output logic                  search_start,
  input  logic                  search_done,
  input  logic [3:0]            search_band,
  output logic                  gain_start,
  input  logic                  gain_done,
  input  logic [1:0]            gain_preset,
  input  logic [COUNT_BITS-1:0] count_low,
  input  logic [COUNT_BITS-1:0] count_high,
  output logic                  second,
  output logic [3:0]            first_band,
  output logic [COUNT_BITS-1:0] first_low,
  output logic [COUNT_BITS-1:0] first_high,
  input  logic                  place_accept,
  input  logic                  place_move,
  input  logic                  place_fail,
  input  logic [3:0]            place_band,
  input  logic                  place_use_first,
  output logic                  trim_start,
  output logic [COUNT_BITS-1:0] difference,
  input  logic                  trim_done,
  output logic                  abort,
  output logic                  lock_enable,
  input  logic                  loss,

  // LOOP
  output logic [3:0]            band,
  output logic [1:0]            preset,
  output logic                  cp_en,
  output logic                  error,
  output logic                  busy
);

  typedef enum logic [2:0] {STARTUP, SEARCH, GAIN, PLACE, TRIM, CLOSE, RUN, FAILED} state_t;

  state_t      state;
  logic [11:0] cycles;
  logic [3:0]  kept_band;

  // STATE MACHINE
  // A restart and a recalibration on loss both return to STARTUP, which also clears the error.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STARTUP;
      cycles <= 12'(BIAS_CYCLES - 1);
      kept_band <= 4'd8;
      second <= 1'b0;
      first_band <= '0;
      first_low <= '0;
      first_high <= '0;
      difference <= '0;
      search_start <= 1'b0;
      gain_start <= 1'b0;
      trim_start <= 1'b0;
      abort <= 1'b0;
      error <= 1'b0;
    end else begin
      search_start <= 1'b0;
      gain_start <= 1'b0;
      trim_start <= 1'b0;
      abort <= 1'b0;

      if (restart || (state == RUN && loss && recal_on_loss)) begin
        state <= STARTUP;
        cycles <= 12'(BIAS_CYCLES - 1);
        abort <= 1'b1;
        error <= 1'b0;
      end else begin
        case (state)
          STARTUP:
            if (cycles == 0) begin
              if (manual) begin
                state <= CLOSE;
                cycles <= 12'(CLOSE_CYCLES - 1);
              end else begin
                state <= SEARCH;
                search_start <= 1'b1;
              end
            end else begin
              cycles <= cycles - 1'b1;
            end

          SEARCH:
            if (search_done) begin
              kept_band <= search_band;
              second <= 1'b0;
              state <= GAIN;
              gain_start <= 1'b1;
            end

          GAIN:
            if (gain_done) state <= PLACE;

          PLACE:
            if (place_fail) begin
              state <= FAILED;
              error <= 1'b1;
            end else if (place_move) begin
              first_band <= kept_band;
              first_low <= count_low;
              first_high <= count_high;
              second <= 1'b1;
              kept_band <= place_band;
              state <= GAIN;
              gain_start <= 1'b1;
            end else if (place_accept) begin
              kept_band <= place_band;
              difference <= place_use_first ? first_high - first_low : count_high - count_low;
              state <= TRIM;
              trim_start <= 1'b1;
            end

          TRIM:
            if (trim_done) begin
              state <= CLOSE;
              cycles <= 12'(CLOSE_CYCLES - 1);
            end

          CLOSE:
            if (cycles == 0) state <= RUN;
            else cycles <= cycles - 1'b1;

          RUN: ;

          FAILED: ;

          default: state <= STARTUP;
        endcase
      end
    end
  end

  // LOOP CONTROLS
  always_comb begin
    case (state)
      GAIN:    preset = gain_preset;
      RUN:     preset = PRESET_RELEASED;
      default: preset = PRESET_MIDDLE;
    endcase
  end

  // The search drives the bank directly while it runs.
  assign band = state == SEARCH ? search_band : kept_band;
  assign cp_en = state == RUN;
  assign lock_enable = state == RUN;
  assign busy = state != RUN && state != FAILED;

endmodule
