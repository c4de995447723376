.. ==============================================================================
.. datasheet.rst  datasheet of the self-calibrating limiter and RSSI
.. ==============================================================================

=====================================================
hoist-limiter: self-calibrating limiter and RSSI
=====================================================

1 Design
========

The limiter amplifies the 125 kHz ASK carrier of a tire pressure monitor's
wake-up receiver into a limited output for its comparator and reports the
carrier level as an RSSI current. It is built on SKY130 for a supply of
1.62 V to 1.98 V and -40 C to 125 C.

A beta-multiplier bias (K = 16) with a PTAT unit current of about 10 nA runs six
weak-inversion gain stages of 16, 6, 2, 1, 1 and 1 units. Each unit is an NMOS
pair with PMOS diode loads, and bleeds from one rail take a share of each half
of its tail so that the stage gain holds near 3. A PMOS Widlar source sets the
bleed rail, so each diode keeps a current that follows the pfet slope factor
over temperature. The bleeds and the rail's replicas are W=2 L=16 copies, and
the rail runs eight bleeds' worth of current from twelve unit sinks, so that
the errors common to every stage stay small. Eight unbalanced-pair rectifiers, two on the chain input and
one on each stage output, sum into one RSSI current, and the RSSI is read as a
ratio to the unit current.

At enable the logic searches a 7-bit trim DAC at the first stage output by
successive approximation while the chain input is disconnected from the pins
and tied to their own common mode, taken from them through 1 MOhm a side. The DAC is an array of identical PMOS units with sub-binary upper weights
(56, 28, 16, 8, 4, 2 and 1 units) and a half-unit cell that its own control,
half, moves, so that the search leaves half an LSB. There is no continuous offset loop and no large
filter capacitor. The code is held while the receiver listens. It does not
track temperature or supply, so a code held through a temperature change can
leave the residual offset over 0.25 mV and the gain under 50 dB, and en is to
be cycled to calibrate again after the temperature or supply has moved.

A carrier detector compares a copy of half the RSSI sum with a PTAT
threshold current and drives cd. Its threshold is searched after the offset,
against the RSSI that a DC step of k trim LSB gives, so the detection level
follows the trim DAC's own step and not the chain gain (section 9).

The chain, its rectifiers and its bleed rail are drawn and signed off with
their extracted capacitance. The bias, DAC, switches and latch are schematics
with estimated wire loads, and the logic is synthesisable SystemVerilog.

2 Pins
======

The pins of the limiter subcircuit (design/limiter.spice) are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - en
     - input
     - enable. Low clears the logic and the latch and turns the bias off.
       Its rise starts a calibration. en must be low while the supply
       ramps, because the logic has no power-on reset of its own. The held
       code does not track temperature or supply, and a code held through
       a temperature change can leave over 0.25 mV of residual offset and
       under 50 dB of gain, so en is to be cycled to calibrate again once
       either has moved.
   * - clk
     - input
     - 200 kHz calibration clock. It may be stopped once ready is high.
   * - cd_step1, cd_step0
     - input
     - detection step, static: 0 to 3 select k = 4, 8, 16 or 28 trim units
   * - inp, inn
     - input
     - differential input at a common mode of 0.9 V
   * - rssi
     - output
     - RSSI current, sourced into a node near 0.6 V
   * - iref
     - output
     - copy of the PTAT unit current, for the RSSI ratio
   * - cd
     - output
     - carrier detect, high while the RSSI copy exceeds the threshold. It is
       valid once ready is high.
   * - ready
     - output
     - high once both codes are held
   * - trim6 to trim0
     - output
     - held code, for read-back

3 Calibration sequence
======================

The rise of en is taken into the logic through two flip-flops on clk, so the
state never leaves reset inside a flip-flop's recovery window. The logic then
holds cal and half high and the code at 64 for 28 clocks (140 us), twice the
bleed rail's 70 us settling at slow and cold, the slower of the rail and the
DAC full scale at every corner (bench bias). With cal high the series gates
from the pins are open and the chain input is tied to the pins' average, so
the code is found at the common mode that the chain receives at.

