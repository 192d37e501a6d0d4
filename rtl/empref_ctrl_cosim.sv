// d_cosim wrapper: Verilator's port ordering is only safe with one input and one output vector.
module empref_ctrl_cosim (
  input  logic [3:0] din,
  output logic [9:0] dout
);

  empref_ctrl ctrl (
    .clk   (din[0]),
    .rst_n (din[1]),
    .ok    (din[2]),
    .cmp   (din[3]),
    .trimh (dout[0]),
    .trim  (dout[5:1]),
    .cal   (dout[6]),
    .hold  (dout[7]),
    .eq    (dout[8]),
    .ready (dout[9])
  );

endmodule
