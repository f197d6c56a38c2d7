`timescale 1ns / 1ps

module cal_reset_tb;

  localparam int SEARCH_CLOCKS = 66 + 6 * (16 + 8192);

  // no initial values: clk, rst_n and bitstream start unknown
  logic clk;
  logic rst_n;
  logic bitstream;
  logic [5:0] trim;
  logic cal;
  logic done;
  logic [15:0] lfsr;

  calibration dut (.clk, .rst_n, .bitstream, .trim, .cal, .done);

  int unknowns = 0;
  bit watching = 1'b0;

  // every output bit at every clock edge, once rst_n has been low
  logic [7:0] outputs;

  always @(clk) begin
    #1;
    outputs = {trim, cal, done};
    if (watching)
      for (int i = 0; i < 8; i++)
        if ($isunknown(outputs[i])) begin
          unknowns++;
          if (unknowns <= 20)
            $display("UNKNOWN at %0t: trim %b cal %b done %b", $time, trim, cal, done);
        end
  end

  task automatic clocks(input int count);
    repeat (count) begin
      #250 clk = 1'b1;
      #250 clk = 1'b0;
    end
  endtask

  // the bit is unknown in reset and a pseudo-random sequence after it
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      bitstream <= lfsr[15];
    end

  initial begin
    #100 rst_n = 1'b0;
    watching = 1'b1;
    #100 clk = 1'b0;
    clocks(4);

    lfsr = 16'hace1;
    #100 rst_n = 1'b1;
    clocks(SEARCH_CLOCKS + 100);

    // again from done, with the bit unknown through the reset
    #100 rst_n = 1'b0;
    bitstream = 1'bx;
    clocks(3);
    #100 rst_n = 1'b1;
    clocks(SEARCH_CLOCKS / 3);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
