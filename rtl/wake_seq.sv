// Wake-up sequencer of the wave filter, clocked from clk on the 1.2 V supply.
// A rising en passes a two-flop synchroniser and asserts bias_en. Once bias_ok
// has passed its own two-flop synchroniser, 8 clock cycles are counted, then
// release_gate is asserted, and ready follows 4 cycles later, once the released
// output has settled. A falling en
// clears every output at once, and a falling bias_ok clears release_gate and
// ready at once, both without the clock.
`timescale 1ns / 1ps

// The port named release in the filter is release_gate here, because release
// is a reserved word of Verilog.
module wake_seq #(
    parameter int WAIT_CYCLES = 8,
    parameter int READY_CYCLES = 4
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic bias_en,
    output logic release_gate,
    output logic ready
);

  localparam int LAST = WAIT_CYCLES + READY_CYCLES - 1;
  localparam int COUNT_BITS = $clog2(LAST + 1);

  logic en_meta;
  logic ok_meta;
  logic ok_sync;
  logic [COUNT_BITS-1:0] count;
  logic awake;

  // en synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) {bias_en, en_meta} <= 2'b00;
    else {bias_en, en_meta} <= {en_meta, 1'b1};

  // bias_ok synchroniser
  // bias_en is shifted in rather than a constant, so a bias_ok that is
  // already high can never run the count ahead of bias_en.
  assign awake = en & bias_ok;

  always_ff @(posedge clk or negedge awake)
    if (!awake) {ok_sync, ok_meta} <= 2'b00;
    else {ok_sync, ok_meta} <= {ok_meta, bias_en};

  // settling count
  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      count <= '0;
      release_gate <= 1'b0;
      ready <= 1'b0;
    end else if (ok_sync) begin
      if (count != COUNT_BITS'(LAST)) count <= count + 1'b1;
      if (count >= COUNT_BITS'(WAIT_CYCLES - 1)) release_gate <= 1'b1;
      if (count == COUNT_BITS'(LAST)) ready <= 1'b1;
    end

endmodule
