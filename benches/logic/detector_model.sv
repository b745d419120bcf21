`timescale 1ns / 1ps

module detector_model #(
  parameter real START_LEVEL = 1.2  // follower and hold before tracking, V
) (
  input  logic [4:0] code,
  input  logic       det_en,
  input  logic       smp,
  input  logic       swap,
  input  logic       cmp_en,
  output logic       q
);

  real level [32];  // detector level per code, V, loaded by the testbench
  real offset;      // comparator input offset, signed, V
  real hold_bias;   // hold minus envelope after tracking, signed, V
  real env;
  real hold;
  real difference;

  initial begin
    foreach (level[index]) level[index] = 0.0;
    offset    = 0.0;
    hold_bias = 0.0;
    hold      = START_LEVEL;
    q         = 1'b0;
  end

  // DETECTOR AND HOLD
  always @* begin
    env = det_en ? level[code] : START_LEVEL;
    if (smp) hold = env + hold_bias;
  end

  // COMPARATOR
  always @(posedge cmp_en) begin
    difference = swap ? hold - env : env - hold;
    q <= difference > offset;
  end

endmodule
