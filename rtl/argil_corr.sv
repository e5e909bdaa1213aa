`timescale 1ns/1ps

module argil_corr (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        slice,
  input  logic [15:0] pattern,
  output logic        irq
);

  // same-direction interval windows, in clocks of 1/4.096 chip
  localparam logic [4:0] TwoMin   = 5'd6;
  localparam logic [4:0] ThreeMin = 5'd11;
  localparam logic [4:0] FourMin  = 5'd15;
  localparam logic [4:0] FourMax  = 5'd18;

  // a run with no edge for this long is longer than any Manchester run, even
  // with 45 us of duty distortion, jitter and a clock of quantisation
  localparam logic [4:0] RunQuiet = 5'd12;

  logic [1:0]  en_sync;
  logic [2:0]  slice_sync;
  logic [4:0]  rise_age;
  logic [4:0]  fall_age;
  logic        run_known;
  logic        run_long;
  logic [30:0] chips;
  logic [4:0]  fill;

  // manchester expansion of the pattern
  logic [31:0] target;
  for (genvar i = 0; i < 16; i++) begin : expand
    assign target[2*i+1] = pattern[i];
    assign target[2*i]   = ~pattern[i];
  end

  // edge detection
  logic       active;
  logic       rise;
  logic       fall;
  logic [4:0] interval;

  assign active   = en_sync[1];
  assign rise     = slice_sync[1] & ~slice_sync[2];
  assign fall     = ~slice_sync[1] & slice_sync[2];
  assign interval = rise ? rise_age : fall_age;

  // interval in chips, zero outside every window
  logic [2:0] span;

  always_comb begin
    if (interval >= TwoMin && interval < ThreeMin)
      span = 3'd2;
    else if (interval >= ThreeMin && interval < FourMin)
      span = 3'd3;
    else if (interval >= FourMin && interval <= FourMax)
      span = 3'd4;
    else
      span = 3'd0;
  end

  // length of the run that just ended, zero while unknown
  // a 3-chip interval is split by the run before it, not by the measured pulse
  // width, because 45 us of duty distortion plus one clock of quantisation
  // leaves no safe width threshold
  logic [2:0] run;
  logic       lost;

  always_comb begin
    run  = 3'd0;
    lost = 1'b0;
    if (span == 3'd0)
      lost = 1'b1;
    else if (run_known) begin
      run  = span - (run_long ? 3'd2 : 3'd1);
      lost = run != 3'd1 && run != 3'd2;
    end
    else if (span != 3'd3)
      run = span >> 1;
  end

  // enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      en_sync <= 2'b00;
    else
      en_sync <= {en_sync[0], en};
  end

  // history length, saturating at 31 chips
  logic [5:0] fill_next;

  assign fill_next = {1'b0, fill} + {3'd0, run};

  // compare at each closing edge with the first chip of the closed run appended;
  // a pattern's last chip always opens a run because its last two chips differ
  logic hit;

  assign hit = fill == 5'd31 && {chips, fall} == target;

  // a run that no edge closes, such as the pattern's last chip with no carrier
  // after it, is compared once it has outlasted every valid run
  logic [4:0] edge_age;
  logic       quiet;
  logic       quiet_hit;

  assign edge_age  = rise_age < fall_age ? rise_age : fall_age;
  assign quiet     = edge_age == RunQuiet;
  assign quiet_hit = fill == 5'd31 && {chips, slice_sync[2]} == target;

  // chip recovery and match
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slice_sync <= 3'b000;
      rise_age   <= 5'h1f;
      fall_age   <= 5'h1f;
      run_known  <= 1'b0;
      run_long   <= 1'b0;
      chips      <= 31'h0;
      fill       <= 5'd0;
      irq        <= 1'b0;
    end
    else if (!active) begin
      slice_sync <= 3'b000;
      rise_age   <= 5'h1f;
      fall_age   <= 5'h1f;
      run_known  <= 1'b0;
      run_long   <= 1'b0;
      chips      <= 31'h0;
      fill       <= 5'd0;
      irq        <= 1'b0;
    end
    else begin
      slice_sync <= {slice_sync[1:0], slice};

      if (rise)
        rise_age <= 5'd1;
      else if (rise_age != 5'h1f)
        rise_age <= rise_age + 5'd1;

      if (fall)
        fall_age <= 5'd1;
      else if (fall_age != 5'h1f)
        fall_age <= fall_age + 5'd1;

      if (rise || fall) begin
        if (lost) begin
          run_known <= 1'b0;
          fill      <= 5'd0;
        end
        else if (run != 3'd0) begin
          chips     <= run[1] ? {chips[28:0], fall, fall} : {chips[29:0], fall};
          fill      <= fill_next > 6'd31 ? 5'd31 : fill_next[4:0];
          run_known <= 1'b1;
          run_long  <= run[1];
          if (hit)
            irq <= 1'b1;
        end
      end
      else if (quiet && quiet_hit)
        irq <= 1'b1;
    end
  end

endmodule
