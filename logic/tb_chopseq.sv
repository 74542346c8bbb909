`timescale 1ns / 1ps

module tb_chopseq;

  localparam real PERIOD = 31.25;   // 32 MHz
  localparam int CONVERSIONS = 6000;
  localparam int OFFSET_MAX = 60;   // codes
  localparam int SETTLE = 11;       // clocks between samples
  localparam int SHOWN = 10;        // failures printed

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        sample = 1'b0;
  logic        done = 1'b0;
  logic        cancel = 1'b0;
  logic [11:0] code = 12'd0;
  logic        chop;
  logic [12:0] result;
  logic        valid;

  chopseq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  integer seed = 1;

  // CONVERTER MODEL
  // The code is the true code plus an offset whose sign follows chop while the switch is closed.
  integer offset;
  logic   converting = 1'b0;
  integer true_code;
  integer measured;
  logic   taken_chop;
  integer since_sample = SETTLE;

  // REFERENCE
  logic   ref_chop = 1'b0;
  logic   first_waiting = 1'b0;
  integer first_code;
  integer first_true;
  logic   first_chop;
  logic   prior_free = 1'b0;         // last code of the chopped mode not yet in a pair
  logic   prior_chop;
  logic   expect_valid = 1'b0;
  logic   expect_pair = 1'b0;
  integer expect_result;
  integer expect_true;

  // COUNTS
  integer failures = 0;
  integer checked = 0;
  integer pairs = 0;
  integer passes = 0;
  integer firsts = 0;
  integer refused_same = 0;
  integer refused_opposite = 0;
  integer strays = 0;
  integer cancels = 0;
  integer restarts = 0;
  integer resets = 0;
  integer resets_in_pair = 0;
  integer rises = 0;
  integer falls = 0;
  integer shortest = 0;

  function automatic integer uniform(input integer low, input integer high);
    uniform = low + {$random(seed)} % (high - low + 1);
  endfunction

  function automatic logic chance(input integer percent);
    chance = uniform(0, 99) < percent;
  endfunction

  function automatic integer draw_offset();
    draw_offset = uniform(1, OFFSET_MAX) * (chance(50) ? 1 : -1);
  endfunction

  task automatic fail(input string message);
    if (failures < SHOWN)
      $display("* %0.2f ns: %s", $realtime, message);
    failures = failures + 1;
  endtask

  // ONE CLOCK
  // Inputs change at the falling edge, and the outputs of the rising edge between are checked at
  // the next falling edge.
  task automatic clock_cycle(input logic take, input logic finish, input logic abandon);
    sample = take;
    done = finish;
    cancel = abandon;
    code = 12'(uniform(0, 4095));
    expect_valid = 1'b0;
    expect_pair = 1'b0;

    if (take) begin
      if (converting)
        restarts = restarts + 1;
      true_code = uniform(OFFSET_MAX, 4095 - OFFSET_MAX);
      taken_chop = chop;
      measured = true_code + (chop ? offset : -offset);
      since_sample = 0;
    end else begin
      since_sample = since_sample + 1;
    end

    if (finish && !converting) begin
      strays = strays + 1;
    end else if (finish && !enable) begin
      code = 12'(measured);
      expect_valid = 1'b1;
      expect_result = 2 * measured;
      passes = passes + 1;
    end else if (finish) begin
      code = 12'(measured);
      if (first_waiting && first_chop != taken_chop) begin
        expect_valid = 1'b1;
        expect_pair = 1'b1;
        expect_result = first_code + measured;
        expect_true = first_true + true_code;
        first_waiting = 1'b0;
        prior_free = 1'b0;
        pairs = pairs + 1;
      end else begin
        if (first_waiting)
          refused_same = refused_same + 1;
        else if (prior_free && prior_chop != taken_chop)
          refused_opposite = refused_opposite + 1;
        else
          firsts = firsts + 1;
        first_waiting = 1'b1;
        first_code = measured;
        first_true = true_code;
        first_chop = taken_chop;
        prior_free = 1'b1;
        prior_chop = taken_chop;
      end
    end

    if (take && enable)
      ref_chop = ~ref_chop;
    if (abandon || !enable)
      first_waiting = 1'b0;
    if (abandon)
      cancels = cancels + 1;
    if (take)
      converting = 1'b1;
    else if (finish || abandon)
      converting = 1'b0;

    @(negedge clk);
    check();
  endtask

  task automatic check();
    if (chop !== ref_chop)
      fail($sformatf("chop %b, expected %b", chop, ref_chop));
    if (valid !== expect_valid) begin
      fail($sformatf("valid %b, expected %b", valid, expect_valid));
    end else if (expect_valid) begin
      checked = checked + 1;
      if (result !== 13'(expect_result))
        fail($sformatf("result %0d, expected %0d", result, expect_result));
      if (expect_pair && result !== 13'(expect_true))
        fail($sformatf("pair sum %0d, true sum %0d", result, expect_true));
    end
  endtask

  task automatic idle(input integer clocks);
    repeat (clocks) clock_cycle(1'b0, 1'b0, 1'b0);
  endtask

  task automatic take_sample();
    if (since_sample < SETTLE - 1)
      idle(SETTLE - 1 - since_sample);
    clock_cycle(1'b1, 1'b0, 1'b0);
  endtask

  task automatic set_mode(input logic on);
    if (on && !enable)
      rises = rises + 1;
    if (!on && enable)
      falls = falls + 1;
    enable = on;
  endtask

  // RESET
  // Asserted between edges with random strobes, and released at a falling edge. The offset is
  // drawn again only here, so that it never changes within a pair.
  task automatic reset_pulse(input integer clocks);
    resets = resets + 1;
    if (first_waiting || converting)
      resets_in_pair = resets_in_pair + 1;
    #(uniform(1, 12));
    rst_n = 1'b0;
    ref_chop = 1'b0;
    first_waiting = 1'b0;
    converting = 1'b0;
    since_sample = 0;
    expect_valid = 1'b0;
    #1;
    if (chop !== 1'b0 || valid !== 1'b0)
      fail("reset did not clear chop and valid at once");
    repeat (clocks) begin
      sample = chance(30);
      done = chance(30);
      cancel = chance(30);
      @(negedge clk);
      if (chop !== 1'b0 || valid !== 1'b0)
        fail("chop or valid high in reset");
    end
    sample = 1'b0;
    done = 1'b0;
    cancel = 1'b0;
    rst_n = 1'b1;
    offset = draw_offset();
  endtask

  // CONVERSION
  task automatic conversion();
    integer length;

    idle(uniform(0, 6));
    take_sample();
    while (chance(6)) begin
      idle(uniform(0, 14));
      take_sample();
    end

    if (chance(20)) begin
      length = uniform(0, 20);
      if (length == 0)
        shortest = shortest + 1;
    end else begin
      length = uniform(12, 14);
    end
    if (chance(3)) begin
      idle(length / 2);
      set_mode(!enable);
      idle(length - length / 2);
    end else begin
      idle(length);
    end

    if (chance(7))
      clock_cycle(1'b0, 1'b0, 1'b1);
    else
      clock_cycle(1'b0, 1'b1, 1'b0);
  endtask

  // SEQUENCE
  initial begin
    offset = draw_offset();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Plain pairs from reset.
    set_mode(1'b1);
    repeat (8) conversion();

    for (int i = 0; i < CONVERSIONS; i++) begin
      if (enable ? chance(2) : chance(8))
        set_mode(!enable);
      if (chance(2))
        reset_pulse(uniform(1, 4));
      if (chance(2))
        clock_cycle(1'b0, 1'b1, 1'b0);
      conversion();
    end
    idle(4);

    // COVERAGE
    if (pairs == 0) fail("no pair");
    if (passes == 0) fail("no code with enable low");
    if (refused_same == 0) fail("no same-state code refused");
    if (refused_opposite == 0) fail("no opposite-state code refused after a break");
    if (strays == 0) fail("no done without a sample");
    if (cancels == 0) fail("no cancelled conversion");
    if (restarts == 0) fail("no restarted conversion");
    if (resets_in_pair == 0) fail("no reset within a pair");
    if (rises == 0 || falls == 0) fail("enable not switched both ways");
    if (shortest == 0) fail("no done in the clock after its sample");

    $display("* pairs %0d, codes with enable low %0d, first codes %0d", pairs, passes, firsts);
    $display("* refused: same state %0d, opposite state after a break %0d, without a sample %0d",
             refused_same, refused_opposite, strays);
    $display("* cancels %0d, restarts %0d, resets %0d (%0d within a pair), enable rises %0d, falls %0d",
             cancels, restarts, resets, resets_in_pair, rises, falls);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
