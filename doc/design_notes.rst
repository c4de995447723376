.. ==============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ==============================================================================

1 Notes
=======

Each failure met while the circuit was built is kept here with its cause and
its fix. Figures are from schematic runs of the named bench at the named
corner. Stage gains from before bench stages was added come from the
development deck it grew from, which nulled the input and measured each stage
in the same way.

1.1 Bias and trim DAC
---------------------

**Bias current 19 % high.** The drop across the beta-multiplier resistor is
68 mV rather than U_T ln 8, because the drains of the core devices sit at
unequal voltages. The resistor was retuned to 2.28 MOhm (four res_high_po
segments), which gives 10.0 nA at tt.

**DAC weights 5 % off at slow and cold.** With W=1 L=2 ladder units the
ladder runs in deep weak inversion, where the M-2M division fails, and the
63-to-64 step was 6.3 LSB off. Units of W=0.42 L=16 bring it to 0.32 LSB.

**DAC supply current rising with the code.** The L=0.15 complement
inverters leaked 1.7 nA. They were lengthened to L=1.

**DAC settling never found in bench bias.** Trapezoidal integration rang from
step to step on the DAC supply ammeter. Every deck now runs with Gear
integration.

**DAC output currents depend on outp minus outn.** With every ladder gate at
vss the ladder conducts between the outputs, and its legs sit only 7 mV to
30 mV above them. A 20 mV output difference gave an 8 LSB error at tt, and the
conductance loaded S1, whose gain was 7.4 dB at tt and 5.1 dB at ff_hot against
9.4 dB and 10.2 dB for S2 (bench stages). Raising the ladder gate to saturate
the legs did not help, because the M-2M division is not exact with the kit's
models once the units leave deep triode: the 63-to-64 step came out 0.8 LSB to
7 LSB short for units of W=0.42 to W=8 (a development deck of the DAC alone
with its outputs held, schematic, not kept in the repository). The ladder was replaced by an array of
128 identical W=0.42 L=4 units that share the full-scale source and a gate vg,
which follows the S1 output common mode through a replica of the S1 loads. The
unit drains stay saturated, S1 now matches S2 within 0.3 dB at every corner,
and a 20 mV output difference moves the code-64 current by 0.07 LSB or less
in the same development deck.

**DAC array off for tens of microseconds at start-up.** With the array bulk at
n6, vg followed n6 up during start-up and the full-scale settling at ss_cold
took 81.6 us. The array bulk is at vdd.

**Calibration wait too short after the bleed change.** The longer PTAT bleed
devices put about three times the gate area on vbp, and the DAC full-scale
settling at ss_cold rose from 57 us to 90 us (bench bias). The wait before bit 6
was 12 cycles, under twice that. It is now 20 cycles, so ready came 355 us
after enable, and 415 us once each trial bit was held two clocks.

**Gaps at the DAC's major carries.** Weak-inversion units of W=0.42 L=4 vary
by about 9 % each, and with binary weights the 31/32 and 63/64 steps ranged
from -0.48 LSB to 2.35 LSB over eight samples at tt (bench range, schematic).
A part whose offset lands in a gap keeps up to the step less half an LSB,
0.283 mV in sample 7. Bits 6 and 5 now have 56 and 28 units, so every major
carry is a nominal overlap of 3.3 LSB. Over 30 samples at tt the smallest
overlap is 1.37 LSB (bench dac, schematic).

**Copies of vbp not scaling with width.** To halve the unit current the array
source was to be made narrower, but W=2.17 and W=2.63 L=4 pfets carried 1.015
and 1.10 I_U, because the kit's pfet model is binned by width (W=1 carries
1.035 times the current of W=2). Every vbp copy is now W=2, and the ratios are
set by length (L=3.7 for the array source, L=3 for the fixed current that
keeps the DAC's mean current into each S1 output at 24 nA).

**Half cell at 0.42 to 0.6 of a unit.** A unit shared with a dummy carried
0.42, a plain two-unit stack 0.59 to 0.62, and a single L=8 device 0.47. Two
parallel units over two series units carry 0.50, 0.53 and 0.53 at tt, ss_cold
and ff_hot (bench dac). The ratio comes from how the kit's model treats
devices in series, so it is checked at every corner rather than trusted.

**Unit drains near the edge at ff_hot.** Halving the unit current lowered n6,
and the mid-scale drain headroom at ff_hot fell from 177 mV to 144 mV. Eight
level-shift devices instead of two bring it to 183 mV (bench bias prints it
as dac_headroom_mv).

**Switch leakage at ff_hot, not mended.** About 0.03 nA a switch leaks from n6
through the switch junctions at 125 C and follows the steered current, so bit
0 reads about 11 % above a unit at ff_hot. It moves the carries further into
overlap.

1.2 Gain chain
--------------

**Tails 20 % off.** A W=6 L=4 NMOS carries 36 nA where three W=2 L=4 units
carry 30 nA, because of the narrow-width effect. Every current ratio is made
with repeated reference-size devices.

**Stage output collapsed at slow and cold.** A W=1 L=1 PMOS diode needs
0.95 V there, which left the next tail 0.1 V. A W=4 L=0.5 diode with W=4 L=1
input devices keeps the next tail at 0.28 V or more.

**Gain spread over corners.** With a PTAT bleed alone the unit stage gain was
4.76 at ss_cold, 3.48 at tt and 2.82 at ff_hot (bench stages, S4, schematic). Two causes were found. The kit's pfet gm/ID hardly moves with
temperature (22.0, 22.4 and 20.4 per volt for the W=4 L=0.5 diode at -40 C, 27 C
and 125 C, tt process), while the nfet's follows 1/T (33.4, 26.8 and 20.5), so
the ratio n_p/n_n assumed constant in the plan is not. In addition the tail
current rises with its drain voltage at ff_hot and falls at ss_cold. At tt the
chain gain of about 69 dB let the residual offset of the calibrated code drive
the last stages off balance, and bench ac gave 52.7 dB at 125 kHz with 74 kHz
bandwidth against 63 dB with the input nulled. Each bleed is now a PTAT part
plus a part from a local rail vbs that rises faster than PTAT (two short pfets
in series, copying 34 long diodes fed with I_U). A single W=2 L=0.5 fast device on a rail fed from 24
diodes, with no PTAT part, overcorrected: the stage gain became 3.09 at ss_cold
and 13 at ff_hot (bench stages), so the fast part was made a two-device stack
beside a PTAT part. The first split, with the fast part fed from
34 diodes, gave 3.06, 2.96 and 3.22 a stage at ss_cold, tt and ff_hot (bench
stages, schematic), but at ff_hot the residual of the calibrated code still
starved one side of S6, and bench ac gave 31 kHz. The split was retuned from the
measured currents of both parts (42 diodes, PTAT part L=7.5) to 2.98, 2.80 and
2.84, so that the chain stays near 54 dB to 57 dB with the input nulled. With
tt process the first split gave 3.21 and 2.88 at -40 C and 125 C, and at ss
process and 125 C 2.62. The retuned split has not been run at those crossings. An attempt to cut the
gate area of the PTAT part with W=1 L=3.75 devices failed, because they carried
twice the current of W=2 L=7.5 and their share fell with temperature, so the
W=2 devices were kept.

**S1 bleed not reduced.** S1's bleed was made 0.4 um narrower than the unit's
to leave room for 2 nA of DAC current, but a W=1.7 L=4 device carries 9.6 nA
against 10.0 nA for W=2.1, so the S1 diodes carried 3.3 nA instead of 5.3 nA. The
reduction is now made by length, which scales as expected in long devices.

**Gain lost at the crossings of process and temperature.** The two-part bleed
above held the gain only where process and temperature move together. Its
fast part is a short pfet copying long diodes, so its share of I_U follows the
short-channel threshold roll-off, which is a process effect (0.24 of I_U at
ss_cold, 0.37 at ss and 125 C, 0.51 at ff_hot). Bench ac gave 45.96 dB at
ss, 1.62 V, 125 C, resistor high, and 66.2 dB with 167 kHz at ff, 1.62 V,
-40 C. A development deck of three unit stages on the bias, swept over the
nine points below, showed that the ratio n_p/n_n of the W=4 L=0.5 diode to the
W=4 L=1 input device is 1.46, 1.15 and 0.97 at -40 C, 27 C and 125 C, equal
to three digits at tt, ss and ff. Longer diodes are flatter (1.53, 1.53 and
1.32 at L=16) but need 1.07 V of VSG at ss_cold, which leaves the next tail
no headroom. The gain only needs a diode current proportional to n_p U_T / R,
so the bleed now comes from one rail vbl whose replica carries 1.5 I_U less the
output of a PMOS Widlar source. The Widlar's drop across its resistor is
n_p U_T ln(K I_U / I_P), read against its own well, so it follows the diode's
slope factor and the resistor corner together. The attempts, unit-stage gain
over tt, ss_cold, ff_hot, ss and tt and ff at 125 C with the resistor high,
ff and ss at -40 C with the resistor low, and ff, 1.62 V, 125 C (development
deck, schematic):

- K=64 (reference W=0.5), 9 MOhm: 3.15 to 4.00, worse than K=16, because a
  larger logarithm weakens the tilt that the rising I_U gives.
- K=8 (reference W=4), 6 MOhm: 2.72 to 3.00.
- K=16 (reference W=2), 7.5 MOhm, bleed W=2 L=4: 2.92 to 3.18. This was kept,
  at 7.0 MOhm, which gives 3.0 a stage at tt (bench stages, S2 to S6 9.53 dB
  at tt, ss_cold and ff_hot).

The rail settles with the bias, because its sinks sit on vbn, which the
start-up kick pre-charges. The mismatch note below moved it to four bleeds'
worth of current with K=8 from W=4 L=1 devices (L=1 has the same slope factor
against temperature as L=0.5), which gives 2.71 to 3.02 a stage over the same
nine points at 3.0 MOhm. It costs 80 nA, and the vbs rail it replaces cost
10 nA.

**Chain gain spread over the mismatch set.** The bleed rail's errors are
common to every stage, and each diode carries the difference of its side
current (about 15 nA at tt) and its bleed (about 8 nA), so a few percent of
rail error becomes about ten percent of diode current in all six stages at
once. The W=2 L=4 nfet unit mismatches by about 8.6 % in current (a
development deck of the rail on the bias, 24 seeds at tt), and other sizes of
the same W/L carry different currents (W=4 L=8 carries 1.30 to 1.65 times a
W=2 L=4 unit over the corners, and a 2 by 2 series-parallel array 1.03 to
1.09 times), so area can only be added by adding units and current. The
attempts, gain at 125 kHz with the calibrated code over the 30-sample set at
tt (bench ac, limit 50 dB):

- Rail of two bleeds' worth (three sinks) with a single W=2 L=0.5 Widlar
  reference: 45.7 dB to 64.7 dB, three samples under 50 dB (extracted chain).
- Rail of four bleeds' worth (six sinks, 40 nA more supply) with two W=4 L=1
  Widlar references and sixteen W=4 L=1 units: 47.3 dB to 61.5 dB, sample 12
  under 50 dB (schematic). In sample 12 every stage gives about 1.8 dB less
  than nominal (bench stages), so the error is the rail's.
- The same with the rail resistor raised from 2.95 MOhm to 3.16 MOhm for
  about 2 dB more nominal gain: 49.1 dB to 67.4 dB in the schematic draw,
  sample 12 still under, because the spread grows with the gain. The sign-off
  run of the same seeds on the extracted chain, whose devices are numbered
  and so drawn differently, gave 53.2 dB to 64.2 dB, but the ripple on the
  input null servo's bandwidth rows then left 157.5 kHz at ss_cold against
  160 kHz (bandwidth_lsb_plus and bandwidth_lsb_minus).

The resistor is now 3.05 MOhm, between the two: 163.7 kHz at ss_cold with the
input 0.75 LSB off its null (bench ac, extracted chain). Every change of the
drawn resistor also renumbers the extracted devices and so redraws the
mismatch set. In the sign-off run at 3.05 MOhm the gain over the set runs from
51.4 dB to 75.8 dB, and sample 15, at the high end, gives 140 kHz, under the
160 kHz of bandwidth_mismatch. Both ends of the spread miss in a few percent of
parts, so bandwidth_mismatch and the gain spread stay listed in
signoff/pending. A rail whose sink current does not subtract from the side
current, or a trim of the rail itself at start-up, would be the next steps.

**Noise above the limit at 125 C with the resistor high.** I_U falls to
11.1 nA there, and the density follows I^-1/2, so bench noise gave 179 nV/rtHz
at ss, 125 C, resistor high, and 173 at tt. A point-frequency .noise at
125 kHz with every device's contribution printed (development deck,
schematic, ss, 1.62 V, 125 C, resistor high) showed the S1 input devices at
51 % of the power, S2 at 17 % and the S1 loads and bleeds at 15 %. S1 went
from twelve to sixteen units (149 nV/rtHz), and its bleed was shortened from
L=4.9 to L=4.2 so that S1 gives 3.6 rather than 3.0 and S2 onwards count less
(140.7 nV/rtHz, bench noise with at temp = 125 on ss_cold). The supply current
at tt is now 1.18 uA (bench top).

