`timescale 1ns/1ps

module logread_column #(
  parameter real    A         = 1.12973371,
  parameter real    B         = 0.0678143528,
  parameter real    C         = 1.04544409e-13,
  parameter real    D         = 0.00521273945,
  parameter real    TAU_1NA   = 3.19293146e-06,
  parameter real    GAIN_ZERO = 1.18327,
  parameter real    GAIN_BIT0 = 0.02116,
  parameter real    GAIN_BIT1 = 0.04228,
  parameter real    GAIN_BIT2 = 0.08471,
  parameter real    GAIN_BIT3 = 0.1691,
  parameter real    GAIN_BIT4 = 0.33832,
  parameter real    OFFSET    = 0.0,
  parameter real    FLIP_PCT  = 0.786877,
  parameter real    CMP_NOISE = 0.0,
  parameter integer SEED      = 1
) (
  input  real        iph,
  input  logic       sel,
  output real        col,
  output real        out,
  input  real        vref,
  input  real        vref_col,
  input  real        vth,
  input  real        vtl,
  input  logic       az,
  input  logic       azc,
  input  logic       absmode,
  input  logic [4:0] gain,
  input  logic       cmp_clk,
  output logic       cmp_out
);

  logread_pixel #(.A(A), .B(B), .C(C), .D(D), .TAU_1NA(TAU_1NA)) pixel (
    .iph(iph), .sel(sel), .col(col)
  );

  logread_stage #(.GAIN_ZERO(GAIN_ZERO), .GAIN_BIT0(GAIN_BIT0), .GAIN_BIT1(GAIN_BIT1),
    .GAIN_BIT2(GAIN_BIT2), .GAIN_BIT3(GAIN_BIT3), .GAIN_BIT4(GAIN_BIT4), .OFFSET(OFFSET)) stage (
    .col(col), .vref(vref), .vref_col(vref_col), .az(az), .absmode(absmode), .gain(gain),
    .out(out)
  );

  logread_comparator #(.FLIP_PCT(FLIP_PCT), .NOISE(CMP_NOISE), .SEED(SEED)) comparator (
    .sig(out), .vth(vth), .vtl(vtl), .azc(azc), .cmp_clk(cmp_clk), .cmp_out(cmp_out)
  );

endmodule
