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

  string record_path, strobe_path, follow_path;
  integer record_file, strobe_file, follow_file, clocks, count, ones, code;
  real level, amplitude, frequency;

  // states and decisions of a transistor record, from the strobe in reset on
  localparam integer FOLLOW_SIZE = 1024;
  real follow_x1 [0:FOLLOW_SIZE-1];
  real follow_x2 [0:FOLLOW_SIZE-1];
  integer follow_bit [0:FOLLOW_SIZE-1];
  integer follow_points = 0;

  task automatic read_follow(input string path);
    integer fd, index, decision, found;
    real time_s, first, second;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("testbench: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%d %f %f %f %d\n", index, time_s, first, second, decision);
      if (found <= 0)
        break;
      if (found != 5 || index != follow_points - 1 || follow_points >= FOLLOW_SIZE
          || (decision !== 0 && decision !== 1)) begin
        $display("testbench: bad line %0d in %s", follow_points + 1, path);
        $fatal(1);
      end
      follow_x1[follow_points] = first;
      follow_x2[follow_points] = second;
      follow_bit[follow_points] = decision;
      follow_points++;
    end
    $fclose(fd);
  endtask

  // the next phase 2 starts from the record's state and decision at this strobe
  task automatic take_state(input integer index);
    dut.x1 = follow_x1[index];
    dut.x2 = follow_x2[index];
    dut.sample_x1 = follow_x1[index];
    dut.bitstream = follow_bit[index];
  endtask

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
    strobe_file = 0;
    if ($value$plusargs("strobes=%s", strobe_path)) begin
      strobe_file = $fopen(strobe_path, "w");
      if (strobe_file == 0) begin
        $display("testbench: cannot write %s", strobe_path);
        $fatal(1);
      end
    end

    follow_file = $value$plusargs("follow=%s", follow_path);
    if (follow_file) begin
      read_follow(follow_path);
      if (follow_points != clocks + 1) begin
        $display("testbench: %0d strobes in %s for %0d clocks", follow_points, follow_path, clocks);
        $fatal(1);
      end
    end

    // release just ahead of the falling edge at 5 us, as the transistor decks do
    #(5000.0 - PERIOD / 4);
    if (follow_file)
      take_state(0);
    #(PERIOD / 4 - 1.0);
    rst = 1'b0;

    ones = 0;
    for (count = 0; count < clocks; count++) begin
      @(posedge clk);
      #(PERIOD / 4);
      ones += bitstream;
      if (record_file != 0)
        $fdisplay(record_file, "%0d", bitstream);
      // x1 and x2 as the comparator saw them at this clock's rising edge
      if (strobe_file != 0)
        $fdisplay(strobe_file, "%0d %.6e %.6e", count, x1, x2);
      if (follow_file)
        take_state(count + 1);
    end
    if (record_file != 0)
      $fclose(record_file);
    if (strobe_file != 0)
      $fclose(strobe_file);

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
