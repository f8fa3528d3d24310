// Trim test that prints the pump code of waimea_trim for a grid of K and count differences.
`timescale 1ns / 1ps

module trim_test;
  import waimea_pkg::*;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  start = 1'b0;
  logic [9:0]            k;
  logic [COUNT_BITS-1:0] difference;
  logic [4:0]            code;
  logic                  done;

  always #8 clk = ~clk;

  waimea_trim trim (.clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .k(k), .difference(difference),
                    .code(code), .done(done));

  // GRID
  int ks[8] = '{0, 1, 30, 320, 639, 640, 641, 1023};
  int differences[13] = '{0, 1, 2, 20, 21, 26, 32, 33, 40, 53, 54, 100, 4095};

  initial begin
    #20 rst_n = 1'b1;
    foreach (ks[i]) begin
      foreach (differences[j]) begin
        @(negedge clk);
        k = 10'(ks[i]);
        difference = COUNT_BITS'(differences[j]);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(posedge done);
        @(negedge clk);
        $display("trim %0d %0d %0d", ks[i], differences[j], code);
      end
    end
    $finish;
  end

endmodule
