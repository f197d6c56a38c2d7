`timescale 1ns / 1ps

module testbench;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 500.0;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic cal = 1'b0;
  logic [5:0] trim = 6'd32;
  real vin = 0.0;
  logic bitstream;
  real x1, x2;

  alamid_model dut (.*);

  // first rising edge at a quarter period, as in the transistor decks
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  string record_path;
  integer record_file, clocks, count, ones, code;
  real level, amplitude, frequency;

  initial begin
    if (!$value$plusargs("clocks=%d", clocks))
      clocks = 256;
    if (!$value$plusargs("level=%f", level))
      level = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude))
      amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency))
      frequency = 1.0e3;
    if ($value$plusargs("code=%d", code))
      trim = code;
    if ($value$plusargs("cal=%d", code))
      cal = code;
    record_file = 0;
    if ($value$plusargs("record=%s", record_path)) begin
      record_file = $fopen(record_path, "w");
      if (record_file == 0) begin
        $display("testbench: cannot write %s", record_path);
        $fatal(1);
      end
    end

    // release just ahead of the falling edge at 5 us, as the transistor decks do
    #(5000.0 - 1.0);
    rst = 1'b0;

    ones = 0;
    for (count = 0; count < clocks; count++) begin
      @(posedge clk);
      #(PERIOD / 4);
      ones += bitstream;
      if (record_file != 0)
        $fdisplay(record_file, "%0d", bitstream);
    end
    if (record_file != 0)
      $fclose(record_file);

    $display("ones = %0d", ones);
    $display("x1_peak = %.6f", dut.x1_peak);
    $display("x2_peak = %.6f", dut.x2_peak);
    $display("x1_swing = %.6f", dut.swing1);
    $display("x2_swing = %.6f", dut.swing2);
    $display("x1_clips = %0d", dut.clips1);
    $display("x2_clips = %0d", dut.clips2);
    $finish;
  end

  // input, held through phase 1 and sampled by the model at its end
  always @(posedge clk)
    vin = level + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);

endmodule
