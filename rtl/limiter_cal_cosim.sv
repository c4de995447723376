// ==============================================================================
// limiter_cal_cosim.sv  limiter_cal wrapper for ngspice d_cosim
// ==============================================================================

`timescale 1ns/1ps

// d_cosim binds one input and one output vector, most significant bit first.
module limiter_cal_cosim (
  input  logic [5:0]  din,
  output logic [17:0] dout
);

  limiter_cal u_cal (
    .clk     (din[5]),
    .en      (din[4]),
    .comp    (din[3]),
    .cd      (din[2]),
    .cd_step (din[1:0]),
    .ready   (dout[17]),
    .cal     (dout[16]),
    .half    (dout[15]),
    .cdfast  (dout[14]),
    .strobe  (dout[13]),
    .trim    (dout[12:6]),
    .thr     (dout[5:0])
  );

endmodule
