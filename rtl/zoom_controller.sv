`timescale 1ns / 1ps

module zoom_controller (
    input  logic        clk16,
    input  logic        clk2,
    input  logic        rst_n,
    input  logic [1:0]  m,
    input  logic        cmp,
    input  logic        qbit,
    output logic        track_req,
    output logic        integ_req,
    output logic        cmp_clk,
    output logic        q_clk,
    output logic        int_rst,
    output logic [4:0]  trial,
    output logic [31:0] therm,
    output logic [5:0]  level,
    output logic        bitstream,
    output logic [4:0]  k,
    output logic        valid,
    output logic        ovr
);

  localparam int OVR_RUN = 16;

  logic [2:0] slot;
  logic       aligned;
  logic       tracked;
  logic       clk2_mid;
  logic       clk2_mid_last;
  logic       cmp_enable;
  logic       q_enable;
  logic       track_mid;
  logic       last_slot;
  logic [4:0] code;
  logic [4:0] run;
  logic       ovr_reset;

  // slot counter, aligned to the rising clk2 seen at mid-slot
  // clk2 counts as high until it has been seen low, because a release late in its high half would
  // otherwise align the counter a slot or more late
  always_ff @(negedge clk16 or negedge rst_n)
    if (!rst_n) begin
      clk2_mid      <= 1'b1;
      clk2_mid_last <= 1'b1;
    end else begin
      clk2_mid      <= clk2;
      clk2_mid_last <= clk2_mid;
    end

  // the counter rests in s7 until it is aligned, so that no phase is requested before
  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n) begin
      slot    <= 3'd7;
      aligned <= 1'b0;
    end else if (clk2_mid && !clk2_mid_last) begin
      slot    <= 3'd1;
      aligned <= 1'b1;
    end else if (aligned)
      slot <= slot + 3'd1;

  // half-slot requests
  always_ff @(negedge clk16 or negedge rst_n)
    if (!rst_n) begin
      integ_req <= 1'b0;
      track_mid <= 1'b0;
    end else begin
      integ_req <= (slot == 3'd5) || (slot == 3'd6);
      track_mid <= (slot == 3'd7);
    end

  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n) begin
      cmp_enable <= 1'b0;
      q_enable   <= 1'b0;
      last_slot  <= 1'b0;
    end else begin
      cmp_enable <= (slot == 3'd7) || (slot < 3'd4);
      q_enable   <= (slot == 3'd2);
      last_slot  <= (slot == 3'd6);
    end

  // track ends exactly on the rising edge that starts s0
  assign track_req = track_mid & last_slot;

  // first sample after reset, taken at the end of the first track
  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n)
      tracked <= 1'b0;
    else if (track_req)
      tracked <= 1'b1;

  // comparator and quantiser clocks, gated in the low half of the slot
  zoom_clock_gate cmp_gate (.clk16, .rst_n, .enable(cmp_enable), .gated(cmp_clk));
  zoom_clock_gate q_gate (.clk16, .rst_n, .enable(q_enable), .gated(q_clk));

  // successive approximation, one decision a slot
  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n)
      code <= 5'd0;
    else if (slot == 3'd7)
      code <= 5'b10000;
    else if (slot < 3'd5) begin
      code[3'd4 - slot] <= cmp;
      if (slot < 3'd4)
        code[3'd3 - slot] <= 1'b1;
    end

  assign trial = code;

  // zoom levels
  logic [1:0] zoom;
  logic [5:0] final_code;
  logic [6:0] level_up;
  logic signed [6:0] level_down;
  logic       clip_up;
  logic       clip_down;
  logic [5:0] next_level;

  assign zoom       = (m == 2'b00) ? 2'd1 : m;
  assign final_code = {1'b0, code[4:1], cmp};
  assign level_up   = {1'b0, final_code} + 7'd1 + {5'd0, zoom};
  assign level_down = $signed({1'b0, final_code}) - $signed({5'd0, zoom});
  assign clip_up    = level_up > 7'd32;
  assign clip_down  = level_down < 0;

  assign next_level = qbit ? (clip_up ? 6'd32 : level_up[5:0])
                           : (clip_down ? 6'd0 : level_down[5:0]);

  // outputs and over-range at s5, from the first tracked sample on
  always_ff @(posedge clk16 or negedge rst_n)
    if (!rst_n) begin
      k         <= 5'd0;
      level     <= 6'd16;
      bitstream <= 1'b0;
      run       <= 5'd0;
      ovr       <= 1'b0;
      ovr_reset <= 1'b0;
      valid     <= 1'b0;
    end else if (slot == 3'd4 && tracked) begin
      k         <= final_code[4:0];
      level     <= next_level;
      bitstream <= qbit;
      valid     <= 1'b1;
      if ((qbit && clip_up) || (!qbit && clip_down)) begin
        if (run == OVR_RUN - 1) begin
          run       <= 5'd0;
          ovr       <= 1'b1;
          ovr_reset <= 1'b1;
        end else begin
          run       <= run + 5'd1;
          ovr_reset <= 1'b0;
        end
      end else begin
        run       <= 5'd0;
        ovr       <= 1'b0;
        ovr_reset <= 1'b0;
      end
    end else if (slot == 3'd5)
      valid <= 1'b0;

  assign therm = level[5] ? 32'hffff_ffff : (32'd1 << level[4:0]) - 32'd1;

  // integrators held in reset until the first tracked sample; reset clears tracked at once
  assign int_rst = ~tracked | ovr_reset;

endmodule
