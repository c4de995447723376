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
// Every found code at one threshold step
// ------------------------------------------------------------------------------

// The search is steered to each of the 128 codes by a scripted latch, since a
// sub-binary DAC leaves some codes unreachable from any offset. A scripted
// detector sets the threshold decisions. No chain model runs here.
module code_sweep #(
  parameter int  STEP      = 0,
  parameter real PERIOD_NS = 5000.0
) (
  input  logic clk,
  input  logic start,
  output int   cases,
  output int   failures,
  output logic done
);

  localparam int  FLIP_EDGE  = 62;
  localparam int  READY_EDGE = 77;

  logic       en   = 1'b0;
  logic       comp = 1'b0;
  logic       cd   = 1'b0;
  logic [6:0] trim;
  logic [5:0] thr;
  logic       cal;
  logic       half;
  logic       cdfast;
  logic       strobe;
  logic       ready;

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

  logic [6:0] found;
  logic [5:0] target;
  logic [6:0] mask;
  int         edges;
  int         offset_strobes;
  int         releases;
  real        phases [0:4] = '{0.05, 1250.0, 2500.0, 3750.0, 4999.95};

  initial begin
    cases    = 0;
    failures = 0;
    done     = 1'b0;
    mask     = 7'd4 << STEP;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= 10)
      $display("FAIL  step %0d code %0d at %0.3f us: %s", STEP, found, $realtime / 1000.0, what);
  endtask

  always @(posedge clk) if (en === 1'b1) edges++;

  // scripted latch, one offset bit a strobe
  always @(posedge strobe) if (en === 1'b1 && offset_strobes < 7) begin : latch
    int bit_index;
    bit_index = 6 - offset_strobes;
    offset_strobes++;
    #100.0;
    if (en === 1'b1) comp = !found[bit_index];
  end

  // scripted detector, one threshold bit a reset release
  always @(negedge strobe) if (en === 1'b1 && cdfast === 1'b1 && releases < 6) begin : detector
    int bit_index;
    bit_index = 5 - releases;
    releases++;
    #1000.0;
    if (en === 1'b1) cd = target[bit_index];
  end

  task automatic run_case(input int code);
    en   = 1'b0;
    comp = 1'b0;
    cd   = 1'b0;
    #1000.0;
    cases++;
    found          = 7'(code);
    target         = 6'((code * 37 + STEP * 11 + 5) % 64);
    edges          = 0;
    offset_strobes = 0;
    releases       = 0;
    @(posedge clk);
    #(phases[code % 5]);
    en = 1'b1;

    // flipped code
    wait (edges == FLIP_EDGE);
    #(PERIOD_NS / 2.0);
    if ((trim ^ found) !== mask)
      fail($sformatf("code %0d after the step, a change of %b where only bit %0d was to flip",
                     trim, trim ^ found, STEP + 2));
    if (half !== 1'b0 || cdfast !== 1'b1)
      fail($sformatf("half %b cdfast %b after the step", half, cdfast));

    // held through the threshold search
    wait (edges == READY_EDGE - 1);
    #(PERIOD_NS / 2.0);
    if ((trim ^ found) !== mask || ready !== 1'b0)
      fail($sformatf("code %0d ready %b one edge before ready", trim, ready));

    // restored
    wait (edges == READY_EDGE + 1);
    #(PERIOD_NS / 2.0);
    if (trim !== found)
      fail($sformatf("code %0d after ready, not the found code", trim));
    if (thr !== target)
      fail($sformatf("threshold %0d after ready, %0d from the detector's decisions", thr, target));
    if (ready !== 1'b1 || cal !== 1'b0 || half !== 1'b0 || cdfast !== 1'b0 || strobe !== 1'b0)
      fail($sformatf("ready %b cal %b half %b cdfast %b strobe %b after ready", ready, cal, half, cdfast, strobe));
  endtask

  initial begin
    wait (start === 1'b1);
    for (int code = 0; code < 128; code++) run_case(code);
    en   = 1'b0;
    done = 1'b1;
  end

endmodule

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

module fsm_bench;

  // The latch samples the model 20 us after each trial code, long after the
  // chain has settled, so a coarser step than the RSSI bench's serves.
  parameter real STEP_NS = 100.0;

  localparam real PERIOD_NS = 5000.0;

  // ready comes on the 77th clk rising edge after en rises: two edges for the
  // synchroniser, 28 in SETTLE, two for bit 6, five for each later bit, three
  // of recovery after the step and two for each threshold bit. With en
  // released mid-period that is 382.5 us.
  localparam int WAIT          = 28;
  localparam int BIT_CLOCKS    = 5;
  localparam int RECOVERY      = 3;
  localparam int FIRST_STROBE  = 2 + WAIT + 1;
  localparam int FLIP_EDGE     = FIRST_STROBE + 1 + 6 * BIT_CLOCKS;
  localparam int FIRST_RELEASE = FLIP_EDGE + RECOVERY;
  localparam int READY_EDGE    = FIRST_RELEASE + 2 * 6;
  localparam int STROBES       = 7 + 5;
  localparam int AFTER_READY   = 6;
  localparam int MAX_PRINTS    = 60;

  // Decisions at an exact tie may go either way, so the residual bound has a
  // rounding allowance far below one unit, and a threshold decision within
  // TIE_UNITS of its trial level is taken either way.
  localparam real TOLERANCE_LSB = 1.0e-6;
  localparam real TIE_UNITS     = 1.0e-3;
  localparam real DRAW_SPREAD   = 0.2;

  // ----------------------------------------------------------------------------
  // Device under test, chain, latch and detector
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       en;
  logic       comp;
  logic       cd;
  logic [1:0] cd_step = 2'd0;
  logic [6:0] trim;
  logic [5:0] thr;
  logic       cal;
  logic       half;
  logic       cdfast;
  logic       strobe;
  logic       ready;
  real        vin = 0.0;
  real        vout;
  real        rssi;

  limiter_cal u_cal (
    .clk     (clk),
    .en      (en),
    .comp    (comp),
    .cd      (cd),
    .cd_step (cd_step),
    .trim    (trim),
    .thr     (thr),
    .cal     (cal),
    .half    (half),
    .cdfast  (cdfast),
    .strobe  (strobe),
    .ready   (ready)
  );

  chain_model #(.STEP_NS(STEP_NS)) u_chain (
    .vin  (vin),
    .cal  (cal),
    .half (half),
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

  carrier_detect_model #(.STEP_NS(STEP_NS)) u_detect (
    .en     (en),
    .cdfast (cdfast),
    .strobe (strobe),
    .thr    (thr),
    .rssi   (rssi),
    .cd     (cd)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Found codes at every step
  // ----------------------------------------------------------------------------

  logic sweep_start = 1'b0;
  int   flip_counts   [4];
  int   flip_failures [4];
  logic flip_done     [4];

  for (genvar step = 0; step < 4; step++) begin : g_code_sweep
    code_sweep #(.STEP(step), .PERIOD_NS(PERIOD_NS)) u_sweep (
      .clk      (clk),
      .start    (sweep_start),
      .cases    (flip_counts[step]),
      .failures (flip_failures[step]),
      .done     (flip_done[step])
    );
  end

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
  int         thr_decided = 0;
  logic       awaiting = 1'b0;
  logic       decisions     [0:6];
  logic [6:0] trials        [0:6];
  logic       thr_decisions [0:5];
  logic [5:0] thr_trials    [0:5];
  real        copies        [0:5];
  real        copy_start = 0.0;
  logic [6:0] flipped;
  realtime    release_time = 0.0;
  realtime    edge_time = -1.0;
  realtime    fall_time = -1.0;
  realtime    en_fall_time = -1.0;
  realtime    ready_time = -1.0;
  realtime    cal_time = -1.0;
  realtime    half_time = -1.0;
  realtime    first_release = -1.0;
  int         ready_edges = -1;

  always @(posedge en) begin
    edges         = 0;
    strobes       = 0;
    decided       = 0;
    thr_decided   = 0;
    awaiting      = 1'b0;
    release_time  = $realtime;
    ready_time    = -1.0;
    cal_time      = -1.0;
    half_time     = -1.0;
    first_release = -1.0;
    ready_edges   = -1;
    flipped       = 7'bx;
    for (int step = 0; step < 7; step++) begin
      decisions[step] = 1'bx;
      trials[step]    = 7'bx;
    end
    for (int step = 0; step < 6; step++) begin
      thr_decisions[step] = 1'bx;
      thr_trials[step]    = 6'bx;
      copies[step]        = 0.0;
    end
  end

  always @(negedge en) en_fall_time = $realtime;

  // comp is read on the edge after each offset strobe, and cd on the edge
  // that ends each threshold trial, as the logic reads them.
  always @(posedge clk) if (en === 1'b1) begin
    edges++;
    edge_time = $realtime;
    if (awaiting) begin
      if (decided < 7) decisions[decided] = comp;
      decided++;
      awaiting = 1'b0;
    end
    if (edges >= FIRST_RELEASE + 2 && edges <= READY_EDGE && (edges - FIRST_RELEASE) % 2 == 0) begin
      thr_decisions[thr_decided] = cd;
      thr_trials[thr_decided]    = thr;
      copies[thr_decided]        = u_detect.copy;
      thr_decided++;
    end
  end

  always @(negedge clk) fall_time = $realtime;

  always @(posedge strobe) if (en === 1'b1) begin
    if (strobes < 7) begin
      trials[strobes] = trim;
      awaiting        = 1'b1;
    end
    strobes++;
  end

  // The half cell must sit in its receive position before the detector
  // first integrates.
  always @(negedge strobe) if (en === 1'b1 && cdfast === 1'b1 && first_release < 0.0) begin
    first_release = $realtime;
    copy_start    = u_detect.copy;
    if (half !== 1'b0 || half_time < 0.0 || $realtime - half_time < PERIOD_NS)
      fail($sformatf("half %b when the first threshold trial starts to integrate", half));
  end

  always @(posedge ready) if (en === 1'b1) begin
    ready_time  = $realtime;
    ready_edges = edges;
  end

  always @(negedge cal) if (en === 1'b1) cal_time = $realtime;
  always @(negedge half) if (en === 1'b1) half_time = $realtime;

  // Every output moves on a clk rising edge, except the strobe, which ends
  // each detector reset on a falling edge.
  always @(trim or thr or cal or half or cdfast or strobe or ready) if (checking) begin
    if (en === 1'b1) begin
      if ($realtime != edge_time && !($realtime == fall_time && cdfast === 1'b1 && strobe === 1'b0))
        fail($sformatf("outputs changed %0.3f us after a clk rising edge", ($realtime - edge_time) / 1000.0));
      if (ready_time >= 0.0 && $realtime > ready_time)
        fail($sformatf("outputs changed after ready, trim %0d thr %0d cal %b strobe %b ready %b",
                       trim, thr, cal, strobe, ready));
    end else if ($realtime != en_fall_time) begin
      fail($sformatf("outputs changed %0.3f us after en fell", ($realtime - en_fall_time) / 1000.0));
    end
  end

  // ----------------------------------------------------------------------------
  // Reference sequence
  // ----------------------------------------------------------------------------

  function automatic logic [6:0] step_mask();
    return 7'd4 << cd_step;
  endfunction

  // Bit 6 is set by reset and each later bit by the decision before it. A high
  // comp drops the trial bit.
  function automatic logic [6:0] expected_found(input int count);
    logic [6:0] code;
    int         decide;
    int         raise;
    code = 7'd0;
    for (int step = 0; step < 7; step++) begin
      decide = FIRST_STROBE + 1 + BIT_CLOCKS * step;
      raise  = (step == 0) ? 0 : decide - BIT_CLOCKS;
      if (count >= decide)     code[6 - step] = (step < decided) ? !decisions[step] : 1'bx;
      else if (count >= raise) code[6 - step] = 1'b1;
    end
    return code;
  endfunction

  function automatic logic [6:0] expected_trim(input int count);
    if (count >= FLIP_EDGE && count < READY_EDGE) return expected_found(count) ^ step_mask();
    return expected_found(count);
  endfunction

  // Bit 5 is set by the step and each later bit by the decision before it. A
  // high cd keeps the trial bit.
  function automatic logic [5:0] expected_thr(input int count);
    logic [5:0] code;
    int         decide;
    int         raise;
    code = 6'd0;
    for (int step = 0; step < 6; step++) begin
      decide = FIRST_RELEASE + 2 + 2 * step;
      raise  = (step == 0) ? FLIP_EDGE : decide - 2;
      if (count >= decide)     code[5 - step] = (step < thr_decided) ? thr_decisions[step] : 1'bx;
      else if (count >= raise) code[5 - step] = 1'b1;
    end
    return code;
  endfunction

  function automatic logic offset_strobe(input int count);
    return count >= FIRST_STROBE && count < FLIP_EDGE && (count - FIRST_STROBE) % BIT_CLOCKS == 0;
  endfunction

  function automatic logic reset_strobe(input int count);
    return count >= FLIP_EDGE && count < FIRST_RELEASE;
  endfunction

  function automatic logic trial_strobe(input int count);
    return count >= FIRST_RELEASE && count < READY_EDGE && (count - FIRST_RELEASE) % 2 == 0;
  endfunction

  function automatic logic [6:0] reference_code();
    logic [6:0] kept;
    kept = 7'd0;
    for (int step = 0; step < 7; step++)
      if (decisions[step] === 1'b0) kept[6 - step] = 1'b1;
    return kept;
  endfunction

  // Samples a quarter and half a period after each rising edge, against the
  // schedule while en is high and against the reset values while it is low.
  // Each is taken 1 ps late, because a case may raise en at that time and its
  // counts restart only once the en monitor has run.
  task automatic check_schedule(input logic strobe_expected, input string where);
    logic [6:0] trim_expected;
    logic [5:0] thr_expected;
    trim_expected = expected_trim(edges);
    thr_expected  = expected_thr(edges);
    if (trim !== trim_expected || thr !== thr_expected || strobe !== strobe_expected ||
        ready !== (edges >= READY_EDGE) || cal !== (edges < READY_EDGE) || half !== (edges < FLIP_EDGE) ||
        cdfast !== (edges >= FLIP_EDGE && edges < READY_EDGE))
      fail($sformatf({"%s after edge %0d: trim %0d thr %0d strobe %b ready %b cal %b half %b cdfast %b, ",
                      "expected trim %0d thr %0d strobe %b ready %b cal %b half %b cdfast %b"},
                     where, edges, trim, thr, strobe, ready, cal, half, cdfast, trim_expected, thr_expected,
                     strobe_expected, edges >= READY_EDGE, edges < READY_EDGE, edges < FLIP_EDGE,
                     edges >= FLIP_EDGE && edges < READY_EDGE));
  endtask

  always @(posedge clk) if (checking) begin
    #(PERIOD_NS / 4.0 + 0.001);
    if (en === 1'b1)
      check_schedule(offset_strobe(edges) || reset_strobe(edges) || trial_strobe(edges), "quarter period");
    else
      check_reset("en low");
  end

  always @(negedge clk) if (checking) begin
    #0.001;
    if (en === 1'b1) begin
      check_schedule(offset_strobe(edges) || reset_strobe(edges), "half period");
      if (edges == FLIP_EDGE) flipped = trim;
    end else begin
      check_reset("en low");
    end
  end

  task automatic check_reset(input string when);
    if (trim !== 7'd64 || thr !== 6'd0 || cal !== 1'b1 || half !== 1'b1 || cdfast !== 1'b0 ||
        strobe !== 1'b0 || ready !== 1'b0 || comp !== 1'b0)
      fail($sformatf("%s: trim %0d thr %0d cal %b half %b cdfast %b strobe %b ready %b comp %b, not the reset values",
                     when, trim, thr, cal, half, cdfast, strobe, ready, comp));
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
    return (u_chain.half_units > gap - u_chain.half_units) ? u_chain.half_units : gap - u_chain.half_units;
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

  // Each case sets the model's RSSI mirror so that the copy at the step lands
  // at a chosen place in the threshold range (0 at code 0, 1 at code 63),
  // spread over the range and a little past both ends whatever the model's
  // parameters. The place is estimated from the static chain at the null plus
  // the step, so the search ends near it but not exactly on it.
  localparam real PLACE_LOW  = -0.1;
  localparam real PLACE_SPAN = 1.2;

  logic sweep_mode     = 1'b0;
  int   sweep_offsets  = 0;
  int   draw_offsets   = 0;
  int   draws          = 0;
  int   draw_index     = 0;
  int   cases          = 0;
  int   out_of_range   = 0;
  int   thr_zero       = 0;
  int   thr_full       = 0;
  real  worst_residual = 0.0;
  real  draw_worst     = 0.0;
  real  worst_drift    = 0.0;
  real  ready_us       = -1.0;
  logic place_fixed    = 1'b0;
  real  place          = 0.0;

  // RSSI sum of the static chain over the mirror ratio, with the input shorted
  function automatic real static_rssi(input real x);
    real tap, sum;
    tap = x;
    sum = u_chain.INPUT_RECTIFIERS * u_chain.rectifier(0.0);
    for (int k = 1; k <= 6; k++) begin
      tap = u_chain.stage(k, tap);
      sum += u_chain.rectifier(tap);
    end
    return sum;
  endfunction

  task automatic place_copy();
    real fraction, low, span, drive;
    fraction = 0.6180339887 * cases;
    fraction = fraction - $floor(fraction);
    if (!place_fixed) place = PLACE_LOW + PLACE_SPAN * fraction;
    low   = u_detect.threshold(6'd0);
    span  = u_detect.threshold(6'd63) - low;
    drive = static_null() + u_chain.weight[2 + cd_step] * u_chain.unit_v;
    u_chain.mirror = (low + place * span) / (u_detect.COPY * static_rssi(drive));
  endtask

  task automatic start_case(input string label, input real offset_v);
    en = 1'b0;
    #1;
    cases++;
    case_index        = cases;
    case_label        = label;
    cd_step           = 2'(cases % 4);
    u_chain.offset[1] = offset_v;
    place_copy();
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

  // The reference search takes each trial against the copy that the detector
  // saw at the end of that trial, and follows the logic's own decisions, so
  // that one wrong decision is reported once.
  task automatic check_threshold();
    logic [5:0] code;
    logic [5:0] trial;
    logic       expected;
    real        unit, margin, drift;
    unit = u_detect.UNIT_A / u_detect.UNITS;
    code = 6'd0;
    for (int step = 0; step < 6; step++) begin
      trial = code | (6'd1 << (5 - step));
      if (thr_trials[step] !== trial)
        fail($sformatf("threshold trial %0d was code %0d, expected %0d", step, thr_trials[step], trial));
      expected = copies[step] > u_detect.threshold(trial);
      margin   = (copies[step] - u_detect.threshold(trial)) / unit;
      if (thr_decisions[step] !== expected && (margin > TIE_UNITS || margin < -TIE_UNITS))
        fail($sformatf("threshold trial %0d at code %0d: cd %b with the copy %0.3f units from the threshold",
                       step, trial, thr_decisions[step], margin));
      if (thr_decisions[step] === 1'b1) code = trial;
      drift = (copies[step] - copy_start) / unit;
      if (drift < 0.0) drift = -drift;
      if (drift > worst_drift) worst_drift = drift;
    end
    if (thr !== code)
      fail($sformatf("held threshold %0d, expected %0d from the decisions", thr, code));
    if (copies[5] < u_detect.threshold(6'd0) && thr !== 6'd0)
      fail($sformatf("copy below the lowest threshold, code %0d held", thr));
    if (copies[5] > u_detect.threshold(6'd63) && thr !== 6'd63)
      fail($sformatf("copy above the highest threshold, code %0d held", thr));
    if (thr === 6'd0)  thr_zero++;
    if (thr === 6'd63) thr_full++;
  endtask

  task automatic finish_search();
    logic [6:0] expected;
    real        null_v, target, residual, magnitude, bound, top, moved;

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
    if (strobes != STROBES)
      fail($sformatf("%0d strobe pulses, not %0d", strobes, STROBES));

    // offset sequence
    expected = 7'd0;
    for (int step = 0; step < 7; step++) begin
      expected[6 - step] = 1'b1;
      if (trials[step] !== expected)
        fail($sformatf("trial %0d was code %0d, expected %0d from the decisions", step, trials[step], expected));
      if (decisions[step] !== 1'b0) expected[6 - step] = 1'b0;
    end
    if (trim !== reference_code())
      fail($sformatf("held code %0d, expected %0d from the decisions", trim, reference_code()));

    // step of one bit's weight
    if ((flipped ^ trim) !== step_mask())
      fail($sformatf("code %0d during the threshold search against %0d found, cd_step %0d", flipped, trim, cd_step));
    else begin
      moved = (u_chain.dac_v(flipped, 1'b0) - u_chain.dac_v(trim, 1'b0)) / u_chain.unit_v;
      if (!flipped[2 + cd_step]) moved = -moved;
      if (moved - u_chain.weight[2 + cd_step] > TOLERANCE_LSB || u_chain.weight[2 + cd_step] - moved > TOLERANCE_LSB)
          fail($sformatf("the step from code %0d to %0d moves %0.4f units, not the weight of bit %0d",
                       trim, flipped, moved, 2 + cd_step));
    end

    check_threshold();

    // residual
    null_v    = static_null();
    target    = null_v / u_chain.unit_v + u_chain.mid_units;
    residual  = (u_chain.dac_v(trim, 1'b0) - null_v) / u_chain.unit_v;
    magnitude = (residual < 0.0) ? -residual : residual;
    bound     = residual_bound();
    top       = full_scale();
    if (target < u_chain.half_units - bound || target > top + u_chain.half_units + bound) begin
      expected = (target < u_chain.half_units - bound) ? 7'd0 : 7'd127;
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
      $display("case %0d  %s  offset %0.4f mV  code %0d  step %0d  threshold %0d  residual %0.3f LSB  ready %0.3f us",
               cases, case_label, u_chain.offset[1] * 1.0e3, trim, cd_step, thr, residual,
               (ready_time - release_time) / 1000.0);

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

  real  phases [0:9] = '{0.05, 0.5, 2.0, 625.0, 1250.0, 2500.0, 3750.0, 4998.0, 4999.5, 4999.95};

  task automatic regression();
    // release phases, within 50 ps of a rising edge on either side
    for (int index = 0; index < 10; index++) begin
      search($sformatf("release %0.2f ns after an edge", phases[index]), -1.9e-3 + 0.41e-3 * index, phases[index]);
      if (phases[index] == 2500.0) ready_us = (ready_time - release_time) / 1000.0;
    end

    // en dropped and raised again
    restart("dropped in SETTLE", 0.35e-3, 2500.0, 6, 1500.0, 12500.0, 4999.5);
    restart("dropped with the bit 4 strobe high", -0.62e-3, 1250.0, FIRST_STROBE + 2 * BIT_CLOCKS, 50.0, 3500.0, 0.5);
    restart("dropped for 5 ns in HOLD_OFF", 1.13e-3, 3750.0, FIRST_STROBE + 2 * BIT_CLOCKS + 2, 2000.0, 5.0, -1.0);
    restart("dropped on the step", 0.81e-3, 625.0, FLIP_EDGE, 0.5, 9000.0, 3000.0);
    restart("dropped in the recovery", -1.47e-3, 2500.0, FLIP_EDGE + 1, 1000.0, 40000.0, 1250.0);
    restart("dropped with a detector reset high", 0.22e-3, 4998.0, FIRST_RELEASE + 2, 1000.0, 6000.0, 0.05);
    restart("dropped while the detector integrates", -0.93e-3, 0.5, FIRST_RELEASE + 5, 3000.0, 15000.0, 2500.0);
    restart("dropped for 5 ns in the threshold search", 1.61e-3, 1250.0, FIRST_RELEASE + 7, 4000.0, 5.0, -1.0);
    restart("held low through a threshold search's time", -0.27e-3, 3750.0, FIRST_RELEASE + 1, 2500.0, 200000.0, 625.0);
    restart("dropped one edge before ready", -2.21e-3, 4999.95, READY_EDGE - 1, 1000.0, 15000.0, 2.0);
    restart("dropped after ready", 0.05e-3, 0.05, READY_EDGE + 2, 2000.0, 5000.0, 2500.0);

    // RSSI copy past both ends of the threshold DAC, at every step
    place_fixed = 1'b1;
    for (int index = 0; index < 8; index++) begin
      place = (index < 4) ? -0.5 : 1.5;
      search((index < 4) ? "copy below the threshold DAC" : "copy above the threshold DAC",
             -1.2e-3 + 0.6e-3 * (index % 4), phases[index]);
    end
    place_fixed = 1'b0;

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
           offset_for_units(u_chain.weight[widest] - 0.01), 2500.0);
    if (widest < 6)
      search($sformatf("draw %0d below the carry of bit %0d with bit 6", draw, widest),
             offset_for_units(u_chain.weight[6] + u_chain.weight[widest] - 0.01), 2500.0);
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
    int flip_cases;

    if ($value$plusargs("sweep_offsets=%d", sweep_offsets)) sweep_mode = 1'b1;
    if (!$value$plusargs("draw_offsets=%d", draw_offsets)) draw_offsets = sweep_offsets;
    if (!$value$plusargs("draws=%d", draws)) draws = 1;
    void'($value$plusargs("seed=%d", seed));

    // en from x to low is the first reset, so no flop starts unknown
    #1 en = 1'b0;
    #1;
    for (int k = 0; k <= 6; k++) nominal[k] = u_chain.weight[k];
    checking    = 1'b1;
    sweep_start = 1'b1;

    if (sweep_mode) sweep();
    else            regression();

    checking = 1'b0;
    wait (flip_done[0] && flip_done[1] && flip_done[2] && flip_done[3]);
    flip_cases = 0;
    for (int step = 0; step < 4; step++) begin
      flip_cases += flip_counts[step];
      failures   += flip_failures[step];
    end
    if (flip_cases != 4 * 128) fail($sformatf("%0d found-code cases, not 512", flip_cases));

    $display("cases = %0d", cases);
    $display("flip_cases = %0d", flip_cases);
    $display("out_of_range = %0d", out_of_range);
    $display("thr_zero_cases = %0d", thr_zero);
    $display("thr_full_cases = %0d", thr_full);
    $display("copy_drift_units = %0.4f", worst_drift);
    $display("worst_residual_lsb = %0.4f", worst_residual);
    if (!sweep_mode) $display("ready_us = %0.3f", ready_us);
    $display("failures = %0d", failures);
    $finish;
  end

  // Each search takes under 0.5 ms, so a run far past that has hung.
  initial begin
    #1;
    #(1.0e6 * (400 + sweep_offsets + draws * draw_offsets));
    $fatal(1, "fsm_bench: watchdog, the run did not finish");
  end

endmodule
