// Real-number model of the wave filter, one module per wave equivalent with its waves as
// real ports, all updated at a fixed step. Waves are voltages against vmid. Each stage has
// its gain, its output pole and one more pole for the rest of its delay, so the delay-free
// loops keep the excess phase that the transistors give them.
`timescale 1ns / 1ps

// One VDTA stage: x = g (p - n - k3 (p - n)^3) / ((1 + s excess) (1 + s tau))
// tau is the output node's pole and excess the rest of the stage (z node, mirrors). Each
// step holds the stage's input, which delays it by half a step, while the output pole is
// fed the excess pole's new value, which advances it by half a step. A stage with no excess
// pole gets its output pole half a step shorter instead.
module wave_stage #(
    parameter real G = 1.0,
    parameter real K3 = 0.0,
    parameter real TAU = 1.0e-9,
    parameter real EXCESS = 0.0,
    parameter real STEP = 1.0e-10
) (
    input logic tick,
    input real bias,
    input real p,
    input real n,
    output real x
);

  localparam real POLE = (EXCESS > 0.0) ? TAU : ((TAU > STEP / 2) ? TAU - STEP / 2 : 0.0);
  localparam real DECAY = (POLE > 0.0) ? $exp(-STEP / POLE) : 0.0;
  localparam real DECAY_EXCESS = (EXCESS > 0.0) ? $exp(-STEP / EXCESS) : 0.0;

  real difference;
  real drive;
  real lead = 0.0;

  initial x = 0.0;

  always @(posedge tick) begin
    difference = p - n;
    drive = G * bias * (difference - K3 * difference * difference * difference);
    lead = drive + (lead - drive) * DECAY_EXCESS;
    x <= lead + (x - lead) * DECAY;
  end

endmodule

// Series inductor L1: x1 = (in - r1)/(1 + s tau1), r0 = in - x1, f1 = r1 + x1
// The r0 stage has its tail tied off in the circuit, so its bias is zero here too.
module wave_l1_model #(
    parameter real G_LIS = 1.0,
    parameter real G_SUB = 1.0,
    parameter real G_INV = 1.0,
    parameter real K3 = 0.0,
    parameter real TAU_LIS = 1.0e-7,
    parameter real TAU_INV = 1.0e-8,
    parameter real TAU_SUB = 1.0e-9,
    parameter real EXCESS_LIS = 0.0,
    parameter real EXCESS_INV = 0.0,
    parameter real EXCESS_SUB = 0.0,
    parameter real STEP = 1.0e-10
) (
    input logic tick,
    input real bias,
    input real a,
    input real b,
    output real fwd,
    output real refl
);

  real x1, bi;
  real no_bias = 0.0;
  real zero = 0.0;

  wave_stage #(G_LIS, K3, TAU_LIS, EXCESS_LIS, STEP) lis (tick, bias, a, b, x1);
  wave_stage #(G_INV, K3, TAU_INV, EXCESS_INV, STEP) inverter (tick, bias, zero, b, bi);
  wave_stage #(G_SUB, K3, TAU_SUB, EXCESS_SUB, STEP) sum (tick, bias, x1, bi, fwd);
  wave_stage #(G_SUB, K3, TAU_SUB, EXCESS_SUB, STEP) reflected (tick, no_bias, a, x1, refl);

endmodule

// Shunt capacitor C1: y1 = (f1 + r2)/(1 + s tau2), r1 = y1 - f1, f2 = y1 - r2
module wave_c1_model #(
    parameter real G_LIS = 1.0,
    parameter real G_SUB = 1.0,
    parameter real G_INV = 1.0,
    parameter real K3 = 0.0,
    parameter real TAU_LIS = 1.0e-7,
    parameter real TAU_INV = 1.0e-9,
    parameter real TAU_SUB = 1.0e-9,
    parameter real EXCESS_LIS = 0.0,
    parameter real EXCESS_INV = 0.0,
    parameter real EXCESS_SUB = 0.0,
    parameter real STEP = 1.0e-10
) (
    input logic tick,
    input real bias,
    input real a,
    input real b,
    output real fwd,
    output real refl
);

  real bn, y1;
  real zero = 0.0;

  wave_stage #(G_INV, K3, TAU_INV, EXCESS_INV, STEP) inverter (tick, bias, zero, b, bn);
  wave_stage #(G_LIS, K3, TAU_LIS, EXCESS_LIS, STEP) lis (tick, bias, a, bn, y1);
  wave_stage #(G_SUB, K3, TAU_SUB, EXCESS_SUB, STEP) reflected (tick, bias, y1, a, refl);
  wave_stage #(G_SUB, K3, TAU_SUB, EXCESS_SUB, STEP) transmitted (tick, bias, y1, b, fwd);

endmodule

// Series inductor L2: x2 = (f2 - r3)/(1 + s tau3), r2 = f2 - x2, f3 = r3 + x2
module wave_l2_model #(
    parameter real G_LIS = 1.0,
    parameter real G_SUB = 1.0,
    parameter real G_INV = 1.0,
    parameter real K3 = 0.0,
    parameter real TAU_LIS = 1.0e-7,
    parameter real TAU_INV = 1.0e-8,
    parameter real TAU_SUB = 1.0e-9,
    parameter real EXCESS_LIS = 0.0,
    parameter real EXCESS_INV = 0.0,
    parameter real EXCESS_SUB = 0.0,
    parameter real STEP = 1.0e-10
) (
    input logic tick,
    input real bias,
    input real a,
    input real b,
    output real fwd,
    output real refl
);

  real x2, bi;
  real zero = 0.0;

  wave_stage #(G_LIS, K3, TAU_LIS, EXCESS_LIS, STEP) lis (tick, bias, a, b, x2);
  wave_stage #(G_SUB, K3, TAU_SUB, EXCESS_SUB, STEP) reflected (tick, bias, a, x2, refl);
  wave_stage #(G_INV, K3, TAU_INV, EXCESS_INV, STEP) inverter (tick, bias, zero, b, bi);
  wave_stage #(G_SUB, K3, TAU_SUB, EXCESS_SUB, STEP) sum (tick, bias, x2, bi, fwd);

endmodule

// Shunt capacitor C2 into the matched load: f4 = y2 = f3/(1 + s tau4), r3 = y2 - f3
module wave_c2_model #(
    parameter real G_LIS = 1.0,
    parameter real G_SUB = 1.0,
    parameter real K3 = 0.0,
    parameter real TAU_LIS = 1.0e-7,
    parameter real TAU_SUB = 1.0e-9,
    parameter real EXCESS_LIS = 0.0,
    parameter real EXCESS_SUB = 0.0,
    parameter real STEP = 1.0e-10
) (
    input logic tick,
    input real bias,
    input real a,
    output real fwd,
    output real refl
);

  real zero = 0.0;

  wave_stage #(G_LIS, K3, TAU_LIS, EXCESS_LIS, STEP) lis (tick, bias, a, zero, fwd);
  wave_stage #(G_SUB, K3, TAU_SUB, EXCESS_SUB, STEP) reflected (tick, bias, fwd, a, refl);

endmodule

// The filter with its wake-up. The tail current rises after bias_en (or after the supply
// returns), bias_ok rises with the bias core, and the output stays at its park level until
// release_gate.
module wavefilter #(
    parameter real STEP = 1.0e-10,
    parameter real VMID = 1.65,

    // stage gains and the third-order term, from the model bench's stage deck
    parameter real G_LIS = 1.0,
    parameter real G_SUB = 1.0,
    parameter real G_INV = 1.0,
    parameter real K3 = 0.0,

    // port resistor, Cd of each equivalent, the loops' dominant-pole MIM, in ohm and farad
    parameter real R_PORT = 20.0e3,
    parameter real CD_L1 = 6.09e-12,
    parameter real CD_C1 = 14.71e-12,
    parameter real CD_L2 = 14.71e-12,
    parameter real CD_C2 = 6.09e-12,
    parameter real C_DOM = 0.6e-12,

    // Poles of each stage type beyond R Cd, with two VDTA inputs on its output: the output
    // node's own (NODE) and the rest of the stage (EXCESS), and the input capacitance of one
    // VDTA input and of the follower
    parameter real NODE_LIS_L1 = 0.0,
    parameter real EXCESS_LIS_L1 = 0.0,
    parameter real NODE_LIS_C1 = 0.0,
    parameter real EXCESS_LIS_C1 = 0.0,
    parameter real NODE_SUB = 0.0,
    parameter real EXCESS_SUB = 0.0,
    parameter real NODE_INV = 0.0,
    parameter real EXCESS_INV = 0.0,
    parameter real NODE_INV_DOM = 0.0,
    parameter real EXCESS_INV_DOM = 0.0,
    parameter real C_INPUT = 0.0,
    parameter real C_FOLLOWER = 0.0,

    // output follower
    parameter real G_FOLLOWER = 1.0,
    parameter real TAU_FOLLOWER = 0.0,
    parameter real SHIFT_FOLLOWER = 0.0,

    // Wake-up, from the model bench's stage deck at tt (deck of 3159caa): the tails reached
    // half of their final current 0.590 us and 90% 0.866 us after the power-down release,
    // which WAKE_DEAD + WAKE_TAU ln 2 and WAKE_DEAD + WAKE_TAU ln 10 reproduce. bias_ok rose
    // 39 ns after the release, long before the tails, because its comparator watches the bias
    // core. It falls 7.5 ns after the filter's power-down input (wake bench, design notes).
    parameter real WAKE_DEAD = 0.471e-6,
    parameter real WAKE_TAU = 0.172e-6,
    parameter real OK_DELAY = 39.0e-9,
    parameter real OK_FALL = 7.5e-9
) (
    input logic bias_en,
    input logic release_gate,
    input logic supply_ok,
    input real in,
    output real out,
    output logic bias_ok
);

  // Output poles, each from its Cd or MIM, the node's own, and its load against the two
  // inputs that the stage deck gave it
  localparam real LOAD = R_PORT * C_INPUT;
  localparam real TAU_L1 = R_PORT * CD_L1 + NODE_LIS_L1;
  localparam real TAU_C1 = R_PORT * CD_C1 + NODE_LIS_C1;
  localparam real TAU_L2 = R_PORT * CD_L2 + NODE_LIS_C1;
  localparam real TAU_C2 = R_PORT * CD_C2 + NODE_LIS_L1 - LOAD + R_PORT * C_FOLLOWER;
  localparam real TAU_DOM = R_PORT * C_DOM + NODE_INV_DOM - LOAD;
  localparam real TAU_INV = NODE_INV - LOAD;
  localparam real TAU_SUB = NODE_SUB;

  localparam real SECONDS = 1.0e-9;

  logic tick = 1'b0;
  logic powered;
  real bias = 0.0;
  realtime wake_start = 0.0;
  real elapsed;

  real input_wave;
  real f1, f2, f3, f4, r0, r1, r2, r3;
  real follower;

  always #(STEP / SECONDS / 2) tick = ~tick;

  // bias current
  assign powered = (bias_en === 1'b1) && (supply_ok === 1'b1);

  always @(posedge powered) wake_start = $realtime;

  always @(posedge tick)
    if (powered) begin
      elapsed = ($realtime - wake_start) * SECONDS;
      bias <= (elapsed < WAKE_DEAD) ? 0.0 : 1.0 - $exp(-(elapsed - WAKE_DEAD) / WAKE_TAU);
    end else begin
      bias <= 0.0;
    end

  // bias_ok
  initial bias_ok = 1'b0;

  always begin
    @(posedge powered);
    fork : waiting
      #(OK_DELAY / SECONDS) bias_ok = 1'b1;
      @(negedge powered);
    join_any
    disable waiting;
    if (!powered) bias_ok = 1'b0;
    else begin
      @(negedge powered);
      #(OK_FALL / SECONDS) bias_ok = 1'b0;
    end
  end

  // wave equivalents joined by cross-cascade
  always @(posedge tick) input_wave <= in - VMID;

  wave_l1_model #(G_LIS, G_SUB, G_INV, K3, TAU_L1, TAU_DOM, TAU_SUB, EXCESS_LIS_L1,
                  EXCESS_INV_DOM, EXCESS_SUB, STEP) l1 (tick, bias, input_wave, r1, f1, r0);
  wave_c1_model #(G_LIS, G_SUB, G_INV, K3, TAU_C1, TAU_INV, TAU_SUB, EXCESS_LIS_C1,
                  EXCESS_INV, EXCESS_SUB, STEP) c1 (tick, bias, f1, r2, f2, r1);
  wave_l2_model #(G_LIS, G_SUB, G_INV, K3, TAU_L2, TAU_DOM, TAU_SUB, EXCESS_LIS_C1,
                  EXCESS_INV_DOM, EXCESS_SUB, STEP) l2 (tick, bias, f2, r3, f3, r2);
  wave_c2_model #(G_LIS, G_SUB, K3, TAU_C2, TAU_SUB, EXCESS_LIS_L1, EXCESS_SUB, STEP) c2 (
      tick, bias, f3, f4, r3);

  // output follower, its gate held at vmid until release
  real follower_gate;
  real one = 1.0;
  real zero = 0.0;

  always @(posedge tick) follower_gate <= (release_gate === 1'b1) ? f4 : 0.0;

  wave_stage #(G_FOLLOWER, 0.0, TAU_FOLLOWER, 0.0, STEP) buffer (
      tick, one, follower_gate, zero, follower);

  always @(posedge tick) out <= powered ? VMID + SHIFT_FOLLOWER + follower : VMID;

endmodule
