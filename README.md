# hoist-limiter

A self-calibrating limiting amplifier and RSSI for the 125 kHz ASK wake-up
receiver of a tire pressure monitor, on SKY130, from 1.62 V to 1.98 V and
-40 C to 125 C, at about 1 uA. A PTAT constant-gm bias runs six weak-inversion
gain stages and seven rectifiers, so the stage clipping levels and the rectifier
range track each other and the RSSI, read as a ratio to the bias unit current,
stays flat over temperature. At enable a successive-approximation search sets a
7-bit trim DAC at the first stage output while the chain input is shorted to a
local common mode. There is no continuous offset loop and no large filter
capacitor, and the code is then held while the receiver listens.

## 1 Block diagram

The signal path, the trim and the RSSI sum are shown below.

```
 inp,inn --[ series gates ]--+--[ shunt gates to vcm_cal ]            iref <-- bias (PTAT, start-up)
                             |
                             +--> S1 (12 units) --> S2 (6) --> S3 (2) --> S4 --> S5 --> S6 --+--> outp,outn
                             |       ^ trim DAC, 7 bit + half LSB                           |
                             R0      R1           R2          R3        R4     R5     R6   StrongARM --> comp
                             |       |            |           |         |      |      |
                             +-------+------------+-----------+---------+------+------+--> rssi (sum)

 en, clk --> calibration logic (SystemVerilog, co-simulated) --> trim[6:0], cal, strobe, ready
```

The blocks are given in the following table.

| Block | File | Function |
|---|---|---|
| bias | design/bias.spice | beta multiplier, K = 8, start-up, enable, iref copy, vcm_cal |
| gain_stage | design/gain_stage.spice | unit stage, NMOS pair, PMOS diode loads with two-part bleeds |
| rectifier | design/rectifier.spice | unbalanced-pair full-wave rectifier into the RSSI sum |
| chain | design/chain.spice | six stages of 12, 6, 2, 1, 1 and 1 units, seven rectifiers, bleed rail |
| offset_dac | design/offset_dac.spice | 7-bit PMOS unit-array current-steering DAC into the S1 outputs, half-LSB cell |
| strongarm | design/strongarm.spice | clocked latch with SR output |
| input_switch | design/input_switch.spice | series gates from the pins, shunt gates to vcm_cal |
| limiter_core | design/limiter_core.spice | analog top |
| limiter | design/limiter.spice | analog top with the logic in co-simulation and its buffers |
| limiter_cal | rtl/limiter_cal.sv | calibration state machine with reset synchroniser |

## 2 Results

The figures below come from one run of `signoff run signoff/limiter.toml`, on
the schematic with estimated wire loads and no extracted layout. Each names its
bench. The typical column is the tt corner (1.8 V, 27 C); the worst column
takes tt, ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), or the 30-sample
mismatch set at tt where it says so.

| Figure | Typical | Worst | Limit | Bench, source |
|---|---|---|---|---|
| whole circuit calibrates and responds (works) | 1 | 1 | 1 | top, schematic |
| residual offset after calibration | 0.079 mV | 0.094 mV (ff_hot) | 0.25 mV | top, schematic |
| residual offset, mismatch set | | 0.131 mV (sample 12) | 0.25 mV | top, schematic |
| residual offset, 10 mVpp carrier during calibration | 0.079 mV | | 0.25 mV | top_carrier, schematic |
| enable to ready | 355 us | 355 us | 500 us | top, schematic |
| supply current, receive mode | 1.022 uA | | 1.8 uA | top, schematic |
| untrimmed offset, sigma of the mismatch set | 0.97 mV | | reported | range, schematic |
| DAC reach over untrimmed offset, mismatch set | | 3.79 (ss_cold, sample 28) | at least 1 | range, schematic |
| gain at 125 kHz, calibrated code | 54.2 dB | 54.2 dB (tt) | 50 dB | ac, schematic |
| upper -3 dB frequency, calibrated code | 268 kHz | 196 kHz (ss_cold) | 160 kHz | ac, schematic |
| input noise density at 125 kHz | 132 nV/rtHz | 146 nV/rtHz (ff_hot) | 150 nV/rtHz | noise, schematic |
| decision spread, estimated from .noise | 81 uV | 94 uV (ff_hot) | reported | noise, schematic |
| RSSI over PTAT unit current, 10 mVpp | 4.91 | 5.5 % from typical | 15 % | rssi, schematic |
| bias start-up (started) | 1 | 1 | 1 | bias, schematic |
| DAC full-scale settling to 1 % | 72 us | 90 us (ss_cold) | half the 200 us wait | bias, schematic |

The real-number model, the logic's self-checking bench and flow, and the chain
layout are not built yet, so the run ends SIGNOFF OPEN with those items in
signoff/pending.

## 3 Set-up and use

The machine needs ngspice, Icarus Verilog, make, Python 3 with venv, the SKY130
kit under PDK_ROOT and the sign-off command `signoff`. The project needs
`signoff` as a tool: it runs the benches at every corner and judges each figure
against the specification. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is listed in
signoff/pending.

On a fresh machine two commands do the whole set-up. The first runs the main
job, the whole-circuit calibration and receive run at typical, and prints its
figures. The second runs the tests.

```
make typical
make test
```

Both build the logic and a Python environment in build/ first. Other targets
are `make bench BENCH=ac CORNER=ss_cold` for one bench at one corner and
`make signoff` for the whole sign-off run, which takes about 20 minutes on
8 cores.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| design | one SPICE subcircuit a block |
| rtl | calibration logic and its co-simulation wrapper |
| benches | ngspice decks, one a figure group |
| measure | Python measurements of the whole-circuit run |
| tests | pytest tests of the measurements, inputs in tests/cases |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
