# hoist-limiter

A self-calibrating limiting amplifier and RSSI for the 125 kHz ASK wake-up
receiver of a tire pressure monitor, on SKY130, from 1.62 V to 1.98 V and
-40 C to 125 C, at about 1 uA. A PTAT constant-gm bias runs six weak-inversion
gain stages and eight rectifiers, so the stage clipping levels and the rectifier
range track each other and the RSSI, read as a ratio to the bias unit current,
stays flat over temperature. The diode loads are shunted by bleeds from one rail
that a PMOS Widlar source sets, so each diode keeps a current that follows its
own slope factor and the stage gain holds near 3 over process, supply and
temperature. The bleeds and the rail's replicas are long W=2 L=16 copies and
the rail runs from twelve unit sinks, so that the errors common to all six
stages stay small. At enable a successive-approximation search sets a
redundant 7-bit trim DAC at the first stage output while the chain input is
disconnected from the pins and tied to their own common mode. There is no continuous offset loop and no large filter
capacitor, and the code is then held while the receiver listens. A carrier
detector then has its threshold searched against the RSSI that a DC step of
k trim LSB gives, so cd rises at a carrier level that follows the trim DAC's
own step rather than the chain gain.

## 1 Block diagram

The signal path, the trim and the RSSI sum are shown below.

```
 inp,inn --[ series gates ]--+--[ shunt gates to the pins' average ]  iref <-- bias (PTAT, start-up)
                             |
                             +--> S1 (16 units) --> S2 (6) --> S3 (2) --> S4 --> S5 --> S6 --+--> outp,outn
                             |       ^ trim DAC, 7 bit + half LSB                           |
                          R0,R0B     R1           R2          R3        R4     R5     R6   StrongARM --> comp
                             |       |            |           |         |      |      |
                             +-------+------------+-----------+---------+------+------+--> rssi (sum)
                                                                                             |
                                         thr[5:0], cdfast, strobe --> carrier detect <-- half copy --> cd

 en, clk, cd_step[1:0] --> calibration logic (SystemVerilog, co-simulated)
                             --> trim[6:0], thr[5:0], cal, half, cdfast, strobe, ready
```

The blocks are given in the following table.

| Block | File | Function |
|---|---|---|
| bias | design/bias.spice | beta multiplier, K = 16, start-up, enable, iref copy |
| gain_stage | design/gain_stage.spice | unit stage, NMOS pair, PMOS diode loads with bleeds from the rail vbl |
| rectifier | design/rectifier.spice | unbalanced-pair full-wave rectifier into the RSSI sum |
| chain | design/chain.spice | six stages of 16, 6, 2, 1, 1 and 1 units, eight rectifiers, Widlar bleed rail; drawn in layout/chain.tcl |
| offset_dac | design/offset_dac.spice | 7-bit PMOS unit-array DAC, weights 56, 28, 16, 8, 4, 2, 1, half-LSB cell on its own control |
| carrier_detect | design/carrier_detect.spice | RSSI half copy against a 6-bit PTAT threshold DAC, auto-zeroed search comparison, receive filter, current hysteresis, cd driver |
| strongarm | design/strongarm.spice | clocked latch with SR hold, which en low clears to comp low |
| input_switch | design/input_switch.spice | series gates from the pins, shunt gates to the pins' average (1 MOhm a side), both gated by en |
| limiter_core | design/limiter_core.spice | analog top |
| limiter | design/limiter.spice | analog top with the logic in co-simulation and its buffers |
| limiter_cal | rtl/limiter_cal.sv | calibration state machine with reset synchroniser, offset and threshold searches |
| chain_model | model/chain_model.sv | real-number model of the chain, fitted from block runs by bench model |
| carrier_detect_model | model/carrier_detect_model.sv | real-number model of the detector, design values |

## 2 Results

