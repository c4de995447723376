.. ==============================================================================
.. design_review.rst  review of the limiter architecture
.. ==============================================================================

1 Review findings
=================

The architecture was reviewed before design work by working concrete cases
through it at the worst corner. The table below keeps each finding with its
failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Weak-inversion DAC units matched to half an LSB put 5 pF to 12 pF on
       one rail. Charged by 20 nA to 30 nA it settles in 240 us to 290 us
       at slow and cold, so the upper bits are decided against a DAC far
       below full scale and the code ends about 5 mV off.
     - high
     - DAC units fed by one PTAT mirror output, so no slow rail of their
       own. The M-2M ladder of the plan was replaced by a unit array whose
       gate follows the S1 common mode, because the ladder loaded S1. The
       bias pre-charges its rails. The wait before bit 6 is at least twice
       the DAC full-scale settling time at slow and cold (20 cycles against
       36 us since the bleed left vbp).
     - bench bias (dac_settle_us, printed at every corner) and the row
       residual_offset at ss_cold, both run in CI.
   * - DR-2
     - With a constant-gm bias the density scales as n(U_T R)^0.5, so an
       8-unit first stage reaches about 158 nV/rtHz to 168 nV/rtHz at
       125 C with the resistor at its high corner.
     - high
     - 12 units in S1 and 6 in S2, DAC full scale kept at 48 nA.
     - row noise_density at every corner in CI, noise_density_slow_hot in
       CI, and make crossings for tt and ff at 125 C with the resistor high
       (DR-9).
   * - DR-3
     - The stage gain is 3(n_p/n_n), and a sinking DAC adds its mid-scale
       current to the S1 diodes, which puts the chain under 50 dB at slow
       and cold.
     - high
     - Bleed ratio set from simulated slope factors, DAC sources, S1 bleed
       reduced by the DAC mid-scale current. The kit's pfet slope factor
       turned out to track temperature, so the gain rose to 4.8 a stage at
       slow and cold. Each bleed now has a PTAT part and a part that rises
       faster than PTAT, which holds the stage near 3.0 at every corner.
     - rows gain and bandwidth at every corner in CI. Bench codes prints
       the gain at codes 0, 64 and 127 with the input nulled, and bench
       stages the gain of each stage. Both are run by hand, not in CI.
   * - DR-4
     - A carrier on the pins during calibration leaks through an input
       short and moves the held code by about 3 mV.
     - high
     - Series gates from the pins open during calibration, and shunt gates
       tie the chain input to vcm_cal, each under 3 kOhm at slow and cold.
     - bench top_carrier and the project row residual_offset_carrier,
       run in CI at typical.
   * - DR-5
     - A polarity search leaves the residual in 0 to 1 LSB, about
       0.27 mV with weight error and latch offset.
     - medium
     - Half-LSB cell steered by cal. DAC differential error under
       0.25 LSB, latch offset over chain gain under 0.02 mV.
     - rows residual_offset and residual_offset_mismatch in CI, and the
       row logic_bench on bench fsm, whose self-checking testbench sweeps
       the offset of the chain model across the DAC range and both signs
       and holds each code to half an LSB plus the carry error of its
       weight draw, in CI. make calibration-sweep repeats it over
       8,000 offsets.
   * - DR-6
     - en rising inside a recovery window lets part of the state leave
       reset a cycle early, so ready may never rise.
     - medium
     - Reset asserted by en low and released through two flip-flops on clk.
     - The synchroniser is in the logic and runs in every top bench. The
       row logic_bench releases en at ten phases of clk and drops it
       during a search, and checks every sequence against its reference.
       Bench flow times the paths from en to the synchroniser and from it
       to the state at the slow and fast Liberty (sync_slack_slow_ns and
       sync_slack_fast_ns). Both run in CI.

2 Review of the first whole circuit
===================================

