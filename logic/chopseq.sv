// Chop sequencer that pairs opposite-state SAR codes to cancel the amplifier's offset.

// ngspice's d_cosim ties Icarus time to SPICE time through the timescale, so it is set here.
`timescale 1ns / 1ps

module chopseq (
    input  logic        clk,     // 32 MHz, the SAR controller's clock
    input  logic        rst_n,   // active low, asynchronous assert, released synchronously with clk
    input  logic        enable,  // chopped mode
    input  logic        sample,  // the sampling switch has opened
    input  logic        done,    // conversion complete, code is valid
    input  logic        cancel,  // conversion abandoned
    input  logic [11:0] code,
    output logic        chop,    // to the amplifier through a level shifter to its vdd
    output logic [12:0] result,  // pair sum, or the code doubled with enable low
    output logic        valid    // one clock, the clock after done
);

  // CONTROLLER RULES
  // The controller must meet these, because the sequencer does not check them.
  //  - sample, done and cancel are one clock wide, and no two of them are high in the same clock,
  //    so done comes at least one clock after its sample.
  //  - code is valid in the clock in which done is high.
  //  - The sampling switch is open by the rising edge that registers sample, because chop
  //    toggles on that edge.
  //  - A sample comes at least 11 clocks (344 ns) after the previous sample and after reset is
  //    asserted, since either can move chop. The amplifier's output settles within 300 ns of a
  //    chop toggle, and the rest covers the level shifter.
  //  - rst_n rises synchronously with clk.
  // A done with no sample since the last done, cancel or reset is ignored. enable may change in
  // any clock. A code is handled in the mode in force at its done, and a code waiting for its
  // pair is dropped in every clock with enable low.

  logic        pending;       // sample taken, conversion running
  logic        pending_chop;  // chop state at that sample
  logic        held;          // first code of a pair waiting
  logic        held_chop;
  logic [11:0] held_code;
  logic        converted;
  logic        paired;

  assign converted = done && pending;
  assign paired = enable && held && (held_chop != pending_chop);

  // CHOP
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      chop <= 1'b0;
    else if (sample && enable)
      chop <= ~chop;

  // CONVERSION
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pending <= 1'b0;
      pending_chop <= 1'b0;
    end else if (sample) begin
      pending <= 1'b1;
      pending_chop <= chop;
    end else if (done || cancel) begin
      pending <= 1'b0;
    end

  // FIRST CODE OF A PAIR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held <= 1'b0;
      held_chop <= 1'b0;
      held_code <= 12'd0;
    end else if (cancel || !enable) begin
      held <= 1'b0;
    end else if (converted) begin
      held <= !paired;
      held_chop <= pending_chop;
      held_code <= code;
    end

  // RESULT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      result <= 13'd0;
      valid <= 1'b0;
    end else begin
      valid <= converted && (paired || !enable);
      if (converted && paired)
        result <= {1'b0, held_code} + {1'b0, code};
      else if (converted && !enable)
        result <= {code, 1'b0};
    end

endmodule
