// Self-checking testbench of wake_seq around the filter's real-number model, whose wake-up
// gives bias_ok
`timescale 1ns / 1ps

module wake_seq_tb;

  localparam time PERIOD = 1000;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic supply_ok = 1'b1;
  logic bias_ok;
  logic bias_en, release_gate, ready;
  real filter_in = 1.65;
  real filter_out;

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

  // A 1 ns step is enough here, because only the wake-up is judged.
  wavefilter #(.STEP(1.0e-9)) filter (
      .bias_en(bias_en),
      .release_gate(release_gate),
      .supply_ok(supply_ok),
      .in(filter_in),
      .out(filter_out),
      .bias_ok(bias_ok)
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

  // The model's bias_ok must follow its bias within a fraction of a clock period.
  localparam time BIAS_OK_LIMIT = PERIOD / 4;

  task automatic expect_bias_ok(input string step, input logic level);
    fork : waiting
      wait (bias_ok === level);
      #(BIAS_OK_LIMIT);
    join_any
    disable waiting;
    if (bias_ok !== level) begin
      failures++;
      $display("%t FAIL %s: bias_ok = %b, expected %b", $time, step, bias_ok, level);
    end
  endtask

  // The supply comes back in the middle of the low phase, and the model raises bias_ok.
  task automatic restore_supply(input string step);
    mid_cycle();
    supply_ok = 1'b1;
    expect_bias_ok(step, 1'b1);
  endtask

  task automatic power_down;
    mid_cycle();
    en = 1'b0;
    #1 expect_outputs("power-down", 3'b000);
    expect_bias_ok("power-down, bias_ok", 1'b0);
    supply_ok = 1'b1;
    after_edges(2);
    expect_outputs("power-down held", 3'b000);
  endtask

  // From power-down: en rises with the supply still out, which keeps bias_ok low for
  // bias_delay edges of bias_en, then the supply returns.
  task automatic wake(input string step, input int bias_delay);
    mid_cycle();
    supply_ok = 1'b0;
    en = 1'b1;
    expect_run({step, ", en synchroniser"}, 2, 2, NEVER, NEVER);
    repeat (bias_delay) begin
      after_edges(1);
      expect_outputs({step, ", waiting for bias_ok"}, 3'b100);
    end
    restore_supply({step, ", bias_ok"});
    expect_run({step, ", bias_ok synchroniser and count"}, 14, 1, 10, 14);
  endtask

  // The first steps of a wake with bias_ok held low by the supply
  task automatic enable_without_supply(input int edges);
    mid_cycle();
    supply_ok = 1'b0;
    en = 1'b1;
    after_edges(edges);
  endtask

  task automatic drop_en(input string step);
    mid_cycle();
    en = 1'b0;
    #1 expect_outputs({step, ", at once"}, 3'b000);
    expect_bias_ok({step, ", bias_ok"}, 1'b0);
    after_edges(3);
    expect_outputs({step, ", held"}, 3'b000);
    supply_ok = 1'b1;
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

    enable_without_supply(2);
    drop_en("en falls while bias_ok is low");

    enable_without_supply(3);
    restore_supply("bias_ok before the bias_ok synchroniser");
    after_edges(1);
    drop_en("en falls inside the bias_ok synchroniser");

    enable_without_supply(3);
    restore_supply("bias_ok before the count");
    after_edges(6);
    expect_outputs("count running", 3'b100);
    drop_en("en falls during the count");

    enable_without_supply(3);
    restore_supply("bias_ok before release");
    after_edges(10);
    expect_outputs("released", 3'b110);
    drop_en("en falls between release_gate and ready");

    wake("wake before en falls after ready", 1);
    drop_en("en falls after ready");

    // bias_ok falling after release, as the model's bias falls with the supply
    wake("wake before bias_ok falls", 2);
    mid_cycle();
    supply_ok = 1'b0;
    expect_bias_ok("supply lost after ready, bias_ok", 1'b0);
    #1 expect_outputs("bias_ok falls after ready, at once", 3'b100);
    after_edges(4);
    expect_outputs("bias_ok low, bias_en held", 3'b100);
    restore_supply("supply back, bias_ok");
    expect_run("bias_ok returns", 14, 1, 10, 14);

    mid_cycle();
    en = 1'b1;
    after_edges(2);
    expect_outputs("before bias_ok falls between release_gate and ready", 3'b111);
    power_down();
    enable_without_supply(3);
    restore_supply("bias_ok before release again");
    after_edges(10);
    expect_outputs("released again", 3'b110);
    mid_cycle();
    supply_ok = 1'b0;
    expect_bias_ok("supply lost after release, bias_ok", 1'b0);
    #1 expect_outputs("bias_ok falls between release_gate and ready, at once", 3'b100);
    after_edges(3);
    expect_outputs("bias_ok low after release, held", 3'b100);
    power_down();

    // bias_ok never rising, the supply out throughout
    mid_cycle();
    supply_ok = 1'b0;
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

    // A low glitch takes the model's bias down with bias_en, and bias_ok returns with it.
    wake("wake before a low glitch", 2);
    mid_cycle();
    en = 1'b0;
    #1 expect_outputs("low glitch, at once", 3'b000);
    #(PERIOD / 5) en = 1'b1;
    expect_run("after a low glitch, bias_ok falls and returns", 16, 2, 12, 16);
    power_down();

    // A bias_ok that stays high through the glitch, which the model can't give, is forced
    // so that the count still waits for bias_en.
    wake("wake before a low glitch, bias_ok forced", 2);
    force bias_ok = 1'b1;
    mid_cycle();
    en = 1'b0;
    #1 expect_outputs("low glitch with bias_ok forced, at once", 3'b000);
    #(PERIOD / 5) en = 1'b1;
    expect_run("after a low glitch, bias_ok held high", 16, 2, 12, 16);
    release bias_ok;
    power_down();

    watching = 1'b0;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