1.3 Latch, switches and logic
-----------------------------

**Input switch 321 kOhm at slow and cold.** With the signal at 0.9 V both
devices of a gate are back-biased and stay in subthreshold at 1.62 V and
-40 C. Each side's PMOS bodies are tied to the chain-side node, with NMOS
W=20 and PMOS W=120, which gives 2.3 kOhm.

**Wrong latch decisions.** Trapezoidal integration at reltol 1e-3 resolved
the regeneration wrongly and flipped 2 mV decisions. The configuration sets
Gear integration with reltol 1e-4, the latch nodes drive the hold latch
through inverters, and the tail is weaker.

**Pins forward-biasing the series gates with en low.** en low holds the logic
in reset, which keeps cal high, so the shunt gates tied the chain side to
vcm_cal, which the bias grounded while off. The series PMOS drains at the
pins then forward-biased their n-wells (tied to the chain side), and one
operating point with 10 kOhm sources gave 11.7 uA out of each pin at tt and
19.9 uA at ff_hot. The switch controls are now the NAND of cal and en, so en
low keeps the series gates closed and the shunt gates open, and vcm_cal is
never grounded. Bench enoff, a transient of the whole limiter with en low,
gives 0.005 nA a pin at tt and 0.96 nA at ff_hot, which is the reverse
leakage of the W=20 NMOS switch diffusions.

**78 uA from vdd with en low at ff_hot.** This came from the operating point,
which solved the latch's SR stage at its midpoint with both NOR gates
conducting. A transient settles it. The transient then showed 404 nA at
ff_hot, of which the latch's L=0.15 isolation inverters and SR gates leaked
362 nA and the 18 buffers 32 nA. Those latch devices are now L=0.5, which
gives 43 nA (bench enoff).

**Latch hold stage at its midpoint with en low.** With the L=0.5 SR gates the
transient at ss_cold still drew 85 nA, because the operating point had left
the hold stage's cross-coupled NOR gates at their common midpoint (comp and
compb at 0.64 V), which a noiseless transient never leaves. A nodeset on comp
in the bench only moved the problem (3.25 uA at tt in one run), so the latch
now has an en input that pulls compb high while en is low. The hold stage then
powers up with comp low, and bench enoff gives 0.55 nA, 0.72 nA and 43 nA at
ss_cold, tt and ff_hot.

**Latch hold stage left set with en low.** XMclr pulls compb high while en
is low, but after a decision that left comp high XMnb2 still held compb low,
so the NOR that makes comp kept it high and XMclr and XMnb2 conducted for as
long as en stayed low. The last strobe before ready is a threshold trial
with the step bit flipped, so comp ends high whenever that bit of the found
code is 0, which holds for the nominal code 65 at every corner. Bench enoff
starts from reset, where comp is low, and never saw this state. Bench
enoff_latched (analog core, extracted chain, 20 mV of each sign, one strobe,
then en low) gave 23.0 uA at tt, 11.5 uA at ss_cold and 37.9 uA at ff_hot
after the positive decision, and 15.7 uA at ss and 125 C and 21.4 uA at ff
and 1.62 V. An nfet gated by en (XMnen) now sits under XMnb2, so en low opens
the hold path and XMclr clears comp. The same bench gives 0.85 nA, 0.72 nA
and 15.7 nA at tt, ss_cold and ff_hot, 13.6 nA, 15.3 nA and 0.71 nA at the
three crossings, and the same figure after either decision. A development
deck of the whole limiter that calibrates (code 65 each time) and then drops
en for 50 us gives 1.35 nA, 1.16 nA and 38.9 nA with en low at tt, ss_cold
and ff_hot, where the earlier latch drew 23.0 uA at tt. Bench top keeps code
65, 382.5 us to ready and residuals of 0.018 mV, 0.015 mV and 0.017 mV, and
1.377 uA in receive at tt. Bench enoff_latched costs three runs of about
45 s each in CI.

