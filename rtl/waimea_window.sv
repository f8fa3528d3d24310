// Counts feedback edges over a window of clk cycles that follows a settling delay.
module waimea_window
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  abort,
  input  logic                  repeat_window,   // next window starts on this one's end sample
  input  logic [11:0]           settle_cycles,
  input  logic [11:0]           window_cycles,
  input  logic [COUNT_BITS-1:0] fb_count,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t                state;
  logic [11:0]           remaining;
  logic [COUNT_BITS-1:0] first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      remaining <= '0;
      first <= '0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              if (settle_cycles == 0) begin
                first <= fb_count;
                remaining <= window_cycles - 1'b1;
                state <= COUNT;
              end else begin
                remaining <= settle_cycles - 1'b1;
                state <= SETTLE;
              end
            end

          SETTLE:
            if (remaining == 0) begin
              first <= fb_count;
              remaining <= window_cycles - 1'b1;
              state <= COUNT;
            end else begin
              remaining <= remaining - 1'b1;
            end

          COUNT:
            if (remaining == 0) begin
              done <= 1'b1;
              count <= fb_count - first;
              if (repeat_window) begin
                first <= fb_count;
                remaining <= window_cycles - 1'b1;
              end else begin
                state <= IDLE;
              end
            end else begin
              remaining <= remaining - 1'b1;
            end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
