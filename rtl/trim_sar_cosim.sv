// Vector wrapper of trim_sar for d_cosim, whose Verilator library reorders ports.
module trim_sar_cosim (
  input  logic [5:0]  din,   // gain_in[2:0], cmp, en, clk
  output logic [12:0] dout   // gain[2:0], done, half, dec, cal, trim[5:0]
);

  trim_sar search (
    .clk     (din[0]),
    .en      (din[1]),
    .cmp     (din[2]),
    .gain_in (din[5:3]),
    .trim    (dout[5:0]),
    .cal     (dout[6]),
    .dec     (dout[7]),
    .half    (dout[8]),
    .done    (dout[9]),
    .gain    (dout[12:10])
  );

endmodule
