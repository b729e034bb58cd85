`timescale 1ns/1ps

module logic_tb;

  localparam integer VOTES     = 9;
  localparam integer CYCLES    = 20 + 2 + 1 + 10 + 1;
  localparam integer SEARCH    = 6 * VOTES * CYCLES;
  localparam real    GAIN_ZERO = 1.19;
  localparam real    GAIN_UNIT = 0.0213;
  localparam real    GAIN_BIT0 = GAIN_UNIT;
  localparam real    GAIN_BIT1 = 2.0 * GAIN_UNIT;
  localparam real    GAIN_BIT2 = 4.0 * GAIN_UNIT;
  localparam real    GAIN_BIT3 = 8.0 * GAIN_UNIT;
  localparam real    GAIN_BIT4 = 16.0 * GAIN_UNIT;
  localparam real    C         = 1.0e-12;
  localparam real    TAU_1NA   = 2.0e-6;
  localparam real    REFERENCE = (1.0 - 0.9) * (1.0 + 0.8 / 100.0);
  localparam [11:0]  RESET_LEVELS = 12'b1100_10000_000;

  // Searches begin once every pixel has settled from its initial level. start
  // then stays low over one clock edge, because a start already high at the
  // first edge after reset counts as held through reset.
  localparam time STARTUP = 60us;

  `define COLUMN .C(C), .TAU_1NA(TAU_1NA), .GAIN_ZERO(GAIN_ZERO), .GAIN_BIT0(GAIN_BIT0), \
    .GAIN_BIT1(GAIN_BIT1), .GAIN_BIT2(GAIN_BIT2), .GAIN_BIT3(GAIN_BIT3), .GAIN_BIT4(GAIN_BIT4)

  logic clk = 1'b0;

  always #500 clk = ~clk;

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer running = 0;
  integer cases = 0;
  bit     reset_test_done = 1'b0;

  task automatic check(input string name, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t ns", name, $time);
    end
  endtask

  // expected results from the model's equations
  function automatic real gain_of(input logic [4:0] word);
    return GAIN_ZERO + GAIN_BIT0 * word[0] + GAIN_BIT1 * word[1] + GAIN_BIT2 * word[2]
         + GAIN_BIT3 * word[3] + GAIN_BIT4 * word[4];
  endfunction

  function automatic real step_of(input real slope, input integer word);
    return gain_of(5'(word)) * slope * $log10((10.0e-9 + C) / (1.0e-9 + C));
  endfunction

  function automatic integer target_word(input real slope);
    target_word = 0;
    for (integer word = 0; word < 32; word++)
      if (step_of(slope, word) < REFERENCE) target_word = word;
  endfunction

  function automatic integer inverted_word(input real slope);
    inverted_word = 0;
    for (integer position = 4; position >= 0; position--)
      if (step_of(slope, inverted_word | (1 << position)) >= REFERENCE)
        inverted_word = inverted_word | (1 << position);
  endfunction

  // range_error from a verification read at word, with its majority inverted or not
  function automatic bit read_error(input real slope, input integer word, input bit inverted);
    bit below;
    below = (step_of(slope, word) < REFERENCE) ^ inverted;
    return (word == 31 && below) || (word == 0 && !below);
  endfunction

  function automatic bit target_error(input real slope);
    return read_error(slope, target_word(slope), 1'b0);
  endfunction

  function automatic bit inverted_error(input real slope);
    return read_error(slope, inverted_word(slope), 1'b1);
  endfunction

  // result checks
  task automatic check_trim(input string name, input logic [4:0] gain, input logic busy, done,
                            range_error, input integer word, input bit error, input integer length);
    check($sformatf("%s: done %b, busy %b", name, done, busy), done === 1'b1 && busy === 1'b0);
    check($sformatf("%s: word %0d, expected %0d", name, gain, word), gain === 5'(word));
    check($sformatf("%s: range_error %b, expected %b", name, range_error, error),
          range_error === error);
    check($sformatf("%s: search of %0d cycles, expected %0d", name, length, SEARCH),
          length == SEARCH);
  endtask

  task automatic check_slope(input string name, input real slope_mv_dec);
    check($sformatf("%s: slope %.2f mV/decade", name, slope_mv_dec),
          slope_mv_dec >= 97.0 && slope_mv_dec <= 103.0);
  endtask

  // Every bit is tested on its own, since Icarus 13 returns 1 from $isunknown
  // of a concatenation even when every bit is known.
  task automatic check_reset(input string name, input logic [11:0] outputs);
    integer unknown;
    unknown = 0;
    for (integer index = 0; index < 12; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    check($sformatf("%s: %0d outputs unknown", name, unknown), unknown == 0);
    check($sformatf("%s: outputs %b, reset levels %b", name, outputs, RESET_LEVELS),
          outputs === RESET_LEVELS);
  endtask

  // Every output must be known at every clock edge once reset has been applied.
  // Each block reports its first unknown edge, and every unknown bit is counted.
  task automatic watch(input string name, input logic [11:0] outputs, inout bit reported);
    integer unknown;
    unknown = 0;
    for (integer index = 0; index < 12; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    if (unknown > 0 && !reported) begin
      reported = 1'b1;
      $display("FAIL %s: %0d outputs unknown at a clock edge at %0t ns, %b", name, unknown, $time,
               outputs);
    end
  endtask

  // A reset held from time 0 takes effect at the first clock edge, so checks begin
  // at the edge after the first one that finds rst_n low. The reduction finds an
  // unknown bit cheaply, and watch then counts them.
  `define WATCH(clock) \
    bit reset_seen = 1'b0; \
    bit unknown_reported = 1'b0; \
    always @(clock) begin \
      if (reset_seen && ^{az, azc, cmp_clk, light, gain, busy, done, range_error} === 1'bx) \
        watch($sformatf("%m"), {az, azc, cmp_clk, light, gain, busy, done, range_error}, \
              unknown_reported); \
      if (rst_n === 1'b0) reset_seen = 1'b1; \
    end

  // trims over the slope spread, both ends just outside the gain range
  for (genvar index = 0; index < 14; index++) begin : spread
    localparam real B = index == 0 ? 0.0543 : index == 13 ? 0.085 :
                        0.055 + (index - 1) * (0.084 - 0.055) / 11.0;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;
    string      name;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES)) unit (.*);
    `WATCH(clk)

    initial begin
      running++;
      cases++;
      name = $sformatf("spread B %.4f", B);
      #STARTUP rst_n = 1'b1;
      @(posedge clk);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait (done === 1'b1);
      @(negedge clk);
      check_trim(name, gain, busy, done, range_error, target_word(B), target_error(B), length);
      if (!target_error(B)) check_slope(name, slope_mv_dec);
      running--;
    end
  end

  // range_error at both ends, each followed by a restart
  for (genvar index = 0; index < 4; index++) begin : range
    localparam real    B    = index == 0 ? 0.054 : index == 1 ? 0.085 : 0.066;
    localparam integer HELD = index == 2 ? 1 : index == 3 ? 0 : -1;
    localparam integer WORD = index == 0 || index == 2 ? 31 : 0;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;
    string      name;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES), .HELD(HELD)) unit (.*);
    `WATCH(clk)

    initial begin
      running++;
      cases++;
      name = HELD >= 0 ? $sformatf("decision held at %0d", HELD) : $sformatf("range B %.4f", B);
      #STARTUP rst_n = 1'b1;
      @(posedge clk);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait (done === 1'b1);
      @(negedge clk);
      check_trim(name, gain, busy, done, range_error, WORD, 1'b1, length);

      start = 1'b1;
      @(negedge clk) start = 1'b0;
      check($sformatf("%s, restart: done %b, range_error %b, busy %b, gain %b", name, done,
                      range_error, busy, gain),
            done === 1'b0 && range_error === 1'b0 && busy === 1'b1 && gain === 5'b10000);
      wait (done === 1'b1);
      @(negedge clk);
      check_trim({name, ", restart"}, gain, busy, done, range_error, WORD, 1'b1, length);
      running--;
    end
  end

  // start pulsed while busy, at every strobe and every 97 cycles
  if (1) begin : busy_start
    localparam real B = 0.0695;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;
    integer     cycle = 0;
    integer     pulses = 0;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES)) unit (.*);
    `WATCH(clk)

    initial begin
      running++;
      cases++;
      #STARTUP rst_n = 1'b1;
      @(posedge clk);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      while (busy === 1'b1) begin
        @(negedge clk);
        cycle++;
        start = busy === 1'b1 && (cmp_clk === 1'b1 || cycle % 97 == 0);
        if (start) pulses++;
      end
      check($sformatf("start while busy: %0d pulses", pulses), pulses > 6 * VOTES);
      check_trim("start while busy", gain, busy, done, range_error, target_word(B), 1'b0, length);
      check_slope("start while busy", slope_mv_dec);
      running--;
    end
  end

  // reset in the middle of a search, during the light phase after the first bit
  if (1) begin : reset_search
    localparam real B = 0.0761;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES)) unit (.*);
    `WATCH(clk)

    initial begin
      running++;
      cases++;
      #STARTUP rst_n = 1'b1;
      @(posedge clk);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (VOTES + 3) @(posedge light);
      repeat (4) @(posedge clk);
      #300;
      check($sformatf("reset in search: under way before reset, light %b, az %b, gain %b", light,
                      az, gain), light === 1'b1 && az === 1'b0 && gain !== 5'b10000);
      rst_n = 1'b0;
      #1 check_reset("reset in search, before any clock edge",
                     {az, azc, cmp_clk, light, gain, busy, done, range_error});
      repeat (5) @(posedge clk);
      #1 check_reset("reset in search, held over five clocks",
                     {az, azc, cmp_clk, light, gain, busy, done, range_error});
      @(negedge clk) rst_n = 1'b1;
      #1 check_reset("reset in search, right after release",
                     {az, azc, cmp_clk, light, gain, busy, done, range_error});
      repeat (3) @(posedge clk);
      #1 check_reset("reset in search, idle after release",
                     {az, azc, cmp_clk, light, gain, busy, done, range_error});

      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait (done === 1'b1);
      @(negedge clk);
      check_trim("trim after reset in search", gain, busy, done, range_error, target_word(B), 1'b0,
                 length);
      check_slope("trim after reset in search", slope_mv_dec);
      running--;
    end
  end

  // wrong votes in every decision: four of nine leave the word, five invert it
  for (genvar index = 0; index < 4; index++) begin : votes
    localparam real        B     = index == 0 ? 0.0629 : index == 1 ? 0.0787 :
                                   index == 2 ? 0.066 : 0.0576;
    localparam logic [8:0] WRONG = index == 0 ? 9'b000001111 : index == 1 ? 9'b010101010 :
                                   index == 2 ? 9'b000011111 : 9'b101010101;
    localparam bit         FIVE  = index >= 2;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;
    string      name;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES), .WRONG(WRONG)) unit (.*);
    `WATCH(clk)

    initial begin
      running++;
      cases++;
      name = $sformatf("B %.4f with votes %b wrong", B, WRONG);
      #STARTUP rst_n = 1'b1;
      @(posedge clk);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait (done === 1'b1);
      @(negedge clk);
      if (FIVE) begin
        check_trim(name, gain, busy, done, range_error, inverted_word(B), inverted_error(B), length);
      end else begin
        check_trim(name, gain, busy, done, range_error, target_word(B), 1'b0, length);
        check_slope(name, slope_mv_dec);
      end
      running--;
    end
  end

  // split votes in the verification read alone, at word 31, at word 0 and in the range
  for (genvar index = 0; index < 6; index++) begin : read_votes
    localparam real        B          = index % 3 == 0 ? 0.0543 : index % 3 == 1 ? 0.085 : 0.066;
    localparam bit         FIVE       = index >= 3;
    localparam logic [8:0] WRONG_READ = FIVE ? 9'b111100001 : 9'b000011110;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;
    string      name;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES), .WRONG_READ(WRONG_READ)) unit (.*);
    `WATCH(clk)

    initial begin
      running++;
      cases++;
      name = $sformatf("B %.4f with read votes %b wrong", B, WRONG_READ);
      #STARTUP rst_n = 1'b1;
      @(posedge clk);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait (done === 1'b1);
      @(negedge clk);
      check_trim(name, gain, busy, done, range_error, target_word(B),
                 read_error(B, target_word(B), FIVE), length);
      if (!target_error(B)) check_slope(name, slope_mv_dec);
      running--;
    end
  end

  // start held high across done, then a new rising edge
  if (1) begin : start_held
    localparam real B = 0.0629;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;
    integer     changes = 0;
    bit         watching = 1'b0;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES)) unit (.*);
    `WATCH(clk)

    always @(az, azc, cmp_clk, light, gain, busy, done, range_error) if (watching) changes++;

    initial begin
      running++;
      cases++;
      #STARTUP rst_n = 1'b1;
      @(posedge clk);
      @(negedge clk) start = 1'b1;
      wait (done === 1'b1);
      @(negedge clk);
      check_trim("start held across done", gain, busy, done, range_error, target_word(B), 1'b0,
                 length);

      watching = 1'b1;
      repeat (3 * CYCLES) @(negedge clk);
      watching = 1'b0;
      check($sformatf("start held across done: %0d output changes", changes), changes == 0);
      check($sformatf("start held across done: done %b, busy %b, gain %0d, az %b, light %b",
                      done, busy, gain, az, light),
            done === 1'b1 && busy === 1'b0 && gain === 5'(target_word(B)) && az === 1'b1 &&
            light === 1'b0);

      start = 1'b0;
      repeat (3) @(negedge clk);
      check($sformatf("start low after done: done %b, gain %0d", done, gain),
            done === 1'b1 && gain === 5'(target_word(B)));
      start = 1'b1;
      @(negedge clk);
      check($sformatf("start raised again: done %b, busy %b, gain %b", done, busy, gain),
            done === 1'b0 && busy === 1'b1 && gain === 5'b10000);
      wait (done === 1'b1);
      @(negedge clk);
      check_trim("start raised again", gain, busy, done, range_error, target_word(B), 1'b0, length);
      running--;
    end
  end

  // start held high while reset is released
  if (1) begin : start_at_reset
    localparam real B = 0.0718;

    logic       rst_n = 1'b0;
    logic       start = 1'b1;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    real        slope_mv_dec;
    integer     length;
    integer     changes = 0;
    bit         watching = 1'b0;

    logic_unit #(.B(B), `COLUMN, .VOTES(VOTES)) unit (.*);
    `WATCH(clk)

    always @(az, azc, cmp_clk, light, gain, busy, done, range_error) if (watching) changes++;

    initial begin
      running++;
      cases++;
      #STARTUP rst_n = 1'b1;
      watching = 1'b1;
      repeat (3 * CYCLES) @(negedge clk);
      watching = 1'b0;
      check($sformatf("start high through reset: %0d output changes", changes), changes == 0);
      check_reset("start high through reset", {az, azc, cmp_clk, light, gain, busy, done,
                                                range_error});

      start = 1'b0;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      check($sformatf("start high through reset, then a new edge: busy %b", busy), busy === 1'b1);
      wait (done === 1'b1);
      @(negedge clk);
      check_trim("start high through reset, then a new edge", gain, busy, done, range_error,
                 target_word(B), 1'b0, length);
      check_slope("start high through reset, then a new edge", slope_mv_dec);
      running--;
    end
  end

  // 100 us of clocks after reset with start low and random decisions
  if (1) begin : quiet
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp_out = 1'b0;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    integer     changes = 0;
    bit         watching = 1'b0;
    integer     seed = 23;

    trim_ctrl #(.VOTES(VOTES)) controller (.*);
    `WATCH(clk)

    always @(az, azc, cmp_clk, light, gain, busy, done, range_error) if (watching) changes++;

    always @(negedge clk) cmp_out = $random(seed);

    initial begin
      running++;
      cases++;
      #STARTUP rst_n = 1'b1;
      watching = 1'b1;
      #100us;
      watching = 1'b0;
      check($sformatf("idle for 100 us after reset: %0d output changes", changes), changes == 0);
      check_reset("idle for 100 us after reset", {az, azc, cmp_clk, light, gain, busy, done,
                                                   range_error});
      running--;
    end
  end

  // reset with unknown and random inputs, on the controller alone
  if (1) begin : power_up
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp_out = 1'bx;
    logic       clock = 1'bx;
    logic       az, azc, cmp_clk, light, busy, done, range_error;
    logic [4:0] gain;
    integer     seed = 11;

    trim_ctrl #(.VOTES(VOTES)) controller (
      .clk(clock), .rst_n(rst_n), .start(start), .cmp_out(cmp_out),
      .az(az), .azc(azc), .cmp_clk(cmp_clk), .light(light), .gain(gain),
      .busy(busy), .done(done), .range_error(range_error)
    );
    `WATCH(clock)

    initial begin
      running++;
      cases++;
      #100 rst_n = 1'b0;
      #10 check_reset("power-up reset, inputs and clock at X",
                      {az, azc, cmp_clk, light, gain, busy, done, range_error});

      repeat (8) begin
        #37 {start, cmp_out} = $random(seed);
        #1 check_reset("power-up reset, random inputs, no clock edge",
                       {az, azc, cmp_clk, light, gain, busy, done, range_error});
      end

      #100 clock = 1'b0;
      repeat (8) begin
        #500 clock = 1'b1;
        {start, cmp_out} = $random(seed);
        #500 clock = 1'b0;
        check_reset("power-up reset, random inputs, clock running",
                    {az, azc, cmp_clk, light, gain, busy, done, range_error});
      end

      start = 1'b0;
      rst_n = 1'b1;
      #1 check_reset("right after release of reset",
                     {az, azc, cmp_clk, light, gain, busy, done, range_error});
      repeat (3) begin
        #499 clock = 1'b1;
        #500 clock = 1'b0;
        #1 check_reset("idle after release of reset",
                       {az, azc, cmp_clk, light, gain, busy, done, range_error});
      end

      start = 1'b1;
      repeat (500) begin
        #499 clock = 1'b1;
        cmp_out = $random(seed);
        #500 clock = 1'b0;
        start = 1'b0;
        #1;
      end
      check($sformatf("power-up: search under way, busy %b", busy), busy === 1'b1);
      #200 rst_n = 1'b0;
      #1 check_reset("reset in search with random decisions",
                     {az, azc, cmp_clk, light, gain, busy, done, range_error});
      reset_test_done = 1'b1;
      running--;
    end
  end

  task automatic report();
    $display("%0d checks in %0d cases", checks, cases);
    $display("failures = %0d", failures);
    if (reset_test_done) $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  initial begin
    #1;
    wait (running == 0);
    report();
    $finish;
  end

  initial begin
    #10ms;
    $display("FAIL time-out with %0d cases still running", running);
    failures++;
    report();
    $finish;
  end

endmodule