The new device renumbers the devices that follow the latch in the netlist,
so the detector's mismatch samples are drawn anew. CI on ccc6f00 gives a
detection level at k = 4 of 0.64 mVpp to 1.29 mVpp over the set at tt (12 of
30 outside 1.5 dB) and 0.58 mVpp to 1.11 mVpp at ss_cold (6 of 16), where
the circuits before gave 0.58 mVpp to 1.32 mVpp (15 of 30) at tt in signoff
sim on c110f99, the figures of the run on 8b37170. Bench cd_noise, whose
trrandom source takes its values from the run's seed, went from 0.61 nA rms
and 9.0 sigma to 0.53 nA rms and 10.3 sigma with the same lift (0.97 nA and
0.98 nA), which points to a new noise sequence rather than a new circuit.
Over 40 windows the estimate's own spread is about 11 %. The chain, DAC and
top figures of CI are those of the run on 8b37170.

**Strobe before the late stages recovered at ss_cold.** After trial code 64
is replaced by 32 for a part whose null needs code 34, the overdriven stages
recover one after another (S3 about 2 us after the switch, S6 at 6.6 us at
tt). At ss_cold the output took 10.68 us on the schematic and 12.2 us on the
extracted chain to reach its final sign with a 25 mV margin (bench recovery),
against one 10 us clock from trial bit to strobe. The logic now holds each
trial bit two clocks before its strobe, which adds six cycles to the search.

**Logic dead after a reset of the simulator.** d_cosim does not survive
reset, so every logic run is a separate simulation.

**Double clock edges from the bridges.** An adc_bridge with two thresholds
would give the logic a 0-x-1 clock, which Verilog counts as two rising edges.
One threshold is used.

1.4 Chain layout
----------------

**Bandwidth lost to wiring.** The first extracted chain met its gain but gave
156 kHz at ss_cold against 225 kHz for the schematic (bench chain_ac, input
nulled), because full-width tracks lay next to each other and to vbl, about
12.4 fF on each output of the single-unit stages. Narrower tracks spread
apart, bleed drains joined to their loads on metal1, and a unit for S4 to S6
whose tracks stop where they are last used brought it to 165 kHz. With the
final rail it is 169 kHz, and raising S1's diode current (bleed L=4.6) did not
move it (166 kHz), so the late stages set the pole.

**Resistor snakes extracting the wrong length.** The res_high_po generator
snaps its poly to 0.01 um but extracts a finer leg length as drawn, so a leg
of 28.985 um extracted 316.86 um against 316.03 um for 28.99 um. Legs are
rounded to 0.01 um. A snake of n legs extracts (4.29 - 0.13 n) um shorter
than its legs add up to (2.86 um for the first 11-leg snakes), and the
ten Widlar segments are now 7-leg snakes. Every segment now extracts within 0.01 % of its
schematic length.

1.5 Benches
-----------

**Offset sweeps too slow.** A DC sweep of the input needed gmin stepping at
every point and ran over 13 minutes. A 14-step bisection of operating points
took 2.4 minutes a range run. The null is now found in one operating point by
a servo that belongs to the bench, a controlled source from outp - outn back
into the input source, which is then set to zero gain while the input is held
at the null. It agrees with the bisection within its 2.4 uV resolution at tt
and ss_cold, and range went from 65 s to 9 s of CPU at tt.

**False nulls with a servo gain of 1000.** In mismatch sample 3 at ss_cold
the servo's operating point settled with the chain saturated, and the gain at
code 64 read -53 dB. With a servo gain of 10 the loop gain is still about
10,000, the null error under 1 uV, and the same sample gives 52.4 dB. Every
servo null is now checked, and a run whose output sits more than 50 mV from
zero stops with an error, so a false null fails the run.

**Residual offset 0.59 mV in half of the mismatch set.** The output sits on
one side before the ramp, and after the step onto the first ramp it crossed zero
while recovering. That crossing was averaged with the ramp's own. Each ramp
window now opens an eighth of a ramp late. The worst sample of the mismatch set
went from 0.68 mV to 0.21 mV on the same waveforms.

**Sign-off run of 32 minutes on 8 cores.** After the DAC and bleed changes the
whole-circuit transient took 150 s to 180 s and each range run about 140 s,
which would have taken CI past two hours on 2 cores. The transient step was
raised from 100 ns to 200 ns (40 points a carrier period) and the bisections
cut from 24 to 14 steps. At tt the run then took 114 s with the same figures to
0.1 uV of residual.

**Noise plots not found.** ngspice numbers noise plots from a counter shared
with other analyses. The deck steps back from the integrated plot to the
spectrum, with 125 kHz placed exactly on a point of the sweep.

1.6 Chain model and RSSI range
------------------------------

**Stage transfer is not a tanh.** A plain tanh with the small-signal gain from
the AC run missed the transistor RSSI by 2 nA to 3 nA from 3 to 30 mVpp
(agreement 3.3 dB at tt, extracted chain). The stage output grows faster than
its input once a diode starves, and then jumps to about 0.75 V. The model now
splits the tail by the pair's tanh, takes the bleed share from each half and
turns the rest into a diode drop, and clips the output with a tanh. Its fit is
weighted by the next rectifier's law, because the turn-off is too steep to fit
in volts alone, and the fit is judged by its error rather than by the search's
own convergence, which stops on its evaluation count at the kink.

**Late stages too fast in the model.** With one pole a stage the model's S5
output reached 0.73 V at 1 mVpp where the transistors reached 0.21 V, because
a starved diode's node is charged by its bleed alone. Each side of a stage is
now a diode drop that follows its current at the pole's rate, and a starved
side rises by its bleed current, which the same parameters give. The rectifier
currents of every tap then matched within 0.2 nA at 1 and 100 mVpp.

**Rectifier block read high at small inputs.** The RSSI at the chain's null
was 4.7 % below the standalone rectifier's law. The sum node sits 0.89 V below
the supply at tt, so the narrow drains see only 0.3 V, and the block run held
them at 0.65 V. The block run now holds them at the sum node's voltage, and
only the mirror ratio is fitted to the chain (1.02). A fit of mirror and floor
together gave 0.72 dB of agreement, but it also absorbed a rectifier built
with three wide units (0.74 dB), so that fit was dropped.

**RSSI compressed above 100 mVpp.** On the model at tt the log-conformity
error was 2.47 dB at 200 mVpp, against 2 dB, because every tap but R0 is
limiting there and R0 saturates near 150 mV peak. A second rectifier on the
chain input (R0B) was tried on the model first, at weights of 0.5 to 3 and
slope voltages of 1 to 6 times R0's. One more copy of R0 gave 0.49 dB. R0B was
added to chain.spice and drawn beside R0 in row 0, which moves the bias cell
and the Widlar bank right by one rectifier. The bank then reached past row 2,
so segment 1 lost its vdd rail (LVS), and the rail is now drawn on over the
bank, 1 um clear of its ring. Bench model then gave 0.56 dB of conformity and
0.93 dB of agreement (tt, extracted chain), and the chain is 17,105 um2.

**Pair slope and bleed share not identified apart.** With the rectifier block
at the sum node's voltage, the fits of S2, S3, S5 and S6 stop at the bound of
the pair slope (0.5 V) with a bleed share of 0.93 (bench model, tt, extracted
chain). The DC transfer fixes where the starved diode turns off, and many
pairs of the two parameters put it there. The bound was left, the agreement
of 0.92 dB is taken with it, and no fit with the two held apart was compared.

