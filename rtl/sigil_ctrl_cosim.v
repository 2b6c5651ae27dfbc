// d_cosim wrapper of the controller, with one input and one output vector.

module sigil_ctrl_cosim (
    input  wire [4:0]  din,     // comp, osr[1:0], pd, clk
    output wire [19:0] dq       // dout[16:0], eoc, rst, run
);

  sigil_ctrl ctrl (
      .clk  (din[0]),
      .pd   (din[1]),
      .osr  (din[3:2]),
      .comp (din[4]),
      .run  (dq[0]),
      .rst  (dq[1]),
      .eoc  (dq[2]),
      .dout (dq[19:3])
  );

endmodule