The design that first ran on transistors was reviewed again as it stood, at
the limits of the specification's ranges and at its mode changes. The table
below keeps each finding with the test or run that covers it. Figures are from
the schematic unless they name the extracted chain.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-7
     - With the calibrated code and 0.10 mV added at the pins, the upper
       -3 dB frequency fell to 119 kHz at tt and 28 kHz to 32 kHz at the
       extremes, because a diode carrying 0.3 of its input current starves
       once its stage input moves about 20 mV.
     - high
     - The bleed rail leaves each diode 0.4 to 0.5 of its input current,
       which widens each stage's input range, and the DAC step was halved
       with redundant weights (DR-11).
     - project rows gain_lsb_plus, gain_lsb_minus, bandwidth_lsb_plus and
       bandwidth_lsb_minus at every corner (bench ac, input at the null
       plus and minus 0.75 LSB), stretch rows at plus and minus 0.25 mV,
       and gain_mismatch and bandwidth_mismatch over the 30-sample set, all
       in CI on the extracted chain. The present draw meets every one of
       them (183 kHz and 52.1 dB at worst over the mismatch set). The draw
       before the second input rectifier renumbered the extracted devices
       missed bandwidth_mismatch at 140 kHz, because the bleed rail's common
       error spreads the chain gain, and that spread is kept as an open item
       (gain_spread in signoff/pending).
   * - DR-8
     - ss, 1.62 V, 125 C, resistor high gave 45.96 dB at 125 kHz, because
       the fast part of the two-part bleed followed the short-channel
       threshold, a process effect.
     - high
     - One bleed rail whose replica carries 1.5 I_U less a PMOS Widlar
       current that follows n_p U_T / R. Unit-stage gain 2.7 to 3.0 over
       nine process, supply, temperature and resistor points.
     - project rows gain_slow_hot, bandwidth_slow_hot, gain_fast_low,
       bandwidth_fast_low, gain_fast_low_cold and bandwidth_fast_low_cold
       in CI (at settings on the locked corners), and make crossings for
       the resistor against the transistors, recorded in the design notes.
   * - DR-9
     - Noise reached 167 nV/rtHz to 179 nV/rtHz at 125 C with the resistor
       high, because I_U falls to 11.1 nA there.
     - high
     - S1 went to sixteen units and to a gain of 3.6, so S2 onwards count
       less.
     - project rows noise_density_slow_hot, noise_density_fast_low and
       noise_density_fast_low_cold in CI, and make crossings.
   * - DR-10
     - With en low the logic holds cal high, the shunt gates tie the chain
       side to a grounded vcm_cal, and the series PMOS drains at the pins
       forward-bias their wells: 11.7 uA out of each pin at tt.
     - high
     - en gates the switch controls inside the input switch, so en low
       leaves the series gates closed and the shunt gates open, vcm_cal is
       never grounded, and en low clears the latch's hold stage.
     - project rows enoff_pin and enoff_supply at every corner (bench
       enoff, a transient of the whole limiter with en low), in CI.
   * - DR-11
     - Unit mismatch opened gaps of one to two LSB at the DAC's major
       carries, and a part whose offset lands in one keeps up to 0.28 mV
       (bench range, eight samples at tt).
     - medium
     - Sub-binary upper weights, so that mismatch makes overlaps, and a
       half-size LSB.
     - project row dac_carry on bench range over the 30-sample set, and
       the carries of bench dac over the 30-sample set, in CI.

3 Cases from the second review of the plan
==========================================

