`timescale 1ns/1ps

// The decision is 1 while the signal step since release is below the reference
// step vth - vtl, enlarged by the flip point that centres the search.
module logread_comparator #(
  parameter real    FLIP_PCT = 0.786877,
  parameter real    OFFSET   = 0.0,
  parameter real    NOISE    = 0.0,
  parameter integer SEED     = 1
) (
  input  real  sig,
  input  real  vth,
  input  real  vtl,
  input  logic azc,
  input  logic cmp_clk,
  output logic cmp_out
);

  integer seed = SEED;
  real    held = 0.0;
  real    step, reference, noise;

  initial cmp_out = 1'b0;

  always @(negedge azc) held = sig;

  // gaussian draw in microvolts, since $dist_normal returns integers
  always @(posedge cmp_clk) begin
    noise = NOISE > 0.0 ? $dist_normal(seed, 0, $rtoi(NOISE * 1.0e6)) * 1.0e-6 : 0.0;
    step = held - sig;
    reference = (vth - vtl) * (1.0 + FLIP_PCT / 100.0);
    cmp_out <= (step + OFFSET + noise < reference);
  end

endmodule
