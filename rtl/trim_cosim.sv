`timescale 1ns/1ps

module trim_cosim (
  input  logic [3:0]  in,
  output logic [11:0] out
);

  trim_ctrl #(.VOTES(1)) controller (
    .clk         (in[0]),
    .rst_n       (in[1]),
    .start       (in[2]),
    .cmp_out     (in[3]),
    .gain        (out[4:0]),
    .az          (out[5]),
    .azc         (out[6]),
    .cmp_clk     (out[7]),
    .light       (out[8]),
    .busy        (out[9]),
    .done        (out[10]),
    .range_error (out[11])
  );

endmodule
