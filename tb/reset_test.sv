// Reset test that counts output bits of waimea_ctrl left unknown once reset has been asserted.
`timescale 1ns / 1ps

module reset_test;

  // CLOCKS AND PORT
  logic       clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_write = 1'b0;
  logic [3:0] band;
  logic [4:0] icp;
  logic       cp_en;
  logic [1:0] preset;
  logic       lock;
  logic       error;
  logic [7:0] reg_rdata;

  always #8.511 clk = ~clk;        // 235 MHz reference / 4
  always #7.407 fb_clk = ~fb_clk;  // 67.5 MHz, unrelated to clk

  waimea_ctrl dut (.*);

  // CHECKS
  logic [21:0] outputs, unknown;
  int          samples;

  assign outputs = {band, icp, cp_en, preset, lock, error, reg_rdata};

  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    samples++;
  endtask

  // SEQUENCE
  // rst_n starts unknown and falls at 1 ns, so that its first edge reaches every asynchronous reset.
  initial begin
    unknown = '0;
    samples = 0;
    #1 rst_n = 1'b0;
    #1 sample();
    repeat (8) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (400) begin
      @(negedge clk);
      reg_addr = reg_addr + 1'b1;
      sample();
    end
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
