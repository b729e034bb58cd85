`timescale 1ns/1ps

// The corner's parameter file is included as a chip simulation includes it.
`ifndef LOGREAD_PARAMS
`define LOGREAD_PARAMS "logread_tt.svh"
`endif

module check #(
  parameter real COL_STEP    = 0.05,
  parameter real DECIDE_LOW  = 0.07,
  parameter real DECIDE_HIGH = 0.07
);

  localparam integer WORDS = 13;
  localparam integer LEVELS = 14;

  // acquisitions and photocurrents in pA, in the order of model/check.py
  function automatic logic [4:0] word_of(input integer slot);
    logic [4:0] words [WORDS];
    words = '{3, 6, 15, 19, 23, 31, 1, 2, 4, 8, 16, 16, 16};
    return words[slot];
  endfunction

  function automatic integer picoamps_of(input integer index);
    integer picoamps [LEVELS];
    picoamps = '{1000, 10000, 3, 5, 15, 40, 200, 700, 2500, 20000, 65000, 150000, 200000, 300000};
    return picoamps[index];
  endfunction

  logic       az = 1'b1;
  logic       azc = 1'b1;
  logic       cmp_clk = 1'b0;
  logic       cmp_out;
  logic [4:0] gain = 5'd0;
  real        iph = 1.0e-9;
  real        col, out;

  logread_column #(
`include `LOGREAD_PARAMS
  ) column (
    .iph(iph), .sel(1'b1), .col(col), .out(out), .vref(0.75), .vref_col(0.75),
    .vth(1.0), .vtl(0.9), .az(az), .azc(azc), .absmode(1'b0), .gain(gain),
    .cmp_clk(cmp_clk), .cmp_out(cmp_out)
  );

  task automatic settle();
    while ((col - column.pixel.column_level(iph)) ** 2 > 1.0e-18) #100;
  endtask

  // photocurrent at which the pixel's level is the target, by bisection in decades
  function automatic real current_at(input real level);
    real low, high, middle;
    low = -15.0;
    high = -6.0;
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (column.pixel.column_level(10.0 ** middle) < level) low = middle;
      else high = middle;
    end
    return 10.0 ** ((low + high) / 2.0);
  endfunction

  task automatic acquire(input integer slot, input real step);
    real col_before, out_before, target;
    gain = word_of(slot);
    az = 1'b1;
    azc = 1'b1;
    iph = 1.0e-9;
    settle();
    #1000 az = 1'b0;
    #1000 azc = 1'b0;
    #1000;
    col_before = col;
    out_before = out;
    target = col_before + step;
    iph = current_at(target);
    settle();
    #1000 cmp_clk = 1'b1;
    #500;
    $display("col_step_%0d = %.9f", slot, col - col_before);
    $display("gain_%0d = %.9f", slot, (out_before - out) / (col - col_before));
    $display("decision_%0d = %0d", slot, cmp_out);
    cmp_clk = 1'b0;
  endtask

  initial begin
    for (integer index = 0; index < LEVELS; index++) begin
      iph = picoamps_of(index) * 1.0e-12;
      settle();
      $display("col_pa_%0d = %.9f", picoamps_of(index), col);
    end
    for (integer slot = 0; slot < WORDS - 2; slot++) acquire(slot, COL_STEP);
    acquire(WORDS - 2, DECIDE_LOW);
    acquire(WORDS - 1, DECIDE_HIGH);
    $finish;
  end

endmodule
