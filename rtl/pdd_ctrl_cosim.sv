// pdd_ctrl with one input and one output vector for ngspice's d_cosim

module pdd_ctrl_cosim (
    input  logic [8:0]  din,
    output logic [10:0] dout
);

  pdd_ctrl core (
      .clk        (din[0]),
      .rst_n      (din[1]),
      .read       (din[2]),
      .reset      (din[3]),
      .tsel       (din[4]),
      .force_write(din[5]),
      .force_read (din[6]),
      .pk         (din[8:7]),
      .wi         (dout[1:0]),
      .wg         (dout[3:2]),
      .rs         (dout[5:4]),
      .os         (dout[7:6]),
      .pk_fnd     (dout[8]),
      .addr       (dout[9]),
      .valid      (dout[10])
  );

endmodule
