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

Every figure below is on the schematic (no block is drawn yet), from the
whole amplifier on transistors, except the stability bench, which holds the
integrators and the vcm buffer with their loads. The figures come from one
`signoff run signoff/clusterd.toml` (through `bash .ci/run`) on this
machine, and `signoff sim signoff/clusterd.toml BENCH --corner CORNER`
repeats any one of them.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Output power at 1 kHz (mW) | at least 240 | 248.4 | | | | tone |
| Closed-loop gain (V/V) | 3.92 to 4.08 | 4.010 | 3.989 | 4.017 | 4.014 | loop |
| Switching frequency (kHz) | 396 to 404 | 400.0 | 400.1 | 400.1 | 400.0 | loop |
| Efficiency at 2 V DC (%) | at least 80 | 90.4 | 87.3 | 91.4 | 92.3 | efficiency |
| Idle supply current (mA) | at most 3.5 | 1.18 | | | | idle |
| Output offset, 3 sigma of 30 samples (mV) | at most 25 | 14.2 | | | | offset |
| int1 phase margin (deg) | at least 55 | 84.9 | 84.7 | 98.9 | 84.8 | stability |
| int2 phase margin (deg) | at least 55 | 91.0 | 91.1 | 98.2 | 90.8 | stability |
| int1 CMFB phase margin (deg) | at least 55 | 78.4 | 79.8 | 80.9 | 76.9 | stability |
| int2 CMFB phase margin (deg) | at least 55 | 74.0 | 76.0 | 77.0 | 71.9 | stability |
| vcm buffer phase margin (deg) | at least 55 | 84.0 | 85.3 | 84.6 | 82.7 | stability |
| vcm ripple while switching (mVpp) | | 3.2 | 3.0 | 1.6 | 4.3 | loop (printed, no row) |

THD+N, PSRR, the model's agreement with the transistors and the idle noise
belong to the loop model, which is not built yet. The sequencer, the drawn
modulator core and the datasheet are not built yet either. Everything that is
not built or not met stands in `signoff/pending` with its reason.

The power-up run with dvdd 50 us after vdd (`make power-up`, tt) keeps both
outputs within 2.4 uV of vss once vdd passes 2 V, with no difference between
them. Below 2 V no device can turn on, and both outputs float together to at
most 0.58 V. The record is in `results/power_up_tt.txt`.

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
three minutes each. `.ci/run` netlists every leaf cell, runs the known-answer
tests of the bench measures (`python3 tests/test_measures.py`), prints the
open items and runs `signoff run` on each configuration in `signoff/`. On this
machine (8 cores) it took about 26 minutes, most of it the 1 ms tone run,
which takes about 25 to 31 minutes on one core.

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
| outp, outn | output | 0 to vdd | bridge outputs to the speaker |

Raise en_bias first and allow about 20 us for the carrier to centre. Then
raise en_switch and en_loop together with unmute low, and raise unmute once
the loop has settled. The benches use 10 us, 30 us and 35 us from the start
of the supply ramp.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE above them: integrators, modulator, clusterd_amp |
| `benches/` | ngspice decks of the whole amplifier, the stability bench and the block benches (`benches/blocks/`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `results/` | recorded block-bench and power-up runs (`make block-NAME`, `make power-up`) |
| `doc/` | design review, design notes and plots |
| `scripts/` | the plot script |
| `tests/` | known-answer tests of the bench measures, with their circuits in `tests/cases/` |

The plot script needs numpy and matplotlib (`pip install -r requirements.txt`).
