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
closed-loop gain is 4, set by res_high_po ratios. A soft-start sequencer in
SystemVerilog turns the chip's requests (en, mute_req) into the four analog
controls, changing the mute at input zero crossings so that the speaker
hears no click.

The datasheet, `doc/datasheet.rst`, is the user guide: pins, operating
conditions, the electrical characteristics at every corner, the power-up and
mute sequence, typical curves, and how the design departs from the published
one behind it.

```
 inp,inn ─mute─Rin─┬─[ ota1 ]─R2─[ ota2 ]─┬─ int2p ─[cmp A]─ drive ─ bridge ─ outn ─┐
                   │  C1          Rz,Cf,C2 └─ int2n ─[cmp B]─ drive ─ bridge ─ outp ─┤ 8 ohm + 40 uH
                   └────────── Rfb from outp, outn ──────────────────────────────────┘
 clk ─ level shifter ─ carrier (10 pF MIM, +/-8 uA from iref) ─> cmp A, cmp B
 en, mute_req, rst_n, zc, supply_ready ─ sequencer (dvdd) ─ buf_2 ─ level shifters
   ─ en_bias, en_switch, en_loop, unmute (held low by supply_good)
 iref ─ bias ─ every block;  vdd/2 ─ vcm_ref ─ vcm_buffer ─ vcm pin, mute return
 inp-inn ─ zero_cross ─ zc (dvdd)
 vdd string ─ clamp_reference ─ output clamps of both integrators, into their summing nodes
```

## Results

The figures below come from one run of `bash .ci/run` on a clean clone
(commit fe6b5b1, 8 cores; the commits after it change only the documents), which runs `signoff run` on
`signoff/clusterd.toml` and `signoff/modulator.toml` side by side.
`signoff sim signoff/clusterd.toml BENCH --corner CORNER` repeats any one of
them. The modulator core (carrier and both comparators) is drawn, and every
bench that holds it simulates its extracted netlist (capacitance only). The
other blocks are simulated from their schematics, so the whole-amplifier rows
are mixed: schematic blocks around the extracted core. The tone and loop
benches run clusterd, with its sequencer in Icarus, from the supply ramp. The
stability and ota1_psrr rows are schematic alone, and the model rows come
from the loop model (`model/`), which runs the block benches that give its
parameters at the same corner. In that run the amplifier's configuration
ended with SIGNOFF OPEN, because the own row of the DC overdrive's
low-frequency error is missed by 0.09 mV at ss_hot (it stands in
`signoff/pending`), and the drawn core's with SIGNOFF PASS.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| Output power at 1 kHz (mW) | at least 240 | 248.4 | | | | tone, clusterd from power-up | extracted core |
| Closed-loop gain (V/V) | 3.92 to 4.08 | 4.002 | 3.979 | 3.993 | 3.984 | loop, clusterd from power-up | extracted core |
| Switching frequency (kHz) | 396 to 404 | 400.0 | 399.8 | 400.0 | 400.1 | loop, clusterd from power-up | extracted core |
| Efficiency at 2 V DC (%) | at least 80 | 90.3 | 87.2 | 91.3 | 92.1 | efficiency | extracted core |
| Idle supply current (mA) | at most 3.5 | 1.36 | | | | idle | extracted core |
| Output offset, 3 sigma of 30 samples (mV) | at most 25 | 11.7 | | | | offset | extracted core |
| THD+N, 1 kHz, 0.25 W, 200 mVpp ripple (%) | at most 0.05 | 0.0192 | 0.0248 | 0.0229 | 0.0151 | model | model |
| PSRR at 1 kHz, 200 mVpp, 3 sigma (dB) | at least 65 | 77.9 | 75.6 | 73.2 | 72.0 | model (the ota1_psrr conversion) | model |
| ota1 supply rejection, each of 30 samples (dB, own row) | at least 65 | 82.1 | | | | ota1_psrr | schematic |
| Model against transistors, 100 mV step (% RMS) | at most 3 | 0.65 | 0.60 | 0.67 | 0.55 | agreement | model and extracted core |
| Outer-loop phase margin (deg, own row) | at least 55 | 62.2 | 63.7 | 63.1 | 58.5 | model | model |
| THD+N, stretch (%) | at most 0.01 | 0.0192 | 0.0248 | 0.0229 | 0.0151 | model | model, missed |
| Idle noise, A-weighted, stretch (uV) | at most 40 | 22.5 | 28.2 | 20.6 | 18.4 | model | estimate from .noise |
| int1 phase margin (deg) | at least 55 | 83.2 | 83.0 | 97.0 | 83.2 | stability | schematic |
| int2 phase margin (deg) | at least 55 | 89.6 | 89.6 | 97.2 | 89.4 | stability | schematic |
| int1 CMFB phase margin (deg) | at least 55 | 78.2 | 79.6 | 80.7 | 76.8 | stability | schematic |
| int2 CMFB phase margin (deg) | at least 55 | 74.1 | 76.0 | 77.1 | 71.9 | stability | schematic |
| vcm buffer phase margin (deg) | at least 55 | 84.0 | 85.3 | 84.6 | 82.7 | stability | schematic |
| Carrier centring phase margin (deg) | at least 55 | 66.1 | 68.2 | 62.8 | 65.1 | carrier_loop | extracted core |
| Carrier start from en_bias (us) | at most 20 | 13.5 | 18.5 | 13.5 | 11.0 | startup | extracted core |
| Output with en_bias low (mV, own row) | at most 10 | 0.0003 | 0.0004 | 0.0003 | 0.0004 | enable_guard | extracted core |
| Recovery after a clipping tone (us, own row) | at most 1000 | 23.2 | 28.2 | 25.8 | 19.1 | overload | extracted core |
| Output below 500 Hz after it (mV, own row) | at most 20 | 2.29 | 6.49 | 5.52 | 1.00 | overload | extracted core |
| Recovery after a full-range DC input (us, own row) | at most 1000 | 30.0 | 39.0 | 36.3 | 32.6 | overload_dc | extracted core |
| Output below 500 Hz after it (mV, own row) | at most 20 | 16.5 | 20.1 | 17.9 | 13.2 | overload_dc | extracted core, against an ideal release, missed |
| Sequencer testbench failures | 0 | 0 | | | | seq_bench | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | | | seq_reset | RTL in Icarus |
| Sequencer routing violations | 0 | 0 | | | | seq_flow | sky130hd, stock flow |
| Sequencer worst slack, slow / fast corner (ns) | at least 0 | 0.151 / 0.086 | | | | seq_flow | sky130hd, 5 % derate |

