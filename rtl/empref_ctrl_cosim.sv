// d_cosim wrapper: Verilator's port ordering is only safe with one input and one output vector.
module empref_ctrl_cosim (
  input  logic [3:0] din,
  output logic [8:0] dout
);

  empref_ctrl ctrl (
    .clk   (din[0]),
    .rst_n (din[1]),
    .ok    (din[2]),
    .cmp   (din[3]),
    .trim  (dout[4:0]),
    .cal   (dout[5]),
    .hold  (dout[6]),
    .eq    (dout[7]),
    .ready (dout[8])
  );

endmodule
