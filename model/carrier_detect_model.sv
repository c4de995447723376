// ==============================================================================
// carrier_detect_model.sv  real-number model of the carrier detector
// ==============================================================================

`timescale 1ns/1ps

module carrier_detect_model #(
  parameter real STEP_NS    = 100.0,
  parameter real UNIT_A     = 10.0e-9,   // PTAT unit current I_U
  parameter real UNITS      = 24.0,      // threshold units in one I_U
  parameter real BASE       = 52.0,      // threshold at code 0, units of I_U / UNITS
  parameter real HYSTERESIS = 3.0,       // threshold step while cd is high, same units
  parameter real COPY       = 0.5        // share of the RSSI sum copied to the detector
) (
  input  logic       en,
  input  logic       cdfast,
  input  logic       strobe,
  input  logic [5:0] thr,
  input  real        rssi,
  output logic       cd
);

  // ----------------------------------------------------------------------------
  // Equations
  // ----------------------------------------------------------------------------

  function automatic real threshold(input logic [5:0] code);
    return UNIT_A * (BASE + real'(code)) / UNITS;
  endfunction

  function automatic real hysteresis_step();
    return UNIT_A * HYSTERESIS / UNITS;
  endfunction

  // ----------------------------------------------------------------------------
  // Time steps
  // ----------------------------------------------------------------------------

  // BASE holds the circuit's fixed base (two I_U and one unit) and its three
  // hysteresis units, which are on during the search and while cd is low.
  // HYSTERESIS takes them off while cd is high.
  //
  // Search mode resets the node while strobe is high and integrates the
  // difference while it is low, and cd gives its sign. Receive mode compares
  // the copy with the threshold, lowered by the hysteresis step while cd is
  // high. The receive filter is not modelled. Steps fall half a step after
  // the chain model's, so that a clk edge never meets a change of cd.
  real copy   = 0.0;
  real charge = 0.0;

  initial begin
    cd = 1'b0;
    #(STEP_NS / 2.0);
    forever begin
      copy = COPY * rssi;
      if (en !== 1'b1) begin
        charge = 0.0;
        cd     = 1'b0;
      end else if (cdfast === 1'b1) begin
        if (strobe !== 1'b0) charge = 0.0;
        else                 charge += (copy - threshold(thr)) * STEP_NS * 1.0e-9;
        cd = charge > 0.0;
      end else begin
        charge = 0.0;
        cd     = copy > threshold(thr) - (cd ? hysteresis_step() : 0.0);
      end
      #(STEP_NS);
    end
  end

endmodule
