`timescale 1ns/1ps

// Auto-zeroed gain stage: out = vref + offset - G(word) * (col - col at release),
// with G(word) = (C0 + sum of the set bits' capacitors) / Cf, written as GAIN_ZERO
// plus GAIN_BITn for each set bit n.
module logread_stage #(
  parameter real GAIN_ZERO = 1.18327,
  parameter real GAIN_BIT0 = 0.02116,
  parameter real GAIN_BIT1 = 0.04228,
  parameter real GAIN_BIT2 = 0.08471,
  parameter real GAIN_BIT3 = 0.1691,
  parameter real GAIN_BIT4 = 0.33832,
  parameter real OFFSET    = 0.0,
  parameter real OUT_LOW   = 0.2,
  parameter real OUT_HIGH  = 1.3
) (
  input  real        col,
  input  real        vref,
  input  real        vref_col,
  input  logic       az,
  input  logic       absmode,
  input  logic [4:0] gain,
  output real        out
);

  real held = 0.0;
  real gain_now, ideal;

  always @(negedge az) held = absmode ? vref_col : col;

  assign gain_now = GAIN_ZERO + GAIN_BIT0 * gain[0] + GAIN_BIT1 * gain[1] + GAIN_BIT2 * gain[2]
                  + GAIN_BIT3 * gain[3] + GAIN_BIT4 * gain[4];
  assign ideal = az ? vref : vref + OFFSET - gain_now * (col - held);
  assign out = ideal < OUT_LOW ? OUT_LOW : (ideal > OUT_HIGH ? OUT_HIGH : ideal);

endmodule
