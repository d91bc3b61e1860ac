// Packed ports of sikomp_cal for d_cosim, because vlnggen reorders scalar ports.

module sikomp_cal_cosim (
  input  logic [7:0]  in,   // {clk, rst_n, cal, dec, mode, en, hyst[1:0]}
  output logic [10:0] out   // {group[2:0], done, half, trim[5:0]}
);

  sikomp_cal core (
    .clk  (in[7]),
    .rst_n(in[6]),
    .cal  (in[5]),
    .dec  (in[4]),
    .mode (in[3]),
    .en   (in[2]),
    .hyst (in[1:0]),
    .trim (out[5:0]),
    .half (out[6]),
    .done (out[7]),
    .group(out[10:8])
  );

endmodule