The figures below come from one run of `signoff run signoff/limiter.toml` on
commit 8b37170, made in the working tree on 8 cores, and the chain's from
`signoff run signoff/chain.toml` on the same circuits. The three en-low
rows come from `signoff sim` on commit e2f1144, one bench at one corner a
run, since en low now clears the latch's hold stage. The device that it
took renumbers the detector's devices, which draws the detector's mismatch
samples and the noise sequence of bench cd_noise anew, so those two rows
come from the CI run on commit ccc6f00. `.ci/run` on a fresh clone of
commit 06fe48f with an empty HOME took 40 min 47 s of wall time and
298 CPU-minutes (293.9 user, 4.1 system) on 8 cores, over the aim of
30 minutes and 200 CPU-minutes (signoff/pending, ci_budget).
Every bench simulates the chain's extracted layout (capacitance only) with
the other blocks as schematics with estimated wire loads. The typical column
is the tt corner (1.8 V, 27 C). The worst column takes tt, ss_cold (1.62 V,
-40 C, resistor high) and ff_hot (1.98 V, 125 C, resistor low), or a
mismatch set where it says so (30 samples at tt, 16 for bench ac and cd at
ss_cold and ff_hot, 8 for bench top at ss_cold). The detector's half copy
added a device to the extracted chain, which renumbers its devices and so
draws the mismatch set anew (design notes, section 1.11). The chain ends
SIGNOFF PASS. The limiter is not signed off: every failure is listed in
signoff/pending, row dac_range_cold of the specification among them. The
datasheet, doc/datasheet.rst, gives every figure with its conditions.

| Figure | Typical | Worst | Limit | Bench |
|---|---|---|---|---|
| whole circuit calibrates and responds (works) | 1 | 1 | 1 | top |
| residual offset after calibration | 0.018 mV | 0.018 mV (tt) | 0.25 mV | top |
| residual offset, mismatch set | | 0.073 mV | 0.25 mV | top |
| residual offset, 10 mVpp carrier during calibration | 0.018 mV | | 0.25 mV | top_carrier |
| enable to ready, with the threshold search | 382.5 us | 382.5 us | 500 us (project row 400 us) | top |
| supply current, receive mode, with the detector | 1.377 uA | | 1.8 uA (project row 1.4 uA, stretch 1.2 uA missed) | top |
| cd in the idle window, cd at the end of a 200 mVpp carrier | low, high | low, high | low, high | top |
| untrimmed offset, sigma of the mismatch set | 1.21 mV | 1.20 mV (ss_cold) | reported | range |
| DAC reach over untrimmed offset, mismatch set at ss_cold | | 0.98 (sample 6) | at least 1 (pending) | range |
| DAC reach over untrimmed offset sigma at ss_cold | | 2.69 mV over 1.20 mV (2.25) | 4 (pending) | range |
| whole circuit works, 8 samples at ss_cold | | 7 of 8 (sample 6 holds a rail code) | 1 (pending) | top |
| gain at 125 kHz, calibrated code | 56.4 dB | 56.4 dB (tt) | 50 dB | ac |
| upper -3 dB frequency, calibrated code | 230 kHz | 185 kHz (ss_cold) | 160 kHz (project row 180 kHz at ss_cold) | ac |
| bandwidth at the null plus or minus 0.75 LSB, nominal | 221 kHz | 178.0 kHz (ss_cold) | 160 kHz (project row 180 kHz, pending) | ac |
| gain, calibrated code, mismatch sets | 52.0 to 62.1 dB | 51.8 dB (ss_cold) | 50 dB | ac |
| bandwidth, calibrated code, mismatch sets | 206 kHz at least | 166 kHz (ss_cold) | 160 kHz | ac |
| gain sigma, mismatch sets | 2.55 dB | 2.81 dB (ss_cold), 2.03 dB (ff_hot) | 1.0 dB (pending) | ac |
| bandwidth at plus or minus 0.75 LSB, mismatch sets | | 73.1 kHz (ff_hot, sample 13) | 160 kHz (pending) | ac |
| input noise density at 125 kHz | 114 nV/rtHz | 122 nV/rtHz (ff_hot) | 150 nV/rtHz | noise |
| noise density, ss at 125 C with the resistor high | | 141 nV/rtHz | 150 nV/rtHz | noise |
| RSSI over PTAT unit current, 10 mVpp | 5.43 | 7.8 % from typical | 15 % | rssi |
| search recovery before the strobe | 8.5 us | 14.1 us (ss_cold) | 20 us | recovery |
| pin current with en low | 0.006 nA | 0.87 nA (ff_hot) | 1 nA | enoff |
| supply current with en low | 0.89 nA | 39.5 nA (ff_hot) | 50 nA | enoff |
| analog core supply current with en low after a latch decision | 0.85 nA | 15.7 nA (ff_hot) | 50 nA | enoff_latched |
| bleed rail and DAC full scale settling to 1 % | 61 us, 37 us | 70 us, 45 us (ss_cold) | half the 140 us wait | bias |
| stage tail headroom at ss_cold | | 214 mV | 250 mV (pending) | bias |
| detection level at k = 4 | 0.702 mVpp | 0.988 mVpp (ss at 125 C) | within 3 dB of typical | cd |
| detection level at k = 4, mismatch sets | 0.64 to 1.29 mVpp | 0.58 to 1.11 mVpp (ss_cold) | within 1.5 dB (pending) | cd |
| detection level at k = 28 | 6.27 mVpp | 7.11 mVpp (ff_hot) | reported | cd |
| hysteresis, detect time, release time | 2.41 dB, 47 us, 27 us | 1.85 dB (ff_hot), 65 us (ss_cold), 27 us | 1 dB, 100 us, 200 us | cd_ramp |
| detector current, RSSI copy included | 31.4 nA | | 50 nA | cd_ramp |
| threshold margin over idle in noise sigmas (estimate) | 10.3 | | 6 | cd_noise |
| failed checks of the logic bench, unknown outputs after reset | 0, 0 | | 0 | fsm |
| routing violations, worst slack slow and fast (5 % derate) | 0 | 0.74 ns and 0.09 ns (hold) | 0, at least 0 | flow |

