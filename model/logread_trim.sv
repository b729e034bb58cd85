`timescale 1ns/1ps

module logread_trim #(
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
  parameter real    FLIP_PCT  = 0.786877,
  parameter real    CMP_NOISE = 0.0,
  parameter integer SEED      = 1,
  parameter integer VOTES     = 9
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       az, azc, cmp_clk, cmp_out, light, busy, done, range_error;
  logic [4:0] gain;
  real        col, out, out_dark, out_bright;
  real        iph, vth, vtl, vref, vref_col;

  always #500 clk = ~clk;

  // bench levels and photocurrent
  assign vref = 0.75;
  assign vref_col = 0.75;
  assign vth = 1.0;
  assign vtl = 0.9;
  assign iph = light ? 10.0e-9 : 1.0e-9;

  trim_ctrl #(.VOTES(VOTES)) controller (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp_out(cmp_out),
    .az(az), .azc(azc), .cmp_clk(cmp_clk), .light(light), .gain(gain),
    .busy(busy), .done(done), .range_error(range_error)
  );

  logread_column #(
    .A(A), .B(B), .C(C), .D(D), .TAU_1NA(TAU_1NA), .GAIN_ZERO(GAIN_ZERO),
    .GAIN_BIT0(GAIN_BIT0), .GAIN_BIT1(GAIN_BIT1), .GAIN_BIT2(GAIN_BIT2), .GAIN_BIT3(GAIN_BIT3),
    .GAIN_BIT4(GAIN_BIT4),
    .FLIP_PCT(FLIP_PCT), .CMP_NOISE(CMP_NOISE), .SEED(SEED)
  ) column (
    .iph(iph), .sel(1'b1), .col(col), .out(out), .vref(vref), .vref_col(vref_col),
    .vth(vth), .vtl(vtl), .az(az), .azc(azc), .absmode(1'b0), .gain(gain),
    .cmp_clk(cmp_clk), .cmp_out(cmp_out)
  );

  // the last acquisition is the verification read at the final word
  always @(posedge light) out_dark = out;
  always @(posedge cmp_clk) out_bright = out;

  initial begin
    #1200 rst_n = 1'b1;
    #1000 start = 1'b1;
    #1000 start = 1'b0;
    @(posedge done);
    @(posedge clk);
    $display("code = %0d", gain);
    $display("slope_mv_dec = %.4f", (out_dark - out_bright) * 1.0e3);
    $display("range_error = %0d", range_error);
    $finish;
  end

  initial begin
    #50ms;
    $display("trim: done was not raised");
    $fatal(1);
  end

endmodule
