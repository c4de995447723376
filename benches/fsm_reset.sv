// ==============================================================================
// fsm_reset.sv  reset test of the calibration logic
// ==============================================================================

`timescale 1ns/1ps

// ------------------------------------------------------------------------------
// One start-up
// ------------------------------------------------------------------------------

// Every flop starts unknown. en starts high or unknown with the clock running,
// falls at FALL_NS and rises at RISE_NS. A stopped clock is held at its level
// from STOP_NS to START_NS, across both en edges. The run continues past ready.
module reset_case #(
  parameter int  INDEX    = 0,
  parameter int  COMP     = 0,        // 0, 1, or 2 for x
  parameter int  CD       = 0,        // 0, 1, or 2 for x
  parameter int  STEP     = 0,        // cd_step
  parameter int  CLOCK    = 0,        // 0 running, 1 stopped low, 2 stopped high
  parameter bit  EN_HIGH  = 1'b1,     // en before the reset, high or x
  parameter real FALL_NS  = 33300.0,
  parameter real RISE_NS  = 61700.0,
  parameter real STOP_NS  = 21000.0,
  parameter real START_NS = 82500.0,
  parameter int  CYCLES   = 90
) (
  input  logic free_clk,
  output int   samples,
  output int   unknown,
  output logic finished
);

  localparam real PERIOD_NS = 5000.0;
  localparam real END_NS    = ((CLOCK == 0) ? RISE_NS : START_NS) + CYCLES * PERIOD_NS;

  logic       clk;
  logic       en;
  logic       comp;
  logic       cd;
  logic [6:0] trim;
  logic [5:0] thr;
  logic       cal;
  logic       half;
  logic       cdfast;
  logic       strobe;
  logic       ready;
  logic       stopped = 1'b0;
  logic       judging = 1'b0;

  limiter_cal u_cal (
    .clk     (clk),
    .en      (en),
    .comp    (comp),
    .cd      (cd),
    .cd_step (2'(STEP)),
    .trim    (trim),
    .thr     (thr),
    .cal     (cal),
    .half    (half),
    .cdfast  (cdfast),
    .strobe  (strobe),
    .ready   (ready)
  );

  assign clk = stopped ? (CLOCK == 2) : free_clk;

  initial begin
    samples  = 0;
    unknown  = 0;
    finished = 1'b0;
    comp    = (COMP == 2) ? 1'bx : COMP[0];
    cd      = (CD == 2) ? 1'bx : CD[0];
    en      = EN_HIGH ? 1'b1 : 1'bx;
    if (CLOCK != 0) begin
      #(STOP_NS) stopped = 1'b1;
      #(FALL_NS - STOP_NS);
    end else begin
      #(FALL_NS);
    end
    en = 1'b0;
    #0.001 judging = 1'b1;
    #(RISE_NS - FALL_NS - 0.001) en = 1'b1;
    if (CLOCK != 0) #(START_NS - RISE_NS) stopped = 1'b0;
    #(END_NS - $realtime) judging = 1'b0;
    finished = (ready === 1'b1);
  end

  function automatic string describe();
    return $sformatf("comp %s, cd %s, cd_step %0d, clock %s, en from %s",
                     (COMP == 2) ? "x" : (COMP == 1 ? "1" : "0"), (CD == 2) ? "x" : (CD == 1 ? "1" : "0"), STEP,
                     (CLOCK == 0) ? "running" : (CLOCK == 1 ? "stopped low" : "stopped high"),
                     EN_HIGH ? "high" : "x");
  endfunction

  task automatic sample(input string where);
    samples++;
    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so
    // the reduction XOR is tested instead.
    if ((^{trim, thr, cal, half, cdfast, strobe, ready}) === 1'bx) begin
      unknown++;
      if (unknown <= 5)
        $display("UNKNOWN  case %0d (%s) %s at %0.3f us: trim %b thr %b cal %b half %b cdfast %b strobe %b ready %b",
                 INDEX, describe(), where, $realtime / 1000.0, trim, thr, cal, half, cdfast, strobe, ready);
    end
  endtask

  // At each clk edge, just after it, and every microsecond between
  always @(posedge clk or negedge clk) if (judging) begin
    sample("on a clk edge");
    #0.001 sample("after a clk edge");
  end

  initial begin
    #333.0;
    forever begin
      if (judging) sample("between clk edges");
      #1000.0;
    end
  end

endmodule

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

module fsm_reset;

  localparam int  CASES     = 18;
  localparam real PERIOD_NS = 5000.0;
  localparam real END_NS    = 700000.0;

  logic free_clk = 1'b0;
  int   samples  [CASES];
  int   unknown  [CASES];
  logic finished [CASES];

  always #(PERIOD_NS / 2.0) free_clk = ~free_clk;

  for (genvar index = 0; index < CASES; index++) begin : g_case
    reset_case #(
      .INDEX   (index),
      .COMP    (index % 3),
      .CD      ((index + index / 9) % 3),
      .STEP    (index % 4),
      .CLOCK   ((index / 3) % 3),
      .EN_HIGH (index < 9)
    ) u_case (
      .free_clk (free_clk),
      .samples  (samples[index]),
      .unknown  (unknown[index]),
      .finished (finished[index])
    );
  end

  initial begin
    int total_samples;
    int total_unknown;
    #(END_NS);
    total_samples = 0;
    total_unknown = 0;
    for (int index = 0; index < CASES; index++) begin
      if (samples[index] < 100)
        $fatal(1, "fsm_reset: case %0d took only %0d samples", index, samples[index]);
      if (finished[index] !== 1'b1)
        $fatal(1, "fsm_reset: case %0d did not reach ready", index);
      total_samples += samples[index];
      total_unknown += unknown[index];
    end
    $display("reset_samples = %0d", total_samples);
    $display("reset_unknown = %0d", total_unknown);
    $finish;
  end

endmodule
