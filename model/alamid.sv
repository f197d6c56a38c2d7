`timescale 1ns / 1ps

module alamid_model (
  input  logic       clk,
  input  logic       rst,
  input  logic       cal,
  input  logic [5:0] trim,
  input  real        vin,
  output logic       bitstream,
  output real        x1,
  output real        x2
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam integer TABLE_SIZE = 128;
  localparam integer FLICKER_POLES = 16;

  // signal path, ideal until a parameter file says otherwise
  real vref = 0.8;
  real vcmo = 0.6;
  real temp_c = 27.0;
  real cs1 = 1.2e-12;
  real ci1 = 7.2e-12;
  real cs2 = 0.9e-12;
  real cd2 = 0.3e-12;
  real ci2 = 1.2e-12;

  // op-amps 1 and 2: gain against differential output, and the summing-node error
  real gain_out [1:2][0:TABLE_SIZE-1];
  real gain [1:2][0:TABLE_SIZE-1];
  real error [1:2][0:TABLE_SIZE-1];
  integer gain_points [1:2];
  real ugf1 = 0.0;
  real ugf2 = 0.0;
  real slew1 = 0.0;
  real slew2 = 0.0;
  real range1_low = -1.0e3;
  real range1_high = 1.0e3;
  real range2_low = -1.0e3;
  real range2_high = 1.0e3;

  // settling window of each phase, the active part at slow_cold
  real phase_time = 230e-9;

  // offsets, input-referred; a positive offset gives more ones
  real offset [0:63];
  real comparator_offset = 0.0;

  // noise densities from .noise; zero keeps the loop silent
  real noise1_white = 0.0;
  real noise1_flicker = 0.0;
  real noise2_white = 0.0;
  real noise2_flicker = 0.0;
  integer noise_on = 0;
  integer seed = 1;

  real swing1 = 1.0e3;
  real swing2 = 1.0e3;
  real x1_peak = 0.0;
  real x2_peak = 0.0;
  integer clips1 = 0;
  integer clips2 = 0;

  real sample_in;
  real sample_x1;
  integer decision;

  // one pole an octave for each op-amp's 1/f noise
  real flicker_state [1:2][0:FLICKER_POLES-1];
  real flicker_pole [0:FLICKER_POLES-1];
  real flicker_weight [0:FLICKER_POLES-1];
  real flicker_drive [0:FLICKER_POLES-1];

  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // summing-node error of an op-amp, the integral of 1/A over its output
  function automatic real error_at(input real out, input integer stage);
    integer low, high, middle, last;
    real span;
    last = gain_points[stage] - 1;
    if (last < 0)
      return 0.0;
    if (out <= gain_out[stage][0])
      return error[stage][0] + (out - gain_out[stage][0]) / gain[stage][0];
    if (out >= gain_out[stage][last])
      return error[stage][last] + (out - gain_out[stage][last]) / gain[stage][last];
    low = 0;
    high = last;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (out < gain_out[stage][middle])
        high = middle;
      else
        low = middle;
    end
    span = (out - gain_out[stage][low]) / (gain_out[stage][high] - gain_out[stage][low]);
    return error[stage][low] + span * (error[stage][high] - error[stage][low]);
  endfunction

  // Charge on the summing node: Ci (x' - x) = Cs u - (Cs + Ci) e(x') + Ci e(x), with the
  // node error e from the gain table. A few fixed-point passes converge, since e is small.
  function automatic real transfer(input real start, input real charge, input real feedback,
                                   input integer stage);
    real target, start_error;
    integer pass;
    target = start + charge;
    start_error = error_at(start, stage);
    for (pass = 0; pass < 4; pass++)
      target = start + charge + start_error - (1.0 + feedback) * error_at(target, stage);
    return target;
  endfunction

  // linear settling with a slewing start
  function automatic real settle(input real start, input real target, input real ugf,
                                 input real slew);
    real tau, step, slewing;
    if (ugf <= 0.0)
      return target;
    tau = 1.0 / (2.0 * PI * ugf);
    step = target - start;
    if (slew <= 0.0 || $abs(step) <= slew * tau)
      return target - step * $exp(-phase_time / tau);
    slewing = ($abs(step) - slew * tau) / slew;
    if (slewing >= phase_time)
      return start + (step > 0.0 ? 1.0 : -1.0) * slew * phase_time;
    return target - (step > 0.0 ? 1.0 : -1.0) * slew * tau * $exp(-(phase_time - slewing) / tau);
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit)
      return limit;
    if (value < -limit)
      return -limit;
    return value;
  endfunction

  function automatic real flicker_sample(input integer stage);
    real total;
    integer i;
    total = 0.0;
    for (i = 0; i < FLICKER_POLES; i++) begin
      flicker_state[stage][i] = flicker_pole[i] * flicker_state[stage][i]
        + flicker_drive[i] * gaussian();
      total += flicker_state[stage][i];
    end
    return total;
  endfunction

  task automatic read_parameters(input string path);
    integer fd, count, code, stage;
    string line, key;
    real first, second;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      count = $fgets(line, fd);
      if (count <= 0)
        continue;
      count = $sscanf(line, "%s %f %f", key, first, second);
      if (count < 1)
        continue;
      if (key == "vref") vref = first;
      else if (key == "vcmo") vcmo = first;
      else if (key == "temp_c") temp_c = first;
      else if (key == "cs1") cs1 = first;
      else if (key == "ci1") ci1 = first;
      else if (key == "cs2") cs2 = first;
      else if (key == "cd2") cd2 = first;
      else if (key == "ci2") ci2 = first;
      else if (key == "ugf1") ugf1 = first;
      else if (key == "ugf2") ugf2 = first;
      else if (key == "phase_time") phase_time = first;
      else if (key == "range1_low") range1_low = first;
      else if (key == "range1_high") range1_high = first;
      else if (key == "range2_low") range2_low = first;
      else if (key == "range2_high") range2_high = first;
      else if (key == "comparator_offset") comparator_offset = first;
      else if (key == "noise1_white") noise1_white = first;
      else if (key == "noise1_flicker") noise1_flicker = first;
      else if (key == "noise2_white") noise2_white = first;
      else if (key == "noise2_flicker") noise2_flicker = first;
      else if (key == "slew1_pos") slew1 = (slew1 == 0.0 || first < slew1) ? first : slew1;
      else if (key == "slew1_neg") slew1 = (slew1 == 0.0 || first < slew1) ? first : slew1;
      else if (key == "slew2_pos") slew2 = (slew2 == 0.0 || first < slew2) ? first : slew2;
      else if (key == "slew2_neg") slew2 = (slew2 == 0.0 || first < slew2) ? first : slew2;
      else if (key == "gain1" || key == "gain2") begin
        stage = (key == "gain1") ? 1 : 2;
        if (count != 3 || gain_points[stage] >= TABLE_SIZE) begin
          $display("model: bad line in %s: %s", path, line);
          $fatal(1);
        end
        gain_out[stage][gain_points[stage]] = first;
        gain[stage][gain_points[stage]] = second;
        gain_points[stage]++;
      end
      else if (key == "offset") begin
        code = $rtoi(first);
        if (count != 3 || code < 0 || code > 63) begin
          $display("model: bad line in %s: %s", path, line);
          $fatal(1);
        end
        offset[code] = second;
      end
    end
    $fclose(fd);
  endtask

  // trapezoidal integral of 1/A, zero at zero output
  task automatic build_error_table(input integer stage);
    integer i;
    real shift;
    if (gain_points[stage] == 0)
      return;
    for (i = 0; i < gain_points[stage]; i++) begin
      if (gain[stage][i] <= 0.0 || (i > 0 && gain_out[stage][i] <= gain_out[stage][i-1])) begin
        $display("model: gain%0d table must rise in output with positive gain", stage);
        $fatal(1);
      end
      error[stage][i] = (i == 0) ? 0.0 : error[stage][i-1] + 0.5 * (gain_out[stage][i] - gain_out[stage][i-1])
        * (1.0 / gain[stage][i] + 1.0 / gain[stage][i-1]);
    end
    shift = error_at(0.0, stage);
    for (i = 0; i < gain_points[stage]; i++)
      error[stage][i] -= shift;
  endtask

  // First-order sections an octave apart from 10 Hz to 330 kHz, each of power c pi/2, so that
  // their densities c/fc / (1 + (f/fc)^2) add up to 1/f, matched at 1 kHz.
  task automatic build_flicker();
    integer i;
    real corner, sum, frequency;
    frequency = 1.0e3;
    sum = 0.0;
    for (i = 0; i < FLICKER_POLES; i++) begin
      corner = 10.0 * (2.0 ** i);
      flicker_pole[i] = $exp(-2.0 * PI * corner * 500e-9);
      sum += (1.0 / corner) / (1.0 + (frequency / corner) ** 2);
    end
    for (i = 0; i < FLICKER_POLES; i++) begin
      flicker_weight[i] = $sqrt((1.0 / frequency) / sum * PI / 2.0);
      flicker_drive[i] = $sqrt(1.0 - flicker_pole[i] * flicker_pole[i]) * flicker_weight[i];
      flicker_state[1][i] = 0.0;
      flicker_state[2][i] = 0.0;
    end
  endtask

  string path;
  integer i;

  initial begin
    for (i = 0; i < 64; i++)
      offset[i] = 0.0;
    gain_points[1] = 0;
    gain_points[2] = 0;
    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    if ($value$plusargs("seed=%d", seed))
      noise_on = 1;
    build_error_table(1);
    build_error_table(2);
    build_flicker();
    swing1 = 2.0 * ((range1_high - vcmo < vcmo - range1_low) ? range1_high - vcmo : vcmo - range1_low);
    swing2 = 2.0 * ((range2_high - vcmo < vcmo - range2_low) ? range2_high - vcmo : vcmo - range2_low);
    x1 = 0.0;
    x2 = 0.0;
    bitstream = 1'b0;
  end

  // comparator strobe at the start of phase 1
  always @(posedge clk) begin
    bitstream <= (x2 + comparator_offset >= 0.0);
    sample_x1 = x1;
  end

  // end of phase 1: the input and x1 are sampled; phase 2 moves the charge
  always @(negedge clk) begin
    real u, v, target, start, kt, thermal1, thermal2;
    decision = bitstream ? 1 : -1;
    if (rst) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      u = (cal ? 0.0 : vin) + offset[trim];
      v = sample_x1;
      if (noise_on) begin
        kt = BOLTZMANN * (temp_c + 273.15);
        // kT/C of Cs1 in both phases, both sides, and the op-amp's white noise sampled
        // in both phases through its closed-loop bandwidth
        thermal1 = 4.0 * kt / cs1 + 2.0 * noise1_white * (PI / 2.0) * ugf1;
        thermal2 = 4.0 * kt / cs2 + 2.0 * noise2_white * (PI / 2.0) * ugf2;
        u += $sqrt(thermal1) * gaussian();
        if (noise1_flicker > 0.0)
          u += $sqrt(noise1_flicker) * flicker_sample(1);
        v += $sqrt(thermal2) * gaussian();
        if (noise2_flicker > 0.0)
          v += $sqrt(noise2_flicker) * flicker_sample(2);
      end

      start = x1;
      target = transfer(start, (cs1 / ci1) * (u - decision * vref), cs1 / ci1, 1);
      target = settle(start, target, ugf1, slew1);
      if ($abs(target) > swing1)
        clips1++;
      x1 = clip(target, swing1);

      start = x2;
      target = transfer(start, (cs2 / ci2) * v - (cd2 / ci2) * decision * vref,
                        (cs2 + cd2) / ci2, 2);
      target = settle(start, target, ugf2, slew2);
      if ($abs(target) > swing2)
        clips2++;
      x2 = clip(target, swing2);

      if ($abs(x1) > x1_peak)
        x1_peak = $abs(x1);
      if ($abs(x2) > x2_peak)
        x2_peak = $abs(x2);
    end
  end

endmodule