Each offset bit from 6 down to 0 is set, the chain is given 20 us to recover,
and the latch is strobed. A high comparator output clears the bit on the
next clock. On the clock that decides bit 0 the logic lowers half, flips the
trim bit that cd_step selects (bit 2, 3, 4 or 5, a step of 4, 8, 16 or 28
units, flipped so that no sub-binary carry is crossed), raises cdfast and
holds strobe high, which resets the detector's node. After 15 us of recovery
six threshold trials set thr5 to thr0 in turn. In each, strobe holds the node
for the first half clock and releases it for 7.5 us, and cd is read on the
next rising edge. A high cd keeps the bit. The last decision restores the
flipped bit, lowers cdfast and cal and raises ready. The states are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - State
     - Clocks
     - Action
   * - reset
     - 2
     - en high, released through the synchroniser
   * - SETTLE
     - 28
     - cal and half high, code 64
   * - TRIAL, DECIDE
     - 2
     - strobe for bit 6, then clear it if comp is high and set bit 5
   * - HOLD_OFF, TRIAL, DECIDE
     - 5 for each of bits 5 to 0
     - 20 us of hold, strobe, decide
   * - RECOVER
     - 3
     - half low, step bit flipped, cdfast high, node held, thr 32
   * - RELEASE, INTEGRATE
     - 2 for each of thr5 to thr0
     - 2.5 us of reset, 7.5 us of integration, decide on cd
   * - DONE
     - until en falls
     - step bit restored, cdfast and cal low, ready high, codes held

Ready therefore rises on the 77th rising clk edge after en, 380 us to 385 us
at 200 kHz by the phase of en (382.5 us in bench top).

4 Electrical characteristics
============================

The figures in this section come from one run of `signoff run
signoff/limiter.toml` in .ci/run on a fresh clone of commit 697b745
(22 minutes on 8 cores and 147.5 CPU-minutes for the whole of .ci/run). Its
circuits are those of commit 6ad6eee; the benches have since been made
cheaper, which moved no figure by more than its tolerance (design notes,
section 1.10). Every bench there simulates the
chain's extracted layout (capacitance only), with the bias, DAC, switches and
latch as schematics with estimated wire loads. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 125 C, low). The mismatch set is 30 fixed-seed samples at tt, or at
ss_cold for the DAC reach. Section 4.4 gives the sets at ss_cold and ff_hot,
and section 4.5 the sets of 100 samples of make yield.

The detector's half copy added a device to the extracted chain, which drew
the mismatch set anew. The rows of the untrimmed offset and of the DAC reach
in sections 4.1 and 4.4 come from that set, in `signoff run
signoff/limiter.toml` on commit 8b37170. The range of the reach in section
4.4 comes from `signoff sim signoff/limiter.toml range --corner ss_cold
--samples 30` on commit 7777d80, which gives the same sigma, cover and least
reach as that run.

4.1 Calibration and offset
--------------------------

The calibration figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Parameter
     - tt
     - Worst
     - Limit
   * - residual offset after calibration
     - 0.017 mV
     - 0.017 mV (tt)
     - 0.25 mV
   * - residual offset, mismatch set
     -
     - 0.079 mV (sample 28)
     - 0.25 mV
   * - residual offset, 10 mVpp carrier during calibration
     - 0.018 mV
     -
     - 0.25 mV
   * - untrimmed offset, sigma of the mismatch set
     - 1.21 mV
     - 1.20 mV (ss_cold)
     - reported
   * - DAC reach over untrimmed offset, mismatch set at ss_cold
     -
     - 0.98 (sample 6), missed
     - at least 1
   * - input-referred DAC step (one unit)
     - 61.1 uV
     - 50.3 uV (ss_cold) to 81.4 uV (ff_hot)
     - reported
   * - residual left at the widest DAC carry, mismatch set
     -
     - 0.030 mV (sample 13)
     - 0.25 mV
   * - smallest DAC overlap at a major carry, mismatch set
     -
     - 1.44 LSB (sample 22)
     - at least 0
   * - enable to ready
     - 365 us
     - 365 us
     - 500 us
   * - search recovery before the strobe
     - 8.5 us
     - 14.1 us (ss_cold)
     - 20 us
   * - bleed rail settling to 1 %
     - 60.9 us
     - 70.3 us (ss_cold)
     - half the 150 us wait
   * - DAC full-scale settling to 1 %
     - 37.4 us
     - 45.2 us (ss_cold)
     - half the 150 us wait

