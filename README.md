# clusterd

clusterd is a filterless bridge-tied class D speaker driver for the warning
chime of an automotive instrument-cluster chip, on SKY130. It drives 0.25 W
into an 8 ohm, 40 uH speaker from the battery-derived 4.5 V to 5.5 V rail,
with every analog and power device a g5v0d10v5 transistor. A second-order
loop of two fully differential integrators drives two continuous-time
comparators, which compare the two sides of the second integrator's output
with one shared triangle carrier. Both bridge halves are modulated, so the
load sees three levels (BD modulation) and the halves switch in phase at
idle. The switching frequency is 400 kHz, set by the bench clock, and the
closed-loop gain is 4, set by res_high_po ratios.

```
 inp,inn ─mute─Rin─┬─[ ota1 ]─R2─[ ota2 ]─┬─ int2p ─[cmp A]─ drive ─ bridge ─ outn ─┐
                   │  C1          Rz,Cf,C2 └─ int2n ─[cmp B]─ drive ─ bridge ─ outp ─┤ 8 ohm + 40 uH
                   └────────── Rfb from outp, outn ──────────────────────────────────┘
 clk ─ level shifter ─ carrier (10 pF MIM, +/-8 uA from iref) ─> cmp A, cmp B
 en_bias, en_switch, en_loop, unmute ─ level shifters (held low by supply_good)
 iref ─ bias ─ every block;  vdd/2 ─ vcm_ref ─ vcm_buffer ─ vcm pin, mute return
 inp-inn ─ zero_cross ─ zc (dvdd)
```

## Results

The figures below come from one run of `bash .ci/run` on a clean clone
(commit 660f961, 8 cores; the commit after it changes only this README),
which runs `signoff run` on
`signoff/clusterd.toml` and `signoff/modulator.toml` side by side.
`signoff sim signoff/clusterd.toml BENCH --corner CORNER` repeats any one of
them. The modulator core (carrier and both comparators) is drawn, and every
bench that holds it simulates its extracted netlist (capacitance only). The
other blocks are simulated from their schematics, so the whole-amplifier rows
are mixed: schematic blocks around the extracted core. The stability row is
schematic alone.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| Output power at 1 kHz (mW) | at least 240 | 248.3 | | | | tone | extracted core |
| Closed-loop gain (V/V) | 3.92 to 4.08 | 4.006 | 3.971 | 3.990 | 4.001 | loop | extracted core |
| Switching frequency (kHz) | 396 to 404 | 400.1 | 399.9 | 400.0 | 400.0 | loop | extracted core |
| Efficiency at 2 V DC (%) | at least 80 | 90.3 | 87.2 | 91.3 | 92.2 | efficiency | extracted core |
| Idle supply current (mA) | at most 3.5 | 1.34 | | | | idle | extracted core |
| Output offset, 3 sigma of 30 samples (mV) | at most 25 | 17.4 | | | | offset | extracted core |
| int1 phase margin (deg) | at least 55 | 83.3 | 83.1 | 97.1 | 83.2 | stability | schematic |
| int2 phase margin (deg) | at least 55 | 91.5 | 91.5 | 98.6 | 91.3 | stability | schematic |
| int1 CMFB phase margin (deg) | at least 55 | 78.2 | 79.6 | 80.7 | 76.8 | stability | schematic |
| int2 CMFB phase margin (deg) | at least 55 | 74.0 | 76.0 | 77.0 | 71.9 | stability | schematic |
| vcm buffer phase margin (deg) | at least 55 | 84.0 | 85.3 | 84.6 | 82.7 | stability | schematic |
| Carrier centring phase margin (deg) | at least 55 | 65.8 | 67.8 | 63.0 | 64.4 | carrier_loop | extracted core |
| Carrier start from en_bias (us) | at most 20 | 13.5 | 18.5 | 13.5 | 11.0 | startup | extracted core |
| Output with en_bias low (mV, own row) | at most 10 | 0.0003 | 0.0004 | 0.0003 | 0.0004 | enable_guard | extracted core |
| Core switching frequency (kHz), outa / outb | 396 to 404 | 400.1 / 400.0 | 400.0 / 399.7 | 400.2 / 400.0 | 400.0 / 400.0 | core (modulator) | extracted core |

