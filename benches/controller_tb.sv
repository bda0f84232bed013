`timescale 1ns / 1ps

module controller_tb;

  localparam real HALF_SLOT = 31.25;
  localparam real SAMPLE = 15.0;
  localparam real CYCLE = 16 * HALF_SLOT;
  localparam int OUTPUT_BITS = 56;

  logic        clk16 = 1'b0;
  logic        clk2 = 1'b0;
  logic        rst_n;
  logic [1:0]  m = 2'b01;
  logic        cmp = 1'b0;
  logic        qbit = 1'b0;
  logic        track_req, integ_req, cmp_clk, q_clk, int_rst, bitstream, valid, ovr;
  logic [4:0]  trial, k;
  logic [31:0] therm;
  logic [5:0]  level;

  zoom_controller dut (.*);

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= 30)
        $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // stimulus and reference, one entry a cycle
  real        input_code[$];
  logic       quantiser_bit[$];
  logic [1:0] zoom_pin[$];
  int         ref_k[$];
  int         ref_level[$];
  logic       ref_ovr[$];
  logic       ref_reset[$];
  int         streak = 0;

  function automatic int reference_code(real x);
    if (x < 0.0)
      return 0;
    if (x >= 31.0)
      return 31;
    return int'($floor(x));
  endfunction

  task automatic add_cycle(input real x, input logic bit_value, input logic [1:0] pin);
    int code, zoom, unclipped, level_value;
    logic clipped;

    code = reference_code(x);
    zoom = (pin == 2'b00) ? 1 : int'(pin);
    unclipped = bit_value ? code + 1 + zoom : code - zoom;
    clipped = (unclipped > 32) || (unclipped < 0);
    level_value = unclipped > 32 ? 32 : (unclipped < 0 ? 0 : unclipped);
    streak = clipped ? streak + 1 : 0;

    input_code.push_back(x);
    quantiser_bit.push_back(bit_value);
    zoom_pin.push_back(pin);
    ref_k.push_back(code);
    ref_level.push_back(level_value);
    ref_ovr.push_back(streak >= 16);
    ref_reset.push_back(streak > 0 && streak % 16 == 0);
  endtask

  task automatic repeat_cycle(input int count, input real x, input logic bit_value, input logic [1:0] pin);
    repeat (count) add_cycle(x, bit_value, pin);
  endtask

  function automatic logic [31:0] thermometer(int value);
    logic [31:0] word = '0;
    for (int unit = 0; unit < 32; unit++)
      word[unit] = unit < value;
    return word;
  endfunction

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int count = 0;
    outputs = {track_req, integ_req, cmp_clk, q_clk, int_rst, trial, therm, level, bitstream, k, valid, ovr};
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index]))
        count++;
    return count;
  endfunction

  task automatic read_reset(input string when);
    int count = unknown_bits();
    if (count)
      $display("reset: %0d unknown output bits %s", count, when);
    reset_unknowns += count;
  endtask

  // comparator and quantiser models, deciding 3 ns after their clocks
  // the comparator sees the input that the arrays held at the end of the last track, and a stale
  // code 24 before any track
  int cycle = -1;
  int slot = 7;
  real pin_input = 24.5;
  real held_input = 24.5;

  always @(negedge track_req)
    held_input = pin_input;

  always @(posedge cmp_clk)
    cmp <= #3 held_input >= real'(trial);

  always @(posedge q_clk)
    if (cycle >= 0)
      qbit <= #3 quantiser_bit[cycle];

  // expected outputs in one half slot
  task automatic check_half(input int half);
    int     previous = cycle - 1;
    int     held_k, held_level;
    logic   held_bit, held_ovr, held_reset;
    logic [4:0] expected_trial;
    string  where;

    where = $sformatf("cycle %0d s%0d half %0d", cycle, slot, half);
    check(track_req === (slot == 7 && half == 1), {where, " track_req"});
    check(integ_req === ((slot == 5 && half == 1) || slot == 6 || (slot == 7 && half == 0)),
          {where, " integ_req"});
    check(cmp_clk === (half == 1 && slot <= 4), {where, " cmp_clk"});
    check(q_clk === (half == 1 && slot == 3), {where, " q_clk"});

    // SAR register
    if (slot <= 4) begin
      expected_trial = 5'(ref_k[cycle]) & ~5'((1 << (5 - slot)) - 1);
      expected_trial[4 - slot] = 1'b1;
    end else
      expected_trial = 5'(ref_k[cycle]);
    check(trial === expected_trial, $sformatf("%s trial %b, expected %b", where, trial, expected_trial));

    // outputs of this cycle from s5, of the previous one before
    if (slot <= 4) begin
      held_k     = previous < 0 ? 0 : ref_k[previous];
      held_level = previous < 0 ? 16 : ref_level[previous];
      held_bit   = previous < 0 ? 1'b0 : quantiser_bit[previous];
      held_ovr   = previous < 0 ? 1'b0 : ref_ovr[previous];
      held_reset = previous < 0 ? 1'b0 : ref_reset[previous];
    end else begin
      held_k     = ref_k[cycle];
      held_level = ref_level[cycle];
      held_bit   = quantiser_bit[cycle];
      held_ovr   = ref_ovr[cycle];
      held_reset = ref_reset[cycle];
    end
    check(k === 5'(held_k), $sformatf("%s k %0d, expected %0d", where, k, held_k));
    check(level === 6'(held_level), $sformatf("%s level %0d, expected %0d", where, level, held_level));
    check(therm === thermometer(held_level), $sformatf("%s therm %h for level %0d", where, therm, held_level));
    check(bitstream === held_bit, {where, " bitstream"});
    check(valid === (slot == 5), {where, " valid"});
    check(ovr === held_ovr, $sformatf("%s ovr %b, expected %b", where, ovr, held_ovr));
    check(int_rst === held_reset, $sformatf("%s int_rst %b, expected %b", where, int_rst, held_reset));
  endtask

  // first tracked sample and first word after each release of rst_n
  realtime release_time = -1.0;
  realtime first_clk2_rise = -1.0;
  realtime first_track_end = -1.0;
  realtime first_strobe = -1.0;
  real     first_sample;
  int      first_k;
  int      untracked_events = 0;

  always @(posedge rst_n) begin
    release_time = $realtime;
    first_clk2_rise = -1.0;
    first_track_end = -1.0;
    first_strobe = -1.0;
  end

  always @(posedge clk2)
    if (rst_n && first_clk2_rise < 0)
      first_clk2_rise = $realtime;

  always @(negedge track_req)
    if (rst_n && first_track_end < 0) begin
      first_track_end = $realtime;
      first_sample = pin_input;
    end

  always @(posedge valid)
    if (first_track_end < 0) begin
      untracked_events++;
      $display("untracked: VALID %0.2f ns after the release at %0.2f ns, before any tracked sample",
               $realtime - release_time, release_time);
    end else if (first_strobe < 0) begin
      first_strobe = $realtime;
      #1 first_k = k;
    end

  // int_rst falls on the edge that ends the first track, so it is read 1 ns later
  always @(negedge int_rst)
    if (rst_n) begin
      #1;
      if (first_track_end < 0) begin
        untracked_events++;
        $display("untracked: int_rst low %0.2f ns after the release at %0.2f ns, before any tracked sample",
                 $realtime - 1.0 - release_time, release_time);
      end
    end

  task automatic check_first_word(input string after);
    check(first_clk2_rise > 0 && first_track_end > 0 && first_track_end - first_clk2_rise <= 2 * CYCLE,
          $sformatf("%s: first track ended %0.2f ns after the first clk2 edge", after,
                    first_track_end - first_clk2_rise));
    check(first_strobe > first_track_end && first_strobe - first_track_end < CYCLE,
          $sformatf("%s: first VALID %0.2f ns after the first track", after, first_strobe - first_track_end));
    check(first_k == reference_code(first_sample),
          $sformatf("%s: first word k %0d, first tracked sample in code %0d", after, first_k,
                    reference_code(first_sample)));
  endtask

  // edges per cycle and level changes
  int cmp_edges = 0, q_edges = 0, track_edges = 0, integ_edges = 0;
  realtime update_edge = -1.0;
  realtime reset_rise;
  int reset_pulses = 0;
  int ovr_rises = 0;
  bit codes_seen[32];
  bit levels_seen[33];

  always @(posedge cmp_clk) cmp_edges++;
  always @(posedge q_clk) q_edges++;
  always @(posedge track_req) track_edges++;
  always @(posedge integ_req) integ_edges++;

  always @(level)
    if (cycle >= 0 && rst_n)
      check($realtime == update_edge, $sformatf("level moved to %0d away from the s5 edge", level));

  always @(posedge ovr)
    if (cycle >= 0) ovr_rises++;

  always @(posedge int_rst)
    reset_rise = $realtime;

  // over-range pulses only, not the reset held from the last release
  always @(negedge int_rst)
    if (cycle >= 0 && rst_n && reset_rise > release_time) begin
      reset_pulses++;
      check($realtime - reset_rise == 16 * HALF_SLOT,
            $sformatf("int_rst pulse of %0.2f ns", $realtime - reset_rise));
    end

  task automatic clock_edge(input int half_slot);
    clk16 = !half_slot[0];
    if (half_slot == 0) clk2 = 1'b1;
    if (half_slot == 8) clk2 = 1'b0;
  endtask

  // one cycle of clocks with the input moving every cycle, unchecked; rst_n falls or rises 2 ns
  // after the edge of the half slot given
  real free_input = 2.5;

  task automatic free_cycle(input int reset_half, input int release_half);
    for (int half_slot = 0; half_slot < 16; half_slot++) begin
      if (half_slot == 0) begin
        free_input = free_input >= 27.0 ? free_input - 25.0 : free_input + 5.0;
        pin_input = free_input;
      end
      clock_edge(half_slot);
      #2;
      if (half_slot == reset_half) rst_n = 1'b0;
      if (half_slot == release_half) rst_n = 1'b1;
      #(HALF_SLOT - 2);
    end
  endtask

  // one modulator cycle of clocks, checked in every half slot
  task automatic run_cycle();
    for (int half_slot = 0; half_slot < 16; half_slot++) begin
      if (half_slot == 0) begin
        cycle++;
        cmp_edges = 0;
        q_edges = 0;
        track_edges = 0;
        integ_edges = 0;
        pin_input = input_code[cycle];
      end
      slot = half_slot / 2;
      if (half_slot == 10)
        update_edge = $realtime;
      clock_edge(half_slot);
      #SAMPLE;
      check_half(half_slot % 2);

      // the zoom pin for the next cycle moves in s6, after this cycle's level is taken
      if (half_slot == 12 && cycle + 1 < zoom_pin.size())
        m = zoom_pin[cycle + 1];
      #(HALF_SLOT - SAMPLE);
    end

    if (cycle >= 0) begin
      check(cmp_edges == 5, $sformatf("cycle %0d: %0d cmp_clk pulses", cycle, cmp_edges));
      check(q_edges == 1, $sformatf("cycle %0d: %0d q_clk pulses", cycle, q_edges));
      check(track_edges == 1, $sformatf("cycle %0d: %0d track_req pulses", cycle, track_edges));
      check(integ_edges == 1, $sformatf("cycle %0d: %0d integ_req pulses", cycle, integ_edges));
    end
    codes_seen[k] = 1'b1;
    levels_seen[level] = 1'b1;
  endtask

  initial begin
    int expected_pulses;
    int expected_rises;

    // reset held low with the clocks stopped, then released before the first edge
    rst_n = 1'b0;
    #100;
    read_reset("with rst_n low and no clock");
    rst_n = 1'b1;
    #100;
    read_reset("after release, before the first clock");
    repeat (3) free_cycle(-1, -1);
    check_first_word("release with the clocks stopped");

    // reset in s3 of a running cycle, released 2 ns after each half-slot edge of the next
    for (int phase = 0; phase < 16; phase++) begin
      free_cycle(7, -1);
      free_cycle(-1, phase);
      repeat (3) free_cycle(-1, -1);
      check_first_word($sformatf("release in half slot %0d", phase));
    end

    // every code with both bits at every zoom pin, 00 acting as M = 1
    for (int pin = 0; pin < 4; pin++)
      for (int code = 0; code < 32; code++) begin
        add_cycle(code + 0.5, 1'b0, 2'(pin));
        add_cycle(code + 0.5, 1'b1, 2'(pin));
      end

    // code edges and inputs beyond the range
    for (int code = 1; code < 32; code++)
      add_cycle(real'(code), code % 2, 2'b01);
    add_cycle(-2.0, 1'b1, 2'b01);
    add_cycle(31.999, 1'b0, 2'b01);
    add_cycle(33.0, 1'b0, 2'b01);
    add_cycle(16.0, 1'b0, 2'b01);

    // 15 clipped outward decisions give no over-range, 16 do, at both ends
    repeat_cycle(15, 31.5, 1'b1, 2'b01);
    add_cycle(31.5, 1'b0, 2'b01);
    repeat_cycle(15, 0.5, 1'b0, 2'b01);
    add_cycle(30.5, 1'b1, 2'b01);
    repeat_cycle(16, 31.5, 1'b1, 2'b01);
    add_cycle(10.5, 1'b1, 2'b01);
    repeat_cycle(16, 0.5, 1'b0, 2'b11);
    add_cycle(16.5, 1'b0, 2'b11);
    repeat_cycle(3, 1.5, 1'b0, 2'b10);
    repeat_cycle(33, 29.5, 1'b1, 2'b11);
    add_cycle(12.5, 1'b0, 2'b11);

    // the zoom pin moving while the converter runs
    for (int step = 0; step < 12; step++)
      add_cycle(29.5 - step * 2.0, step % 2, 2'(step % 4));

    expected_pulses = 0;
    expected_rises = 0;
    foreach (ref_reset[index]) begin
      expected_pulses += ref_reset[index];
      expected_rises += ref_ovr[index] && (index == 0 || !ref_ovr[index - 1]);
    end

    // reset again with the clocks running, then the whole sequence from the first tracked sample
    m = zoom_pin[0];
    rst_n = 1'b0;
    #20;
    read_reset("with rst_n low after clocks ran");
    #(16 * HALF_SLOT - 20);
    read_reset("after a cycle in reset");
    cycle = -1;
    clk16 = 1'b0;
    clk2 = 1'b0;
    m = zoom_pin[0];
    #50;
    rst_n = 1'b1;
    #50;
    read_reset("after release");
    do
      free_cycle(-1, -1);
    while (!track_req);
    while (cycle + 1 < input_code.size())
      run_cycle();
    check_first_word("release before the whole sequence");

    // coverage and event counts
    for (int code = 0; code < 32; code++)
      check(codes_seen[code], $sformatf("code %0d never seen", code));
    for (int value = 0; value <= 32; value++)
      check(levels_seen[value], $sformatf("level %0d never seen", value));
    check(reset_pulses == expected_pulses,
          $sformatf("%0d int_rst pulses, expected %0d", reset_pulses, expected_pulses));
    check(ovr_rises == expected_rises, $sformatf("ovr rose %0d times, expected %0d", ovr_rises, expected_rises));

    $display("cycles = %0d", input_code.size());
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("untracked_events = %0d", untracked_events);
    $display("bench done");
    $finish;
  end

endmodule
