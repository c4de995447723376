// ==============================================================================
// chain_model.sv  real-number model of the limiting chain
// ==============================================================================

`timescale 1ns/1ps

module chain_model #(
  parameter real STEP_NS = 20.0
) (
  input  real        vin,
  input  logic       cal,
  input  logic       half = 1'b0,
  input  logic [6:0] trim,
  output real        vout,
  output real        rssi
);

  localparam int STAGES = 6;
  localparam int INPUT_RECTIFIERS = 2;   // R0 and R0B share the chain input
  localparam real PI    = 3.14159265358979;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  // Design values. Bench model (measure/model.py) writes a file of fitted values
  // from the block runs of one corner, which +model_parameters=FILE loads at
  // time zero.
  real gain      [1:STAGES];   // small-signal gain
  real clip      [1:STAGES];   // tanh clipping level, V
  real pair_v    [1:STAGES];   // input pair slope voltage 2 n U_T, V
  real bleed     [1:STAGES];   // share of each half tail taken by the bleed
  real pole_hz   [1:STAGES];   // one pole a stage
  real offset    [1:STAGES];   // input offset of each stage, V
  real weight    [0:6];        // DAC bit weights, units
  real half_units;             // half cell moved by half, units
  real unit_v;                 // input-referred DAC unit, V
  real mid_units;              // DAC units at the fitted null
  real tail_a;                 // rectifier pair tail current, A
  real ratio;                  // rectifier wide-to-narrow ratio K
  real slope_v;                // rectifier slope voltage n U_T, V
  real mirror;                 // RSSI mirror ratio

  initial begin
    for (int k = 1; k <= STAGES; k++) begin
      gain[k]    = 3.0;
      clip[k]    = 0.75;
      pair_v[k]  = 0.068;
      bleed[k]   = 0.6;
      pole_hz[k] = 1.0e6;
      offset[k]  = 0.0;
    end
    gain[1] = 3.6;
    for (int bit_index = 0; bit_index <= 6; bit_index++) weight[bit_index] = 1 << bit_index;
    weight[6]  = 56.0;
    weight[5]  = 28.0;
    half_units = 0.5;
    unit_v     = 50.0e-6;
    mid_units  = 56.5;
    tail_a     = 10.0e-9;
    ratio      = 4.0;
    slope_v    = 0.04;
    mirror     = 1.0;
    load_parameters();
  end

  task automatic load_parameters();
    // Icarus reads %s into a vector, not a string
    reg [8*16-1:0] name;
    string         path;
    int            file, index, count;
    real           value;
    if (!$value$plusargs("model_parameters=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "chain_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %f\n", name, index, value);
      if (count != 3) $fatal(1, "chain_model: unreadable line in %s", path);
      case (name)
        "gain":      gain[index]    = value;
        "clip":      clip[index]    = value;
        "pair_v":    pair_v[index]  = value;
        "bleed":     bleed[index]   = value;
        "pole_hz":   pole_hz[index] = value;
        "offset":    offset[index]  = value;
        "weight":    weight[index]  = value;
        "half":      half_units     = value;
        "unit_v":    unit_v         = value;
        "mid_units": mid_units      = value;
        "tail_a":    tail_a         = value;
        "ratio":     ratio          = value;
        "slope_v":   slope_v        = value;
        "mirror":    mirror         = value;
        default:     $fatal(1, "chain_model: unknown parameter %s", name);
      endcase
    end
    $fclose(file);
  endtask

  // ----------------------------------------------------------------------------
  // Equations
  // ----------------------------------------------------------------------------

  // Trim DAC, input-referred. A set bit steers its units to the positive side,
  // and half high moves the half cell to the negative side.
  function automatic real dac_v(logic [6:0] code, logic half_high);
    real units = half_high ? 0.0 : half_units;
    for (int bit_index = 0; bit_index <= 6; bit_index++)
      if (code[bit_index]) units += weight[bit_index];
    return unit_v * (units - mid_units);
  endfunction

  // Unbalanced-pair rectifier, both pairs, narrow-side currents
  function automatic real rectifier(real v);
    real u = v / slope_v;
    if (u > 40.0)  u = 40.0;
    if (u < -40.0) u = -40.0;
    return tail_a * (1.0 / (1.0 + ratio * $exp(u)) + 1.0 / (1.0 + ratio * $exp(-u)));
  endfunction

  // Stage k. The pair splits its tail by tanh and the bleeds take a share of
  // each half, so each diode must carry a share of its quiescent current.
  // Its extra drop follows that share through the slope of the diode law, at
  // the pole's rate. A starved side (share below zero) is charged by its bleed
  // alone and rises slowly until the supply stops it at -clip. The output
  // clips at the tanh level.
  function automatic real split(int k, real x);
    return $tanh((x - offset[k]) / pair_v[k]);
  endfunction

  // diode current over its quiescent value, split positive for the side
  // that the positive input drives harder
  function automatic real share(int k, real part);
    return (1.0 + part - bleed[k]) / (1.0 - bleed[k]);
  endfunction

  function automatic real diode_slope(int k);
    return gain[k] * pair_v[k] * (1.0 - bleed[k]) / 2.0;
  endfunction

  function automatic real drop(int k, real share);
    real level = (share > 0.0) ? diode_slope(k) * $ln(share) : -clip[k];
    return (level < -clip[k]) ? -clip[k] : level;
  endfunction

  // steady state of stage k
  function automatic real stage(int k, real x);
    real part = split(k, x);
    return clip[k] * $tanh((drop(k, share(k, part)) - drop(k, share(k, -part))) / clip[k]);
  endfunction

  // One time step of a side, in sub-steps of at most half the pole's
  // time constant, so that long steps stay stable.
  function automatic real settle(int k, real level, real share);
    real slope = diode_slope(k);
    real span  = 2.0 * PI * pole_hz[k] * STEP_NS * 1.0e-9;
    int  count = $rtoi(span / 0.5) + 1;
    real next  = level;
    for (int step = 0; step < count; step++) begin
      next += (span / count) * slope * (share - $exp(next / slope));
      if (next < -clip[k]) next = -clip[k];
    end
    return next;
  endfunction

  // ----------------------------------------------------------------------------
  // Time steps
  // ----------------------------------------------------------------------------

  // cal high shorts the chain input, as the input gates do. The DAC acts at
  // the S1 output and is referred to the S1 input, so R0 does not see it.
  real tap       [0:STAGES];
  real drop_pos  [1:STAGES];
  real drop_neg  [1:STAGES];
  real drive;
  real part;
  real sum;

  initial begin
    for (int k = 0; k <= STAGES; k++) tap[k] = 0.0;
    for (int k = 1; k <= STAGES; k++) begin
      drop_pos[k] = 0.0;
      drop_neg[k] = 0.0;
    end
    forever begin
      #(STEP_NS);
      tap[0] = cal ? 0.0 : vin;
      for (int k = 1; k <= STAGES; k++) begin
        drive       = (k == 1) ? tap[0] + dac_v(trim, half) : tap[k - 1];
        part        = split(k, drive);
        drop_neg[k] = settle(k, drop_neg[k], share(k, part));
        drop_pos[k] = settle(k, drop_pos[k], share(k, -part));
        tap[k]      = clip[k] * $tanh((drop_neg[k] - drop_pos[k]) / clip[k]);
      end
      sum = INPUT_RECTIFIERS * rectifier(tap[0]);
      for (int k = 1; k <= STAGES; k++) sum += rectifier(tap[k]);
      vout = tap[STAGES];
      rssi = mirror * sum;
    end
  end

endmodule