Bench model did not give figures in this run, because the Python that ran it
lacked scipy, which the project's environment installs. Its last figures are
0.68 dB of log-conformity error and 0.99 dB of agreement (CI on 6ad6eee).

The crossings that the locked corners express with `at` settings are rows of
the same run: ss at 125 C gives 53.8 dB, 222 kHz and 141 nV/rtHz, ff at 1.62 V
gives 53.8 dB, 283 kHz and 128 nV/rtHz, and ff at 1.62 V and -40 C gives
57.7 dB, 236 kHz and 92 nV/rtHz. The crossings of the resistor against the
transistors were run by `make crossings` on commit 88f9004, also with the
extracted chain (SIGNOFF PASS, the same figures as on 6ad6eee), and are given
in the following table.

| Crossing | Gain at 125 kHz | Upper -3 dB | Noise at 125 kHz | RSSI ratio |
|---|---|---|---|---|
| tt, 1.8 V, 125 C, resistor high | 55.7 dB | 218 kHz | 139 nV/rtHz | 5.53 |
| ff, 1.98 V, 125 C, resistor high | 57.6 dB | 213 kHz | 138 nV/rtHz | 5.76 |
| ss, 1.62 V, -40 C, resistor low | 57.4 dB | 242 kHz | 91 nV/rtHz | 5.03 |

