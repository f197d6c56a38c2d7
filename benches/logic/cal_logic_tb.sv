`timescale 1ns / 1ps

module cal_logic_tb;

  // rising edges after rst_n rises: two in the reset synchroniser, then the 64-clock wait
  localparam int START_EDGE = 66;
  localparam int STEP_CLOCKS = 16 + 8192;
  localparam int DONE_EDGE = START_EDGE + 6 * STEP_CLOCKS;
  localparam logic [5:0] RESET_CODE = 6'b100000;

  // 4098.5 counts of 8192, at 5120 counts a volt
  localparam real THRESHOLD = 2.5 / 5120.0;
  localparam real TRIM_STEP = 0.55e-3;
  // two counts, more than the window error of the ideal loop
  localparam real MARGIN = 0.4e-3;

  logic clk = 1'b0;
  logic rst_n;
  logic use_model = 1'b1;
  logic model_bit;
  logic pattern_bit = 1'b0;
  logic bitstream;
  logic [5:0] trim;
  logic cal;
  logic done;
  real vin = 0.0;
  real x1, x2;

  // the model is stopped while the periodic source drives the bit
  alamid_model model (
    .clk(clk & use_model), .rst(!rst_n), .cal, .trim, .vin,
    .bitstream(model_bit), .x1, .x2);

  calibration dut (.clk, .rst_n, .bitstream, .trim, .cal, .done);

  assign bitstream = use_model ? model_bit : pattern_bit;

  always #250 clk = ~clk;

  // periodic bit source
  // Every 8192 clocks hold exactly the table's count of ones for the code seen
  // 16 clocks earlier, so N changes where the state machine's window opens and
  // any window of 8192 clocks inside one step counts exactly N.
  int ones_per_period [0:63];
  logic [15 * 6 - 1:0] trim_history = {15{RESET_CODE}};
  logic [12:0] phase = '0;
  logic [13:0] phase_sum;

  assign phase_sum = {1'b0, phase} + 14'(ones_per_period[trim_history[15 * 6 - 1 -: 6]]);

  always @(posedge clk) begin
    pattern_bit <= phase_sum[13];
    phase <= phase_sum[12:0];
    trim_history <= {trim_history[14 * 6 - 1:0], trim};
  end

  // monitor of every rising edge
  int failures = 0;
  int edge_index = 0;
  logic [5:0] last_trim = RESET_CODE;
  string case_name = "none";

  function automatic void fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL %s: %s", case_name, message);
  endfunction

  function automatic void check_reset_outputs(input string when);
    if (cal !== 1'b1 || done !== 1'b0 || trim !== RESET_CODE)
      fail($sformatf("%s: cal %b done %b trim %b, not the reset values", when, cal, done, trim));
  endfunction

  always @(negedge rst_n) begin
    edge_index = 0;
    #1 check_reset_outputs("just after rst_n fell");
    last_trim = trim;
  end

  always @(posedge clk) begin
    #1;
    if (!rst_n) begin
      edge_index = 0;
      check_reset_outputs($sformatf("edge in reset at %0t", $time));
    end else begin
      edge_index++;
      check_edge();
    end
    last_trim = trim;
  end

  task automatic check_edge();
    int decision;
    int bit_index;
    logic expected_cal;

    expected_cal = edge_index < DONE_EDGE;
    if (cal !== expected_cal || done !== !expected_cal)
      fail($sformatf("cal %b done %b at edge %0d after release", cal, done, edge_index));

    decision = 0;
    if (edge_index > START_EDGE && edge_index <= DONE_EDGE &&
        (edge_index - START_EDGE) % STEP_CLOCKS == 0)
      decision = (edge_index - START_EDGE) / STEP_CLOCKS;

    if (decision == 0) begin
      if (trim !== last_trim)
        fail($sformatf("trim %b to %b at edge %0d, off a decision edge", last_trim, trim,
                       edge_index));
      return;
    end

    // the bit under test may be kept or cleared, the next one is set
    bit_index = 6 - decision;
    if (last_trim[bit_index] !== 1'b1)
      fail($sformatf("bit %0d was not set while it was tested (trim %b)", bit_index, last_trim));
    for (int i = 5; i > bit_index; i--)
      if (trim[i] !== last_trim[i])
        fail($sformatf("decided bit %0d changed at edge %0d", i, edge_index));
    for (int i = bit_index - 1; i >= 0; i--)
      if (trim[i] !== (i == bit_index - 1))
        fail($sformatf("trial code %b after bit %0d at edge %0d", trim, bit_index, edge_index));
  endtask

  // offset tables
  // A positive offset gives more ones. Codes up to last_kept sit MARGIN below
  // the threshold and codes above it MARGIN above, so each of the six
  // decisions is taken just beside the point where it flips.
  task automatic step_table(input int last_kept);
    for (int code = 0; code < 64; code++)
      model.offset[code] = code <= last_kept ? THRESHOLD - MARGIN : THRESHOLD + MARGIN;
    model.comparator_offset = 0.0;
  endtask

  task automatic linear_table(input real offset_at_mid, input real comparator);
    for (int code = 0; code < 64; code++)
      model.offset[code] = offset_at_mid + (code - 32) * TRIM_STEP;
    model.comparator_offset = comparator;
  endtask

  task automatic count_table(input int last_kept, input int below, input int above);
    for (int code = 0; code < 64; code++)
      ones_per_period[code] = code <= last_kept ? below : above;
  endtask

  // one search
  task automatic enter_reset(input string name, input logic model_source);
    @(negedge clk);
    rst_n = 1'b0;
    case_name = name;
    use_model = model_source;
    vin = 0.0;
    #1;
  endtask

  task automatic release_reset();
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic finish_search(input int expected, input int extra_clocks);
    while (edge_index < DONE_EDGE + extra_clocks) @(posedge clk);
    #2;
    if (trim !== 6'(expected) || done !== 1'b1 || cal !== 1'b0)
      fail($sformatf("ended at code %0d (done %b cal %b), expected %0d", trim, done, cal,
                     expected));
  endtask

  task automatic model_search(input string name, input int last_kept);
    enter_reset(name, 1'b1);
    step_table(last_kept);
    release_reset();
    finish_search(last_kept, 64);
  endtask

  task automatic count_search(input string name, input int last_kept, input int below,
                              input int above, input int expected);
    enter_reset(name, 1'b0);
    count_table(last_kept, below, above);
    release_reset();
    finish_search(expected, 64);
  endtask

  // cases
  initial begin
    count_table(63, 0, 0);
    #1 rst_n = 1'b0;
    linear_table(0.0, 0.0);

    // every bit kept once and cleared once, just beside the threshold
    model_search("offsets beside the threshold, code 42", 42);
    model_search("offsets beside the threshold, code 21", 21);

    // ends of the range, with comparator offset
    enter_reset("offset beyond code 0", 1'b1);
    linear_table(20e-3, 15e-3);
    release_reset();
    finish_search(0, 64);

    enter_reset("offset beyond code 63", 1'b1);
    linear_table(-20e-3, -15e-3);
    release_reset();
    finish_search(63, 64);

    // exact counts: every bit sees 4098 once and 4099 once
    count_search("counts 4098 up to code 42, 4099 above", 42, 4098, 4099, 42);
    count_search("counts 4098 up to code 21, 4099 above", 21, 4098, 4099, 21);
    count_search("all ones", 63, 8192, 8192, 0);
    count_search("no ones", 63, 0, 0, 63);

    // reset in the count of bit 3, then a search with another table
    enter_reset("reset while bit 3 is counted", 1'b1);
    step_table(37);
    release_reset();
    while (edge_index < START_EDGE + 2 * STEP_CLOCKS + 5000) @(posedge clk);
    #137 rst_n = 1'b0;
    step_table(12);
    release_reset();
    finish_search(12, 64);

    // short pulse in the settling wait of bit 1, then trim must hold long after done
    enter_reset("reset pulse while bit 1 settles", 1'b1);
    step_table(50);
    release_reset();
    while (edge_index < START_EDGE + 4 * STEP_CLOCKS + 8) @(posedge clk);
    #50 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    while (edge_index < DONE_EDGE + 10) @(posedge clk);
    vin = 0.25;
    finish_search(50, 20000);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
