.. ==============================================================================
.. design_review.rst  review of the limiter architecture
.. ==============================================================================

1 Review findings
=================

The architecture was reviewed before design work by working concrete cases
through it at the worst corner. The table below keeps each finding with its
failing case, its severity, the fix and the test or run that covers it. A
cover marked pending does not exist yet and is listed in signoff/pending.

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
       90 us).
     - bench bias (dac_settle_us, printed at every corner) and the row
       residual_offset at ss_cold, both run in CI.
   * - DR-2
     - With a constant-gm bias the density scales as n(U_T R)^0.5, so an
       8-unit first stage reaches about 158 nV/rtHz to 168 nV/rtHz at
       125 C with the resistor at its high corner.
     - high
     - 12 units in S1 and 6 in S2, DAC full scale kept at 48 nA.
     - row noise_density at every corner in CI. The crossing run at 125 C
       with the resistor high is pending.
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
     - rows gain and bandwidth at every corner in CI. Bench ac also prints
       the gain at codes 0, 64 and 127 with the input nulled. Bench stages,
       run by hand and not in CI, prints the gain of each stage.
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
     - rows residual_offset and residual_offset_mismatch in CI. The logic
       test that sweeps the offset across several steps is pending with the
       self-checking bench.
   * - DR-6
     - en rising inside a recovery window lets part of the state leave
       reset a cycle early, so ready may never rise.
     - medium
     - Reset asserted by en low and released through two flip-flops on clk.
     - The synchroniser is in the logic and runs in every top bench. The
       logic bench that releases en at several clock phases and the flow's
       timing of the synchroniser are pending.
