// Self-checking testbench of wake_seq
`timescale 1ns / 1ps

module wake_seq_tb;

  localparam time PERIOD = 1000;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic bias_ok = 1'b0;
  logic bias_en, release_gate, ready;

  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;

  wake_seq dut (
      .clk(clk),
      .en(en),
      .bias_ok(bias_ok),
      .bias_en(bias_en),
      .release_gate(release_gate),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Icarus can give $isunknown of a concatenation as true in a condition, so the
  // outputs are gathered in a vector and tested by reduction.
  wire [2:0] outputs = {bias_en, release_gate, ready};

  function automatic bit unknown(input logic [2:0] value);
    return (^value) === 1'bx;
  endfunction

  // unknown output watch
  always @(negedge clk)
    if (watching && unknown(outputs)) begin
      unknown_outputs++;
      $display("%t unknown output: bias_en=%b release_gate=%b ready=%b", $time, bias_en,
               release_gate, ready);
    end

  task automatic expect_outputs(input string step, input logic [2:0] expected);
    logic [2:0] seen;
    seen = outputs;
    if (unknown(seen)) unknown_outputs++;
    if (seen !== expected) begin
      failures++;
      $display("%t FAIL %s: bias_en release_gate ready = %b, expected %b", $time, step, seen,
               expected);
    end
  endtask

  // Steps just after the next rising edge, so that checks see the new state.
  task automatic after_edges(input int edges);
    repeat (edges) @(posedge clk);
    #1;
  endtask

  // Steps to the middle of the low phase, away from any edge.
  task automatic mid_cycle;
    @(negedge clk);
    #(PERIOD / 4);
  endtask

  // Checks the outputs after each of the next edges. Each output must rise exactly at
  // its edge (counted from 1) and not before, where NEVER keeps it low throughout.
  localparam int NEVER = 1 << 30;

  task automatic expect_run(input string step, input int edges, input int bias_edge,
                            input int release_edge, input int ready_edge);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      after_edges(1);
      expect_outputs($sformatf("%s, edge %0d", step, edge_count),
                     {edge_count >= bias_edge, edge_count >= release_edge, edge_count >= ready_edge});
    end
  endtask

  task automatic power_down;
    mid_cycle();
    en = 1'b0;
    bias_ok = 1'b0;
    #1 expect_outputs("power-down", 3'b000);
    after_edges(2);
    expect_outputs("power-down held", 3'b000);
  endtask

  // From power-down: en rises, bias_ok follows after bias_delay edges of bias_en.
  task automatic wake(input string step, input int bias_delay);
    mid_cycle();
    en = 1'b1;
    expect_run({step, ", en synchroniser"}, 2, 2, NEVER, NEVER);
    repeat (bias_delay) begin
      after_edges(1);
      expect_outputs({step, ", waiting for bias_ok"}, 3'b100);
    end
    mid_cycle();
    bias_ok = 1'b1;
    expect_run({step, ", bias_ok synchroniser and count"}, 14, 1, 10, 14);
  endtask

  task automatic drop_en(input string step);
    mid_cycle();
    en = 1'b0;
    #1 expect_outputs({step, ", at once"}, 3'b000);
    after_edges(3);
    expect_outputs({step, ", held"}, 3'b000);
    bias_ok = 1'b0;
  endtask

  initial begin
    // reset test
    repeat (2) @(posedge clk);
    #1;
    watching = 1'b1;
    expect_outputs("reset", 3'b000);

    // normal wake
    wake("normal wake", 2);
    after_edges(5);
    expect_outputs("normal wake, ready held", 3'b111);
    power_down();

    // en falling at each stage
    mid_cycle();
    en = 1'b1;
    after_edges(1);
    drop_en("en falls inside the en synchroniser");

    mid_cycle();
    en = 1'b1;
    after_edges(2);
    drop_en("en falls while bias_ok is low");

    mid_cycle();
    en = 1'b1;
    after_edges(3);
    mid_cycle();
    bias_ok = 1'b1;
    after_edges(1);
    drop_en("en falls inside the bias_ok synchroniser");

    mid_cycle();
    en = 1'b1;
    after_edges(3);
    mid_cycle();
    bias_ok = 1'b1;
    after_edges(6);
    expect_outputs("count running", 3'b100);
    drop_en("en falls during the count");

    mid_cycle();
    en = 1'b1;
    after_edges(3);
    mid_cycle();
    bias_ok = 1'b1;
    after_edges(10);
    expect_outputs("released", 3'b110);
    drop_en("en falls between release_gate and ready");

    wake("wake before en falls after ready", 1);
    drop_en("en falls after ready");

    // bias_ok falling after release
    wake("wake before bias_ok falls", 2);
    mid_cycle();
    bias_ok = 1'b0;
    #1 expect_outputs("bias_ok falls after ready, at once", 3'b100);
    after_edges(4);
    expect_outputs("bias_ok low, bias_en held", 3'b100);
    mid_cycle();
    bias_ok = 1'b1;
    expect_run("bias_ok returns", 14, 1, 10, 14);

    mid_cycle();
    en = 1'b1;
    after_edges(2);
    expect_outputs("before bias_ok falls between release_gate and ready", 3'b111);
    power_down();
    mid_cycle();
    en = 1'b1;
    after_edges(3);
    mid_cycle();
    bias_ok = 1'b1;
    after_edges(10);
    expect_outputs("released again", 3'b110);
    mid_cycle();
    bias_ok = 1'b0;
    #1 expect_outputs("bias_ok falls between release_gate and ready, at once", 3'b100);
    after_edges(3);
    expect_outputs("bias_ok low after release, held", 3'b100);
    power_down();

    // bias_ok never rising
    mid_cycle();
    en = 1'b1;
    expect_run("bias_ok never rises", 40, 2, NEVER, NEVER);
    power_down();

    // en glitches shorter than a clock
    mid_cycle();
    en = 1'b1;
    #(PERIOD / 5) en = 1'b0;
    expect_run("high glitch between edges", 5, NEVER, NEVER, NEVER);

    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    #(PERIOD / 2) en = 1'b0;
    expect_run("high glitch across an edge", 5, NEVER, NEVER, NEVER);

    wake("wake before a low glitch", 2);
    mid_cycle();
    en = 1'b0;
    #1 expect_outputs("low glitch, at once", 3'b000);
    #(PERIOD / 5) en = 1'b1;
    expect_run("after a low glitch, bias_ok held high", 16, 2, 12, 16);
    power_down();

    watching = 1'b0;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