These cases were found by reading the plan and were then run on the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - Case
     - Failing case
     - Outcome
     - Fix and cover
   * - 1
     - At slow and cold the overdriven late stages recover from trial code
       64 only after the strobe, which comes one clock after the trial bit.
     - held
     - Bench recovery gave 10.68 us at ss_cold (schematic) and 12.2 us on
       the extracted chain, against the 10 us of one clock. Each trial bit
       is now held two clocks before its strobe (ready 415 us after en),
       and the project row recovery holds the recovery within 20 us at
       every corner in CI (13.9 us at ss_cold on the final extracted
       chain).
   * - 2
     - Gain and bandwidth were checked only at the near-zero residual of a
       corner run without mismatch.
     - held
     - As DR-7.
   * - 3
     - A fully-on M-2M ladder joins the two S1 outputs through a resistive
       path and cuts S1's gain.
     - held, already fixed
     - The ladder was replaced by a unit array with a tracking gate before
       this review (design notes, section 1.1). Bench ac prints the gain at
       codes 0, 64 and 127 with the input nulled.
   * - 4
     - Residual offset, gain and bandwidth were signed off on the schematic
       with estimated wiring.
     - held
     - The chain is drawn (layout/chain.tcl) and signed off in
       signoff/chain.toml with DRC, LVS and its own gain and bandwidth rows.
       The chain's layout key in signoff/limiter.toml makes every bench
       there, top, top_carrier and ac among them, simulate the extracted
       chain.

4 Review of the second input rectifier
======================================

A second rectifier (R0B) on the chain input changed the RSSI architecture, so
its cases were worked through the design before sign-off. Each is given in the
following table with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 50

   * - Case
     - Failing case
     - Outcome
     - Fix and cover
   * - 5
     - Without R0B the RSSI compressed above 100 mVpp, where every later tap
       limits, and the model's log-conformity error was 2.47 dB at tt.
     - held
     - R0B doubles the weight of the input tap. Row log_conformity on bench
       model in CI (0.50 dB at tt).
   * - 6
     - R0B adds gate load at the chain input and 10 nA of tail current.
     - closed
     - The rows gain, bandwidth, noise_density and supply_current run at
       every corner in CI on the extracted chain with R0B (57.1 dB,
       170 kHz, 122 nV/rtHz and 1.247 uA at worst).
   * - 7
     - The RSSI ratio to the unit current moves with the extra flat part of
       R0B's current at small inputs.
     - closed
     - Bench rssi at every corner in CI gives 8.2 % from typical against
       15 %.
   * - 8
     - Drawing R0B beside R0 moves the bias cell and the Widlar bank, which
       then reaches past the end of row 2.
     - held
     - LVS in signoff/chain.toml found segment 1 off its vdd rail, and the
       rail is now drawn on over the bank. DRC and LVS of the chain run in
       CI.
   * - 9
     - The added devices renumber the extracted chain and redraw the
       mismatch set.
     - held
     - The redrawn set put one sample's offset past the DAC's reach at
       ss_cold (cover 0.986). The DAC's full-scale current was raised by
       7 %, and the row dac_range_cold over the 30-sample set in CI gives
       1.04.

5 Review over mismatch at every corner
======================================

