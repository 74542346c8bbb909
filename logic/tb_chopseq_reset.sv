`timescale 1ns / 1ps

module tb_chopseq_reset;

  localparam real PERIOD = 31.25;   // 32 MHz
  localparam int CLOCKS = 3000;
  localparam int RESETS = 4;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        enable = 1'bx;
  logic        sample = 1'bx;
  logic        done = 1'bx;
  logic        cancel = 1'bx;
  logic [11:0] code = 12'bx;
  logic        chop;
  logic [12:0] result;
  logic        valid;

  chopseq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  integer seed = 2;
  logic   armed = 1'b0;
  integer reset_unknowns = 0;
  integer reset_samples = 0;

  function automatic integer uniform(input integer low, input integer high);
    uniform = low + {$random(seed)} % (high - low + 1);
  endfunction

  // CHECKS
  // Every output change is checked as it happens, and the outputs are sampled once a clock as well.
  always @(chop or result or valid)
    if (armed && ^{chop, result, valid} === 1'bx)
      reset_unknowns = reset_unknowns + 1;

  always @(negedge clk)
    if (armed) begin
      reset_samples = reset_samples + 1;
      if (^{chop, result, valid} === 1'bx)
        reset_unknowns = reset_unknowns + 1;
    end

  // RESET WITH UNKNOWN INPUTS
  // Asserted between edges, and released at a falling edge with the inputs known again.
  task automatic reset_pulse(input integer clocks);
    #(uniform(1, 12));
    {enable, sample, done, cancel, code} = 'x;
    rst_n = 1'b0;
    #1 armed = 1'b1;
    repeat (clocks) @(negedge clk);
    {sample, done, cancel} = 3'b000;
    enable = 1'(uniform(0, 1));
    code = 12'(uniform(0, 4095));
    rst_n = 1'b1;
  endtask

  // RANDOM STROBES
  // At most one of sample, done and cancel in a clock, as the controller drives them.
  task automatic strobes(input integer clocks);
    repeat (clocks) begin
      {sample, done, cancel} = 3'b000;
      case (uniform(0, 9))
        0, 1: sample = 1'b1;
        2, 3: done = 1'b1;
        4: cancel = 1'b1;
        5: enable = ~enable;
        default: ;
      endcase
      code = 12'(uniform(0, 4095));
      @(negedge clk);
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    for (int i = 0; i < RESETS; i++) begin
      reset_pulse(uniform(1, 4));
      strobes(CLOCKS / RESETS);
    end

    $display("reset_samples = %0d", reset_samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
