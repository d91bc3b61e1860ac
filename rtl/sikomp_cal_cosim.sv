// Packed ports of sikomp_cal for d_cosim, because vlnggen reorders scalar ports.

module sikomp_cal_cosim (
  input  logic [3:0] in,   // {clk, rst_n, cal, dec}
  output logic [7:0] out   // {done, half, trim[5:0]}
);

  sikomp_cal core (
    .clk  (in[3]),
    .rst_n(in[2]),
    .cal  (in[1]),
    .dec  (in[0]),
    .trim (out[5:0]),
    .half (out[6]),
    .done (out[7])
  );

endmodule