The overload bench drives one period of a 5 kHz tone at three times the
0.25 W input level (1.5 V peak differential) and then the 0.25 W tone at
1 kHz from the zero crossing that ends it; the design notes give the reason
for the 5 kHz period in place of 1 ms at 1 kHz. Recovery is the time after
the drop until the 10 us average of the speaker voltage stays within 1 % of
the ideal output's envelope (20 mV of idle for the DC input). Each
integrator output is clamped into its own summing node once it passes its
level (vdd/2 +/- 0.14 vdd for the first, vdd/2 +/- 0.155 vdd for the second,
just past the carrier's peaks), so neither integrator winds up to its rail.
A blocker in series with each clamp keeps a clamp from pulling its summing
node more than about 0.5 V past vcm.
The low-frequency figure after the DC input is taken against an ideal release
to zero across a copy of the speaker, because the speaker's own L/R decay of
5 us alone reads 24 to 31 mV through the 500 Hz filter; the figure with that
decay is printed beside it (`lowfreq_with_load_mv`, 42.7 to 43.8 mV).

The offset is the average of the differential output over four periods at
idle, less the part that the first integrator's capacitor change over the same
window accounts for, because at idle a differential pulse comes only every few
periods (design notes).

All four planted faults are caught: a sixteenth of ota2's Miller capacitance
(int2 phase margin), a missing via in the drawn core's carrier jog (LVS), one
input-resistor string of the first integrator a unit short (the `ota1_psrr`
bench's own row, ota1_supply_rejection, whose conversion the model's PSRR
takes), and a disable that drops en_switch on the same edge as unmute (the
sequencer's testbench).

The drawn core passes Magic's and KLayout's DRC with no error and matches its
schematic in LVS; it measures 270.6 by 287.1 um, and signoff gives its area
as 77,807 um2 (modulator.area_um2).

![Drawn modulator core](doc/modulator_layout.png)

The layout plot is made by `make layout-png`. Everything that is not met or
not built stands in `signoff/pending` with its reason: the stretch THD+N of
0.01 %, the low-frequency error after a full-range DC input at ss_hot, the
bridge's gate-to-channel voltage at 5.5 V, the shutdown state and the
short-circuit protection.

The model's PSRR is set by the first integrator's supply conversion, which
the model takes from the `ota1_psrr` bench at 3 sigma over 30 fixed-seed
samples. The switching loop alone adds nothing measurable: without that
conversion the model's idle output holds no 1 kHz at all, and psrr_loop_db
prints its floor of 200 dB.

### Recorded runs

Runs too long for CI are make targets whose output is kept in `results/`,
failures too.

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at eight crossings of the ranges (`crossings/crossings.toml`) | `results/crossings/` |
| `make power-up` | dvdd 50 us late, vdd late with every enable high, and a vdd dip to 3 V, at four corners | `results/power_up/` |
| `make psrr` | the whole amplifier at tt with 200 mVpp of 1 kHz ripple, ten mismatch samples | `results/psrr_tt.txt` |
| `make thd` | one period of the 1 kHz tone at tt and ss_hot with a 2 ns maximum step | `results/thd.txt` |
| `make thd-halving` | the same period at ss_hot with a 1 ns step | `results/thd_fine.txt` |
| `make model` | the loop model at four corners, with the parameters that it measured | `results/model.txt` |
| `make agreement` | the model against the transistors for a 100 mV step at four corners | `results/agreement.txt` |
| `make thd-agreement` | the model's THD+N against that of `make thd` at tt and its worst corner | `results/thd_agreement.txt` |
| `make modulator-study` | the model with ideal, half-pulse, doubled-C1 and 800 kHz modulators at ss_hot and tt | `results/modulator_study.txt` |
| `make enable-mute` | enable, mute, release and disable in mid-tone at tt, with the sequencer and with hard switching | `results/enable_mute.txt` |
| `make curves` | the datasheet's curves at tt (model THD+N and spectrum, efficiency, PSRR against frequency) | `results/curves.txt` and `doc/*.png` |
| `make sequencer`, `make flow` | the sequencer's testbench and reset test, and the stock OpenROAD flow | printed |
| `make loop-gain` | the switching loop's gain by injection at tt, ss_hot and ff_cold, at idle and with 0.5 V DC | `results/loop_gain.txt` |
| `make block-NAME` | one block bench at four corners | `results/blocks/` |

The record of `make thd` comes from today's circuit with the integrator
clamps, before the blockers in series with them were added. The records of `make model`, `make agreement`, `make thd-agreement`,
`make modulator-study`, `make curves` and `make loop-gain` come from the
circuit with R2 at four units, before the clamps were added; the model has no
clamps, and CI reruns the model and the agreement on today's circuit. The
records of `make crossings`
(except the carrier loop's, rerun with its one-run bench), `make power-up`,
`make psrr` and `make enable-mute` were made before the second integrator's R2
went from three to four units and C2 from 12 to 13 units, and before the
integrator clamps, and were not rerun; `make thd-halving` was not rerun
either, so no record of it is kept.

Figures of the recorded runs:

- Loop gain (`make loop-gain`, injection between each bridge output and its
  feedback tap, at 1 to 240 kHz clear of 200 kHz):

  | Corner | Crossover, idle (kHz) | Margin, idle (deg) | Crossover, 0.5 V DC (kHz) | Margin, 0.5 V DC (deg) | Gain at 15 kHz, idle (dB) |
  |---|---|---|---|---|---|
  | tt | 118.5 | 64.4 | 82.9 | 59.4 | 26.2 |
  | ss_hot | 80.5 | 64.4 | 62.5 | 61.8 | 20.8 |
  | ff_cold | 171.9 | 58.7 | 106.9 | 58.6 | 33.0 |

  The loop model measures its own loop by the same injection at idle
  (`make model`): 112.7 kHz and 62.2 deg at tt, 77.8 kHz and 63.8 deg at
  ss_hot, 87.3 kHz and 63.1 deg at ss_cold, and 163.2 kHz and 58.4 deg at
  ff_cold. Both tables, point by point, are in `results/loop_gain.txt` and
  `results/model.txt`.
- THD at 1 kHz and 0.25 W on transistors (`make thd`, speaker current, 2 ns
  step, one period after 0.1 ms, no ripple): THD+N 0.0200 % at tt and
  0.0265 % at ss_hot with the integrator clamps (before their blockers were
  added), against 0.0203 and 0.0267 % without them, odd harmonics -77 to -104 dBc from H3 to H19. Before the
  outer-loop change it was 0.018 and 0.024 %; the design notes record the
  trade.
- Loop model (`make model`): THD+N at 1 kHz and 0.25 W with 200 mVpp of
  217 Hz ripple is 0.0192 % at tt, 0.0249 % at ss_hot, 0.0229 % at ss_cold
  and 0.0151 % at ff_cold; PSRR at 1 kHz is 77.7, 75.0, 70.9 and 71.8 dB;
  the idle noise estimate is 22.5, 28.2, 20.6 and 18.4 uV A-weighted. Its
  THD+N reads 4.1 % under the transistors' at tt and 6.3 % under at ss_hot,
  its worst corner (`make thd-agreement`).
- Agreement (`make agreement`): the model's switching-averaged step differs
  from the transistors' by 0.57, 0.59, 0.69 and 0.62 % RMS of the step at tt,
  ss_hot, ss_cold and ff_cold.
- Modulator study (`make modulator-study`): at ss_hot, two comparators with
  ideal delays, edges and on-resistance give 0.0207 % and a pulse-centre shift
  of 23.5 ns, a half-pulse modulator with no shift 0.0215 %, the ideal loop
  with C1 doubled 0.0220 % with half the shift, and the ideal loop at 800 kHz
  0.0086 %. The residual THD+N is the second integrator's ripple
  intermodulating with the carrier, not the pulse-centre shift, so a lower
  ripple at the comparators, or a higher switching frequency, is what the
  stretch row needs.
- Crossings (circuit before the outer-loop change): every row that a crossing
  bench carries is met at all eight crossings (gain 3.957 to 4.023 in the loop
  bench at a 20 ns step). The dead_time bench runs at its 100 ps step at every
  crossing: dead time 0.61 to 1.30 ns with no overlap, and at most 5.63 V from
  gate to channel (see signoff/pending).
- Power-up (extracted core, circuit before the outer-loop change): with dvdd
  50 us late, or vdd late with every enable high, both outputs stay within
  5 uV of vss once vdd passes 2 V, and within 0.505 mV while vdd falls from
  200 ns after supply_ready drops. Below 2 V no device can turn on and both
  outputs float together to at most 0.14 V, held down by the output
  snubbers. supply_ready rises at 3.51 V at tt (2.78 V at ss_hot, 4.12 V at
  ss_cold, 3.90 V at ff_cold) and falls at 2.86 V at tt (1.38 V at ss_hot,
  3.57 V at ss_cold, 3.37 V at ff_cold). In the dip to 3 V it falls at tt,
  ss_cold and ff_cold, and the bridge is held at vss until it rises again; at
  ss_hot it stays high and the amplifier keeps switching through the dip.
- PSRR (`make psrr`, circuit before the outer-loop change, tt, 200 mVpp at
  1 kHz, three periods under a Hann taper): 83.2 to 101.6 dB over ten
  samples, 78.5 dB at 3 sigma, each sample within 6 dB of its own
  measurement floor or below it, so these are lower bounds.
- Enable and mute (`make enable-mute`, circuit before the outer-loop change,
  tt, 1 kHz at 0.5 V peak, requests at tone peaks): the largest change of the
  20 kHz-filtered output over one clock period is 36.2 mV at enable, 32.5 mV
  at mute, 36.2 mV at release and 33.1 mV at disable with the sequencer,
  against 155.9, 315.5, 316.1 and 288.4 mV when the controls switch at the
  requests. The tone alone changes by 31.4 mV per period at its zero
  crossings, which is the floor of this figure.

![Carrier, second integrator and bridge outputs at tt](doc/waves_tt.png)

The plot shows two switching periods at tt with a 0.25 V DC input (bench
`waves`, made by `make plot` on today's circuit).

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

`make amp` builds the netlists and draws the modulator core if they are
missing, then runs the loop, efficiency and idle benches at tt side by side,
each on its own core. On a fresh clone at commit c75c0a5 with an empty `HOME`,
`make amp` took 2 minutes of wall time on this machine (3.5 CPU-minutes),
netlisting and drawing included.

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy and
numba for the model), netlists every leaf cell, compiles the sequencer for
co-simulation, draws the modulator core (`make layout`), runs the tests in
`tests/` (the known-answer tests of the bench measures, of the loop-gain and
overload measures, of the model's THD+N, PSRR, step, injection and study
measures, of the noise weighting and of the click measure), prints the open
items and runs `signoff run` on each configuration in `signoff/` side by side,
the amplifier's on every core (`nproc`).

On this machine (8 cores), with `HOME` an empty folder, a clean-clone run at
commit fe6b5b1 exited 0 in 16 min 33 s and used 116 CPU-minutes (user and
system time of `.ci/run` and every process under it, from `/usr/bin/time`).
No single run took more than 10 minutes. On a 2-core machine the same work
comes to about an hour. By bench, from the run folders' times (wall time of
each run, with 9 runs on 8 cores, so they add up to more than the CPU time):

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| agreement | 4 | 23.7 | 6.3 |
| overload | 4 | 16.6 | 4.2 |
| offset | 30 | 15.2 | 0.6 |
| model | 4 | 15.0 | 5.8 |
| loop | 4 | 14.6 | 3.7 |
| tone | 1 | 9.3 | 9.3 |
| overload_dc | 4 | 9.2 | 2.4 |
| efficiency | 4 | 4.4 | 1.1 |
| carrier_loop | 4 | 3.2 | 0.9 |
| the rest | 46 | 7.6 | 1.7 |

An earlier run at commit f14b198, before the offset, carrier-loop and step
benches were shortened, took 42 min 0 s and 303 minutes by the same count of
run-folder times. The design notes give each shortened bench's check against
its longer form.

## Sign-off

The project needs `signoff`, the team's sign-off command, which judges the
benches against the locked limits in `signoff/clusterd.limits.toml` and the
project's own rows in `signoff/clusterd.toml`. Only a last line of SIGNOFF
PASS is signed off. A failing row listed in `signoff/pending` gives SIGNOFF
OPEN, which CI accepts, and a SIGNOFF FAIL or ERROR fails CI. At commit
fe6b5b1 every locked row was met, the drawn core's configuration ended with
SIGNOFF PASS, and the amplifier's with SIGNOFF OPEN on its own row of the DC
overdrive's low-frequency error (20.09 mV at ss_hot against 20 mV).
`signoff/pending` also holds the stretch THD+N, the bridge's gate-to-channel
voltage at 5.5 V, and the shutdown state and short-circuit protection that are
not built yet.

## Pins of clusterd

clusterd is clusterd_amp with the soft-start sequencer. The sequencer runs
from dvdd on clk and drives clusterd_amp's four controls through the kit's
sky130_fd_sc_hd__buf_2 cells. In the benches its RTL runs in Icarus through
ngspice's d_cosim, compiled by `make netlist` into
`build/sequencer/clusterd_sequencer.vvp`.

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V | analog and bridge rail |
| dvdd | supply | 1.62 to 1.98 V | logic rail of the sequencer, its buffers and the level-shifter inputs |
| inp, inn | input | common mode at vcm | differential input, 0.5 V peak for 0.25 W |
| vcm | output | vdd/2 | buffered reference for the input source |
| iref | input | 10 uA into the pin | sets every bias current and the carrier amplitude |
| clk | input | dvdd | 400 kHz, 50 % duty, for the carrier and the sequencer |
| en | input | dvdd | high to play, low to stop |
| mute_req | input | dvdd | high to mute while enabled |
| rst_n | input | dvdd | low resets the sequencer and holds every control low |
| outp, outn | output | 0 to vdd | bridge outputs to the speaker |

The loop, tone and enable/mute benches run clusterd from the supply ramp with
rst_n high and en raised at the start; the other whole-amplifier benches drive
clusterd_amp's controls at 10, 30 and 35 us.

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
en_bias is high. If you drive clusterd_amp from your own logic, raise
en_bias first and allow 20 us for the carrier to centre, then raise en_switch
and en_loop together with unmute low, and raise unmute at an input zero
crossing once the loop has settled. The clusterd_amp benches use 10 us, 30 us
and 35 us from the start of the supply ramp.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE above them: integrators, modulator, clusterd_loop, clusterd_amp and clusterd |
| `rtl/` | the soft-start sequencer in SystemVerilog |
| `flow/` | the sequencer's design files for the stock OpenROAD flow |
| `model/` | the loop model, its block-bench runner, its THD+N, PSRR, step and outer-loop margin measures, the noise weighting and the modulator study |
| `layout/` | the Magic script that draws the modulator core |
| `crossings/` | the configuration of the crossing corners, which CI does not run |
| `benches/` | ngspice decks of the whole amplifier, the stability bench and the block benches (`benches/blocks/`) |
| `signoff/` | the sign-off configurations of the amplifier and the drawn core, the locked limits and the open items |
| `results/` | recorded runs (block benches, crossings, power-up, PSRR, THD, loop gain, model, agreement, enable and mute, curves) |
| `doc/` | datasheet, design review, design notes and plots |
| `scripts/` | the THD, click, overload, PSRR-summary, loop-gain and THD-comparison scripts, the sequencer's simulation and flow scripts, and the plot scripts |
| `tests/` | tests of the bench measures, scripts and model measures, their circuits in `tests/cases/`, the sequencer's testbench and reset test in `tests/sequencer/`, and the planted faults in `tests/faults/` |

The model needs numpy, scipy and numba, and the plots matplotlib (`pip install -r requirements.txt`); the layout plot runs with `$PYTHON_EXE`, which has the klayout module.