The drawn core passes Magic's and KLayout's DRC with no error and matches its
schematic in LVS; it measures 270.6 by 287.1 um (77,807 um2).

![Drawn modulator core](doc/modulator_layout.png)

The layout plot is made by `make layout-png`. THD+N, PSRR, the model's
agreement with the transistors and the idle noise belong to the loop model,
which is not built yet, and neither is the sequencer. Everything that is not
built or not met stands in `signoff/pending` with its reason.

### Recorded runs

Runs too long for CI are make targets whose output is kept in `results/`,
failures too.

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at eight crossings of the ranges (`crossings/crossings.toml`) | `results/crossings/` |
| `make power-up` | dvdd 50 us late, vdd late with every enable high, and a vdd dip to 3 V, at four corners | `results/power_up/` |
| `make psrr` | the whole amplifier at tt with 200 mVpp of 1 kHz ripple, ten mismatch samples | `results/psrr_tt.txt` |
| `make thd` | the 1 kHz tone at tt and ss_hot with a 2 ns maximum step | `results/thd.txt` |
| `make loop-gain` | the switching loop's gain by injection at tt, ss_hot and ff_cold | `results/loop_gain.txt` |
| `make block-NAME` | one block bench at four corners | `results/blocks/` |

Figures of the recorded runs:

- Crossings: every row that a crossing bench carries is met at all eight
  crossings (gain 3.957 to 4.023 in the loop bench at a 20 ns step). The
  dead_time bench runs at its 100 ps step at every crossing: dead time 0.61
  to 1.30 ns with no overlap, and at most 5.63 V from gate to channel (see
  signoff/pending). The loop, stability, ota1_ac, ota2_ac, enable_guard,
  bridge_ron and dead_time records were rerun after the output snubber and
  the smaller C2;
  the other crossing records are from the circuit before them, whose blocks
  those two changes do not touch.
- Power-up (extracted core): with dvdd 50 us late, or vdd late with every
  enable high, both outputs stay within 5 uV of vss once vdd passes 2 V, and
  within 0.5 mV while vdd falls from 200 ns after supply_ready drops. Below
  2 V no device can turn on and both outputs float together to at most
  0.14 V, held down by the output snubbers (0.67 V before them).
  supply_ready rises at 3.51 V at tt (2.78 V at ss_hot, 4.12 V at
  ss_cold, 3.90 V at ff_cold) and falls at 2.86 V at tt (1.38 V at ss_hot,
  3.57 V at ss_cold, 3.37 V at ff_cold). In the dip to 3 V it falls at tt,
  ss_cold and ff_cold, and the bridge is held at vss until it rises again; at
  ss_hot it stays high and the amplifier keeps switching through the dip.
- PSRR (`make psrr`, tt, 200 mVpp at 1 kHz, three periods under a Hann
  taper): 83.2 to 101.6 dB over ten samples, 78.5 dB at 3 sigma. Every
  sample is within 6 dB of its own measurement floor (86 to 93 dB) or below
  it, so these are lower bounds. The small-signal
  `ota1_psrr` bench predicts 77.7 dB at 3 sigma over 30 samples
  (`signoff sim signoff/clusterd.toml ota1_psrr --corner tt --samples 30`).
- THD at 1 kHz and 0.25 W on transistors (`make thd`, speaker current, 2 ns
  step, two periods, no ripple): THD+N 0.018 % at tt and 0.024 % at ss_hot,
  odd harmonics -78 to -104 dBc from H3 to H19; 0.0235 % at ss_hot with a
  1 ns step over one period. This meets the goal of half the specification's
  limit at ss_hot; the design notes record the three attempts, and the last
  one's cost in outer-loop phase margin.