**Model at the other corners.** With the rectifier block held 0.89 V below
the supply, the sum node's voltage at tt, make model-corners gave 2.41 dB of
agreement at ss_cold, where the sum node sits 1.03 V below the supply. The
chain run now measures that drop at its null and the rectifier block uses it,
which gives 1.68 dB at ss_cold and leaves tt at 0.92 dB. At ff_hot the fit of
S1 still misses its tolerance (0.052 of the rectifier's tail against 0.03),
with several starting points tried. The model is judged at tt only, where the
specification sets it.

**Decks slow from the linked benches folder.** Run as benches/model_chain.sp
through the run folder's link under signoff's start-up file, every point of
the DC sweeps fell back to gmin stepping, and the deck took over 7 minutes
against 25 s for a copy in the run folder. The cause was not found. Each deck
is now copied into the run folder before it runs.

**Icarus and the parameter file.** A case on a string set nothing and printed
a VVP ERROR with exit status 0, so the model ran on its design values. The
name is now read into a vector, and both the model bench and the logic bench
runner fail on any VVP ERROR line.

1.7 Logic bench and flow
------------------------

**Bench races in Icarus.** The logic bench cleared its counts on the rising
edge of en in a block that had not run when the case waited on them, and its
mid-period sampler read stale counts when en moved on a falling clock edge.
Both now act 1 ps after the edge. $isunknown on a concatenation returned 1 for
known values, so the reset test reduces the outputs with ^ and compares with x.

**Setup slack overstated.** The flow script first took the worst path of one
path group and read 9997 ns. It now takes the least slack over every group
(1000 ns on the en bound). OpenSTA 3.1.0 has no all_fanout, so the
synchroniser flops are found as the endpoints of the paths from en, and the
script stops unless there are exactly two.

**Kit cell with DRC errors.** Magic found two licon.8a errors in each of the
12 clkdlybuf4s15_1 cells that the resizer placed. The cell is on the flow's
don't-use list, and the routed block has no Magic error.

**Slow Liberty.** At 1.60 V the cells are slower cold than hot
(ss_n40C_1v60 against ss_100C_1v60 on the same netlist), so the cold file is
the slow corner. The kit has no view at 125 C or 1.62 V.

**DAC reach short at ss_cold after R0B.** Adding R0B renumbered the extracted
devices and so redrew the mismatch set. Sample 15 then had -2.67 mV of
untrimmed offset at ss_cold against 2.65 mV of reach (cover 0.986, bench
range). The full-scale source went from L=3.7 to L=3.5 (2.32 I_U) and the
balance sources from L=3 to L=3.15, so the mean current into each S1 output
stays at 24 nA (24.2 nA, bench dac at tt). The same sample now gives a cover of
1.04, and the bandwidth at plus or minus 0.75 LSB at ss_cold went from
163.7 kHz to 162.9 kHz (bench ac). Both margins are thin. The same redraw met
bandwidth_mismatch (188 kHz, against 140 kHz in the old draw), which says more
about the draw than about the design (gain_spread in signoff/pending).

**Logic bench past its time limit.** With the two-sided stage model the
self-checking bench ran over 15 minutes at the 20 ns step. The model's stage
update now computes the pair's tanh once for both sides and sub-steps only
where a step exceeds half a pole time constant, and the logic bench runs the
model at 100 ns, because the latch samples it 20 us after each trial code. The
bench takes 3 minutes with the same checks.

1.8 Gain spread over mismatch
-----------------------------

**Mismatch budget of the chain gain.** The chain gain spread over the
mismatch set at every corner, not only at tt: over 30 samples at ss_cold the
nulled chain gave 52.8 dB to 66.8 dB, a sigma of 3.83 dB (bench stages,
schematic, default seed), and the six stages of each sample moved together.
make budget writes scratch copies of the blocks with a series gate source on
every device of a group, and bench budget prints the slope of the nulled gain
at 125 kHz against each source (plus and minus 1 mV, schematic). The kit's
threshold sigma of one device is 3.36 mV um over the root of its area for the
nfet (times the kit's size factor, 1.10 for W=2 L=4) and 5.86 mV um for the
pfet. A group of N devices with one slope is taken with that sigma over the
root of N, and each stage group is summed over the stages in root sum square.
The table below gives the budget at ss_cold (make budget, schematic).

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 18 18

   * - Group
     - Devices
     - Slope (dB/mV)
     - Sigma (mV)
     - Product (dB)
   * - stage tails
     - 3 W=2 L=4 a unit
     - -0.21 to -0.29
     - 0.19 (S1) to 0.76 (S4 to S6)
     - 0.32
   * - loads
     - 2 W=4 L=0.5 a unit
     - 0.001
     - 0.73 to 2.93
     - 0.00
   * - bleeds
     - 2 W=2 L=4 a unit
     - -0.16 to -0.17
     - 0.36 to 1.46
     - 0.46
   * - rail sinks
     - 6 W=2 L=4
     - 2.97
     - 0.53
     - 1.59
   * - rail replicas
     - 4 W=2 L=4
     - 0.96
     - 1.04
     - 1.00
   * - Widlar reference
     - 2 W=4 L=1
     - -0.43
     - 2.07
     - 0.90
   * - Widlar reference sinks
     - 2 W=2 L=4
     - -0.63
     - 0.93
     - 0.58
   * - Widlar wide devices
     - 16 W=4 L=1
     - 0.44
     - 0.73
     - 0.32
   * - Widlar resistor
     - 10 segments of 305 um
     - 0.0033 a percent
     - 0.063 %
     - 0.02
   * - DAC balance sources
     - 2 W=2 L=3.15
     - -0.02
     - 1.65
     - 0.03
   * - bias diode
     - 3 W=2 L=4
     - -1.45
     - 0.76
     - 1.10
   * - bias degeneration
     - 24 W=2 L=4
     - 0.51
     - 0.27
     - 0.14
   * - bias PMOS mirror
     - 3 and 3 W=2 L=4
     - -1.00 and 1.03
     - 1.20 each
     - 1.71

The root sum square is 3.04 dB at ss_cold, 2.69 dB at tt and 2.52 dB at
ff_hot, against the simulated 3.83 dB at ss_cold. The rest is mostly the
curvature of the gain, which rises faster than linearly as the diode current
falls, so the high side of the set spreads further than the slopes say. The
bias core was not among the groups planned for the budget, but without it the
sum was 2.25 dB against 3.83 dB, so it was added.

The budget says where the spread comes from. A stage's gain is its side
current over its diode current times n_p/n_n, and the diode current is the
Widlar current over four, while the side current is a copy of I_U. Every
error of the ratio of I_U to the Widlar current, and every error of the rail
that subtracts 1.5 I_U from each side, therefore reaches all six stages the
same way. These are the bias core (1.7 dB for its mirror and 1.1 dB for its
diode), the rail sinks (1.6 dB), the rail replicas (1.0 dB) and the Widlar
reference (0.9 dB). The stage's own devices give 0.6 dB together. Each of the
four common groups is a weak-inversion reference whose sigma is a millivolt or
two against a drop of 45 mV to 70 mV or against n U_T, and reaching 1.0 dB
needs each about three times smaller. That is nine times the area, and for
the rail sinks and replicas nine times the current as well, because their
units must be exact copies of the stage's tail and bleed units.

**Attempts at 1.0 dB of gain sigma.** Each was simulated on scratch copies of
the chain over the 30-sample set at ss_cold (bench stages, schematic, nulled
gain, default seed), against 3.83 dB for the chain as built.

- Replicas and bleeds three times longer (L=12, S1 L=12.6), which keeps
  every bleed an exact copy of the replica at three times the area: 3.49 dB.
- That, with the Widlar reference and wide bank four times larger (8 and 64
  units, same current density ratio): 3.71 dB, and the nominal gain rose by
  4.7 dB because the bank's drop changed with its size.
- That, with the rail doubled (12 sinks, 8 replicas, 128 wide units and half
  the resistor), which costs 80 nA more: 3.18 dB.

None reaches 1.0 dB, and none was kept, so the chain and its layout are as
they were. The bias core and the rail are small blocks, but their errors are
common to the whole chain, and area at the same current cannot make the
rail's unit copies better. A start-up trim of the rail against the chain gain
is the next step. The trim DAC's own step at the chain input is a known DC
input, and the RSSI rise that it gives follows the chain gain, which is the
comparison that the carrier detector's threshold search makes. The gain rows
over the mismatch sets at ss_cold and ff_hot and the sigma rows stay listed
in signoff/pending with these figures.

**DAC reach of four sigma breaks the bandwidth rows.** The reach at ss_cold
was 2.6 to 2.8 sigma of the untrimmed offset. The full-scale source was made
1.62 times larger, with the balance sources cut to keep 24 nA a side at
mid-scale and two more level-shift devices for the unit drains at ff_hot.
Bench range over the 30-sample set at ss_cold then gave a reach of 4.17 mV
at least against a sigma of 0.975 mV (4.28 sigma), so that part worked. The
LSB grew with it, to 80 uV at ss_cold and 97 uV at tt, and the late stages
could not hold the larger residual. Bench ac at ss_cold gave 148 kHz with the
input 0.75 LSB off its null (schematic), against 162.9 kHz before, and in the
sign-off run sample 9 of the tt set gave 9.2 kHz at its calibrated code,
where the same set gave 183 kHz at worst before. Both rows had been met, so
the full scale went back to its signed-off value. The reach rows stay, and
the four-sigma goal is listed in signoff/pending until the gain spread above
lets the late stages hold a larger residual.

**Gain budget of the present chain.** make budget now reads every group's
sizes from the netlists. For the chain of section 1.9 with the bias core
still at K=8 it gave a root sum square of 2.48 dB at ss_cold, 2.09 dB at tt
and 1.82 dB at ff_hot (schematic). Section 1.9 gives the budget of the
design as built.

**Mismatch budget of the input offset.** make budget also gives the
untrimmed input offset by device group, for sizing the trim DAC's reach.
Bench budget shifts the gates of one side of a pair by plus and minus 1 mV,
at code 64 with cal low, and prints the slope of the servo's input null. The
other side is taken with the same slope and the opposite sign, so a group's
sigma is that of the difference of its two sides, which is the device sigma
over the root of the side's count, times the root of 2. At code 64 the 56
units of bit 6 feed s1p and the 59 units of bits 5 to 0 feed s1n, and those
are the two sides of the unit array. Devices common to both sides (tails,
rail, bias core, the DAC's full-scale source and gate bias) give no
first-order offset and are left out. The rectifiers and the latch are left
out too, because they load the stage outputs only with gates. The table
below gives the budget at ss_cold (make budget, schematic).

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 18 18

   * - Group
     - Devices a side
     - Slope (mV/mV)
     - Sigma (mV)
     - Product (mV)
   * - S1 input pair
     - 16 W=4 L=1
     - -1.00
     - 0.65
     - 0.65
   * - S1 loads
     - 16 W=4 L=0.5
     - 0.28
     - 1.46
     - 0.41
   * - S1 bleeds
     - 16 W=2 L=16.8
     - 0.29
     - 0.36
     - 0.10
   * - S2 input pair
     - 6 W=4 L=1
     - -0.29
     - 1.06
     - 0.31
   * - S2 loads
     - 6 W=4 L=0.5
     - 0.094
     - 2.39
     - 0.23
   * - S2 bleeds
     - 6 W=2 L=16
     - 0.092
     - 0.60
     - 0.05
   * - S3 to S6, all groups
     - 2 or 1 of each
     - 0.001 to 0.097
     - 1.04 to 5.86
     - 0.25
   * - DAC balance sources
     - 1 W=2 L=3.15
     - 0.034
     - 3.30
     - 0.11
   * - DAC unit array
     - 56 and 59 W=0.42 L=4
     - 0.029
     - 0.84
     - 0.03

The root sum square is 0.91 mV at ss_cold, 0.91 mV at tt and 0.90 mV at
ff_hot. Bench range over the 30-sample set at ss_cold gives an untrimmed
offset sigma of 0.94 mV (schematic, default seed), and the budget is within
the 13 % standard error of a 30-sample sigma. The S1 pair and loads hold
71 % of the variance and the S2 pair and loads another 18 %, so that is
where area lowers the offset. At the same slopes, four times the S1 load area
would bring the total to 0.84 mV, four times the S1 pair area to 0.71 mV,
and both to 0.62 mV. Four sigma of the budget is 3.64 mV at ss_cold, against
a reach of 2.57 mV at least over the same set (bench range, schematic).

**First wait of the search.** The wait before bit 6 was 20 clocks, over five
times the DAC full-scale settling at ss_cold (36.7 us, bench bias). It is now
8 clocks, twice that settling rounded up to whole clocks, and ready rises on
the 30th clock edge after en, 290 us to 300 us at 100 kHz.

1.9 Gain accurate by construction
---------------------------------

The steps below follow the plan for a chain gain accurate by construction.
Each was simulated on copies of the blocks (bench stages, nulled gain,
schematic, default seed, 30 samples at ss_cold unless a count is given),
against 3.83 dB for the chain as it was. The sampling error of a 30-sample
sigma is about 13 %, and every variant draws its devices anew, so
differences under about 0.5 dB between variants are not resolved.

**Bias core with a larger K.** With K=64 (192 degeneration units, the
resistor doubled) the set gave 2.09 dB, but the nominal chain gain at ff_hot
rose from 57.9 dB to 62.8 dB, because I_U rose from 1.48 to 1.71 times its
tt value at ff_hot. make budget on that copy shows why the gain in sigma is
small. The bias diode fell from 1.10 dB to 0.91 dB and the PMOS mirror and
diode from 1.71 dB to 1.42 dB together, because vbn is set by a diode that
carries the mirror's output, so a mirror error reaches every vbn copy in
full, and only the part that passes through the resistor's drop is diluted
by ln K. K=32 moved I_U at ff_hot to 1.60 times its tt value. K=16 is kept,
at 2.99 MOhm, which moves the ff_hot gain by 0.3 dB.

**pfet copies nearer strong inversion.** With the K=64 core, the bleeds and
replicas as two W=0.42 L=19 in series (S1 L=20) gave 3.16 dB, four in
series 2.37 dB, and one W=1 L=16 (S1 L=16.8) 1.95 dB but 65.3 dB nominal at
ff_hot. The unit was then chosen from the nominal gain at the three corners
(K=8, rail doubled as below), given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bleed and replica unit
     - tt
     - ss_cold
     - ff_hot
   * - W=2 L=4 (as it was)
     - 58.2 dB
     - 59.3 dB
     - 58.0 dB
   * - W=1 L=8
     - 57.7 dB
     - 58.5 dB
     - 61.2 dB
   * - W=1 L=16
     - 57.1 dB
     - 58.0 dB
     - 60.2 dB
   * - W=2 L=16
     - 57.2 dB
     - 58.2 dB
     - 57.0 dB
   * - W=0.42 L=20
     - 58.1 dB
     - 60.2 dB
     - 57.9 dB

W=2 L=16 is kept, at four times the area of W=2 L=4. The plan also holds the
replica's drain at a bleed's drain level. A cascode from the replica to vbl
would need its gate one V_SG below the stage output level, about 0.77 V at
ss_cold and 1.62 V, so below vss, and holding the level needs a servo
amplifier on the rail. That is a change beyond the plan's steps, which needs
its own review, so it was not built. The paragraph on the replica drain
level below measures what that costs.

**Rail sinks.** The nfet unit was kept. The rail was doubled instead, to
twelve sinks and eight replicas, with the Widlar source at four reference
diodes, four sinks, 32 wide devices and half the resistor. It costs 80 nA.
With the K=8 core and the W=2 L=4 copies this gave 2.75 dB, and with the K=64
core 2.54 dB (W=2 L=4) and 2.41 dB (W=1 L=16).

**Design as built.** K=16, the doubled rail and W=2 L=16 copies give 2.54 dB
over 60 samples at ss_cold (53.6 dB to 64.9 dB), 2.08 dB at tt and 1.84 dB at
ff_hot over 30 samples (bench stages, schematic), and nominal gains of
57.2 dB, 58.4 dB and 57.8 dB. make budget gives 2.35 dB at ss_cold, 1.99 dB at
tt and 1.74 dB at ff_hot (schematic). At ss_cold the bias core's PMOS diode
(1.12 dB), mirror (1.08 dB) and NMOS diode (0.99 dB) and the rail sinks
(1.10 dB) lead, and the replicas fell from 1.00 dB to 0.36 dB and the Widlar
reference from 0.90 dB to 0.63 dB. Bench ac at ss_cold over 30 samples
(schematic) gave 53.2 dB to 65.6 dB at the calibrated code, and one sample
under 160 kHz (148 kHz at the null minus 0.75 LSB), against five for the
chain as it was. The 1.0 dB sigma is not reached, and the rows stay listed
with these figures. The bias core now leads the budget, and its units are
the vbn and vbp references that the plan keeps as they are.

**Extracted chain over the mismatch sets.** In .ci/run on commit 428af2f
(bench ac, extracted chain, 30 samples a corner) the gain at the calibrated
code spread with a sigma of 2.30 dB at tt, 3.22 dB at ss_cold and 3.65 dB at
ff_hot, against 2.91 dB, 6.12 dB and 4.01 dB for the chain as it was, and
its least value rose from 32.6 dB to 52.3 dB at ss_cold. Every sample now
holds 50 dB. The bandwidth rows over the sets at ss_cold still miss, because
the extracted chain's nominal bandwidth at ss_cold is 172 kHz at the
calibrated code (240 kHz on the schematic): 16 of 30 samples fall under
160 kHz at their calibrated code or at the null plus or minus 0.75 LSB, the
worst at 12.6 kHz (sample 3, residual 0.11 mV), and one ff_hot sample of
73.7 dB gives 49.4 kHz. The tt set meets every row (52.0 dB and 190 kHz at
worst).

The extracted netlist of the same run shows where the bandwidth goes. The
wiring on each stage output adds about 7 fF a unit in S1 and S2 (114 fF and
46 fF a node), 8 fF in S3 and 9 fF to 11 fF on the single-unit stages, and
the S1 and S2 output pairs couple to each other by 24 fF and 11 fF, which
counts twice for a differential signal. The single-unit stages set the
poles, so their tracks are where the next layout change should start.

**Rail settling.** The bleeds put about four times the gate area on vbl.
Bench bias reads vbl through one bleed copy held at a stage output level,
and gives 72 us to 1 % at ss_cold, 62 us at tt and 50 us at ff_hot
(schematic), against 41 us for the DAC full scale at ss_cold. The first wait
is now 15 clocks, twice the rail's settling rounded up, and ready rises on
the 37th clock edge, at 365 us (bench top, tt, schematic).

**Tail headroom.** Bench bias also feeds one unit stage from a balanced
unit's outputs, which is where S2 to S6 sit, and reads its tail. At ss_cold
it gives 215 mV (schematic), against 194 mV with the W=2 L=4 bleeds, under
the 250 mV of the plan. The tail is still saturated in weak inversion
(about 80 mV at -40 C), but the row is listed in signoff/pending. Wider input
devices or loads would lower the stage output's V_SG, at the cost of
bandwidth at ss_cold, which has the least margin, and no such attempt was
made.

**Chain redrawn.** The taller bleeds raise each row from 16.8 um to
29.4 um, so the chain is packed into four rows rather than five and is
22,926 um2 (was 17,105 um2). The eight replicas take the bleed places of the
S1 dummy columns, four a side in line with the S1 bleeds, so their centroid
is the S1 array's centre. S4 to S6 lie up to about 150 um away and share the
replicas' gradient less closely. The taller wells needed a second n-tap over
the loads of each unit to meet the latch-up rule. The S1 and S2 output
wiring rose from 107 fF to 114 fF and from 42 fF to 46 fF (extracted wiring
only).

**Residual at the DAC's carries at ss_cold.** A second draw (seed 7, 16
samples at ss_cold, bench ac, schematic) held code 113 on one sample with
0.12 mV of residual, 2.3 LSB, and gave 69 kHz at its calibrated code. Over
the other sets at ss_cold the largest residual was 1.8 LSB (default seed)
and 2.6 LSB (chain as it was), at codes near the bit 4 and bit 5 carries,
while at ff_hot it stayed within 1.0 LSB. Bit 4 has 16 units against 15
below it, so its carries have no nominal overlap, and row dac_overlap covers
only the carries at 31/32, 63/64 and 95/96, at tt. This part was not mended
here. The paragraph on the DAC's carries below traces these residuals to the
calibration common mode.

**Calibration at another common mode than reception.** The residuals that
left samples at ss_cold under 160 kHz at their calibrated code came from the
input common mode, not from the DAC. During the search the shunt gates held
the chain input at vcm_cal, which the bias made from two stacked NMOS diodes.
It sat at 0.90 V at tt, but at 1.12 V at ss_cold, 1.10 V at tt and -40 C and
0.60 V to 0.64 V at 125 C (bench bias with a print of vcm_cal, schematic),
while the pins stay at 0.9 V. The first stage's offset moves with its common
mode, so the code found at vcm_cal did not hold at the pins. On one sample at
ss_cold the search held code 24 with 0.134 mV of residual while the null in
reception lay at code 26. With the pins moved to vcm_cal's 1.122 V in the
same set (bench ac, 16 samples at ss_cold, extracted chain of the
low-threshold build below), the largest residual fell from 0.134 mV to
0.032 mV and the least bandwidth at the calibrated code rose from 7.6 kHz to
186 kHz. The fix ties the shunt gates to the pins' own average, through
1 MOhm of res_high_po from each pin, and the bias no longer makes a common
mode (2.5 nA less). The carrier of the row residual_offset_carrier reaches
that node only as common mode. With the drawn chain as it was, bench ac at
ss_cold over 16 samples then gave 153.7 kHz at worst at the calibrated code
and a gain sigma of 1.93 dB, against 14 of 30 samples under 160 kHz, the worst
at 12.6 kHz, and 3.22 dB in CI on 428af2f. Bench top over the tt set gave
0.055 mV of residual at worst (0.065 mV before).

**Low-threshold late-stage pairs, taken back.** Input pairs of the low
threshold nfet in S2 to S6 raised the tail headroom at ss_cold from 214 mV to
304 mV, the nominal bandwidth by about 6 %, and the offset budget from
0.91 mV to 1.00 mV, and a 4 % smaller Widlar resistor took back their 1.1 dB
to 1.8 dB of gain. They were taken back because the specification builds the
circuit from nfet_01v8, pfet_01v8 and res_high_po only.

**Wiring of the stage outputs.** The extracted chain lost its bandwidth to
wiring between signal nets rather than to ground. Bench stages at ss_cold on
the extracted netlist gave 172.6 kHz with every wire, 200.3 kHz with only the
wiring to vss, vdd, vbl and vbn kept and 241.6 kHz with none. The outn
risers and the n halves of the input, S1, S2 and jumper buses moved to
metal4, each input device sits under its own load, and the pair's source and
drain contacts cover the middle 20 % of its width, so the drain stripe stays
clear of the gate pad. The s1p to s1n coupling fell from 24.1 fF to 7.9 fF,
s2p to s2n from 10.8 fF to 3.3 fF, inp to inn from 13.8 fF to 3.6 fF and s1p
to s2n from 3.9 fF to 2.0 fF, at the same area of 22,926 um2. The nominal
bandwidth at ss_cold rose to 185.3 kHz (bench stages) and 184.7 kHz at the
calibrated code, with 178.6 kHz and 177.7 kHz at the null plus and minus
0.75 LSB (bench ac, extracted chain).

**Bandwidth at the null plus and minus 0.75 LSB.** A Widlar resistor 2 %
smaller (l=149) gave 187.7 kHz, 182.6 kHz and 181.8 kHz nominal at ss_cold
and met every bandwidth row over 16 samples there, and 4 % smaller gave
190.4 kHz, 186.0 kHz and 185.2 kHz (bench ac, extracted chain). Both lowered
the nominal gain by 0.7 dB and 1.4 dB, and the least gain over the 16
samples fell from 52.4 dB to 50.8 dB, so the 50 dB row would hang on the
draw. The resistor was kept at 1.525 MOhm, and the two nominal rows at plus
and minus 0.75 LSB stay listed with 178.6 kHz and 177.7 kHz. In CI on 6ad6eee the
seven samples at ss_cold that miss at plus or minus 0.75 LSB have 165 kHz to
177 kHz at their calibrated code, and their local LSB is 1.1 to 1.6 times the
mean step over the range.

**Tail headroom, three attempts.** With the regular device a stage tail keeps
214 mV at ss_cold (bench bias, schematic). Input pairs of W=8 gave 231 mV but
cut the nominal bandwidth at ss_cold from 241 kHz to 159 kHz (bench stages,
schematic). The pair's body tied to its tail, which needs an isolated p-well
in a deep n-well for every late unit, gave 263 mV, but the nominal gain went
to 56.4 dB, 53.1 dB and 51.8 dB at ss_cold, tt and ff_hot, 4.6 dB apart. The
low-threshold pair above gave 304 mV. The row stays listed at 214 mV.

**Replica drain level.** The rail replicas sit with the drain on vbl, at
V_SD = V_SG, and each bleed at a stage output level. Bench bias now holds one
more W=2 L=16 copy with its drain on vbl and compares it with the bleed copy.
They differ by 0.23 % at tt, 0.23 % at ss_cold and 0.25 % at ff_hot (extracted
chain), about 0.04 dB of chain gain and the same at every corner, so the long
unit already copies at every corner and no servo was built. Row replica_copy
holds the difference within 0.5 % at every corner.

**Linear range of the late stages.** Bench stages now prints the last
stage's input swing and gain with the chain input at the null plus 0.75 of
the mean LSB (the span of codes 0 to 127 over 127). Over 30 samples at
ss_cold (schematic) the nulled gain spread with a sigma of 2.04 dB, from
54.4 dB to 61.9 dB, and on the highest-gain sample S6 saw 12.1 mV and its
gain rose from 10.2 dB to 11.5 dB. At ff_hot (sigma 1.57 dB) the highest
sample gave 18.1 mV and 9.8 dB to 11.7 dB. No stage starves at 0.75 LSB, so
the stage gains were not tapered.

**The DAC's carries at ss_cold, again.** The residuals of up to 2.3 LSB
that the earlier paragraph put on the bit 4 carries were the common-mode
step. With the pins' common mode, the same second draw (seed 7, 16 samples at
ss_cold, bench ac, extracted chain) held every residual within 0.54 of its
local LSB, gave 173 kHz at worst at the calibrated code, and no longer held
code 113. The default set in CI gave 0.61 LSB (0.033 mV) at worst. Bit 4
still has no nominal overlap, but no sample has shown a gap there, and the
item left signoff/pending.

**Figures in CI on 6ad6eee.** With the pins' common mode and the redrawn
wiring (bench ac, extracted chain, 30 samples a corner), the calibrated gain
spread with a sigma of 1.57 dB at tt, 1.84 dB at ss_cold and 1.48 dB at
ff_hot, from 52.4 dB at ss_cold to 60.9 dB at ff_hot. Every sample held
160 kHz at its calibrated code (165.3 kHz at ss_cold at worst). At the null
plus and minus 0.75 LSB 3 and 4 samples at ss_cold fell under 160 kHz, the
worst at 147.9 kHz. The second draw (seed 7) gave a sigma of 3.07 dB at
ss_cold, from 52.5 dB to 63.8 dB, so the 1.0 dB rows stay listed. The
untrimmed offset sigma at ss_cold fell from 1.02 mV to 0.85 mV, since it is
now taken at the pins' common mode, and the DAC reaches 3.11 sigma.

1.10 CI cost and the DAC reach
------------------------------

**CI over its CPU budget.** Four CI runs of the same circuits on 8 cores took
164 to 207 CPU-minutes against an aim of 200. The run folders of the last
CI run kept on this machine (on 428af2f, from run.log.cmd to run.log, eight
runs at once) gave 97 CPU-minutes to bench top (41 runs of up to 186 s), 62
to bench ac (96 runs), 19 to bench range (60 runs) and 17 to the other
benches and commands. Each cause below was found on one run before and
after.

- Bench top wrote 10,666 time points at tt. The clock's pulse source kept
  running after the gate closed at 480 us, and each of its edges is a
  breakpoint, after which ngspice restarts the step at a few nanoseconds and
  doubles it back: about 18 points an edge, every 5 us to the end of the run.
  The 200 ns step bound then held at least 5 points a microsecond where no
  carrier ran, and reltol 1e-4 took 16 to 30 points a microsecond in the
  carrier windows. The pulse source now stops after the last clock before
  t_stop, t_stop is 420 us (t_en plus the 400 us of row ready_time; ready
  rises at 365 us) with the schedule moved up by 60 us, the step bound is
  1 us, and the deck sets reltol 1e-3, ngspice's default, for this bench
  alone. The run wrote 4,405 points, and at ss_cold took 61 s against 119 s
  (signoff sim, the two run side by side). A bound of 2 us gained nothing
  over 1 us, trtol 20 changed nothing, and 200 ns clock edges saved another
  14 % of the points but moved ready by 0.13 us, so the edges stay at 10 ns.
- Every operating point of benches ac and range runs dynamic gmin stepping,
  1 s to 1.5 s each at ss_cold, and they are most of those runs. A DC sweep of
  the code (the trim bits as B sources on one swept source) took 208 s for
  128 codes, since every step fell back to stepping; itl1 of 30 to 1000 and
  noopiter gained nothing. The operating points before the first trial and
  after the last are gone (the supply and the code are read from the
  sources; the first form read the code as @vtrim$bit[dc] in a loop, which
  ngspice took for an index of $bit and stopped with an error, so the seven
  bits are written out), so the trim search takes 7 and range 8, and bench ac sweeps
  1 kHz to 2 MHz (133 points rather than 161, on the same grid). At ss_cold
  ac took 46.2 s against 52.8 s and range 13.8 s against 20.3 s.
- The project's rows of bench ac at ss_cold and ff_hot take 16 samples (seeds
  1 to 16), so bench ac runs 68 times rather than 96; make yield runs 100
  samples at those corners (datasheet, section 4.5).

