// ==============================================================================
// model_rssi_tb.sv  model RSSI against amplitude at 125 kHz
// ==============================================================================

`timescale 1ns/1ps

module model_rssi_tb;

  localparam real PI        = 3.14159265358979;
  localparam real CARRIER   = 125.0e3;
  localparam real STEP_NS   = 20.0;
  localparam real SETTLE_NS = 16000.0;
  localparam real AVERAGE_NS = 32000.0;

  real        vin;
  real        vout;
  real        rssi;
  logic       cal;
  logic [6:0] trim;

  chain_model #(.STEP_NS(STEP_NS)) u_chain (
    .vin  (vin),
    .cal  (cal),
    .trim (trim),
    .vout (vout),
    .rssi (rssi)
  );

  // Same time base as the transistor run. Samples fall half a step after the
  // model's own, so each sees a settled step.
  initial begin
    string path;
    int    file, code, count, steps;
    real   amplitude, sum, start;

    if (!$value$plusargs("code=%d", code)) $fatal(1, "model_rssi_tb: +code missing");
    if (!$value$plusargs("amplitudes=%s", path)) $fatal(1, "model_rssi_tb: +amplitudes missing");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_rssi_tb: cannot open %s", path);

    cal  = 1'b0;
    trim = code[6:0];
    vin  = 0.0;
    #(STEP_NS / 2);

    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", amplitude);
      if (count != 1) $fatal(1, "model_rssi_tb: unreadable amplitude in %s", path);
      start = $realtime;
      sum   = 0.0;
      steps = 0;
      while ($realtime - start < SETTLE_NS + AVERAGE_NS) begin
        vin = amplitude * 0.5e-3 * $sin(2.0 * PI * CARRIER * ($realtime - start) * 1.0e-9);
        #(STEP_NS);
        if ($realtime - start > SETTLE_NS) begin
          sum   += rssi;
          steps += 1;
        end
      end
      $display("rssi %g %g", amplitude, sum / steps);
    end
    $fclose(file);
    $finish;
  end

endmodule