4.2 Gain, bandwidth and noise
-----------------------------

The small-signal figures of the calibrated chain are given in the following
table. The input is at the null that the bench's servo finds, or held off it
by 0.75 LSB of the DAC to either side, which covers the residual that the
search can leave.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Parameter
     - tt
     - Worst
     - Limit
   * - gain at 125 kHz
     - 56.4 dB
     - 56.4 dB (tt)
     - 50 dB
   * - upper -3 dB frequency
     - 230 kHz
     - 185 kHz (ss_cold)
     - 160 kHz (180 kHz at ss_cold)
   * - gain, input at the null plus or minus 0.75 LSB
     - 57.1 dB
     - 57.1 dB (tt)
     - 50 dB
   * - bandwidth, input at the null plus or minus 0.75 LSB
     - 221 kHz
     - 177.7 kHz (ss_cold)
     - 160 kHz (180 kHz at ss_cold, open)
   * - gain, input at the null plus or minus 0.25 mV
     - 49.0 dB
     - 43.4 dB (ss_cold)
     - 50 dB, stretch, missed
   * - bandwidth, input at the null plus or minus 0.25 mV
     - 147 kHz
     - 111 kHz (ss_cold)
     - 160 kHz, stretch, missed
   * - gain, mismatch set
     -
     - 52.6 dB (sample 9), up to 58.9 dB
     - 50 dB
   * - bandwidth, mismatch set
     -
     - 208 kHz (sample 16)
     - 160 kHz
   * - input noise density at 125 kHz
     - 114 nV/rtHz
     - 122 nV/rtHz (ff_hot)
     - 150 nV/rtHz
   * - decision spread, estimated from .noise
     - 67 uV
     - 77 uV
     - reported

The chain alone, on its own extracted netlist in signoff/chain.toml with the
input nulled, gives 54.4 dB (tt) and 184 kHz (ss_cold) at worst.

4.3 RSSI, supply and enable
---------------------------

The RSSI, supply and enable figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 44 14 24 18

   * - Parameter
     - tt
     - Worst
     - Limit
   * - RSSI over PTAT unit current, 10 mVpp at 125 kHz
     - 5.43
     - 7.9 % from tt (5.00 at ss_cold, 5.74 at ff_hot)
     - 15 %
   * - log-conformity error, 1 to 200 mVpp, model
     - 0.68 dB
     -
     - 2 dB
   * - model against transistors, RSSI against amplitude
     - 0.99 dB
     -
     - 1.5 dB
   * - supply current, receive mode, clock stopped
     - 1.318 uA
     -
     - 1.8 uA (stretch 1.2 uA, missed)
   * - pin current with en low
     - 0.006 nA
     - 0.87 nA (ff_hot)
     - 1 nA
   * - supply current with en low
     - 0.89 nA
     - 39.5 nA (ff_hot)
     - 50 nA
   * - analog core supply current with en low after a latch decision
     - 0.85 nA
     - 15.7 nA (ff_hot)
     - 50 nA
   * - bias start-up from a supply ramp
     - started
     - started at every corner
     - starts

The three en-low rows come from `signoff sim` on commit e2f1144, one bench
at one corner a run with the extracted chain. Bench enoff holds the whole
limiter off from reset. Bench enoff_latched strobes the analog core's latch
once with 20 mV of either sign at the pins and then lowers en, and gives the
larger of the two currents, without the logic's drivers. en low clears the
latch's hold stage to comp low, so a decision leaves no current behind. At
the crossings the core gives 13.6 nA (ss, 125 C), 15.3 nA (ff, 1.62 V) and
0.71 nA (ff, 1.62 V, -40 C).

The supply current in receive mode rose from 1.247 uA to 1.331 uA at tt when
the bleed rail was doubled for matching. Six more rail sinks carry 60 nA and
two more Widlar reference sinks 20 nA at 27 C. The bias no longer makes a
calibration common mode, which saves 2.5 nA, and the common-mode resistors
from the pins carry no supply current, so the current budget at tt is about
72 nA of bias, 840 nA in the 28 stage units, 160 nA in the rectifiers, 160 nA
in the bleed rail, 55 nA in the DAC and 40 nA to 73 nA of RSSI output.