The figures moved by less than their tolerance (about 1 uV of residual,
0.1 dB, 1 % of bandwidth and of the RSSI), as the following table gives
(nominal runs before, on f863756, and after).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Corner
     - Before
     - After
   * - residual offset (top)
     - tt, ss_cold
     - 17.445 uV, 14.121 uV
     - 17.254 uV, 13.944 uV
   * - supply current with 200 mVpp (top)
     - tt, ss_cold
     - 1.3178 uA, 0.90908 uA
     - 1.3181 uA, 0.90968 uA
   * - RSSI rise with 4 mVpp (top)
     - tt, ss_cold
     - 71.64 %, 81.063 %
     - 71.74 %, 81.066 %
   * - ready, held code (top)
     - tt, ss_cold
     - 365.01 us, 65
     - 365.01 us, 65
   * - residual with a 10 mVpp carrier during calibration (top_carrier)
     - tt
     - 17.444 uV
     - 18.202 uV (CI on 697b745), the largest move, within 1 uV
   * - gain, bandwidth at the calibrated code (ac)
     - tt, ss_cold
     - 56.373 dB, 229.59 kHz; 57.03 dB, 184.67 kHz
     - 56.373 dB, 229.59 kHz; 57.03 dB, 184.66 kHz
   * - bandwidth at the null minus 0.75 LSB (ac)
     - tt, ss_cold
     - 221.15 kHz, 177.73 kHz
     - 221.14 kHz, 177.73 kHz
   * - reach, offset, carry residual (range)
     - tt, ss_cold
     - every figure the same to the printed digit
     - every figure the same to the printed digit

