// d_cosim wrapper of the controller, with one input and one output vector.

module sigil_ctrl_cosim (
    input  wire [4:0]  din,     // comp, osr[1:0], pd, clk
    output wire [19:0] dq       // dout[16:0], eoc, rst_n, run
);

  // d_cosim starts every output at 0 and reports only changes, so an output that leaves
  // reset at 1 would never be seen. RST therefore crosses inverted.
  wire rst;

  sigil_ctrl ctrl (
      .clk  (din[0]),
      .pd   (din[1]),
      .osr  (din[3:2]),
      .comp (din[4]),
      .run  (dq[0]),
      .rst  (rst),
      .eoc  (dq[2]),
      .dout (dq[19:3])
  );

  assign dq[1] = ~rst;

endmodule
