`timescale 1ns/1ps

// d_cosim wrapper with one input and one output vector
// ngspice lists a vector's nodes MSB first, so a deck connects din as
// [test_short dec bg_ok recal pd rst_n clk] and dout as
// [short_inputs cal_done trim5 ... trim0 strobe eq search cal].
module hanvex_cal_cosim (
  input  logic [6:0]  din,
  output logic [11:0] dout
);

  hanvex_cal u_cal (
    .clk          (din[0]),
    .rst_n        (din[1]),
    .pd           (din[2]),
    .recal        (din[3]),
    .bg_ok        (din[4]),
    .dec          (din[5]),
    .test_short   (din[6]),
    .cal          (dout[0]),
    .short_inputs (dout[11]),
    .search       (dout[1]),
    .eq           (dout[2]),
    .strobe       (dout[3]),
    .trim         (dout[9:4]),
    .cal_done     (dout[10])
  );

endmodule
