`timescale 1ns / 1ps

module zoom_adc_model;

  localparam int UNITS = 32;
  localparam int FLICKER_POLES = 9;
  localparam real PI = 3.14159265358979;
  localparam real SAMPLE_PERIOD = 500e-9;

  // run control
  integer cycles;
  integer replay;
  integer m_pins;
  integer loop_order;

  // input
  real input_amplitude;
  real input_frequency;
  real input_phase;
  real input_offset;

  // references
  real vrefp;
  real vrefn;
  real vcm;

  // first integrator
  real cs1_p[UNITS];
  real cs1_n[UNITS];
  real cint1;
  real ota1_gain;
  real ota1_offset;
  real ota1_tau;

  // second integrator
  real cs2;
  real cint2;
  real ota2_gain;
  real ota2_offset;
  real ota2_tau;

  // third integrator and quantiser weights, for loop studies
  real a3;
  real weight_y2;
  real weight_y3;

  real t_integ;
  real quantizer_offset;

  // y1 at the end of hold, where cs2 samples it, against y1 at the end of the integ before
  real hold_y1_gain;
  real hold_y1_offset;

  // sar
  real sar_p[6];
  real sar_n[6];
  real comparator_offset;

  // noise, each a per-cycle figure at the input
  real sampling_sigma;
  real white_sigma;
  real flicker_k;
  longint unsigned seed;

  // parameter file
  string SCALARS[] = '{
      "cycles", "replay", "m", "loop_order", "seed", "input_amplitude", "input_frequency", "input_phase",
      "input_offset", "vrefp", "vrefn", "vcm", "cint1", "ota1_gain", "ota1_offset", "ota1_tau", "cs2", "cint2",
      "ota2_gain", "ota2_offset", "ota2_tau", "a3", "weight_y2", "weight_y3", "t_integ", "quantizer_offset",
      "comparator_offset", "sampling_sigma", "white_sigma", "flicker_k", "y1_start", "y2_start", "hold_y1_gain",
      "hold_y1_offset"};
  integer parameter_file;
  integer status;
  string key;
  int given[string];
  integer index;
  real value;
  reg [8*256:1] parameter_path;
  reg [8*256:1] output_path;
  reg [8*256:1] replay_path;
  integer output_file;
  logic [12*64-1:0] row;
  integer replay_file;

  // state
  real y1, y2, y3;
  real u;
  real w;
  real sampling_noise, white_noise, flicker_noise;
  real settle1, settle2;
  real flicker_state[FLICKER_POLES];
  real flicker_pole[FLICKER_POLES];
  real flicker_sigma[FLICKER_POLES];
  integer cycle;
  integer decision;
  logic sampled = 1'b0;
  integer replay_code;
  integer replay_bit;
  real replay_input;
  real replay_y1;
  real replay_y2;
  logic [63:0] rng;

  // clocks and controller
  logic clk16 = 1'b1;
  logic clk2 = 1'b1;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic qbit = 1'b0;
  logic [1:0] m;
  logic track_req, integ_req, cmp_clk, q_clk, int_rst, bitstream, valid, ovr;
  logic [4:0] trial, k;
  logic [5:0] level;
  logic [31:0] therm;

  zoom_controller controller (
      .clk16, .clk2, .rst_n, .m, .cmp, .qbit, .track_req, .integ_req, .cmp_clk, .q_clk, .int_rst,
      .trial, .therm, .level, .bitstream, .k, .valid, .ovr);

  always #31.25 clk16 = ~clk16;
  always #250 clk2 = ~clk2;

  // seeded generators
  function automatic real uniform();
    logic [63:0] product;
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    product = rng * 64'h2545_F491_4F6C_DD1D;
    return (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // one-sided density flicker_k / f from first-order sources two a decade, 100 Hz to 1 MHz
  function automatic real flicker_sample();
    real total;
    total = 0.0;
    for (int pole = 0; pole < FLICKER_POLES; pole++) begin
      flicker_state[pole] = flicker_pole[pole] * flicker_state[pole]
          + $sqrt(1.0 - flicker_pole[pole] * flicker_pole[pole]) * flicker_sigma[pole] * gaussian();
      total += flicker_state[pole];
    end
    return total;
  endfunction

  // sar decision on the present trial, offset referred to the input
  function automatic logic sar_decision(input logic [4:0] code, input real input_p, input real input_n);
    real charge_p, charge_n, total_p, total_n;
    charge_p = sar_p[5] * vrefn;
    charge_n = sar_n[5] * vrefp;
    total_p = sar_p[5];
    total_n = sar_n[5];
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      charge_p += sar_p[bit_index] * (code[4 - bit_index] ? vrefp : vrefn);
      charge_n += sar_n[bit_index] * (code[4 - bit_index] ? vrefn : vrefp);
      total_p += sar_p[bit_index];
      total_n += sar_n[bit_index];
    end
    return (charge_n / total_n - input_n) - (charge_p / total_p - input_p) - comparator_offset > 0.0;
  endfunction

  function automatic real input_at(input real time_s);
    return input_offset + input_amplitude * $sin(2.0 * PI * input_frequency * time_s + input_phase);
  endfunction

  task automatic read_parameters();
    parameter_file = $fopen(parameter_path, "r");
    if (parameter_file == 0) begin
      $display("model: cannot open %0s", parameter_path);
      $finish(1);
    end
    while (!$feof(parameter_file)) begin
      status = $fscanf(parameter_file, "%s %d %f\n", key, index, value);
      if (status != 3) begin
        if (!$feof(parameter_file)) begin
          $display("model: unreadable line in %0s", parameter_path);
          $finish(1);
        end
      end else begin
        given[key] = given.exists(key) ? given[key] + 1 : 1;
        case (key)
          "cycles": cycles = int'(value);
          "replay": replay = int'(value);
          "m": m_pins = int'(value);
          "loop_order": loop_order = int'(value);
          "seed": seed = longint'(value);
          "input_amplitude": input_amplitude = value;
          "input_frequency": input_frequency = value;
          "input_phase": input_phase = value;
          "input_offset": input_offset = value;
          "vrefp": vrefp = value;
          "vrefn": vrefn = value;
          "vcm": vcm = value;
          "cs1_p": cs1_p[index] = value;
          "cs1_n": cs1_n[index] = value;
          "cint1": cint1 = value;
          "ota1_gain": ota1_gain = value;
          "ota1_offset": ota1_offset = value;
          "ota1_tau": ota1_tau = value;
          "cs2": cs2 = value;
          "cint2": cint2 = value;
          "ota2_gain": ota2_gain = value;
          "ota2_offset": ota2_offset = value;
          "ota2_tau": ota2_tau = value;
          "a3": a3 = value;
          "weight_y2": weight_y2 = value;
          "weight_y3": weight_y3 = value;
          "t_integ": t_integ = value;
          "quantizer_offset": quantizer_offset = value;
          "hold_y1_gain": hold_y1_gain = value;
          "hold_y1_offset": hold_y1_offset = value;
          "sar_p": sar_p[index] = value;
          "sar_n": sar_n[index] = value;
          "comparator_offset": comparator_offset = value;
          "sampling_sigma": sampling_sigma = value;
          "white_sigma": white_sigma = value;
          "flicker_k": flicker_k = value;
          "y1_start": y1 = value;
          "y2_start": y2 = value;
          default: begin
            $display("model: unknown parameter %0s", key);
            $finish(1);
          end
        endcase
      end
    end
    $fclose(parameter_file);
    foreach (SCALARS[name_index]) require(SCALARS[name_index], 1);
    require("cs1_p", UNITS);
    require("cs1_n", UNITS);
    require("sar_p", 6);
    require("sar_n", 6);
  endtask

  // every parameter exactly once, each array entry once, so that nothing runs on a default
  task automatic require(input string name, input int count);
    if (!given.exists(name) || given[name] != count) begin
      $display("model: parameter %0s given %0d times, expected %0d", name, given.exists(name) ? given[name] : 0, count);
      $finish(1);
    end
  endtask

  initial begin
    y1 = 0.0;
    y2 = 0.0;
    y3 = 0.0;
    w = 0.0;
    cycle = 0;
    decision = 0;
    if (!$value$plusargs("parameters=%s", parameter_path)) begin
      $display("model: no +parameters=FILE");
      $finish(1);
    end
    if (!$value$plusargs("output=%s", output_path)) begin
      $display("model: no +output=FILE");
      $finish(1);
    end
    read_parameters();
    if (cycles <= 0) begin
      $display("model: cycles not set");
      $finish(1);
    end
    m = m_pins[1:0];
    rng = seed ^ 64'h9E37_79B9_7F4A_7C15;
    settle1 = 1.0 - $exp(-t_integ / ota1_tau);
    settle2 = 1.0 - $exp(-t_integ / ota2_tau);
    for (int pole = 0; pole < FLICKER_POLES; pole++) begin
      flicker_pole[pole] = $exp(-2.0 * PI * 100.0 * (10.0 ** (0.5 * pole)) * SAMPLE_PERIOD);
      flicker_sigma[pole] = $sqrt(flicker_k * $ln(10.0 ** 0.5));
      flicker_state[pole] = 0.0;
    end
    if (replay != 0) begin
      if (!$value$plusargs("replay=%s", replay_path)) begin
        $display("model: replay without +replay=FILE");
        $finish(1);
      end
      replay_file = $fopen(replay_path, "r");
      if (replay_file == 0) begin
        $display("model: cannot open %0s", replay_path);
        $finish(1);
      end
    end
    output_file = $fopen(output_path, "wb");
    if (output_file == 0) begin
      $display("model: cannot write %0s", output_path);
      $finish(1);
    end
    #300 rst_n = 1'b1;
  end

  // sampling instant, at the end of track
  always @(negedge track_req) begin
    sampling_noise = sampling_sigma * gaussian();
    white_noise = white_sigma * gaussian();
    flicker_noise = flicker_sample();
    if (replay != 0) begin
      status = $fscanf(replay_file, "%f %d %d %f %f\n", replay_input, replay_code, replay_bit, replay_y1, replay_y2);
      if (status != 5) begin
        $display("model: replay record %0d unreadable", cycle);
        $finish(1);
      end
      u = replay_input;
      if (replay == 3) begin
        y1 = replay_y1;
        y2 = replay_y2;
        y3 = 0.0;
      end
    end else
      u = input_at($realtime * 1e-9) + sampling_noise + white_noise + flicker_noise;
    decision = 0;
    sampled = 1'b1;
  end

  // sar comparator, mid-slot
  // replay 1 takes the recorded codes and bits, replay 2 only the inputs, and replay 3 the codes, bits
  // and the integrator states that the cycle starts from
  always @(posedge cmp_clk) begin
    if (replay == 1 || replay == 3)
      cmp <= replay_code[4 - decision];
    else
      cmp <= sar_decision(trial, vcm + 0.5 * u, vcm - 0.5 * u);
    decision = decision + 1;
  end

  // quantiser on w from the last integration
  always @(posedge q_clk) begin
    w = y1 + weight_y2 * y2 + weight_y3 * y3;
    if (replay == 1 || replay == 3)
      qbit <= replay_bit[0];
    else
      qbit <= w - quantizer_offset > 0.0;
  end

  // integration, applied at the end of integ with the level held through it
  always @(negedge integ_req) if (sampled) begin
    real charge, total_p, total_n, side_p, side_n, target1, target2, effective, held;
    effective = u + ota1_offset;
    charge = 0.0;
    total_p = 0.0;
    total_n = 0.0;
    for (int unit = 0; unit < UNITS; unit++) begin
      side_p = therm[unit] ? vrefp : vrefn;
      side_n = therm[UNITS - 1 - unit] ? vrefn : vrefp;
      charge += cs1_p[unit] * (vcm + 0.5 * effective - side_p) - cs1_n[unit] * (vcm - 0.5 * effective - side_n);
      total_p += cs1_p[unit];
      total_n += cs1_n[unit];
    end
    target1 = (cint1 * (1.0 + 1.0 / ota1_gain) * y1 + charge)
        / (cint1 + (0.5 * (total_p + total_n) + cint1) / ota1_gain);
    held = hold_y1_gain * y1 + hold_y1_offset;
    target2 = (cint2 * (1.0 + 1.0 / ota2_gain) * y2 + cs2 * (held + ota2_offset))
        / (cint2 + (cs2 + cint2) / ota2_gain);
    if (loop_order >= 3)
      y3 = y3 + a3 * y2;
    y2 = y2 + settle2 * (target2 - y2);
    y1 = y1 + settle1 * (target1 - y1);
    if (int_rst) begin
      y1 = 0.0;
      y2 = 0.0;
      y3 = 0.0;
    end
    // one row of little-endian doubles a cycle, the first column in the lowest bits; binary, because
    // formatting and parsing text took longer than the simulation
    row = {$realtobits(flicker_noise), $realtobits(white_noise), $realtobits(sampling_noise), $realtobits(real'(ovr)),
           $realtobits(w), $realtobits(y2), $realtobits(y1), $realtobits(real'(bitstream)), $realtobits(real'(level)),
           $realtobits(real'(k)), $realtobits(u), $realtobits(real'(cycle))};
    $fwrite(output_file, "%u", row);
    cycle = cycle + 1;
    if (cycle == cycles) begin
      $fclose(output_file);
      $finish;
    end
  end

endmodule
