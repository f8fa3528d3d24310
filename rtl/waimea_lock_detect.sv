// Lock and loss-of-lock detector on the running sum of feedback count errors over back-to-back windows.
module waimea_lock_detect
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,        // loop closed
  input  logic [COUNT_BITS-1:0] fb_count,
  output logic                  lock,
  output logic                  loss,          // one cycle as lock falls
  output logic signed [7:0]     sum,
  output logic [COUNT_BITS-1:0] last_count
);

  // WINDOWS
  logic                  enabled, window_done;
  logic [COUNT_BITS-1:0] window_count;

  waimea_window window (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (enable && !enabled),
    .abort         (!enable),
    .repeat_window (1'b1),
    .settle_cycles (12'd0),
    .window_cycles (12'(LOCK_WINDOW)),
    .fb_count      (fb_count),
    .done          (window_done),
    .count         (window_count)
  );

  // RUNNING SUM
  // The sum is the phase walk in feedback cycles, so it stays within one count while the loop holds
  // phase. It clears with the good-window count whenever it reaches the loss level, so that lock can
  // return once the loop has relocked.
  logic signed [COUNT_BITS+1:0] error, next_sum, magnitude;
  logic [4:0]                   good;

  assign error = $signed({2'b00, window_count}) - $signed((COUNT_BITS+2)'(LOCK_WINDOW));
  assign next_sum = error + sum;
  assign magnitude = next_sum < 0 ? -next_sum : next_sum;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enabled <= 1'b0;
      lock <= 1'b0;
      loss <= 1'b0;
      sum <= '0;
      good <= '0;
      last_count <= '0;
    end else begin
      enabled <= enable;
      loss <= 1'b0;
      if (!enable || !enabled) begin
        lock <= 1'b0;
        sum <= '0;
        good <= '0;
      end else if (window_done) begin
        last_count <= window_count;
        if (magnitude >= LOCK_LOSS_SUM) begin
          loss <= lock;
          lock <= 1'b0;
          sum <= '0;
          good <= '0;
        end else begin
          sum <= 8'(next_sum);
          if (magnitude <= 1) begin
            if (good < 5'(LOCK_WINDOWS)) good <= good + 1'b1;
            if (good + 1'b1 >= 5'(LOCK_WINDOWS)) lock <= 1'b1;
          end
        end
      end
    end
  end

endmodule
