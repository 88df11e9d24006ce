// Single-vector wrapper of tdc_ctrl for d_cosim.
`timescale 1ns / 1ps

module tdc_cosim (
  input  logic [18:0] din,   // ref en cal rst done ck0 cnt[4:0] lat[7:0]
  output logic [19:0] dout   // aen pre iso cpen up dn half mode cstart cstop ready ovf code[7:0]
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
    .aen     (dout[19]),
    .pre     (dout[18]),
    .iso     (dout[17]),
    .cpen    (dout[16]),
    .up      (dout[15]),
    .dn      (dout[14]),
    .half    (dout[13]),
    .mode    (dout[12]),
    .cstart  (dout[11]),
    .cstop   (dout[10]),
    .ready   (dout[9]),
    .ovf     (dout[8]),
    .code    (dout[7:0])
  );

endmodule
