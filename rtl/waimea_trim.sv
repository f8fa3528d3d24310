// Bandwidth trim that divides K by the gain count difference, rounded half up and clamped.
module waimea_trim
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  abort,
  input  logic [9:0]            k,
  input  logic [COUNT_BITS-1:0] difference,
  output logic [4:0]            code,
  output logic                  done
);

  localparam int WIDE = COUNT_BITS + 7;

  // RESTORING DIVISION
  // icp = (2K + d) / (2d). One quotient bit a cycle after an overflow check for codes above 31.
  logic [WIDE-1:0] remainder, divisor;
  logic [4:0]      quotient;
  logic [2:0]      bit_index;
  logic [3:0]      cycles;
  logic            busy, overflow, dividing;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      bit_index <= '0;
      cycles <= '0;
      busy <= 1'b0;
      overflow <= 1'b0;
      dividing <= 1'b0;
      done <= 1'b0;
      code <= 5'(ICP_MIN);
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
        dividing <= 1'b0;
      end else if (start) begin
        remainder <= (WIDE'(k) << 1) + WIDE'(difference);
        divisor <= WIDE'(difference) << 1;
        quotient <= '0;
        overflow <= 1'b0;
        bit_index <= 3'd5;
        cycles <= 4'(TRIM_CYCLES - 1);
        busy <= 1'b1;
        dividing <= 1'b1;
      end else if (busy) begin
        if (dividing) begin
          if (bit_index == 3'd5) begin
            overflow <= remainder >= (divisor << 5);
          end else if (remainder >= (divisor << bit_index)) begin
            remainder <= remainder - (divisor << bit_index);
            quotient[bit_index] <= 1'b1;
          end
          if (bit_index == 0) dividing <= 1'b0;
          else bit_index <= bit_index - 1'b1;
        end
        if (cycles != 0) cycles <= cycles - 1'b1;
        if (cycles == 0 && !dividing) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (overflow || quotient > 5'(ICP_MAX)) code <= 5'(ICP_MAX);
          else if (quotient < 5'(ICP_MIN)) code <= 5'(ICP_MIN);
          else code <= quotient;
        end
      end
    end
  end

endmodule
