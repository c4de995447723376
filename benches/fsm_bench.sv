// ==============================================================================
// fsm_bench.sv  self-checking bench of the calibration logic
// ==============================================================================

`timescale 1ns/1ps

// ------------------------------------------------------------------------------
// StrongARM latch with its SR output
// ------------------------------------------------------------------------------

module latch_model #(
  parameter real DELAY_NS = 100.0
) (
  input  logic strobe,
  input  logic en,
  input  real  vout,
  output logic comp
);

  logic decision;
  int   epoch = 0;
  int   taken;

  initial comp = 1'b0;

  always @(negedge en) begin
    comp = 1'b0;
    epoch++;
  end

  // A decision taken before en fell must not reach comp once en is low again.
  always @(posedge strobe) begin
    decision = vout > 0.0;
    taken    = epoch;
    #(DELAY_NS);
    if (en === 1'b1 && taken == epoch) comp = decision;
  end

endmodule

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

module fsm_bench;

  // The latch samples the model 20 us after each trial code, long after the
  // chain has settled, so a coarser step than the RSSI bench's serves.
  parameter real STEP_NS = 100.0;

  localparam real PERIOD_NS = 10000.0;

  // ready comes on the 37th clk rising edge after en rises: two edges for the
  // synchroniser, 15 in SETTLE, two for bit 6 and three for each later bit.
  // With en released mid-period that is 365 us.
  localparam int READY_EDGE   = 37;
  localparam int FIRST_STROBE = READY_EDGE - 3 * 6 - 1;
  localparam int AFTER_READY  = 6;
  localparam int MAX_PRINTS   = 60;

  // Decisions at an exact tie may go either way, so the residual bound has a
  // rounding allowance far below one unit.
  localparam real TOLERANCE_LSB = 1.0e-6;
  localparam real DRAW_SPREAD   = 0.2;

  // ----------------------------------------------------------------------------
  // Device under test, chain and latch
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       en;
  logic       comp;
  logic [6:0] trim;
  logic       cal;
  logic       strobe;
  logic       ready;
  real        vin = 0.0;
  real        vout;
  real        rssi;

  limiter_cal u_cal (
    .clk    (clk),
    .en     (en),
    .comp   (comp),
    .trim   (trim),
    .cal    (cal),
    .strobe (strobe),
    .ready  (ready)
  );

  chain_model #(.STEP_NS(STEP_NS)) u_chain (
    .vin  (vin),
    .cal  (cal),
    .trim (trim),
    .vout (vout),
    .rssi (rssi)
  );

  latch_model u_latch (
    .strobe (strobe),
    .en     (en),
    .vout   (vout),
    .comp   (comp)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Failure count
  // ----------------------------------------------------------------------------

  int    failures = 0;
  int    case_index = 0;
  string case_label = "start";
  logic  checking = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_PRINTS)
      $display("FAIL  case %0d (%s) at %0.3f us: %s", case_index, case_label, $realtime / 1000.0, what);
    else if (failures == MAX_PRINTS + 1)
      $display("FAIL  further failures are counted but not printed");
  endtask

  // ----------------------------------------------------------------------------
  // Observed sequence
  // ----------------------------------------------------------------------------

  int         edges = 0;
  int         strobes = 0;
  int         decided = 0;
  logic       awaiting = 1'b0;
  logic       decisions [0:6];
  logic [6:0] trials    [0:6];
  realtime    release_time = 0.0;
  realtime    edge_time = -1.0;
  realtime    ready_time = -1.0;
  realtime    cal_time = -1.0;
  int         ready_edges = -1;

  always @(posedge en) begin
    edges        = 0;
    strobes      = 0;
    decided      = 0;
    awaiting     = 1'b0;
    release_time = $realtime;
    ready_time   = -1.0;
    cal_time     = -1.0;
    ready_edges  = -1;
    for (int step = 0; step < 7; step++) begin
      decisions[step] = 1'bx;
      trials[step]    = 7'bx;
    end
  end

  // comp is read on the edge after each strobe, as DECIDE reads it.
  always @(posedge clk) if (en === 1'b1) begin
    edges++;
    edge_time = $realtime;
    if (awaiting) begin
      if (decided < 7) decisions[decided] = comp;
      decided++;
      awaiting = 1'b0;
    end
  end

  always @(posedge strobe) if (en === 1'b1) begin
    if (strobes < 7) trials[strobes] = trim;
    strobes++;
    awaiting = 1'b1;
  end

  always @(posedge ready) if (en === 1'b1) begin
    ready_time  = $realtime;
    ready_edges = edges;
  end

  always @(negedge cal) if (en === 1'b1) cal_time = $realtime;

  always @(trim or cal or strobe or ready) if (checking && en === 1'b1) begin
    if ($realtime != edge_time)
      fail($sformatf("outputs changed %0.3f us after a clk rising edge", ($realtime - edge_time) / 1000.0));
    if (ready_time >= 0.0 && $realtime > ready_time)
      fail($sformatf("outputs changed after ready, trim %0d cal %b strobe %b ready %b", trim, cal, strobe, ready));
  end

  // ----------------------------------------------------------------------------
  // Reference sequence
  // ----------------------------------------------------------------------------

  // Bit 6 is set by reset and each later bit by the decision before it. A high
  // comp drops the trial bit.
  function automatic logic [6:0] expected_trim(input int count);
    logic [6:0] code;
    int         decide;
    int         raise;
    code = 7'd0;
    for (int step = 0; step < 7; step++) begin
      decide = FIRST_STROBE + 3 * step + 1;
      raise  = (step == 0) ? 0 : decide - 3;
      if (count >= decide)     code[6 - step] = (step < decided) ? !decisions[step] : 1'bx;
      else if (count >= raise) code[6 - step] = 1'b1;
    end
    return code;
  endfunction

  function automatic logic expected_strobe(input int count);
    return count >= FIRST_STROBE && count < READY_EDGE && (count - FIRST_STROBE) % 3 == 0;
  endfunction

  function automatic logic [6:0] reference_code();
    logic [6:0] kept;
    kept = 7'd0;
    for (int step = 0; step < 7; step++)
      if (decisions[step] === 1'b0) kept[6 - step] = 1'b1;
    return kept;
  endfunction

  // Mid-period samples, against the schedule while en is high and against the
  // reset values while it is low. The sample is taken 1 ps after the falling
  // edge, because a case may raise en on that edge and its counts restart only
  // once the en monitor has run.
  always @(negedge clk) if (checking) begin
    #0.001;
    if (en === 1'b1) begin
      if (trim !== expected_trim(edges) || strobe !== expected_strobe(edges) ||
          ready !== (edges >= READY_EDGE) || cal !== (edges < READY_EDGE))
        fail($sformatf("after edge %0d: trim %0d strobe %b ready %b cal %b, expected trim %0d strobe %b ready %b cal %b",
                       edges, trim, strobe, ready, cal, expected_trim(edges), expected_strobe(edges),
                       edges >= READY_EDGE, edges < READY_EDGE));
    end else begin
      check_reset("en low");
    end
  end

  task automatic check_reset(input string when);
    if (trim !== 7'd64 || cal !== 1'b1 || strobe !== 1'b0 || ready !== 1'b0 || comp !== 1'b0)
      fail($sformatf("%s: trim %0d cal %b strobe %b ready %b comp %b, not the reset values",
                     when, trim, cal, strobe, ready, comp));
  endtask

  // ----------------------------------------------------------------------------
  // Model figures
  // ----------------------------------------------------------------------------

  real nominal [0:6];

  function automatic real chain_static(input real x);
    real tap;
    tap = x;
    for (int k = 1; k <= 6; k++) tap = u_chain.stage(k, tap);
    return tap;
  endfunction

  // S1 input at which the static chain output crosses zero
  function automatic real static_null();
    real low, high, middle;
    low  = -0.1;
    high = 0.1;
    if (!(chain_static(low) < 0.0 && chain_static(high) > 0.0))
      $fatal(1, "fsm_bench: the static chain has no zero between -0.1 V and 0.1 V");
    repeat (80) begin
      middle = 0.5 * (low + high);
      if (chain_static(middle) > 0.0) high = middle;
      else                            low  = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real full_scale();
    real units;
    units = 0.0;
    for (int k = 0; k <= 6; k++) units += u_chain.weight[k];
    return units;
  endfunction

  // Widest step the search can leave below its target: bit 0, or a carry
  // whose bit outweighs all the bits below it by more than one unit.
  function automatic real search_gap();
    real gap, below;
    gap   = u_chain.weight[0];
    below = u_chain.weight[0];
    for (int k = 1; k <= 6; k++) begin
      if (u_chain.weight[k] - below > gap) gap = u_chain.weight[k] - below;
      below += u_chain.weight[k];
    end
    return gap;
  endfunction

  // The held code leaves the null within (half - gap, half] units, so the
  // bound is half an LSB plus the carry error of the draw.
  function automatic real residual_bound();
    real gap;
    gap = search_gap();
    return (u_chain.half > gap - u_chain.half) ? u_chain.half : gap - u_chain.half;
  endfunction

  function automatic real offset_for_units(input real units);
    return (units - u_chain.mid_units) * u_chain.unit_v;
  endfunction

  // ----------------------------------------------------------------------------
  // Random draws
  // ----------------------------------------------------------------------------

  integer seed = 20261;

  function automatic real uniform();
    return real'($unsigned($random(seed))) / 4294967296.0;
  endfunction

  task automatic draw_weights(input int draw);
    for (int k = 0; k <= 6; k++) u_chain.weight[k] = nominal[k] + DRAW_SPREAD * (2.0 * uniform() - 1.0);
    $display("draw %0d  weights up to %0.2f unit off  %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f %0.3f  carry error %0.3f  bound %0.3f LSB",
             draw, DRAW_SPREAD, u_chain.weight[6], u_chain.weight[5], u_chain.weight[4], u_chain.weight[3],
             u_chain.weight[2], u_chain.weight[1], u_chain.weight[0], search_gap() - 1.0, residual_bound());
  endtask

  task automatic restore_weights();
    for (int k = 0; k <= 6; k++) u_chain.weight[k] = nominal[k];
  endtask

  // ----------------------------------------------------------------------------
  // Searches
  // ----------------------------------------------------------------------------

  logic sweep_mode     = 1'b0;
  int   sweep_offsets  = 0;
  int   draw_offsets   = 0;
  int   draws          = 0;
  int   draw_index     = 0;
  int   cases          = 0;
  int   out_of_range   = 0;
  real  worst_residual = 0.0;
  real  draw_worst     = 0.0;
  real  ready_us       = -1.0;

  task automatic start_case(input string label, input real offset_v);
    en = 1'b0;
    #1;
    cases++;
    case_index = cases;
    case_label = label;
    u_chain.offset[1] = offset_v;
  endtask

  // The picosecond after en rises lets the monitor restart its counts before
  // the caller waits on them.
  task automatic raise_en();
    en = 1'b1;
    #0.001;
  endtask

  task automatic release_at(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    raise_en();
  endtask

  task automatic drop_en(input string when);
    en = 1'b0;
    #0.001;
    check_reset(when);
  endtask

  task automatic finish_search();
    logic [6:0] expected;
    real        null_v, target, residual, magnitude, bound, top;

    // 1 ns past the mid-period sample, so the checks and the en drop never
    // race the monitor
    wait (edges >= READY_EDGE + AFTER_READY);
    @(negedge clk);
    #1;

    // timing
    if (ready_time < 0.0)
      fail($sformatf("ready did not rise within %0d clk edges of en", edges));
    else if (ready_edges != READY_EDGE)
      fail($sformatf("ready rose on clk edge %0d after en, not on edge %0d", ready_edges, READY_EDGE));
    if (cal_time != ready_time)
      fail($sformatf("cal fell at %0.3f us and ready rose at %0.3f us", cal_time / 1000.0, ready_time / 1000.0));
    if (strobes != 7)
      fail($sformatf("%0d strobe pulses, not 7", strobes));

    // sequence
    expected = 7'd0;
    for (int step = 0; step < 7; step++) begin
      expected[6 - step] = 1'b1;
      if (trials[step] !== expected)
        fail($sformatf("trial %0d was code %0d, expected %0d from the decisions", step, trials[step], expected));
      if (decisions[step] !== 1'b0) expected[6 - step] = 1'b0;
    end
    if (trim !== reference_code())
      fail($sformatf("held code %0d, expected %0d from the decisions", trim, reference_code()));

    // residual
    null_v    = static_null();
    target    = null_v / u_chain.unit_v + u_chain.mid_units;
    residual  = (u_chain.dac_v(trim, 1'b0) - null_v) / u_chain.unit_v;
    magnitude = (residual < 0.0) ? -residual : residual;
    bound     = residual_bound();
    top       = full_scale();
    if (target < u_chain.half - bound || target > top + u_chain.half + bound) begin
      expected = (target < u_chain.half - bound) ? 7'd0 : 7'd127;
      if (trim !== expected)
        fail($sformatf("offset %0.4f mV is beyond the DAC's reach, code %0d where %0d was expected",
                       u_chain.offset[1] * 1.0e3, trim, expected));
      else begin
        out_of_range++;
        $display("out of range  case %0d  offset %0.4f mV  code %0d  residual %0.2f LSB",
                 cases, u_chain.offset[1] * 1.0e3, trim, residual);
      end
    end else begin
      if (magnitude > bound + TOLERANCE_LSB)
        fail($sformatf("offset %0.4f mV, code %0d leaves %0.4f LSB, over the bound of %0.4f LSB",
                       u_chain.offset[1] * 1.0e3, trim, residual, bound));
      if (magnitude > draw_worst) draw_worst = magnitude;
      if (draw_index == 0 && magnitude > worst_residual) worst_residual = magnitude;
    end
    if (!sweep_mode)
      $display("case %0d  %s  offset %0.4f mV  code %0d  residual %0.3f LSB  ready %0.3f us",
               cases, case_label, u_chain.offset[1] * 1.0e3, trim, residual, (ready_time - release_time) / 1000.0);

    drop_en("en dropped after the search");
  endtask

  task automatic search(input string label, input real offset_v, input real phase_ns);
    start_case(label, offset_v);
    release_at(phase_ns);
    finish_search();
  endtask

  // en is dropped delay_ns after rising edge after_edges of a search, held low
  // for low_ns, and raised again again_ns after an edge (at once if negative).
  task automatic restart(input string label, input real offset_v, input real phase_ns, input int after_edges,
                         input real delay_ns, input real low_ns, input real again_ns);
    start_case(label, offset_v);
    release_at(phase_ns);
    wait (edges >= after_edges);
    #(delay_ns);
    drop_en("en dropped in a search");
    #(low_ns);
    check_reset("en held low");
    if (again_ns < 0.0) raise_en();
    else                release_at(again_ns);
    finish_search();
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  real  phases [0:9] = '{0.05, 0.5, 2.0, 1250.0, 2500.0, 5000.0, 7500.0, 9998.0, 9999.5, 9999.95};

  task automatic regression();
    // release phases, within 50 ps of a rising edge on either side
    for (int index = 0; index < 10; index++) begin
      search($sformatf("release %0.2f ns after an edge", phases[index]), -1.9e-3 + 0.41e-3 * index, phases[index]);
      if (phases[index] == 5000.0) ready_us = (ready_time - release_time) / 1000.0;
    end

    // en dropped and raised again
    restart("dropped in SETTLE", 0.35e-3, 5000.0, 6, 3000.0, 25000.0, 9999.5);
    restart("dropped with the bit 4 strobe high", -0.62e-3, 2500.0, FIRST_STROBE + 6, 50.0, 7000.0, 0.5);
    restart("dropped for 5 ns in HOLD", 1.13e-3, 7500.0, FIRST_STROBE + 11, 4000.0, 5.0, -1.0);
    restart("dropped one edge before ready", -2.21e-3, 9999.95, READY_EDGE - 1, 2000.0, 30000.0, 2.0);
    restart("dropped after ready", 0.05e-3, 0.05, READY_EDGE + 2, 4000.0, 10000.0, 5000.0);

    // offsets across the range and past both ends
    for (int index = 0; index < 137; index++)
      search("coarse sweep", -3.0e-3 + 45.0e-6 * index, phases[index % 10]);

    // dense sweeps of a quarter unit about the middle, the major carries and both ends
    dense(56.0);
    dense(29.5);
    dense(85.5);
    dense(1.0);
    dense(115.0);

    // drawn weights
    for (int draw = 1; draw <= 3; draw++) begin
      draw_index = draw;
      draw_weights(draw);
      for (int index = 0; index < 20; index++)
        search($sformatf("draw %0d", draw), offset_for_units(-2.0 + 120.0 * uniform()), phases[index % 10]);
      worst_gap_cases(draw);
      restore_weights();
    end
    draw_index = 0;
  endtask

  task automatic dense(input real center);
    for (int index = 0; index < 12; index++)
      search("dense sweep", offset_for_units(center - 1.5 + 0.25 * index), phases[(index * 3) % 10]);
  endtask

  // Just under the widest carry the search keeps every lower bit, which
  // leaves the whole gap.
  task automatic worst_gap_cases(input int draw);
    real below, widest_gap;
    int  widest;
    below      = u_chain.weight[0];
    widest     = 0;
    widest_gap = u_chain.weight[0];
    for (int k = 1; k <= 6; k++) begin
      if (u_chain.weight[k] - below > widest_gap) begin
        widest     = k;
        widest_gap = u_chain.weight[k] - below;
      end
      below += u_chain.weight[k];
    end
    search($sformatf("draw %0d below the carry of bit %0d", draw, widest),
           offset_for_units(u_chain.weight[widest] - 0.01), 5000.0);
    if (widest < 6)
      search($sformatf("draw %0d below the carry of bit %0d with bit 6", draw, widest),
             offset_for_units(u_chain.weight[6] + u_chain.weight[widest] - 0.01), 5000.0);
  endtask

  task automatic sweep();
    for (int draw = 0; draw < draws; draw++) begin
      int  count;
      int  failed;
      int  outside;
      draw_index = draw;
      if (draw > 0) draw_weights(draw);
      count   = (draw == 0) ? sweep_offsets : draw_offsets;
      failed  = failures;
      outside = out_of_range;
      draw_worst = 0.0;
      for (int index = 0; index < count; index++)
        search($sformatf("draw %0d", draw), offset_for_units(-3.0 + (full_scale() + 7.0) * uniform()),
               PERIOD_NS * uniform());
      $display("draw %0d  cases %0d  out of range %0d  failures %0d  carry error %0.3f  bound %0.3f LSB  worst residual %0.4f LSB",
               draw, count, out_of_range - outside, failures - failed, search_gap() - 1.0, residual_bound(),
               draw_worst);
      restore_weights();
    end
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    if ($value$plusargs("sweep_offsets=%d", sweep_offsets)) sweep_mode = 1'b1;
    if (!$value$plusargs("draw_offsets=%d", draw_offsets)) draw_offsets = sweep_offsets;
    if (!$value$plusargs("draws=%d", draws)) draws = 1;
    void'($value$plusargs("seed=%d", seed));

    // en from x to low is the first reset, so no flop starts unknown
    #1 en = 1'b0;
    #1;
    for (int k = 0; k <= 6; k++) nominal[k] = u_chain.weight[k];
    checking = 1'b1;

    if (sweep_mode) sweep();
    else            regression();

    checking = 1'b0;
    $display("cases = %0d", cases);
    $display("out_of_range = %0d", out_of_range);
    $display("worst_residual_lsb = %0.4f", worst_residual);
    if (!sweep_mode) $display("ready_us = %0.3f", ready_us);
    $display("failures = %0d", failures);
    $finish;
  end

  // Each search takes under 0.6 ms, so a run far past that has hung.
  initial begin
    #1;
    #(1.0e6 * (400 + sweep_offsets + draws * draw_offsets));
    $fatal(1, "fsm_bench: watchdog, the run did not finish");
  end

endmodule