The calibration transient of the whole circuit at tt is shown below (bench
top, extracted chain, made by make plots on commit 859536b).

.. image:: calibration.png
   :width: 100%

The gain of the calibrated chain against frequency at the three corners is
shown below (bench ac, extracted chain, made by make plots on commit
859536b).

.. image:: gain.png
   :width: 100%

4.4 Mismatch at every corner
----------------------------

The mismatch sets of bench ac at ss_cold and ff_hot are 16 fixed-seed samples
each (seeds 1 to 16, the first 16 draws of the 30 at tt), and those of bench
range and top at ss_cold 30 and 8. Their figures from the same run are given
in the following table, with the least and greatest value of each set and
the sample that binds. These rows are listed in signoff/pending where they
miss.

.. list-table::
   :header-rows: 1
   :widths: 40 20 22 18

   * - Parameter
     - Set
     - Least to greatest
     - Limit
   * - gain at 125 kHz, calibrated code
     - tt
     - 52.6 dB (sample 9) to 58.9 dB
     - 50 dB
   * - gain at 125 kHz, calibrated code
     - ss_cold, ff_hot
     - 52.4 dB (ss_cold, sample 9) to 59.6 dB; 54.2 dB (ff_hot) to 59.2 dB
     - 50 dB
   * - sigma of the gain at 125 kHz
     - tt (30), ss_cold and ff_hot (16)
     - 1.57 dB (tt), 1.87 dB (ss_cold) and 1.38 dB (ff_hot)
     - 1.0 dB
   * - upper -3 dB frequency, calibrated code
     - tt
     - 208 kHz (sample 16) to 241 kHz
     - 160 kHz
   * - upper -3 dB frequency, calibrated code
     - ss_cold, ff_hot
     - 165 kHz (ss_cold, sample 16) to 198 kHz; 254 kHz (ff_hot) to 295 kHz
     - 160 kHz
   * - gain, input at the null plus or minus 0.75 LSB
     - ss_cold, ff_hot
     - 52.5 dB (ss_cold, sample 9) to 71.1 dB (ff_hot, sample 14)
     - 50 dB
   * - bandwidth, input at the null plus or minus 0.75 LSB
     - ss_cold, ff_hot
     - 147.9 kHz (ss_cold, sample 8) and 32.4 kHz (ff_hot, sample 14) to 293 kHz; 7 of 64 cases under 160 kHz
     - 160 kHz
   * - DAC reach on the side that the offset needs
     - ss_cold
     - 2.69 mV (sample 26) to 3.07 mV
     - reported
   * - DAC reach over the sigma of the untrimmed offset
     - ss_cold
     - 2.25 (2.69 mV over a sigma of 1.20 mV)
     - at least 4
   * - whole circuit calibrates and responds (works)
     - ss_cold, 8 samples
     - 1 on each of the 8 samples
     - 1

4.5 Yield over 100 samples
--------------------------

CI runs the project's rows of bench ac at ss_cold and ff_hot over 16 samples
(seeds 1 to 16). `make yield` runs bench ac and bench range over 100 samples
(seeds 1 to 100) at ss_cold and ff_hot, and bench top over 30 samples at
ss_cold, with the extracted chain as in CI. It was run once on commit
88f9004 (about 30 minutes on 8 cores), whose circuits and benches are those
of this datasheet's CI run, and `make crossings` (section 5) on the same
commit. signoff sim judges every row of a bench at the run's corner, so the
table also gives rows that sign-off takes at other corners (dac_carry is
signed off at tt, for example); a row and its copy at more corners share a
line. Worst and Outside are signoff's own judgement; Mean and Sigma are taken
over the per-sample values that it records (n - 1 in the sigma). A run of
signoff sim that missed a row exited 1, and the table says so.

.. include:: yield_table.rst