**Cost of each bench in CI, before and after.** The final CI run, on
697b745 (fresh clone, 8 cores), took 22 minutes 2 seconds and 147.5
CPU-minutes for the whole of .ci/run (144.6 user and 2.9 system), with the
limiter's rows in 1,067 s and its planted faults in 215 s. The table gives
each bench's runs and the sum of their times from run.log.cmd to run.log in
the run folders (eight runs at once, so a run there takes longer than alone),
against the CI run on 428af2f, the last whose folders are kept here.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - Before (428af2f)
     - After (697b745)
     - Mean run, after
   * - top
     - 41 runs, 97.0 min
     - 41 runs, 50.1 min
     - 73 s
   * - ac
     - 96 runs, 62.3 min
     - 68 runs, 48.9 min
     - 43 s
   * - range
     - 60 runs, 18.6 min
     - 60 runs, 21.5 min
     - 22 s
   * - fsm, model, flow
     - 6.3 min
     - 7.7 min
     -
   * - the other benches
     - 10.4 min
     - 11.5 min
     -
   * - sum
     - 194.4 min
     - 139.7 min
     -

Bench range lost an operating point a run and still took longer a run in
this CI run than in the one before; its runs overlapped with bench ac's
rather than with the lighter benches, and a run alone went from 20.3 s to
13.8 s, so the difference is the machine's load. On 2 cores the same work
is about 74 minutes of simulation, within the 120.

