// Gain measurement that counts the feedback at the low and then the high preset.
module waimea_gain
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  abort,
  input  logic [COUNT_BITS-1:0] fb_count,
  output logic [1:0]            preset,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count_low,
  output logic [COUNT_BITS-1:0] count_high
);

  // WINDOW
  logic                  window_start, window_done;
  logic [COUNT_BITS-1:0] window_count;

  waimea_window window (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (window_start),
    .abort         (abort),
    .repeat_window (1'b0),
    .settle_cycles (12'(GAIN_SETTLE)),
    .window_cycles (12'(GAIN_WINDOW)),
    .fb_count      (fb_count),
    .done          (window_done),
    .count         (window_count)
  );

  // LOW THEN HIGH
  typedef enum logic [1:0] {IDLE, LOW, HIGH} phase_t;

  phase_t phase;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      done <= 1'b0;
      window_start <= 1'b0;
      count_low <= '0;
      count_high <= '0;
    end else begin
      done <= 1'b0;
      window_start <= 1'b0;
      if (abort) begin
        phase <= IDLE;
      end else if (start) begin
        phase <= LOW;
        window_start <= 1'b1;
      end else if (window_done) begin
        case (phase)
          LOW: begin
            count_low <= window_count;
            phase <= HIGH;
            window_start <= 1'b1;
          end
          HIGH: begin
            count_high <= window_count;
            phase <= IDLE;
            done <= 1'b1;
          end
          default: phase <= IDLE;
        endcase
      end
    end
  end

  always_comb begin
    case (phase)
      LOW:     preset = PRESET_LOW;
      HIGH:    preset = PRESET_HIGH;
      default: preset = PRESET_MIDDLE;
    endcase
  end

endmodule