Three findings go beyond the 30-sample sets (design notes, section 1.10).
Sample 73 at ss_cold has an untrimmed offset beyond the DAC's reach: the
locked row dac_range_cold reads 0.93 against at least 1, and the
calibrated chain holds code 0 with 0.178 mV left, 49.5 dB and 105.7 kHz.
Over 100 samples the offset sigma at ss_cold is 0.93 mV and the least reach
2.54 mV, 2.73 sigma, so the four-sigma reach of the project's goal is what a
1 % tail needs. At ff_hot samples of high gain lose their bandwidth off the
null (sample 14: 71.1 dB and 32.4 kHz at the null plus 0.75 LSB), so the
rows at plus and minus 0.75 LSB now hold at ff_hot as well; three of the four
that miss there hold code 64, where the bench's LSB (the mean of the steps to
the neighbouring codes) is two to three times the mean LSB, since the bit 6
carry's overlap enters it. The gain
sigma over 100 samples is 2.29 dB at ss_cold and 1.72 dB at ff_hot.

5 Crossings of the ranges
=========================

The locked corners pair slow with cold and fast with hot. The crossings that
keep a locked corner's process and passives are rows of the run of section 4,
and the crossings that pair the resistor against the transistors were run by
`make crossings` (sweeps/crossings.toml) on commit 88f9004, the commit of
make yield (section 4.5), also with the extracted chain; it ended SIGNOFF
PASS with the same figures as on 6ad6eee. Both are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Crossing
     - Gain at 125 kHz
     - Upper -3 dB
     - Noise at 125 kHz
     - RSSI ratio
   * - ss, 1.62 V, 125 C, resistor high
     - 53.8 dB
     - 222 kHz
     - 141 nV/rtHz
     -
   * - ff, 1.62 V, 125 C, resistor low
     - 53.8 dB
     - 283 kHz
     - 128 nV/rtHz
     -
   * - ff, 1.62 V, -40 C, resistor low
     - 57.7 dB
     - 236 kHz
     - 92 nV/rtHz
     -
   * - tt, 1.8 V, 125 C, resistor high
     - 55.7 dB
     - 218 kHz
     - 139 nV/rtHz
     - 5.53
   * - ff, 1.98 V, 125 C, resistor high
     - 57.6 dB
     - 213 kHz
     - 138 nV/rtHz
     - 5.76
   * - ss, 1.62 V, -40 C, resistor low
     - 57.4 dB
     - 242 kHz
     - 91 nV/rtHz
     - 5.03

Every crossing meets the limits of the specification (50 dB, 160 kHz and
150 nV/rtHz).

6 Layout
========

The chain is drawn by layout/chain.tcl from the kit's device generators in
four rows of 29.4 um. S1's sixteen units form a four by four common-centroid
array with a dummy column on each side, and the eight replicas of the bleed
rail take the bleed places of those dummy columns, four a side, so that they
share the S1 bleeds' centroid. The array spans the four rows on the left. The two
input rectifiers sit beside it in the bottom row, S3 to S6 in the second
row, and S2 in the upper two rows, with the rail generator beside it in the
third and the Widlar resistor, ten res_high_po snakes of seven legs in a
substrate ring, in the fourth. The p and n halves of each signal pair run on
different metals (the n half of the input, S1 and S2 buses, the outn risers
and the jumpers on metal4), each input device sits under its own load, and the
input pair's source and drain contacts cover the middle 20 % of its width, so
that no output runs beside its own complement or the stage input. The s1p to
s1n coupling is 7.9 fF (24.1 fF before), and the extracted chain's nominal
bandwidth at ss_cold 185 kHz (172 kHz before, 241 kHz with no wiring). The
detector's half copy of the RSSI mirror sits beside it, with its drain on the
pin rssi_cd. The extracted netlist of signoff/chain.toml holds 428 device
lines (263 nfet, 155 pfet and 10 res_high_po), of which LVS matches 412,
because netgen drops the 16 dummies with every terminal on vss. The chain
covers 22,926 um2 (194.95 um by 117.60 um, against 17,105 um2 before the
bleeds grew to L=16). signoff/chain.toml finds no DRC error and an LVS match,
with 54.37 dB at tt and 183.6 kHz at ss_cold at worst on its own extracted
netlist, and a patched copy with one S1 drain miswired is caught by LVS.

.. image:: chain_layout.png
   :width: 100%

7 Model
=======

The model (model/chain_model.sv) is a real-number SystemVerilog module that
steps the chain every 20 ns. Its equations follow the circuit. The DAC is
referred to the S1 input as

.. math::

   v_{dac} = v_{unit} \left( \sum_i b_i w_i + h \, \overline{cal} - m \right)