The signed-off design was run over mismatch sets at ss_cold and ff_hot as
well as tt, which no row had reached, and its budgets were recomputed. The
table below keeps each finding with the test or run that covers it. Its
status is that of the CI run named in the datasheet, section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - Bench ac over 16 samples at ss_cold gave a calibrated gain of
       32.6 dB to 64.6 dB (sigma 7.5 dB), and 11 of the 16 samples fell
       under 160 kHz. The six stages of a sample move together.
     - high
     - Open, narrowed. Bleeds and replicas of W=2 L=16, a doubled rail and
       a bias core of K=16 bring the nulled gain's sigma at ss_cold from
       3.83 dB to 2.54 dB, and calibration at the pins' own common mode
       brings the calibrated gain's sigma to 1.84 dB at ss_cold, with every
       sample over 160 kHz at its code (CI on 6ad6eee, design notes,
       section 1.9). make budget puts the bias core's mirror and diodes
       and the rail sinks first.
     - rows gain_sigma (tt, 30 samples) and gain_sigma_corners (ss_cold,
       ff_hot, 16 samples), both listed in signoff/pending, and
       gain_mismatch_corners and bandwidth_mismatch_corners (ss_cold,
       ff_hot, 16 samples, met), in CI. make budget outside CI, and make
       yield over 100 samples at ss_cold and ff_hot (run on 88f9004: sigma
       2.29 dB and 1.72 dB, one sample at ss_cold under 50 dB and 160 kHz,
       datasheet section 4.5).
   * - DR-13
     - The DAC reached 2.50 mV at ss_cold against an untrimmed sigma of
       0.97 mV, and a part of 2.87 mV held code 0 and failed.
     - high
     - Open. A full-scale current 1.62 times larger gave 4.28 sigma, but its
       wider LSB broke two rows that had been met (DR-19), so it was taken
       back until the gain spread of DR-12 is fixed. Three more attempts
       (1.29 times the full scale, S1 pairs of L=2, both with 1.15 times)
       gave at most 3.98 sigma and broke the rows at plus and minus
       0.75 LSB (design notes, section 1.10). Confirmed again by make yield
       on 88f9004: sample 73 of 100 at ss_cold lies past the reach.
     - row dac_reach_cold, the goal on its ratio to offset_sigma_cold
       (30 samples at ss_cold, listed in signoff/pending), and row
       function_cold_mismatch (bench top, 8 samples at ss_cold), in CI;
       row dac_range_cold over 100 samples in make yield.
   * - DR-14
     - A sample of 63.3 dB nulled gave 69.8 dB and 10.4 kHz at its
       calibrated code, because its residual times its gain reached the
       late stages' linear range.
     - high
     - Narrowed. The large residuals came from calibrating at a common mode
       0.2 V to 0.3 V away from the pins', and the shunt gates now tie the
       chain input to the pins' average. Residuals stay within 0.61 LSB at
       ss_cold on two draws. Bench stages prints the last stage's swing at
       0.75 LSB (12.1 mV on the highest-gain sample at ss_cold, no stage
       starved). 3 and 4 of 30 samples at ss_cold still miss 160 kHz at
       plus and minus 0.75 LSB (design notes, section 1.9).
     - rows gain_lsb_plus_mismatch, gain_lsb_minus_mismatch,
       bandwidth_lsb_plus_mismatch and bandwidth_lsb_minus_mismatch over 16
       samples at ss_cold and ff_hot, in CI (ff_hot added after make yield
       found 71 dB samples there at 24 kHz to 32 kHz off the null), and
       over 100 samples in make yield.
   * - DR-18
     - A gain sigma of 1.5 dB lowers every pole together and leaves too
       little bandwidth margin at ss_cold.
     - high
     - Open with DR-12. The redrawn output wiring gives 184.7 kHz at ss_cold
       at the calibrated code (met) and 178.6 kHz and 177.7 kHz at plus
       and minus 0.75 LSB, against 180 kHz (design notes, section 1.9).
     - rows gain_sigma, bandwidth_nominal_cold,
       bandwidth_lsb_plus_nominal_cold and bandwidth_lsb_minus_nominal_cold
       in CI, and make yield.
   * - DR-19
     - Four sigma of reach with seven bits makes the LSB 64 uV to 80 uV at
       ss_cold and 97 uV at tt, and 0.75 of it is more than the late stages
       hold.
     - medium
     - Confirmed: at the wider LSB the rows at plus and minus 0.75 LSB gave
       148 kHz at ss_cold (schematic), and a tt sample of high gain gave
       9.2 kHz at its calibrated code. The reach was taken back (DR-13).
     - rows bandwidth_lsb_plus and bandwidth_lsb_minus at every corner and
       bandwidth_mismatch at tt, in CI.

6 Review of the plan to make the gain accurate by construction
===============================================================