`make yield` ran bench ac and range over 100 samples at ss_cold and ff_hot
and bench top over 30 at ss_cold, on commit 88f9004 with the extracted chain
(the datasheet, section 4.5, gives its table). Every one of the 30 top samples
at ss_cold calibrated and responded, with 0.068 mV of residual at most. Over
100 samples the gain sigma is 2.29 dB at ss_cold and 1.72 dB at ff_hot; one
sample at ss_cold (73) lies past the DAC's reach (cover 0.93 against 1, code
0 held with 0.178 mV left, 49.5 dB and 106 kHz), which is what the four-sigma
reach goal guards against; and 10 and 13 samples at ss_cold, 4 and 2 at
ff_hot, fall under 160 kHz at plus and minus 0.75 LSB.

The chain is drawn in layout/chain.tcl, 22,926 um2 (17,105 um2 before its
bleeds grew to L=16), and `signoff run signoff/chain.toml` gives zero DRC
errors, an LVS match and, on its own extracted netlist with the input nulled,
54.4 dB (tt) and 184 kHz (ss_cold) at worst. The plot is
doc/chain_layout.png.

Open items stand in signoff/pending. The chain gain still spreads over the
mismatch set at every corner, because the bias core, the bleed rail and the
Widlar reference set every stage's diode current at once (gain_spread,
design notes section 1.9). Long bleed copies, a doubled rail and a larger K
in the bias core narrowed it, and calibrating at the pins' own common mode
removed the residuals that starved the late stages at ss_cold. The gain
sigma rows, the bandwidth at plus or minus 0.75 LSB (at ss_cold nominal, and
over the sets at ss_cold and ff_hot), the tail headroom at ss_cold and the
four-sigma DAC reach (three more attempts, design notes section 1.10) are
listed there.

## 3 Set-up and use

The machine needs ngspice, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD
with OpenSTA, Yosys, OpenROAD-flow-scripts under FLOW_HOME, make, Python 3
with venv, the SKY130 kit under PDK_ROOT and the sign-off command `signoff`. The project needs `signoff` as a tool: it runs the benches at every
corner, checks the drawn chain (DRC, LVS, extraction) and judges each figure
against the specification. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending.

On a fresh machine two commands do the whole set-up. The first runs the main
job, the whole-circuit calibration and receive run at typical with the
extracted chain, and prints its figures. The second runs the tests.

```
make typical
make test
```

Both first build the logic, the chain's layout and a Python environment in
build/. Other targets are listed below.

| Target | What it does |
|---|---|
| `make bench BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make signoff` | `signoff run` on signoff/chain.toml and signoff/limiter.toml |
| `make crossings` | benches ac, noise and rssi at the resistor-against-transistor crossings (sweeps/crossings.toml), outside CI |
| `make budget` | the chain gain's slope against a gate source on each device group, the input null's slope against one side of each pair, and the mismatch budgets of gain and offset (sweeps/budget.toml), outside CI |
| `make yield` | benches ac and range over 100 samples at ss_cold and ff_hot and top over 30 at ss_cold, outside CI |
| `make layout` | the chain's GDS in build/layout |
| `make layout-png` | doc/chain_layout.png from that GDS |
| `make flow` | the calibration logic through the OpenROAD flow into build/flow |
| `make plots` | the datasheet's plots in doc/, from runs into build/plots (`make plots-only` redraws) |
| `make calibration-sweep` | the logic around the model over 8,000 offsets and four DAC weight draws, outside CI |
| `make model-corners` | the model bench at tt, ss_cold and ff_hot, outside CI |

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| design | one SPICE subcircuit a block |
| layout | Magic Tcl script of the chain and its plot script |
| rtl | calibration logic and its co-simulation wrapper |
| model | real-number SystemVerilog model of the chain |
| flow | OpenROAD flow settings, constraints and timing script of the logic |
| benches | ngspice decks, one a figure group, and the SystemVerilog testbenches |
| measure | Python measurements, the model fit and the bench runners |
| tests | pytest tests of the measurements (inputs in tests/cases) and planted faults (tests/faults) |
| signoff | sign-off configurations, the locked limits and the pending list |
| sweeps | configurations run by make targets outside CI |
| doc | datasheet, design review, design notes, plots and their script |
