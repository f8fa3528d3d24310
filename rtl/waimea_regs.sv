// Register block on the clk domain with an 8-bit port and eight addresses.
module waimea_regs
  import waimea_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [2:0]            reg_addr,
  input  logic [7:0]            reg_wdata,
  input  logic                  reg_write,
  output logic [7:0]            reg_rdata,

  // CONTROLS
  output logic                  restart,        // one cycle
  output logic                  recal_on_loss,
  output logic                  manual,
  output logic                  band_rising,
  output logic [3:0]            manual_band,
  output logic [4:0]            manual_code,
  output logic [9:0]            k,

  // READ BACK
  input  logic                  lock,
  input  logic                  error,
  input  logic                  cp_en,
  input  logic                  busy,
  input  logic [3:0]            band,
  input  logic [COUNT_BITS-1:0] search_count,
  input  logic [COUNT_BITS-1:0] count_low,
  input  logic [COUNT_BITS-1:0] count_high,
  input  logic [COUNT_BITS-1:0] lock_count,
  input  logic signed [7:0]     lock_sum,
  input  logic [4:0]            trim_code
);

  // ADDRESSES
  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] MANUAL_BAND = 3'd1;
  localparam logic [2:0] MANUAL_CODE = 3'd2;
  localparam logic [2:0] K_LOW = 3'd3;
  localparam logic [2:0] K_HIGH = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] READBACK = 3'd6;

  localparam logic [9:0] K_RESET = 10'(K_DEFAULT);

  // WRITES
  logic [2:0] item;
  logic       upper;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0;
      recal_on_loss <= 1'b0;
      manual <= 1'b0;
      band_rising <= 1'b0;
      item <= '0;
      upper <= 1'b0;
      manual_band <= 4'(MANUAL_BAND_DEFAULT);
      manual_code <= 5'(MANUAL_CODE_DEFAULT);
      k <= K_RESET;
    end else begin
      restart <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CONTROL: begin
            restart <= reg_wdata[0];
            recal_on_loss <= reg_wdata[1];
            manual <= reg_wdata[2];
            band_rising <= reg_wdata[3];
            item <= reg_wdata[6:4];
            upper <= reg_wdata[7];
          end
          MANUAL_BAND: manual_band <= reg_wdata[3:0];
          MANUAL_CODE: manual_code <= reg_wdata[4:0];
          K_LOW:       k[7:0] <= reg_wdata;
          K_HIGH:      k[9:8] <= reg_wdata[1:0];
          default: ;
        endcase
      end
    end
  end

  // READ-BACK ITEMS
  logic [15:0] selected;

  always_comb begin
    case (item)
      3'd0:    selected = 16'(search_count);
      3'd1:    selected = 16'(count_low);
      3'd2:    selected = 16'(count_high);
      3'd3:    selected = 16'(lock_count);
      3'd4:    selected = 16'(lock_sum);
      3'd5:    selected = 16'(trim_code);
      default: selected = '0;
    endcase
  end

  // READS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CONTROL:     reg_rdata <= {upper, item, band_rising, manual, recal_on_loss, 1'b0};
        MANUAL_BAND: reg_rdata <= {4'b0, manual_band};
        MANUAL_CODE: reg_rdata <= {3'b0, manual_code};
        K_LOW:       reg_rdata <= k[7:0];
        K_HIGH:      reg_rdata <= {6'b0, k[9:8]};
        STATUS:      reg_rdata <= {band, busy, cp_en, error, lock};
        READBACK:    reg_rdata <= upper ? selected[15:8] : selected[7:0];
        default:     reg_rdata <= '0;
      endcase
    end
  end

endmodule
