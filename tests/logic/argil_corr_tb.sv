`timescale 1ns/1ps

module argil_corr_tb;

  localparam real ClockHalf = 1.0e9 / 32768.0 / 2.0;
  localparam real Chip      = 125000.0;
  localparam real Micro     = 1000.0;

  // irq must rise within this time after the pattern's last chip plus latency
  localparam real IrqWindow = 400.0 * Micro;

  localparam logic [15:0] Wake = 16'hA5C3;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en = 1'b0;
  logic        slice = 1'b0;
  logic [15:0] pattern = Wake;
  logic        irq;

  argil_corr dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .slice   (slice),
    .pattern (pattern),
    .irq     (irq)
  );

  always #(ClockHalf) clk = ~clk;

  // tallies
  int      passed = 0;
  int      failed = 0;
  int      unknown_outputs = 0;
  int      irq_rises = 0;
  realtime irq_time = 0.0;
  realtime pattern_end = 0.0;
  bit      reset_done = 1'b0;
  int      seed = 1;

  always @(posedge irq) begin
    if (irq_rises == 0)
      irq_time = $realtime;
    irq_rises++;
  end

  always @(irq) begin
    if (reset_done && $isunknown(irq)) begin
      unknown_outputs++;
      failed++;
      $display("unknown irq at %0.1f us", $realtime / Micro);
    end
  end

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s at %0.1f us", what, $realtime / Micro);
    end
  endtask

  function automatic real jitter(input real span_ns);
    return span_ns * real'($random(seed) % 1000) / 1000.0;
  endfunction

  // chip streams, and the chip count at the end of the pattern in them
  bit stream [256];
  int stream_length;
  int pattern_chips = 48;

  // preamble FF, the word, then trailer zero bits
  function automatic void build_frame(input logic [15:0] word, input int flip, input int trailer = 2);
    bit value;
    for (int b = 0; b < 24 + trailer; b++) begin
      value = (b < 8) ? 1'b1 : (b < 24) ? word[23 - b] : 1'b0;
      stream[2*b]     = value;
      stream[2*b + 1] = ~value;
    end
    if (flip >= 0)
      stream[flip] = ~stream[flip];
    stream_length = 48 + 2 * trailer;
  endfunction

  // preamble FF, then random bits from a fixed seed, then the word if asked
  function automatic void build_random(input int count, input int data_seed,
                                       input logic [15:0] word, input bit with_word);
    bit value;
    int b;
    int s;
    s = data_seed;
    for (b = 0; b < 8 + count; b++) begin
      value = (b < 8) ? 1'b1 : 1'($random(s));
      stream[2*b]     = value;
      stream[2*b + 1] = ~value;
    end
    if (with_word)
      for (int w = 0; w < 16; w++) begin
        stream[2*b]     = word[15 - w];
        stream[2*b + 1] = ~word[15 - w];
        b++;
      end
    stream_length = 2 * b;
  endfunction

  // chip count at the end of the first place where the stream holds the word's 32 chips,
  // past the first run, which the decoder cannot measure; 0 where it holds them nowhere
  function automatic int match_end(input logic [15:0] word);
    int found;
    int differ;
    found = 0;
    for (int start = 2; start + 32 <= stream_length; start++) begin
      differ = 0;
      for (int w = 0; w < 16; w++)
        if (stream[start + 2*w] != word[15 - w] || stream[start + 2*w + 1] != !word[15 - w])
          differ++;
      if (differ == 0 && found == 0)
        found = start + 32;
    end
    return found;
  endfunction

  // the frame's first pattern chip, a 2 ms gap, one on chip, then the rest of
  // the frame; with a word starting 11 the decoder loses only the extra chip,
  // so without the cleared history the chips would complete the pattern
  function automatic void build_gapped_frame(input logic [15:0] word);
    build_frame(word, -1);
    for (int c = 51; c >= 17; c--)
      stream[c + 17] = stream[c];
    for (int c = 17; c < 33; c++)
      stream[c] = 1'b0;
    stream[33] = 1'b1;
    stream_length = 69;
  endfunction

  // rising edges move by the latency, falling edges by the latency and the
  // stretch, every edge by up to +-jitter_ns more
  task automatic send_stream(input real latency_ns, input real stretch_ns, input real jitter_ns);
    int      c;
    int      first;
    realtime start;
    realtime rise_at;
    realtime fall_at;

    start = $realtime;
    pattern_end = start + pattern_chips * Chip;

    c = 0;
    while (c < stream_length) begin
      if (stream[c]) begin
        first = c;
        while (c < stream_length && stream[c])
          c++;
        rise_at = start + first * Chip + latency_ns + jitter(jitter_ns);
        fall_at = start + c * Chip + latency_ns + stretch_ns + jitter(jitter_ns);
        #(rise_at - $realtime) slice = 1'b1;
        #(fall_at - $realtime) slice = 1'b0;
      end
      else
        c++;
    end
  endtask

  task automatic send_frame(input logic [15:0] word, input real latency_ns,
                            input real stretch_ns, input real jitter_ns, input int flip);
    build_frame(word, flip);
    send_stream(latency_ns, stretch_ns, jitter_ns);
  endtask

  // enable afresh, so irq clears and the correlator starts from idle
  task automatic restart(input string name);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(1.0 * Micro);
    check(irq === 1'b0, {name, ": irq clear with en low"});
    en = 1'b1;
    irq_rises = 0;
  endtask

  task automatic frame_case(input string name, input logic [15:0] word,
                            input real latency_ns, input real stretch_ns,
                            input real jitter_ns, input int flip,
                            input bit expect_irq, input real phase_ns);
    restart(name);
    #(1000.0 * Micro + phase_ns);
    send_frame(word, latency_ns, stretch_ns, jitter_ns, flip);
    #(1000.0 * Micro);
    if (expect_irq) begin
      check(irq_rises == 1, {name, ": one irq rise"});
      check(irq_rises > 0 && irq_time > pattern_end + latency_ns,
            {name, ": irq not before the pattern's end"});
      check(irq_rises > 0 && irq_time < pattern_end + latency_ns + IrqWindow,
            {name, ": irq soon after the pattern"});
      check(irq === 1'b1, {name, ": irq held"});
    end
    else
      check(irq_rises == 0 && irq === 1'b0, {name, ": no irq"});
  endtask

  // the stream as built, ending with the carrier off; irq is due where the stream
  // holds the pattern, after the first place that holds it
  task automatic silent_end_case(input string name, input real stretch_ns, input real jitter_ns,
                                 input real phase_ns);
    restart(name);
    #(1000.0 * Micro + phase_ns);
    pattern_chips = match_end(pattern);
    send_stream(40.0 * Micro, stretch_ns, jitter_ns);
    #(2000.0 * Micro);
    if (pattern_chips > 0) begin
      check(irq_rises == 1, {name, ": one irq rise"});
      check(irq_rises > 0 && irq_time > pattern_end + 40.0 * Micro,
            {name, ": irq not before the pattern's end"});
      check(irq_rises > 0 && irq_time < pattern_end + 40.0 * Micro + IrqWindow,
            {name, ": irq soon after the pattern"});
    end
    else
      check(irq_rises == 0 && irq === 1'b0, {name, ": no irq"});
    pattern_chips = 48;
  endtask

  // preamble and a word with no trailer
  task automatic bare_case(input string name, input logic [15:0] word, input bit expect_irq,
                           input real stretch_ns, input real phase_ns);
    build_frame(word, -1, 0);
    check((match_end(pattern) > 0) == expect_irq, {name, ": the frame holds the pattern as named"});
    silent_end_case(name, stretch_ns, 0.0, phase_ns);
  endtask

  // random data after the preamble, the pattern last if asked
  task automatic random_case(input string name, input int count, input int data_seed,
                             input bit with_word, input real phase_ns);
    build_random(count, data_seed, pattern, with_word);
    silent_end_case(name, 30.0 * Micro, 10.0 * Micro, phase_ns);
  endtask

  real phase;

  logic [15:0] bare_ones [9] = '{16'hFFFF, 16'h5555, 16'h8001, 16'hA5C3, 16'h0001,
                                 16'h7FFF, 16'h3333, 16'hC0DF, 16'h2B49};
  logic [15:0] bare_zeros [7] = '{16'h0000, 16'hAAAA, 16'h7FFE, 16'hFFFE, 16'h8000,
                                  16'h5A3C, 16'h1234};

  logic [15:0] others [6] = '{16'h0000, 16'h5A3C, 16'h1234, 16'h7FFE, 16'h8001, 16'h6E2F};

  initial begin
    // reset with every input idle
    #(1.0 * Micro);
    rst_n = 1'b0;
    #(2.3 * Micro);
    check(irq === 1'b0, "reset: irq low during rst_n");
    #(100.0 * Micro);
    rst_n = 1'b1;
    reset_done = 1'b1;
    repeat (20) @(negedge clk)
      check(irq === 1'b0, "reset: irq known and low after rst_n");
    en = 1'b1;
    repeat (20) @(negedge clk)
      check(irq === 1'b0, "reset: irq known and low after en");

    // right pattern over the clock phase
    for (int k = 0; k < 8; k++) begin
      phase = k * 2.0 * ClockHalf / 8.0 + 1.7 * Micro;
      frame_case($sformatf("nominal phase %0d", k), Wake, 40.0 * Micro, 0.0, 0.0, -1, 1'b1, phase);
      frame_case($sformatf("stretch +45 us phase %0d", k), Wake, 40.0 * Micro, 45.0 * Micro, 0.0, -1, 1'b1, phase);
      frame_case($sformatf("stretch -45 us phase %0d", k), Wake, 40.0 * Micro, -45.0 * Micro, 0.0, -1, 1'b1, phase);
    end

    // latency
    frame_case("latency 0 us", Wake, 0.0, 30.0 * Micro, 0.0, -1, 1'b1, 5.0 * Micro);
    frame_case("latency 40 us, stretch +30 us", Wake, 40.0 * Micro, 30.0 * Micro, 0.0, -1, 1'b1, 11.0 * Micro);
    frame_case("latency 90 us, stretch -45 us", Wake, 90.0 * Micro, -45.0 * Micro, 0.0, -1, 1'b1, 17.0 * Micro);
    frame_case("latency 90 us, stretch +45 us", Wake, 90.0 * Micro, 45.0 * Micro, 0.0, -1, 1'b1, 23.0 * Micro);

    // edge jitter
    for (int k = 0; k < 8; k++) begin
      phase = k * 2.0 * ClockHalf / 8.0 + 3.1 * Micro;
      frame_case($sformatf("jitter 15 us, stretch +45 us, run %0d", k), Wake, 40.0 * Micro, 45.0 * Micro, 15.0 * Micro, -1, 1'b1, phase);
      frame_case($sformatf("jitter 15 us, stretch -45 us, run %0d", k), Wake, 40.0 * Micro, -45.0 * Micro, 15.0 * Micro, -1, 1'b1, phase);
    end

    // other patterns
    for (int i = 0; i < 6; i++) begin
      pattern = others[i];
      for (int s = -1; s <= 1; s++)
        frame_case($sformatf("pattern %h, stretch %0d us", others[i], 45 * s), others[i],
                   40.0 * Micro, 45.0 * Micro * s, 0.0, -1, 1'b1, 7.0 * Micro * (i + 1));
    end
    pattern = Wake;

    // wrong patterns
    frame_case("last bit wrong", Wake ^ 16'h0001, 40.0 * Micro, 0.0, 0.0, -1, 1'b0, 2.0 * Micro);
    frame_case("first bit wrong", Wake ^ 16'h8000, 40.0 * Micro, 0.0, 0.0, -1, 1'b0, 9.0 * Micro);
    frame_case("middle bit wrong", Wake ^ 16'h0100, 40.0 * Micro, 45.0 * Micro, 0.0, -1, 1'b0, 13.0 * Micro);
    for (int c = 16; c < 48; c++)
      frame_case($sformatf("chip %0d inverted", c), Wake, 40.0 * Micro, 0.0, 0.0, c, 1'b0, 1.0 * Micro * c);

    // frames that end with the pattern and no carrier after it: nine with last bit 1, then
    // seven with last bit 0
    for (int i = 0; i < 16; i++) begin
      pattern = i < 9 ? bare_ones[i] : bare_zeros[i - 9];
      for (int k = 0; k < 8; k++)
        bare_case($sformatf("pattern %h and no carrier after it, clock phase %0d", pattern, k),
                  pattern, 1'b1, 45.0 * Micro * ((k % 3) - 1),
                  k * 2.0 * ClockHalf / 8.0 + (i < 9 ? 0.9 : 2.3) * Micro);
    end

    // one bit off, each ending with no carrier; ffff's preamble of ones holds 7fff and bfff
    for (int i = 1; i < 9; i++) begin
      pattern = bare_ones[i];
      bare_case($sformatf("pattern %h, last bit wrong, no carrier after it", bare_ones[i]),
                bare_ones[i] ^ 16'h0001, 1'b0, 0.0, 3.0 * Micro * i);
      bare_case($sformatf("pattern %h, next to last bit wrong, no carrier after it", bare_ones[i]),
                bare_ones[i] ^ 16'h0002, 1'b0, 30.0 * Micro, 5.0 * Micro * i);
    end
    for (int i = 0; i < 7; i++) begin
      pattern = bare_zeros[i];
      bare_case($sformatf("pattern %h, last bit wrong, no carrier after it", bare_zeros[i]),
                bare_zeros[i] ^ 16'h0001, 1'b0, -30.0 * Micro, 3.0 * Micro * i);
    end

    // random data, ending with no carrier
    pattern = Wake;
    for (int k = 0; k < 8; k++) begin
      random_case($sformatf("random data %0d, no carrier after it", k), 96, 101 + k, 1'b0, 1.3 * Micro * k);
      random_case($sformatf("random data %0d, pattern last, no carrier after it", k), 40, 201 + k, 1'b1, 2.1 * Micro * k);
    end

    // a gap inside the pattern clears the chip history
    pattern = Wake | 16'h4000;
    restart("gap inside the pattern");
    #(1000.0 * Micro);
    build_gapped_frame(pattern);
    send_stream(40.0 * Micro, 0.0, 0.0);
    #(1000.0 * Micro);
    check(irq_rises == 0 && irq === 1'b0, "gap inside the pattern: no irq");
    frame_case("pattern e5c3 after the gap", pattern, 40.0 * Micro, 0.0, 0.0, -1, 1'b1, 3.0 * Micro);
    pattern = Wake;

    // a wrong frame, then the right one in the same enable
    restart("wrong then right");
    #(1000.0 * Micro);
    send_frame(Wake ^ 16'h0010, 40.0 * Micro, 30.0 * Micro, 0.0, -1);
    #(1000.0 * Micro);
    check(irq_rises == 0, "wrong then right: no irq on the wrong frame");
    send_frame(Wake, 40.0 * Micro, 30.0 * Micro, 0.0, -1);
    #(1000.0 * Micro);
    check(irq_rises == 1 && irq_time > pattern_end, "wrong then right: one irq after the right frame");

    // en toggling
    restart("frame with en low");
    en = 1'b0;
    #(1000.0 * Micro);
    send_frame(Wake, 40.0 * Micro, 0.0, 0.0, -1);
    #(1000.0 * Micro);
    check(irq_rises == 0 && irq === 1'b0, "frame with en low: no irq");
    en = 1'b1;
    #(2000.0 * Micro);
    check(irq_rises == 0 && irq === 1'b0, "en high after the frame: no irq");
    frame_case("frame after en toggles", Wake, 40.0 * Micro, 30.0 * Micro, 0.0, -1, 1'b1, 4.0 * Micro);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(1.0 * Micro);
    check(irq === 1'b0, "irq falls with en");
    frame_case("frame after en falls and rises", Wake, 40.0 * Micro, -30.0 * Micro, 0.0, -1, 1'b1, 8.0 * Micro);

    // rst_n clears irq at once
    #(10.0 * Micro);
    rst_n = 1'b0;
    #(1.0 * Micro);
    check(irq === 1'b0, "irq falls with rst_n");
    rst_n = 1'b1;
    frame_case("frame after rst_n", Wake, 40.0 * Micro, 0.0, 0.0, -1, 1'b1, 6.0 * Micro);

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || unknown_outputs != 0)
      $stop(0);
    $finish(0);
  end

endmodule
