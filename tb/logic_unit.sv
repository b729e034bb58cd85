`timescale 1ns/1ps

module logic_unit #(
  parameter real        B          = 0.066,
  parameter real        C          = 1.0e-12,
  parameter real        TAU_1NA    = 2.0e-6,
  parameter real        GAIN_ZERO  = 1.19,
  parameter real        GAIN_BIT0  = 0.0213,
  parameter real        GAIN_BIT1  = 0.0426,
  parameter real        GAIN_BIT2  = 0.0852,
  parameter real        GAIN_BIT3  = 0.1704,
  parameter real        GAIN_BIT4  = 0.3408,
  parameter integer     VOTES      = 9,
  parameter integer     HELD       = -1,
  parameter logic [8:0] WRONG      = 9'b0,
  parameter logic [8:0] WRONG_READ = 9'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic       az,
  output logic       azc,
  output logic       cmp_clk,
  output logic       light,
  output logic [4:0] gain,
  output logic       busy,
  output logic       done,
  output logic       range_error,
  output real        slope_mv_dec,
  output integer     length
);

  real    iph, col, out, vref, vref_col, vth, vtl;
  real    out_release, out_strobe;
  logic   model_decision, decision;
  logic   inverted = 1'b0;
  integer strobes = 0;
  time    begin_time = 0;

  // bench levels and photocurrent
  assign vref = 0.75;
  assign vref_col = 0.75;
  assign vth = 1.0;
  assign vtl = 0.9;
  assign iph = light === 1'b1 ? 10.0e-9 : 1.0e-9;

  trim_ctrl #(.VOTES(VOTES)) controller (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp_out(decision),
    .az(az), .azc(azc), .cmp_clk(cmp_clk), .light(light), .gain(gain),
    .busy(busy), .done(done), .range_error(range_error)
  );

  // The bench's own column: a pure log line, so that its expected words follow
  // from B, C and the gains alone.
  logread_column #(
    .B(B), .C(C), .D(0.0), .TAU_1NA(TAU_1NA), .GAIN_ZERO(GAIN_ZERO), .GAIN_BIT0(GAIN_BIT0),
    .GAIN_BIT1(GAIN_BIT1), .GAIN_BIT2(GAIN_BIT2), .GAIN_BIT3(GAIN_BIT3), .GAIN_BIT4(GAIN_BIT4)
  ) column (
    .iph(iph), .sel(1'b1), .col(col), .out(out), .vref(vref), .vref_col(vref_col),
    .vth(vth), .vtl(vtl), .az(az), .azc(azc), .absmode(1'b0), .gain(gain),
    .cmp_clk(cmp_clk), .cmp_out(model_decision)
  );

  // decision faults
  // HELD of 0 or 1 replaces the model's decision by that level. Each set bit of
  // WRONG inverts the vote at that position in every decision, counted from the
  // start of the search, and each set bit of WRONG_READ inverts it once more in
  // the verification read alone.
  always @(posedge busy) strobes = 0;

  always @(posedge cmp_clk) begin
    inverted = WRONG[strobes % VOTES] ^ (strobes >= 5 * VOTES && WRONG_READ[strobes % VOTES]);
    strobes = strobes + 1;
  end

  assign decision = HELD == 1 ? 1'b1 : HELD == 0 ? 1'b0 : model_decision ^ inverted;

  // slope and length of the last search
  always @(negedge azc) out_release = out;
  always @(posedge cmp_clk) out_strobe = out;
  always @(posedge busy) begin_time = $time;

  always @(posedge done) begin
    slope_mv_dec = (out_release - out_strobe) * 1.0e3;
    length = ($time - begin_time) / 1000;
  end

endmodule