The mismatch budget put most of the chain gain's spread in the path common
to every stage, and a copy of one unit nearer strong inversion matched five
to six times better than the W=2 L=4 unit at four times the area. The plan
that followed was reviewed on scratch copies with bench stages at ff_hot.
The table below keeps each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - Bleeds and replicas as four W=0.42 L=20 in series, ff_hot, nulled:
       the replica ran at V_SD 1.07 V while each bleed ran at 0.47 V, and
       the chain fell from 57.9 dB to 54.6 dB.
     - high
     - The unit was chosen from bench stages at tt, ss_cold and ff_hot
       (W=2 L=16, 57.2 dB to 58.4 dB nominal). A W=2 L=16 copy with its
       drain on vbl differs from one at a stage output level by 0.23 % to
       0.25 % at the three corners, so no servo was built.
     - row replica_copy at every corner, rows gain and bandwidth at every
       corner and the crossings in CI, the mismatch rows at tt, ss_cold and
       ff_hot.
   * - DR-21
     - Sixteen times the area on vbn and vbp costs about 0.9 uA, arrays of
       units carry 1.03 to 1.09 of a unit, and a larger X or Widlar moved
       the gain by 1.5 dB to 4.7 dB.
     - high
     - The core's K went from 8 to 16, with the area on vbp, X and the
       Widlar's current density kept. K=64 was tried and raised the gain at
       ff_hot by 4.9 dB. The core's share fell only from 2.03 dB to
       1.84 dB at ss_cold, because a mirror error reaches vbn in full.
     - make budget (outside CI), row gain_sigma, rows gain at every corner.
   * - DR-22
     - A sink made of a different nfet unit carries 0.59 to 0.62 of a unit,
       about 5 dB of chain gain from corner to corner.
     - high
     - The nfet unit is kept everywhere, and the rail's sinks got more units
       (twelve, 80 nA more with the Widlar reference sinks). Bench bias
       prints the tail headroom, 214 mV at ss_cold against the plan's
       250 mV. Wider pairs, a pair body tied to its tail and low-threshold
       pairs were tried, and none is usable (pending, tail_headroom_cold).
     - bench bias (row tail_headroom_cold), rows rssi_ratio, gain at every
       corner.
   * - DR-23
     - One rail a stage at the same current has the sigma of one rail.
     - medium
     - Not built. The current went into twelve unit sinks on the one rail.
     - make budget.
   * - DR-24
     - Stacked or longer copies raise the gate area on vbl about four times,
       and its settling was not in the first wait.
     - medium
     - Bench bias reads vbl through a bleed copy, 72 us to 1 % at ss_cold.
       The first wait is 15 clocks, twice that, and ready comes at 365 us.
     - rows vbl_settle and dac_settle at every corner, ready_time_short and
       function_cold_mismatch in CI, and the logic bench's ready edge.

7 Review of the carrier detector plan
=====================================

