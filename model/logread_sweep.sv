`timescale 1ns/1ps

module logread_sweep #(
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
  parameter integer WORD      = 16,
  parameter integer POINTS    = 33
);

  logic       az = 1'b1;
  logic       azc = 1'b1;
  logic       cmp_clk = 1'b0;
  logic       cmp_out;
  logic [4:0] gain = WORD[4:0];
  real        col, out;
  real        iph = 10.0e-12;
  real        vref_col;

  // absolute mode, with vref_col at the dark level of 10 pA
  assign vref_col = column.pixel.column_level(10.0e-12);

  logread_column #(
    .A(A), .B(B), .C(C), .D(D), .TAU_1NA(TAU_1NA), .GAIN_ZERO(GAIN_ZERO),
    .GAIN_BIT0(GAIN_BIT0), .GAIN_BIT1(GAIN_BIT1), .GAIN_BIT2(GAIN_BIT2), .GAIN_BIT3(GAIN_BIT3),
    .GAIN_BIT4(GAIN_BIT4)
  ) column (
    .iph(iph), .sel(1'b1), .col(col), .out(out), .vref(0.75), .vref_col(vref_col),
    .vth(1.0), .vtl(0.9), .az(az), .azc(azc), .absmode(1'b1), .gain(gain),
    .cmp_clk(cmp_clk), .cmp_out(cmp_out)
  );

  // each point waits ten time constants of its own light
  initial begin
    #1000 az = 1'b0;
    for (int point = 0; point < POINTS; point++) begin
      iph = 10.0e-12 * 10.0 ** (4.0 * point / (POINTS - 1));
      #(10.0 * TAU_1NA * 1.0e9 * (1.0e-9 / (C + iph)));
      $display("%.6e %.6f %.6f", iph, col, out);
    end
    $finish;
  end

endmodule
