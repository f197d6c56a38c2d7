`timescale 1ns / 1ps

module calibration_testbench;

  localparam real PERIOD = 500.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] trim;
  logic cal, done;
  logic bitstream;
  real x1, x2;

  alamid_model modulator (
    .clk(clk), .rst(!rst_n), .cal(cal), .trim(trim), .vin(0.0),
    .bitstream(bitstream), .x1(x1), .x2(x2));

  calibration logic_under_test (
    .clk(clk), .rst_n(rst_n), .bitstream(bitstream),
    .trim(trim), .cal(cal), .done(done));

  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // the search takes 64 + 6 (16 + 8192) clocks; twice that is the limit
  integer clocks;

  initial begin
    #(5000.0 - 1.0);
    rst_n = 1'b1;
    for (clocks = 0; clocks < 2 * (64 + 6 * (16 + 8192)) && done !== 1'b1; clocks++)
      @(posedge clk);
    if (done !== 1'b1) begin
      $display("calibration: done never rose");
      $fatal(1);
    end
    $display("code = %0d", trim);
    $display("clocks = %0d", clocks);
    $display("offset_mv = %.4f", 1.0e3 * modulator.offset[trim]);
    $display("offset_before_mv = %.4f", 1.0e3 * modulator.offset[32]);
    $finish;
  end

endmodule
