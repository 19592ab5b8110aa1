`timescale 1ns/1ps

// d_cosim wrapper with one input and one output vector
// ngspice lists a vector's nodes MSB first, so a deck connects din as
// [dec bg_ok recal pd rst_n clk] and dout as [cal_done trim5 ... trim0 strobe eq search cal].
// test_short is tied low and short_inputs left open, because the circuit has
// no shorting switch yet. The vectors keep their widths, so no deck changes.
module hanvex_cal_cosim (
  input  logic [5:0]  din,
  output logic [10:0] dout
);

  hanvex_cal u_cal (
    .clk          (din[0]),
    .rst_n        (din[1]),
    .pd           (din[2]),
    .recal        (din[3]),
    .bg_ok        (din[4]),
    .dec          (din[5]),
    .test_short   (1'b0),
    .cal          (dout[0]),
    .short_inputs (),
    .search       (dout[1]),
    .eq           (dout[2]),
    .strobe       (dout[3]),
    .trim         (dout[9:4]),
    .cal_done     (dout[10])
  );

endmodule
