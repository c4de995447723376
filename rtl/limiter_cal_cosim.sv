// ==============================================================================
// limiter_cal_cosim.sv  limiter_cal wrapper for ngspice d_cosim
// ==============================================================================

`timescale 1ns/1ps

// d_cosim binds one input and one output vector, most significant bit first.
module limiter_cal_cosim (
  input  logic [2:0] din,
  output logic [9:0] dout
);

  limiter_cal u_cal (
    .clk    (din[2]),
    .en     (din[1]),
    .comp   (din[0]),
    .trim   (dout[6:0]),
    .cal    (dout[8]),
    .strobe (dout[7]),
    .ready  (dout[9])
  );

endmodule
