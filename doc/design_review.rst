Design review
=============

The plan was reviewed before circuit design by reviewers who had only the
specification and the plan, and a second review of the plan added cases 10 to
12. A review of the first cut, which read its netlists and results and ran the
whole amplifier at crossings, with supply ripple and with a 2 ns step, added
cases 13 to 19. Each row gives the failing case, its severity, what changed and
the run that now covers it. The figures in cases 1 to 12 are the reviewers'
hand calculations from the plan; those in cases 13 to 19 come from the
reviewers' transistor runs, which are not part of the project. A case whose
figure is still unmet is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An unbuffered vcm divider (125 kOhm) takes the bridge's in-phase square
       wave back through Rfb and Rin, so vcm carries 0.2 to 0.4 Vpp. Through the
       CMFB references this moves both comparator inputs against the carrier and
       can close an unstable common-mode loop.
     - blocks the specification
     - CMFB references and the carrier centre use the filtered vcm_ref. The vcm
       pin and the mute return come from vcm_buffer (under 600 ohm to 400 kHz).
       The carrier is on each comparator's non-inverting input.
     - ``stability`` bench (vcm_buffer_pm_deg); ``loop`` bench prints
       vcm_ripple_mvpp
   * - 2
     - Dead-time error in filterless BD is a square wave of 2 td fsw vdd whose
       harmonics fall as 1/n while the loop gain falls as 1/f2. With a 60 kHz
       crossover the THD reaches 0.11 % at ss_hot with 10 ns.
     - blocks the specification
     - Crossover near 100 kHz with the zero near 30 kHz, and gate-sensing
       non-overlap for 2 to 6 ns of dead time at every corner.
     - ``dead_time`` block bench at every corner (make block-dead_time); the
       model's thdn row at every corner, which takes the bridge edges against
       load current from the ``bridge_edges`` bench (0.0138 to 0.0227 %,
       make model)
   * - 3
     - With dvdd absent while vdd ramps, the level shifters settle by mismatch
       and one bridge half can sit high with the other low, putting up to 3.3 W
       of DC into the speaker.
     - blocks the specification
     - supply_good, in the vdd domain, holds every level-shifter output low
       until dvdd and the bias reference are present.
     - ``power_up`` bench, make power-up (tt, recorded in results/)
   * - 4
     - A hard mute on a clock edge steps the output by up to 2 V at the peak of
       a full-scale tone.
     - blocks the specification
     - zero_cross reports input crossings so that unmute changes at a crossing.
     - ``seq_bench`` row (the sequencer's testbench checks each wait, its
       timeout and the order of the edges); make enable-mute records the
       largest filtered output step at each transition
   * - 5
     - Switching with the integrators held in reset leaves the loop open, so
       the speaker first takes the integrators' offsets times the PWM gain.
     - costs margin
     - The reset is en_loop, raised on the same clock edge as en_switch with
       the input still muted.
     - ``seq_bench`` row (en_switch and en_loop rise on one edge, unmute
       after the settling wait); make enable-mute
   * - 6
     - ota2 in unity feedback sees a feedback pole from R2 parallel Rz against
       its input capacitance, leaving 23 to 30 deg of phase margin.
     - likely to miss a row
     - Cf bypasses Rz with Rz Cf at least R2 Cin, and ota2 has a small input
       pair.
     - ``stability`` bench (int2_pm_deg) at every corner
   * - 7
     - Three 25 us levels in 100 us cannot settle (17 % overshoot, 38 us to
       0.5 % at ss_hot), so the gain reads 6 to 12 % high.
     - likely to miss a row
     - Two levels, each averaged from at least 25 us after its step.
     - ``loop`` bench (gain_vv) at every corner
   * - 8
     - A 200 um2 input pair alone uses the 4 mV offset budget of ota1.
     - costs margin
     - ota1 input devices of at least 400 um2 and NMOS loads of at least
       200 um2, output budget 15 mV.
     - ``offset`` bench, 30 samples at tt
   * - 9
     - The plan claimed that both pulse centres stay on the carrier peaks. The
       integrator ripple shifts each crossing by a signal-dependent amount
       (about 34 ns at 2 V DC).
     - wrong claim
     - The design keeps two comparators and measures the remaining phase
       error instead of claiming it away.
     - the model prints the largest pulse-centre shift against the carrier
       peak (pulse_shift_ns, 28 to 38 ns, make model), and the datasheet
       compares the modulator with the published one
   * - 10
     - The sequencer sees neither vdd nor the bias. With dvdd, clk and en up
       and vdd at 0 V it steps through its states, times out and unmutes, and
       a late or dipping vdd then releases every control at once.
     - blocks the specification
     - supply_good must also report at dvdd level, low while vdd is absent or
       low, and the sequencer must stay in its off state while it is low.
     - supply_ready is built, and ``power_up_vdd`` and ``power_up_dip``
       (make power-up) print its thresholds; the ``seq_bench`` row drops
       supply_ready in every state and the ``seq_reset`` row resets from
       unknown states
   * - 11
     - Disable waits for a zero crossing with no timeout, so a silent or DC
       input never shuts the amplifier down.
     - blocks the specification
     - Every zero-crossing wait (unmute, disable, mute request) ends at the
       10 ms timeout, and a mute request drops only unmute.
     - ``seq_bench`` row: zc held low and held high through each wait, so
       that the 10 ms timeout ends it, and mute_req in every state
   * - 12
     - With matched halves the model has no supply-to-differential path, so
       its PSRR passes by symmetry while ota1's offset can move with the
       supply by enough to miss 65 dB.
     - likely to miss a row
     - A fixed-seed mismatch bench of ota1 with its resistor network and a
       tracking vcm must measure the supply-to-differential conversion, and
       the model must use its 3 sigma value.
     - ``ota1_psrr`` block bench (30 fixed-seed samples), which the model's
       psrr row runs at each corner (75.0 to 77.7 dB, make model); the
       planted fault rin_string_short.patch
   * - 13
     - With en_bias low every bias line is cut and both comparator outputs
       float, while en_switch high lets the drivers follow them. Opposite
       states put the supply across the speaker.
     - blocks the specification
     - enable_gate, in the vdd domain, passes en_switch to both drivers only
       while en_bias is high.
     - own row ``enable_guard`` at every corner (en_bias low, en_switch and
       en_loop high, a DC input): both outputs stay within 10 mV of vss
   * - 14
     - The carrier's centring loop is second order and its margin came from a
       scratch run; its self-biased cascode bias starts through a leak and was
       shown only from an initial condition near the final state.
     - likely to miss a row
     - The loop gain is measured by current injection at the carrier node,
       with both comparators and the drawn wiring as load. The start is run
       from a cold supply ramp with the real bias, level shifters and
       vcm_ref, and no initial condition.
     - ``carrier_loop`` and ``startup`` rows at every corner, on the
       extracted core; make crossings
   * - 15
     - Supply rejection with mismatch at tt fell to 53 to 78 dB over fixed-seed
       samples, so the 3 sigma figure misses 65 dB.
     - misses a row
     - The ``ota1_psrr`` bench found the resistor ratio between the sides
       dominant, not ota1: the bridge's idle average moves with the supply
       unlike vcm, and the ratio mismatch converts the difference. Rin and Rfb
       are now 16 units a side.
     - ``ota1_psrr`` (30 samples, 3 sigma prediction 77.7 dB); ``make psrr``
       (whole amplifier, ten samples, recorded): 78.5 dB at 3 sigma, a lower
       bound set by the measure's floor; the model's psrr row, 77.7 dB at tt
       and 75.0 dB at ss_hot (make model)
   * - 16
     - THD at 1 kHz and 0.25 W has flat odd harmonics near -80 dBc and a
       burst at each load-current zero crossing, scaling with the dead time;
       0.049 % at ss_hot with a 2 ns step reaches the limit.
     - misses a row
     - The delay elements of the gate driver are removed, so the dead time is
       what the gate sensing gives (0.041 % at ss_hot). Integrator2's C2 is
       then cut from 20 to 12 units a side, which raises the loop gain at the
       harmonics by 3 to 5 dB.
     - ``dead_time`` bench at every corner and crossing; ``make thd`` (tt and
       ss_hot, 2 ns step, recorded): 0.018 % at tt and 0.024 % at ss_hot,
       within the goal of half the limit; 0.0235 % at ss_hot with a 1 ns
       step; the model's thdn row, 0.0176 % at tt and 0.0227 % at ss_hot,
       within 6.3 % of make thd (make thd-agreement)
   * - 17
     - At ff_cold and 5.5 V the outputs go 1.4 V past the rails for 2 to 3 ns
       per edge and gp rises 0.8 V above vdd.
     - costs margin
     - The ``dead_time`` bench prints the largest gate-source and
       drain-source voltages of the bridge and final driver devices and the
       injected charge per edge. A 40 pF MIM snubber on each output slows
       the current-driven edge that lifted gp.
     - ``dead_time`` bench at every corner (make block-dead_time) and
       crossing (make crossing-dead_time): gp rises at most 0.33 V past vdd
       (0.8 V before the snubber). At 5.5 V the device that is on still sees
       5.63 V from gate to channel while it carries the load current in
       reverse, above the kit's 5.5 V, which stands in ``signoff/pending``
   * - 18
     - No bench measures the outer switching loop, and a 5 kHz tone showed
       less suppression of its third harmonic than the plan's loop gain at
       15 kHz implies.
     - likely to miss a row
     - The loop gain is measured by a differential injection between each
       bridge output and its feedback tap, one frequency a run.
     - ``make loop-gain`` (tt, ss_hot and ff_cold, recorded): crossover 171,
       116 and 241 kHz with 57.3, 68.1 and 49.7 deg of phase margin, with
       integrator2's C2 at 12 units (167, 111 and 240 kHz and 66.8, 75.7 and
       57.3 deg at 20 units)
   * - 19
     - The gain spreads from 3.96 to 4.04 over the crossings.
     - costs margin
     - Traced to the solver's edge-timing error at a 20 ns step over eight
       switching periods; with a 2 ns step the same runs agree within 0.2 %.
       The kit's res_high_po model has no voltage coefficient.
     - design notes (gain spread over the crossings); make crossings (loop)