where the weights w and the half cell h come in units of the DAC's own run,
v_unit is the input-referred volts of one unit and m the units at the fitted
null. Stage k splits its tail by the pair's tanh, the bleeds take a share b of
each half, and each diode must carry the share

.. math::

   s_\pm = \frac{1 \pm \tanh\left((x - o_k)/v_{pair}\right) - b}{1 - b}

of its quiescent current. Each side's extra drop D follows its share through
the diode law at the rate of the stage's pole,
``dD/dt = 2 pi f_p a (s - exp(D/a))``, with the diode slope
``a = g v_pair (1 - b) / 2``
set by the small-signal gain g. A starved side (s below zero) is charged by
its bleed alone and stops at the clipping level L, and the stage output is
``L tanh((D_neg - D_pos) / L)``, where D_neg belongs to the side that the
positive input drives harder. The rectifier law for a tap voltage v is

.. math::

   I(v) = I_T \left( \frac{1}{1 + K e^{v/v_s}} + \frac{1}{1 + K e^{-v/v_s}} \right)

and the RSSI is the mirror ratio times the sum over R0, R0B and the six stage
outputs.

Bench model fits every parameter from block runs that it makes at the same
corner through the signoff header and netlist: the DAC alone with its outputs
held (bit weights, half cell), one rectifier with its output held at the sum
node's voltage at the chain's null (I_T, K, v_s), and the limiter core with
the extracted chain (servo nulls at codes 32 and 96 for v_unit, DC sweeps of every tap for the
offsets, pair slopes, bleed shares and clipping levels, an AC run at the null
for the gains and poles, and the mirror ratio). It then runs the model in
Icarus and compares it with short transients of the limiter core at the
calibrated code.

The fitted parameters and figures of the CI run on commit c0b5fa9 (tt,
extracted chain) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - S1
     - S2 to S6
   * - small-signal gain
     - 3.53
     - 2.96
   * - pole
     - 611 kHz
     - 515 kHz to 949 kHz
   * - clipping level
     - 0.55 V
     - 0.91 V to 0.96 V

For S2, S3, S5 and S6 the fit stops at the bound of the pair slope (0.5 V)
with a bleed share of 0.93, where S1 and S4 give 0.24 V and 0.06 V. The DC
transfer fixes where the starved diode turns off but not how the pair and the
bleed share that point, so the two are not identified apart. The agreement
below is taken with the fit as it stands, and no fit with the two held apart
was compared. The rectifier law has K = 4.95 and v_s = 38.8 mV at
I_T = 10.3 nA, the mirror ratio is 1.017, and one DAC unit is 60.5 uV at the
input with a half cell of 0.503 units.

The RSSI of the transistors and of the model in the CI run on commit 6ad6eee
(tt, extracted chain) is given in the following table and shown below. The log-conformity error is taken over 29 amplitudes of the
model from 1 to 200 mVpp against its least-squares line in dB, and the
agreement is the largest difference at the transistor amplitudes, divided by
the transistors' own slope (0.74 nA/dB).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Amplitude
     - Transistors
     - Model
   * - 1 mVpp
     - 38.9 nA
     - 39.7 nA
   * - 10 mVpp
     - 54.3 nA
     - 54.4 nA
   * - 100 mVpp
     - 69.4 nA
     - 69.2 nA
   * - 200 mVpp
     - 73.2 nA
     - 73.1 nA
   * - log-conformity error (model)
     -
     - 0.68 dB
   * - agreement
     -
     - 0.99 dB

.. image:: rssi.png
   :width: 100%

The longer records use the model outside CI and are kept here with their
failures. Bench model was run at ss_cold and ff_hot, the runs that
`make model-corners` makes, with the model bench of c0b5fa9. At ss_cold the
model gives 0.66 dB of log-conformity error and agrees with the transistors
within 1.68 dB, outside the 1.5 dB that the specification sets at tt. At
ff_hot the fit of S1 missed its tolerance (0.052 of the rectifier's tail
against 0.03), and the bench stopped without figures.

