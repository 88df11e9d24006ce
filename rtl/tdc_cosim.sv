// Single-vector wrapper of tdc_ctrl for d_cosim.
`timescale 1ns / 1ps

module tdc_cosim (
  input  logic [18:0] din,   // ref en cal rst done ck0 cnt[4:0] lat[7:0]
  output logic [21:0] dout   // aen pre iso cpen up dn half mode cstart cstop ready band[1:0] ovf code[7:0]
);

  tdc_ctrl ctrl (
    .ref_clk (din[18]),
    .en      (din[17]),
    .cal     (din[16]),
    .rst     (din[15]),
    .done    (din[14]),
    .ck0     (din[13]),
    .cnt     (din[12:8]),
    .lat     (din[7:0]),
    .aen     (dout[21]),
    .pre     (dout[20]),
    .iso     (dout[19]),
    .cpen    (dout[18]),
    .up      (dout[17]),
    .dn      (dout[16]),
    .half    (dout[15]),
    .mode    (dout[14]),
    .cstart  (dout[13]),
    .cstop   (dout[12]),
    .ready   (dout[11]),
    .band    (dout[10:9]),
    .ovf     (dout[8]),
    .code    (dout[7:0])
  );

endmodule