The longest CI runs are the tone and the overload benches, which are listed
first. The 30 offset samples are whole-amplifier runs of 55.5 us each.

Review of the built specification
---------------------------------

The design that met every row of the specification was reviewed by reading
its netlists, benches, scripts, records and documents, by a clean-clone CI
run, and by a scratch copy of the loop model with the parameters of its
record. Cases 20 to 29 came of it. The three power-stage cases (20, 24 and
28) are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At ff_cold and 5.5 V the bridge and final-driver devices see up to
       about 5.8 V across the gate in the whole amplifier, above the kit's
       5.5 V, because the device that is on carries the freewheeling current
       in reverse.
     - reliability
     - Not built yet: gate rails clamped to about 5.0 V from the opposite
       rail for the bridge gates, the pre-drivers and the sensing devices.
     - ``signoff/pending`` (gate_overstress)
   * - 21
     - The ``stability`` bench preset each phase to 999, so a loop that never
       crossed 0 dB printed a margin of 99 deg and passed.
     - a check that passes when it cannot measure
     - Each margin is printed only when its crossover was found, so the row
       fails.
     - ``tests/test_measures.py`` with ``tests/cases/stability_known.cir``
       (known margins, and a loop that never crosses 0 dB)
   * - 22
     - The outer loop crossed over at 241 kHz at ff_cold with 49.7 deg; the
       injection points included 200 kHz, the loop was measured at idle only,
       and ``scripts/loop_gain.py`` kept failed and stale runs.
     - costs margin
     - R2 at four units with Rz at three lowers the gain above the zero and
       the crossover (design notes, three attempts); the injection avoids
       200 kHz, runs at idle and with 0.5 V DC, fails on any missing or failed
       point and reads only its own runs.
     - ``make loop-gain`` at tt, ss_hot and ff_cold; the model's
       outer_loop_phase_margin row at every corner; ``tests/test_loop_gain.py``
   * - 23
     - The loop is conditionally stable and neither integrator is clamped,
       and no bench overdrove the input.
     - not shown at every corner
     - Overload benches with a clipping tone and with a full-range DC input.
       Both integrators wound up to their rails, so each output is now
       clamped into its own summing node past its level, and the DC input's
       low-frequency error is taken against an ideal release across a copy of
       the speaker (design notes). A blocker in series with each clamp
       removes the second DC state that the clamps first allowed.
     - ``overload`` and ``overload_dc`` rows at every corner;
       ``tests/test_overload.py``
   * - 24
     - With en_bias low the comparators' output stages float, no figure gives
       the shutdown current, and the vcm_ref divider alone draws 8.5 to
       11 uA.
     - costs margin
     - Not built yet: gated pull-downs, a divider of four times the
       resistance, the carrier's start leak gated.
     - ``signoff/pending`` (shutdown)
   * - 25
     - The design notes, the datasheet and ``signoff/pending`` put the
       residual THD+N on the modulator's phase error.
     - wrong claim
     - The model's study options (half-pulse and ideal modulators, C1
       doubled, 800 kHz) show that it is the second integrator's ripple
       intermodulating with the carrier; the documents are corrected and no
       half-pulse stage is built.
     - ``make modulator-study`` (recorded)
   * - 26
     - The model's PSRR equals the ``ota1_psrr`` bench's 3-sigma conversion by
       construction, and the documents called it a model figure without
       saying so.
     - unclear claim
     - The model prints the loop's own rejection (psrr_loop_db) beside it, and
       the documents say what sets each. The planted Rin fault is aimed at
       the ``ota1_psrr`` bench's own row.
     - the ``model`` bench's figures; ota1_supply_rejection row
   * - 27
     - Records were missing or older than the code, the waveform plot came
       from the first cut, and several datasheet figures disagreed with their
       records or named no run.
     - documents
     - The model, agreement, curves, THD comparison, loop gain, THD and
       modulator study records are rerun on the circuit with R2 at four units
       and committed, the plot is made again, and each figure names its run.
       The crossings (other than the carrier loop's), power-up, whole-amplifier
       PSRR and enable-and-mute records predate that change and the
       integrator clamps, and the README says so.
     - the records in ``results/``
   * - 28
     - In every resting state the 6 mm NMOS is fully on, so an output shorted
       to vdd draws about 3 A, and there is no over-current protection.
     - blocks use in a vehicle
     - Not built yet: all four bridge devices off at rest, an over-current
       latch per half, and the sequencer's fault state with a retry.
     - ``signoff/pending`` (short_protection)
   * - 29
     - On a fresh clone ``make amp`` stopped at once, because it did not build
       the drawn core, and the README gave three to seven minutes where the
       loop bench took about 20.
     - a new user's first step fails
     - Every simulating target builds the netlists and the drawn core, and
       ``make amp`` runs its three benches side by side, in 2 minutes on a
       fresh clone.
     - ``make amp`` on a fresh clone (README)