**DAC reach of four sigma, three attempts.** make budget (section 1.9) puts
the S1 input pair first in the untrimmed offset (0.65 mV of 1.00 mV a side
at ss_cold) and the S1 loads second (0.42 mV). The reach was 3.11 sigma at
ss_cold in CI (least reach 2.63 mV over a sigma of 0.85 mV, extracted chain,
30 samples). Three attempts were made at ss_cold, none kept:

1. Full scale 1.29 times larger (the two source devices L=3.5 to L=2.75, the
   balance sources L=3.15 to L=4.3 to keep 24 nA a side at mid-scale; DAC
   only, so the extracted chain stays). Bench range, 30 samples: least reach
   3.35 mV over a sigma of 0.84 mV, 3.98 sigma. Bench ac, 16 samples: the
   nominal bandwidth at the null plus and minus 0.75 of the new LSB fell to
   173.8 kHz and 172.7 kHz, and 4 and 4 samples fell under 160 kHz, the worst
   at 128.9 kHz (against 3 and 4 of 30, worst 147.9 kHz, before).
2. S1 input pair L=1 to L=2, which would need S1 redrawn, so it was run on the
   schematic (bench range, 30 samples, --schematic; the schematic draws are
   not the extracted ones, since the extracted devices are numbered anew).
   The sigma fell from 1.010 mV to 0.979 mV only, against the 11 % that the
   budget gives, and the least reach over the sigma went from 2.45 to 2.75.
