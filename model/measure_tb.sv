// Sine response of the wave filter model: amplitude and phase of the output's harmonics
`timescale 1ns / 1ps

module measure_tb;

  parameter real STEP = 1.0e-10;
  parameter real VMID = 1.65;
  parameter real G_LIS = 1.0;
  parameter real G_SUB = 1.0;
  parameter real G_INV = 1.0;
  parameter real K3 = 0.0;
  parameter real R_PORT = 20.0e3;
  parameter real CD_L1 = 6.09e-12;
  parameter real CD_C1 = 14.71e-12;
  parameter real CD_L2 = 14.71e-12;
  parameter real CD_C2 = 6.09e-12;
  parameter real C_DOM = 0.6e-12;
  parameter real NODE_LIS_L1 = 0.0;
  parameter real EXCESS_LIS_L1 = 0.0;
  parameter real NODE_LIS_C1 = 0.0;
  parameter real EXCESS_LIS_C1 = 0.0;
  parameter real NODE_SUB = 0.0;
  parameter real EXCESS_SUB = 0.0;
  parameter real NODE_INV = 0.0;
  parameter real EXCESS_INV = 0.0;
  parameter real NODE_INV_DOM = 0.0;
  parameter real EXCESS_INV_DOM = 0.0;
  parameter real C_INPUT = 0.0;
  parameter real C_FOLLOWER = 0.0;
  parameter real G_FOLLOWER = 1.0;
  parameter real TAU_FOLLOWER = 0.0;
  parameter real SHIFT_FOLLOWER = 0.0;

  localparam real SECONDS = 1.0e-9;
  localparam real TWO_PI = 6.283185307179586;
  localparam int MOST_HARMONICS = 64;

  real frequency, amplitude, settle, stop;
  int cycles, harmonics;
  int decimate = 1;
  int ticks = 0;
  real in, out;
  logic bias_ok;

  real in_phase[1:MOST_HARMONICS];
  real quadrature[1:MOST_HARMONICS];
  real start, now, angle, level;
  longint samples = 0;

  wavefilter #(
      .STEP(STEP), .VMID(VMID), .G_LIS(G_LIS), .G_SUB(G_SUB), .G_INV(G_INV), .K3(K3),
      .R_PORT(R_PORT), .CD_L1(CD_L1), .CD_C1(CD_C1), .CD_L2(CD_L2), .CD_C2(CD_C2),
      .C_DOM(C_DOM), .NODE_LIS_L1(NODE_LIS_L1), .EXCESS_LIS_L1(EXCESS_LIS_L1),
      .NODE_LIS_C1(NODE_LIS_C1), .EXCESS_LIS_C1(EXCESS_LIS_C1), .NODE_SUB(NODE_SUB),
      .EXCESS_SUB(EXCESS_SUB), .NODE_INV(NODE_INV), .EXCESS_INV(EXCESS_INV),
      .NODE_INV_DOM(NODE_INV_DOM), .EXCESS_INV_DOM(EXCESS_INV_DOM),
      .C_INPUT(C_INPUT), .C_FOLLOWER(C_FOLLOWER), .G_FOLLOWER(G_FOLLOWER),
      .TAU_FOLLOWER(TAU_FOLLOWER), .SHIFT_FOLLOWER(SHIFT_FOLLOWER)
  ) dut (
      .bias_en(1'b1),
      .release_gate(1'b1),
      .supply_ok(1'b1),
      .in(in),
      .out(out),
      .bias_ok(bias_ok)
  );

  // Every argument is required, so a garbled command line stops the run.
  initial begin
    if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude)
        || !$value$plusargs("settle=%f", settle) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("harmonics=%d", harmonics) || frequency <= 0.0 || cycles < 1
        || harmonics < 1 || harmonics > MOST_HARMONICS) begin
      $display("error: usage +frequency=HZ +amplitude=V +settle=S +cycles=N +harmonics=K");
      $fatal(1);
    end
    if ($value$plusargs("decimate=%d", decimate) && decimate < 1) begin
      $display("error: +decimate must be at least 1");
      $fatal(1);
    end
    for (int k = 1; k <= harmonics; k++) begin
      in_phase[k] = 0.0;
      quadrature[k] = 0.0;
    end
    stop = settle + cycles / frequency;
    in = VMID;
  end

  // drive and correlation, one sample every decimate steps
  always @(posedge dut.tick) begin
    now = $realtime * SECONDS;
    in <= VMID + amplitude * $sin(TWO_PI * frequency * now);
    ticks++;
    if (now >= settle && now < stop && ticks % decimate == 0) begin
      level = out - VMID - dut.SHIFT_FOLLOWER;
      for (int k = 1; k <= harmonics; k++) begin
        angle = TWO_PI * k * frequency * now;
        in_phase[k] += level * $sin(angle);
        quadrature[k] += level * $cos(angle);
      end
      samples++;
    end else if (now >= stop) begin
      for (int k = 1; k <= harmonics; k++)
        $display("harmonic %0d = %.9e %.9e", k,
                 2.0 * $sqrt(in_phase[k] ** 2 + quadrature[k] ** 2) / samples,
                 $atan2(quadrature[k], in_phase[k]));
      $display("samples = %0d", samples);
      $finish;
    end
  end

endmodule
