// d_cosim wrapper: Verilator's port ordering is only safe with one input and one output vector.
// din  = {tc[6:0], cmp, ok, rst_n, clk}
// dout = {tcl[6:0], ready, eq, hold, cal, trim[4:0], trimh}
module empref_ctrl_cosim (
  input  logic [10:0] din,
  output logic [16:0] dout
);

  empref_ctrl ctrl (
    .clk   (din[0]),
    .rst_n (din[1]),
    .ok    (din[2]),
    .cmp   (din[3]),
    .tc    (din[10:4]),
    .trimh (dout[0]),
    .trim  (dout[5:1]),
    .cal   (dout[6]),
    .hold  (dout[7]),
    .eq    (dout[8]),
    .ready (dout[9]),
    .tcl   (dout[16:10])
  );

endmodule