- Loop gain (`make loop-gain`, injection between each bridge output and its
  feedback tap): crossover 171 kHz with 57.3 deg of phase margin at tt,
  116 kHz and 68.1 deg at ss_hot, 241 kHz and 49.7 deg at ff_cold; 31.3,
  24.1 and 38.0 dB of loop gain at 15 kHz.

![Carrier, second integrator and bridge outputs at tt](doc/waves_tt.png)

The plot shows two switching periods at tt with a 0.25 V DC input (bench
`waves`, made by `make plot`).

## Quick start

The machine image carries ngspice, xschem, the SKY130 PDK under
`$PDK_ROOT` and the `signoff` command. Run the whole amplifier at typical
and print its figures:

```
make amp
```

Pass the tests, as CI does:

```
bash .ci/run
```

`make amp` runs the loop, efficiency and idle benches at tt in about
three minutes each. `.ci/run` netlists every leaf cell, draws the modulator
core (`make layout`), runs the tests in `tests/` (the known-answer tests of
the bench measures, and those of the THD and PSRR scripts), prints the open
items and runs `signoff run` on each configuration in `signoff/` side by side.
On this machine (8 cores) it took 12 minutes (11 min 40 s at commit 660f961,
with `HOME` an empty folder), most of it the 1 ms tone run and the offset
samples.

## Sign-off

The project needs `signoff`, the team's sign-off command, which judges the
benches against the locked limits in `signoff/clusterd.limits.toml`. Only a
last line of SIGNOFF PASS is signed off. While rows stand in
`signoff/pending`, the verdict is SIGNOFF OPEN, which CI accepts, and a
SIGNOFF FAIL or ERROR fails CI.

## Pins of clusterd_amp

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V | analog and bridge rail |
| dvdd | supply | 1.62 to 1.98 V | logic rail of the control inputs and of zc |
| inp, inn | input | common mode at vcm | differential input, 0.5 V peak for 0.25 W |
| vcm | output | vdd/2 | buffered reference for the input source |
| iref | input | 10 uA into the pin | sets every bias current and the carrier amplitude |
| clk | input | dvdd | 400 kHz, 50 % duty |
| en_bias, en_switch, en_loop, unmute | input | dvdd | active high, low is safe |
| zc | output | dvdd | high while inp is above inn |
| supply_ready | output | dvdd | high while vdd is above its threshold (rising 3.5 V, falling 2.9 V at tt in `make power-up`), low while vdd is absent |
| outp, outn | output | 0 to vdd | bridge outputs to the speaker |

The bridge is held at vss until dvdd, iref and vdd above the supply_ready
threshold are all present, and en_switch reaches the drivers only while
en_bias is high. Raise en_bias first and allow 20 us for the carrier to
centre. Then
raise en_switch and en_loop together with unmute low, and raise unmute once
the loop has settled. The benches use 10 us, 30 us and 35 us from the start
of the supply ramp.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE above them: integrators, modulator, clusterd_loop and clusterd_amp |
| `layout/` | the Magic script that draws the modulator core |
| `crossings/` | the configuration of the crossing corners, which CI does not run |
| `benches/` | ngspice decks of the whole amplifier, the stability bench and the block benches (`benches/blocks/`) |
| `signoff/` | the sign-off configurations of the amplifier and the drawn core, the locked limits and the open items |
| `results/` | recorded runs (block benches, crossings, power-up, PSRR, THD, loop gain) |
| `doc/` | design review, design notes and plots |
| `scripts/` | the THD, PSRR-summary and loop-gain scripts, and the plot scripts |
| `tests/` | tests of the bench measures and scripts, their circuits in `tests/cases/`, and the planted faults in `tests/faults/` |

The THD script needs numpy and the waveform plot matplotlib (`pip install -r requirements.txt`); the layout plot runs with `$PYTHON_EXE`, which has the klayout module.
