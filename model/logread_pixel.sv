`timescale 1ns/1ps

// Column voltage after Joseph and Collins (Modeling, calibration, and correction
// of nonlinear illumination-dependent fixed pattern noise in logarithmic CMOS
// image sensors, section II): vcol = a + b*log10(c + iph), with d*sqrt(iph/100 nA)
// added for the bend of the bright decade, where the feedback device leaves weak
// inversion and, at ss_cold, the amplifier runs short of headroom.
module logread_pixel #(
  parameter real A       = 1.12973371,
  parameter real B       = 0.0678143528,
  parameter real C       = 1.04544409e-13,
  parameter real D       = 0.00521273945,
  parameter real TAU_1NA = 3.19293146e-06,
  parameter real COL_OFF = 0.0,
  parameter real STEP_NS = 20.0
) (
  input  real  iph,
  input  logic sel,
  output real  col
);

  real settled, vo;

  function automatic real column_level(input real current);
    real light;
    light = current > 0.0 ? current : 0.0;
    return A + B * $log10(C + light) + D * $sqrt(light / 100.0e-9);
  endfunction

  // first-order settling, time constant inversely proportional to the light
  initial vo = column_level(iph);

  always begin
    #(STEP_NS);
    settled = column_level(iph);
    vo = settled + (vo - settled) * $exp(-STEP_NS * 1.0e-9 / (TAU_1NA * 1.0e-9 / (C + iph)));
  end

  assign col = sel ? vo : COL_OFF;

endmodule