3. Attempt 2 with a full scale 1.15 times larger (source L=3.05, balance
   L=3.65), schematic: 3.10 mV over 0.98 mV, 3.16 against 2.45 for the
   same draw. Bench ac over 16 samples put 2 and 2 samples under 160 kHz at
   plus and minus 0.75 LSB, the worst at 38.1 kHz (sample 11, 69.4 dB at the
   null plus 0.75 LSB), where the kept circuit on the schematic holds every
   sample (207.1 kHz at worst).

A larger LSB leaves the high-gain samples further off their null, where the
last stages leave their linear range, so the rows at plus and minus 0.75 LSB
bind before the reach does, and they already miss at ss_cold. The goal stays
in signoff/pending at 3.11 (3.98 was reached only at the cost of those rows),
until the gain spread (item gain_spread) is narrowed.

**What 100 samples show.** make yield on 88f9004 (extracted chain; datasheet,
section 4.5) ran bench ac and range over 100 samples at ss_cold and ff_hot
and bench top over 30 at ss_cold. Three findings that the 30-sample sets of
CI do not show:

- Sample 73 at ss_cold has an untrimmed offset beyond the reach. Bench range
  gives a cover of 0.93 (row dac_range_cold, at least 1), and bench ac holds
  code 0 with 0.178 mV left at the input, where the chain gives 49.5 dB and
  105.7 kHz. Over the 100 samples the offset sigma is 0.93 mV and the least
  reach 2.54 mV, 2.73 sigma. This is the four-sigma goal at work; the
  attempts above did not reach it without breaking the rows at plus and minus
  0.75 LSB.
- At ff_hot samples of high gain lose their bandwidth off the null:
  sample 14 gives 71.1 dB and 32.4 kHz at the null plus 0.75 LSB, sample 74
  71.5 dB and 24.3 kHz at minus 0.75 LSB, and 4 and 2 of the 100 samples
  fall under 160 kHz. The rows at plus and minus 0.75 LSB were held at
  ss_cold only, on the reasoning that the margin is least there; they now
  hold at ff_hot too, and bandwidth_lsb_plus_mismatch misses there on
  sample 14 of its 16. Three of the four samples (14, 63 and 74) hold
  code 64, where the bench's LSB, the mean of the steps to codes 63 and 65,
  is 0.146 mV to 0.228 mV against a mean LSB near 0.075 mV, because the
  bit 6 carry's overlap enters the step to code 63; the fourth (94, code 66)
  has the set's highest gain, 73.6 dB at the null plus 0.75 LSB. The rows
  keep their LSB as the bench takes it.
- The gain sigma over 100 samples is 2.29 dB at ss_cold and 1.72 dB at
  ff_hot, against 1.87 dB and 1.38 dB over the first 16 and 1.84 dB and
  1.48 dB over the first 30.

1.11 Carrier detector
---------------------

**Circuit.** The chain gives a half copy of its RSSI sum (XMcd, W=2 L=2
beside the RSSI mirror), and design/carrier_detect.spice compares it with a
threshold current on one node. Its error needs no matching, because the
threshold is searched against this same copy. The threshold is a PTAT DAC of
W=1 L=4 nfet units at I_U/24, copied from a diode of 24 units fed by one vbp
unit, with weights 32, 16, 8, 4, 2 and 1 over a fixed base of two vbn units
and one DAC unit (2.04 I_U), so that the idle copy lies under code 0 and the
copy at a step of 4 to 28 LSB lies inside the range. A cascode of four W=1
L=1 devices holds every unit at its diode's drain voltage, because without it
the node's own conductance, about 2 nS, gave a resistive readout with a
time constant near 150 us. Three hysteresis units are on during the search
and while cd is low, so the receive threshold equals the searched one and
the release level lies lower. The comparator is three inverters starved to
I_U, the first auto-zeroed across its input and output while strobe and
cdfast are high, so that each trial starts at its trip point. A MOS
capacitance is switched onto the node in receive to smooth the ripple. With
en low the node and the second inverter sit at vss.

**Timing.** The threshold trials and the offset bits share a 200 kHz clock
(datasheet, section 3). Ready rises 77 edges after en, 382.5 us in bench
top at every corner, against the project's 400 us and the specification's
500 us. The trial length comes from the budget that is left, not from the
noise: bench cd_noise gives 0.61 nA rms over a 7.5 us trial at tt, about two
threshold LSB, against the half LSB that a trial should see. The budget of
DR-26 is therefore still open (signoff/pending, threshold_trial_noise).
Trials with redundant weights, a shorter first wait with vbl pre-charged, or
a faster clock were not tried.

**Benches.** Bench cd runs the offset search by operating points and then the
threshold searches at k = 4 and k = 28 as the logic does, a short transient
a trial. It finds the detection level by bisecting the carrier amplitude with
the node held just under its trip level, reading the sign of the node
current over one carrier period. Bench cd_ramp runs the receive mode with a
slow amplitude ramp around the k = 4 level (hysteresis), a carrier at twice
the level (detect), its end (release) and an idle window, at the three
corners only. Bench cd_noise adds a trrandom source at the input sized from
the .noise density at 125 kHz and reads the idle copy's lift and its spread
over 7.5 us windows. Its figures are an estimate from a sized source.

**Design failures met.**

- The logic's chain model had a real variable named half, which the new
  half input clashed with. The variable is now half_units, and the parameter
  file keeps the key half.
- Icarus does not take unpacked array parameters. The logic bench's list of
  en phases became a variable.
- The logic first wrote a threshold bit as thr[index] <= cd, which passed an
  unknown cd to the outputs in the reset test. A bit is now cleared on a low
  cd, the same way as the comp decision.
- With 26 buf_2 drivers between the logic and the core, the supply with en
  low reached 62.6 nA at ff_hot against 50 nA (45.4 nA before). The detector
  itself drew 0.34 nA there. A buf_2 leaks about 1.6 nA at ff_hot and a
  buf_1 0.85 nA, so every driver except the strobe's is now a buf_1, and the
  row reads 39.5 nA.
- Bench cd_noise first read the .noise density as inoise_spectrum[0], which
  ngspice refused on a one-point vector. It takes the vector's mean.
- The first planted detector fault (the hysteresis gate fed cdfast in place
  of its complement) also changed the search, and bench cd_ramp stopped with
  no level step over the threshold. A crash is no catch, so the fault is the
  hysteresis switch driven by cdfast, which leaves the search alone and gives
  -0.19 dB of hysteresis at tt.

**Cost of the detector in CI.** The benches were costed from the run
folders of `signoff run signoff/limiter.toml` on 8b37170 (eight runs at
once, from run.log.cmd to run.log), before they entered CI. The table gives
each bench's runs and time against the CI run on 697b745 (section 1.10).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - Before (697b745)
     - After (8b37170)
     - Mean run, after
   * - top
     - 41 runs, 50.1 min
     - 41 runs, 90.3 min
     - 132 s
   * - ac
     - 68 runs, 48.9 min
     - 68 runs, 59.3 min
     - 52 s
   * - range
     - 60 runs, 21.5 min
     - 60 runs, 18.5 min
     - 18 s
   * - cd
     - none
     - 52 runs, 62.5 min
     - 72 s
   * - cd_ramp and cd_noise
     - none
     - 4 runs, 6.8 min
     - 94 s and 127 s
   * - enoff_latched (CI on 06fe48f)
     - none
     - 3 runs, 1.7 min
     - 35 s
   * - the other benches
     - 11.5 min
     - 14.3 min
     -

Bench top costs 80 % more a run, because the 200 kHz clock doubles its
edges, each a breakpoint, and the threshold trials add strobe edges. Bench cd
runs at the three corners, three crossings, 30 samples at tt and 16 at
ss_cold. The limiter's rows took 1,970 s of wall time on 8 cores, and the sum
of the bench times is about 250 CPU-minutes, so .ci/run is now over its aim
of 30 minutes and 200 CPU-minutes (signoff/pending, ci_budget). On 2 cores it
would take about two hours. Bench cd's k = 28 search and bisection could be
left to the three corners, which halves its mismatch runs, and bench top's
clock edges could be slowed to the kit cells' 150 ps; neither is done yet.
.ci/run on a fresh clone of ccc6f00, with bench enoff_latched (section 1.3),
took 40 minutes of wall time and 294 CPU-minutes on 8 cores, of which the
limiter's rows took 2,138 s.