`make calibration-sweep` ran the logic around the model with its design
values at a 500 ns step for 8,000 offsets (seed 20261) in 32 CPU-minutes on
commit bbd6d50, whose model and logic bench are those of c0b5fa9. Its
results are given in the following table. The 382 offsets beyond the DAC's
reach held code 0 or 127 and are not counted as failures.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 20 20

   * - Weights
     - Offsets
     - Carry error
     - Bound
     - Worst residual
   * - design
     - 5,000
     - 0
     - 0.500 LSB
     - 0.500 LSB
   * - draw 1, up to 0.2 unit off
     - 1,000
     - 0.297 LSB
     - 0.797 LSB
     - 0.783 LSB
   * - draw 2
     - 1,000
     - 0.169 LSB
     - 0.669 LSB
     - 0.666 LSB
   * - draw 3
     - 1,000
     - 0.343 LSB
     - 0.843 LSB
     - 0.834 LSB

No held code failed its bound.

8 Calibration logic
===================

The logic (rtl/limiter_cal.sv) is checked by bench fsm in Icarus. Its
self-checking testbench runs the logic around the chain model and a model of
the latch, and compares every search with a reference sequence built from the
same decisions. It sweeps the model's offset over the DAC range in both signs,
dense across the carries, and over three draws of the bit weights with up to
0.2 unit of error. Each held code must leave a residual within half an LSB plus
the widest carry error of its draw, and ready must rise on the 42nd clock
edge. en is released at ten phases of clk, within 50 ps of an edge on either
side among them, and dropped in the middle of a search. The reset test starts
18 copies of the logic from unknown states and fails on any unknown output
from the fall of en to 50 clocks after its release.