The carrier detector and its threshold search were reviewed before the
detector was built, in two rounds: the first against a first wait of 8 clocks
and a binary step, the second against the circuit as it then stood. A
finding of the gain work, the common mode at which the code is found, is
kept here too. The table below keeps each finding with the test or run that
covers it. The figures in the fix column come from `signoff sim` and
`signoff run` on the extracted chain at tt unless a corner is named
(design notes, section 1.11).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - With the half cell steered by cal, the threshold is searched at the
       offset search's residual and received at that less half an LSB, and
       the level moves from -1.1 dB to +3.5 dB.
     - high
     - The half cell has its own control, half. The logic lowers it on the
       edge that decides the last offset bit, 15 us before the first
       threshold trial.
     - the logic bench's check that half is low before the first trial
       (row logic_bench), and the level rows of bench cd at every corner
       and over the mismatch sets at tt and ss_cold, in CI.
   * - DR-16
     - A threshold set as a step over the idle RSSI detects at the foot of
       the RSSI law, where the level moves 0.85 dB to 1.0 dB for every dB
       of chain gain.
     - high
     - The threshold is searched against a DC input of k trim LSB, so the
       level follows the DAC's step. Bench cd gives 0.702 mVpp at k = 4 and
       6.27 mVpp at k = 28 at tt.
     - rows cd_level at every corner, cd_level_slow_hot, cd_level_fast_low
       and cd_level_fast_low_cold, cd_level_mismatch (30 samples at tt) and
       cd_level_mismatch_cold (16 at ss_cold), in CI.
   * - DR-17
     - Rectified chain noise lifts the idle RSSI and makes it fluctuate,
       which .noise at the null cannot show, and a threshold a few dB over
       idle sits 2 to 3 sigma above it.
     - high
     - No step under k = 4. Bench cd_noise puts a seeded source sized from
       the .noise density (113.7 nV/rtHz) on the input. The idle copy rises
       by 0.98 nA, and its mean over a 7.5 us trial spreads by 0.53 nA rms,
       so the threshold at k = 4 sits 10.3 sigma above idle.
     - rows cd_noise_margin and cd_noise_idle at tt, and cd_idle at every
       corner, in CI. The figures are an estimate from a sized source.
   * - DR-25
     - A move of k codes in a sub-binary DAC crosses the bit 5 and bit 6
       carries and moves k - 4 units on many parts.
     - high
     - The logic flips the bit whose weight is the step (bit 2, 3, 4 or 5
       as cd_step selects) and flips it back at the end.
     - the logic bench's 512 cases, one from every code at every cd_step,
       each moving exactly one bit's weight and restoring the code (row
       logic_bench, in CI).
   * - DR-26
     - With whole 10 us clocks the threshold search takes ready to about
       490 us, past the 400 us row.
     - high
     - The clock is 200 kHz. The first wait is 28 clocks (140 us), each
       later offset bit 5 clocks with 20 us before its strobe, the recovery
       after the step 3 clocks and each threshold trial 2 clocks, with
       2.5 us of reset and 7.5 us of integration. Ready rises at 382.5 us.
       A 7.5 us trial still sees 0.53 nA rms of noise, more than one
       threshold LSB, against the half LSB that the finding asks (pending,
       threshold_trial_noise).
     - rows ready_time and ready_time_short at every corner and
       ready_time_short_cold_mismatch (8 samples at ss_cold), in CI; bench
       cd_noise; the flow's slacks at 5 us.
   * - DR-29
     - Slow ramps over every corner, crossing and sample cost more than
       the whole of CI.
     - high
     - Bench cd finds the level by bisecting the carrier amplitude with the
       detector node held just under its trip, in short transient steps.
       The ramps, hysteresis, detect and release (bench cd_ramp) run at the
       three corners only.
     - the cost table of the design notes (section 1.11), and the CI run's
       time in the README.
   * - Calibration common mode
     - A calibration common mode made in the bias moved 0.2 V to 0.3 V with
       temperature, and the first stage's offset with it. One ss_cold
       sample held code 24 with 0.134 mV left while its null in reception
       lay at code 26.
     - high
     - The shunt gates tie the chain input to the pins' own average through
       1 MOhm of res_high_po a side (design notes, section 1.9). The
       largest residual of a 16-sample set at ss_cold fell from 0.134 mV
       to 0.032 mV.
     - rows residual_offset at every corner, residual_offset_mismatch,
       residual_offset_carrier and the mismatch rows of bench ac at ss_cold
       and ff_hot, in CI. A source whose common mode is off the pins'
       own level is not run yet.
   * - Latch hold
     - A decision that left comp high kept the hold NOR fighting the clear
       device with en low, 23.0 uA at tt.
     - high
     - An nfet on en under the hold path.
     - row enoff_supply_latched at three corners, in CI.
   * - Held code
     - A code found at 27 C, held through a move to -40 C or 125 C, leaves
       over 0.25 mV and under 50 dB.
     - medium
     - en cycled to calibrate again, as the datasheet tells.
     - no bench, and not run in the project