Bench flow takes the logic through the kit's stock OpenROAD flow with
sky130_fd_sc_hd at 100 kHz (flow/config.mk, flow/constraint.sdc) and times
the routed block with OpenSTA at the slow (ss, -40 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty one at a time, with a 5 % derate. comp is constrained
to settle within half a period of the strobe edge, en is asynchronous and
bounded to 10 % of the period into the synchroniser, and the outputs leave
10 % of the period to their analog loads. The flow's own LVS is not run,
because it fails as installed. The figures of both benches from the CI run on
commit c0b5fa9 are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - cases of the self-checking bench
     - 278
     -
   * - offsets beyond the DAC's reach (held at code 0 or 127, listed apart)
     - 14
     -
   * - worst residual of a held code
     - 0.50 LSB
     - 0.5 LSB plus carry error
   * - failed checks
     - 0
     - 0
   * - samples with an unknown output after reset
     - 0 of 13,458
     - 0
   * - routing DRC and antenna violations
     - 0
     - 0
   * - worst slack, slow Liberty (hold)
     - 0.73 ns
     - at least 0
   * - worst slack, fast Liberty (hold)
     - 0.09 ns
     - at least 0
   * - setup slack, slow and fast Liberty (en bound)
     - 999.9 ns
     - at least 0
   * - slack of the synchroniser paths, slow and fast Liberty
     - 0.79 ns and 0.23 ns
     - at least 0
   * - max slew, capacitance and fanout violations
     - 0
     - 0
   * - core area, cells without taps and fill
     - 3,363 um2, 98
     - reported

The bench keeps the flow's reports in its run folder, the synchroniser's
paths in sync_slow.rpt and sync_fast.rpt among them. The fast hold margin is
thin but repeatable. The kit's Liberty stops at 100 C and 1.60 V, so the flow
cannot time the logic at 125 C or 1.62 V.

9 Carrier detector
==================

The detector compares a copy of half the RSSI sum with a PTAT threshold and
drives cd high while the copy exceeds it. The threshold is found at start-up
against the RSSI that a DC step of k trim units gives (section 3), so a
carrier whose RSSI equals that step's trips cd. In receive a MOS capacitance
filters the node, and three threshold units drop out while cd is high, so cd
falls at a lower level than it rises. cd is valid once ready is high, because
during the offset search the threshold code is 0.

The figures below come from `signoff run signoff/limiter.toml` on commit
8b37170 (benches cd, cd_ramp and cd_noise on limiter_core with the extracted
chain and the detector's schematic). The level is the differential carrier
amplitude at 125 kHz at the pins where cd rises, found by bisection with the
detector node held under its trip. The detector's current includes its RSSI
copy.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - level at k = 4 (cd_step 0)
     - 0.702 mVpp
     - 0.728 mVpp
     - 0.899 mVpp
     - 0.497 to 0.992 mVpp
   * - level at k = 28 (cd_step 3)
     - 6.27 mVpp
     - 6.00 mVpp
     - 7.11 mVpp
     - reported
   * - hysteresis at k = 4
     - 2.41 dB
     - 2.02 dB
     - 1.85 dB
     - at least 1 dB
   * - detect, carrier at twice the level
     - 47.4 us
     - 64.8 us
     - 30.8 us
     - 100 us
   * - release, after the carrier ends
     - 27.0 us
     - 20.7 us
     - 24.1 us
     - 200 us
   * - cd in an idle window, input shorted
     - low
     - low
     - low
     - low
   * - detector current, no carrier
     - 31.4 nA
     -
     -
     - 50 nA

The crossings give 0.988 mVpp at ss and 125 C, 0.941 mVpp at ff and 1.62 V,
and 0.651 mVpp at ff, 1.62 V and -40 C, all within 3 dB of the typical
0.702 mVpp. Over the mismatch set the level spreads from 0.64 mVpp to
1.29 mVpp at tt (30 samples) and from 0.58 mVpp to 1.11 mVpp at ss_cold (16),
outside the 1.5 dB that the project holds it to (section 10). With the
chain's noise on the input, from a seeded source sized from the .noise
density (113.7 nV/rtHz at tt), the idle copy rises by 0.98 nA and its mean
over a 7.5 us trial spreads by 0.53 nA rms, so the threshold at k = 4 sits
10.3 sigma above idle, and cd stays low. The mismatch and noise figures of
this paragraph come from the CI run on commit ccc6f00, because the latch's
clear device renumbered the detector's devices and drew its samples and the
noise sequence anew. These noise figures are an estimate
from a transient, not from .noise. In the whole circuit (bench top) cd stays
low in the idle window and is high at the end of the 200 mVpp carrier at
every corner.

10 Open items
=============

The rows of the specification are met in the run of section 4, except row
dac_range_cold on one sample of the redrawn set at ss_cold. The items
that remain open are listed in signoff/pending and below.

- The chain gain still spreads over the mismatch set at every corner, with
  a sigma at the calibrated code of 1.57 dB at tt, 1.84 dB at ss_cold and
  1.48 dB at ff_hot against 1.0 dB, and 3.07 dB on a second draw at
  ss_cold. make budget puts 2.35 dB at ss_cold mostly on the bias core's
  mirror and diodes and the rail sinks (design notes, section 1.9).
- At the null plus and minus 0.75 LSB the extracted chain gives 178.6 kHz
  and 177.7 kHz at ss_cold, under the 180 kHz that leaves room for the
  spread; 2 and 4 of the 16 samples there and 1 of the 16 at ff_hot
  (32.4 kHz) fall under 160 kHz, and 10 and 13, and 4 and 2, of 100 in
  make yield.
- A stage tail keeps 214 mV at ss_cold against the 250 mV that the plan
  asks for.
- The DAC reaches 2.25 sigma of the untrimmed offset at ss_cold, against a
  goal of four, and one sample of 100 at ss_cold lies past its reach
  (make yield, section 4.5).
- The detector's level spreads over the mismatch set beyond 1.5 dB, a
  threshold trial of 7.5 us sees more than one threshold LSB of rectified
  noise, and the mismatch set redrawn by the detector's half copy has one
  sample at ss_cold past the DAC's reach (rows dac_range_cold and
  function_cold_mismatch).
- Three stretch rows are missed: the supply current (1.377 uA against
  1.2 uA), and the gain and bandwidth with the input held 0.25 mV off the
  null (43.4 dB and 111 kHz at ss_cold).
- Several margins are thin: the bleed rail's settling at ss_cold (70.3 us
  against 75 us), the pin current with en low at ff_hot (0.87 nA, from the
  junctions of the series switches), the supply current with en low at
  ff_hot (39.5 nA against 50 nA) and the fast hold slack of the logic
  (0.09 ns).
- The logic uses five of its eight state encodings and holds any other. Only
  en low resets it, hence the power-up rule in section 2.
- The noise of the clocked latch is an estimate from .noise, because ngspice
  has no periodic noise analysis and its devices are silent in transient.
