clusterd class D speaker driver
===============================

clusterd drives the warning-chime speaker of an automotive instrument-cluster
chip. It is a filterless bridge-tied class D amplifier on SKY130 that delivers
0.25 W into an 8 ohm, 40 uH speaker from the battery-derived 4.5 V to 5.5 V
rail, with every analog and power device a g5v0d10v5 transistor. You give it a
differential input referred to its vcm pin, a 400 kHz clock, a 10 uA reference
current and two requests (en and mute_req). The soft-start sequencer inside
turns the requests into the analog controls, so that the speaker hears no
click when the amplifier starts, mutes or stops.

A second-order loop of two fully differential integrators drives two
continuous-time comparators. Each comparator compares one side of the second
integrator's output with one shared triangle carrier, so both bridge halves are
modulated and switch in phase at idle, and the speaker sees three levels (BD
modulation). The closed-loop gain is 4, set by ratios of res_high_po units.

Block diagram
-------------

::

  inp,inn -mute-Rin-+-[ ota1 ]-R2-[ ota2 ]-+- int2p -[cmp A]- driver - bridge - outn -+
                    |   C1        Rz,Cf,C2 +- int2n -[cmp B]- driver - bridge - outp -+ 8 ohm + 40 uH
                    +---------- Rfb from outp, outn ------------------------------------+
  clk - level shifter - carrier (10 pF MIM, +/-8 uA from iref) -> cmp A, cmp B
  en, mute_req, rst_n, zc, supply_ready -> sequencer (dvdd) -> buffers -> level shifters
      -> en_bias, en_switch, en_loop, unmute (held low by supply_good)
  iref - bias - every block;  vdd/2 - vcm_ref - vcm_buffer - vcm pin, mute return
  inp-inn - zero_cross - zc
  vdd string - clamp_reference - output clamps of both integrators, into their summing nodes

Each integrator output is clamped into the summing node of its own
capacitor once it passes its level, vdd/2 +/- 0.14 vdd for the first
integrator and vdd/2 +/- 0.155 vdd for the second, just past the carrier's
peaks. The clamps are off in normal operation, and after an overload they keep
both integrators from winding up, so the output returns within 40 us of the
input coming back into range (``overload`` and ``overload_dc`` benches at
every corner).

The carrier and both comparators form the modulator core, which is drawn in
Magic with common-centroid comparator inputs. Every figure below that comes
from a transistor run of the whole amplifier uses the core's extracted netlist
(capacitance only) with the other blocks as schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 54

   * - Pin
     - Direction
     - Level
     - Use
   * - vdd, vss
     - supply
     - 4.5 to 5.5 V
     - analog and bridge rail
   * - dvdd
     - supply
     - 1.62 to 1.98 V
     - logic rail of the sequencer, its output buffers and the level-shifter
       inputs
   * - inp, inn
     - input
     - common mode at vcm
     - differential input, 0.5 V peak for 0.25 W
   * - vcm
     - output
     - vdd/2
     - buffered reference for the input source
   * - iref
     - input
     - 10 uA into the pin
     - sets every bias current and the carrier amplitude
   * - clk
     - input
     - dvdd
     - 400 kHz, 50 % duty
   * - en
     - input
     - dvdd
     - high to play, low to stop
   * - mute_req
     - input
     - dvdd
     - high to mute while enabled
   * - rst_n
     - input
     - dvdd
     - low resets the sequencer and holds every control low
   * - outp, outn
     - output
     - 0 to vdd
     - bridge outputs to the speaker

The analog top clusterd_amp is also delivered. It has the same analog pins
and takes the four controls (en_bias, en_switch, en_loop, unmute) directly,
and it gives zc and supply_ready to your own logic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Benches use
   * - vdd
     - 4.5 to 5.5 V
     - 20 mOhm source, 1 uF at the pins
   * - dvdd
     - 1.62 to 1.98 V
     - 1 ohm source
   * - Temperature
     - -40 to 125 C
     -
   * - Speaker
     - 8 ohm in series with 40 uH
     -
   * - clk
     - 400 kHz, 50 % duty
     - 100 ohm source, 5 ns edges
   * - iref
     - 10 uA
     - 1 kOhm source
   * - Input source
     - referred to vcm
     - 100 ohm each side

The corners of the tables are tt (5.0 V, 27 C), ss_hot (4.5 V, 125 C, high
resistors and capacitors), ss_cold (4.5 V, -40 C, high) and ff_cold (5.5 V,
-40 C, low).

Electrical characteristics
--------------------------

Each figure names the bench that made it, at the corner of its column. The
``model`` rows come from the loop model, which takes its parameters from
block benches at the same corner. Figures without a make target come from
the CI run of ``bash .ci/run`` at commit fe6b5b1, and ``signoff sim signoff/clusterd.toml BENCH --corner CORNER``
repeats any of them.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 22

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench and netlist
   * - Output power at 1 kHz, 0.5 V peak input (mW)
     - at least 240
     - 248.4
     -
     -
     -
     - ``tone``, clusterd from power-up, extracted core
   * - Closed-loop gain (V/V)
     - 3.92 to 4.08
     - 4.002
     - 3.979
     - 3.993
     - 3.984
     - ``loop``, clusterd from power-up, extracted core
   * - Switching frequency (kHz)
     - 396 to 404
     - 400.0
     - 399.8
     - 400.0
     - 400.1
     - ``loop``, extracted core
   * - Efficiency, 2 V DC across the load (%)
     - at least 80
     - 90.3
     - 87.2
     - 91.3
     - 92.1
     - ``efficiency``, extracted core
   * - Idle supply current at 5 V (mA)
     - at most 3.5
     - 1.36
     -
     -
     -
     - ``idle``, extracted core
   * - Output offset, 3 sigma of 30 samples (mV)
     - at most 25
     - 11.7
     -
     -
     -
     - ``offset``, extracted core
   * - THD+N, 1 kHz, 0.25 W, 200 mVpp ripple at 217 Hz (%)
     - at most 0.05
     - 0.0192
     - 0.0248
     - 0.0229
     - 0.0151
     - ``model``
   * - THD+N, 1 kHz, 0.25 W, no ripple (%)
     -
     - 0.0200
     - 0.0265
     -
     -
     - ``make thd``, 2 ns step, one period, extracted core
   * - PSRR, 1 kHz, 200 mVpp, 3 sigma (dB)
     - at least 65
     - 77.9
     - 75.6
     - 73.2
     - 72.0
     - ``model``, set by the ``ota1_psrr`` conversion
   * - PSRR, 1 kHz, 200 mVpp, 3 sigma of 10 samples (dB)
     -
     - 78.5
     -
     -
     -
     - ``make psrr``, extracted core, lower bound, before the last loop change
   * - Idle output noise, A-weighted (uV)
     - at most 40 (stretch)
     - 22.5
     - 28.2
     - 20.6
     - 18.4
     - ``model``, estimate from .noise
   * - Model against transistors, 100 mV step (% RMS)
     - at most 3
     - 0.65
     - 0.60
     - 0.67
     - 0.55
     - ``agreement``, extracted core
   * - int1 OTA phase margin (deg)
     - at least 55
     - 83.2
     - 83.0
     - 97.0
     - 83.2
     - ``stability``, schematic
   * - int2 OTA phase margin (deg)
     - at least 55
     - 89.6
     - 89.6
     - 97.2
     - 89.4
     - ``stability``, schematic
   * - int1 CMFB phase margin (deg)
     - at least 55
     - 78.2
     - 79.6
     - 80.7
     - 76.8
     - ``stability``, schematic
   * - int2 CMFB phase margin (deg)
     - at least 55
     - 74.1
     - 76.0
     - 77.1
     - 71.9
     - ``stability``, schematic
   * - vcm buffer phase margin (deg)
     - at least 55
     - 84.0
     - 85.3
     - 84.6
     - 82.7
     - ``stability``, schematic
   * - Carrier centring phase margin (deg)
     - at least 55
     - 66.1
     - 68.2
     - 62.8
     - 65.1
     - ``carrier_loop``, extracted core
   * - Carrier start from en_bias (us)
     - at most 20
     - 13.5
     - 18.5
     - 13.5
     - 11.0
     - ``startup``, extracted core
   * - Outer loop crossover (kHz)
     -
     - 118.5
     - 80.5
     -
     - 171.9
     - ``make loop-gain``, idle, extracted core
   * - Outer loop phase margin (deg)
     - at least 55
     - 64.4
     - 64.4
     -
     - 58.7
     - ``make loop-gain``, idle, extracted core
   * - Outer loop phase margin, model (deg)
     - at least 55
     - 62.2
     - 63.7
     - 63.1
     - 58.5
     - ``model``
   * - Recovery after a clipping tone (us)
     - at most 1000
     - 23.2
     - 28.2
     - 25.8
     - 19.1
     - ``overload``, extracted core
   * - Output below 500 Hz after it (mV)
     - at most 20
     - 2.29
     - 6.49
     - 5.52
     - 1.00
     - ``overload``, extracted core
   * - Recovery after a full-range DC input (us)
     - at most 1000
     - 30.0
     - 39.0
     - 36.3
     - 32.6
     - ``overload_dc``, extracted core
   * - Output below 500 Hz after it (mV)
     - at most 20
     - 16.5
     - 20.1
     - 17.9
     - 13.2
     - ``overload_dc``, extracted core, against an ideal release, missed at ss_hot
   * - Output with en_bias low (mV)
     - at most 10
     - 0.0003
     - 0.0004
     - 0.0003
     - 0.0004
     - ``enable_guard``, extracted core

The sequencer's testbench reports no failure, its reset test no unknown
output, and the stock flow no routing violation, with a worst slack of
0.151 ns at the slow corner and 0.086 ns at the fast corner (5 % derate),
both hold checks (``seq_bench``, ``seq_reset`` and ``seq_flow``).

The loop model reads 4.1 % under the transistors' THD+N at tt and 6.3 % under
at its worst corner, ss_hot (0.0192 against 0.0200 % and 0.0249 against
0.0265 %, ``make thd-agreement``). Its THD+N includes the noise estimate. Its
PSRR is the first integrator's supply conversion at 3 sigma over 30
fixed-seed samples of the ``ota1_psrr`` bench at each corner, because the
switching loop alone converts no supply ripple into differential output in
the model (psrr_loop_db prints its floor of 200 dB). The whole amplifier's own
figure from ``make psrr``, 78.5 dB at 3 sigma, was taken before the last loop
change and is a lower bound.

Power-up, enable and mute
-------------------------

Raise en to play. The sequencer holds every control low while rst_n or
supply_ready is low, and leaves reset two clk cycles after both are high. en,
mute_req and zc each pass two flip-flops. Once en is seen high, en_bias rises,
and 10 cycles (25 us) later en_switch and en_loop rise together with unmute
still low, so the loop starts closed and muted. After 8 more cycles (20 us)
the sequencer waits for the next input zero crossing in either direction, or
for 4000 cycles (10 ms) if none comes, and raises unmute three clk edges after
the crossing.

.. list-table:: Start at tt in the ``loop`` bench (vdd ramped from 0 to 5 V in 10 us, en high from the start)
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Time (us)
     - clk cycles
   * - supply_ready rises (vdd at 3.5 V)
     - 7.03
     -
   * - en_bias rises
     - 17.60
     - 4 after supply_ready
   * - en_switch and en_loop rise
     - 42.60
     - 10 after en_bias
   * - the wait for a crossing starts
     - 62.6
     - 8 after en_switch
   * - input crosses zero
     - 70.0
     -
   * - unmute rises
     - 75.10
     - 3 after the crossing

A mute request drops unmute at the next zero crossing, and releasing it
raises unmute at the next crossing after that. A mute request withdrawn
before its crossing leaves the output playing. When en falls, unmute drops at
the next crossing, en_switch and en_loop one cycle later, and en_bias one
cycle after that. If en falls before unmute has risen, there is no wait. Every
wait for a crossing ends after 10 ms at the latest.

.. list-table:: Transitions in the middle of a 1 kHz tone at 0.5 V peak, tt (``make enable-mute``)
   :header-rows: 1
   :widths: 24 16 24 18 18

   * - Transition
     - Request (us)
     - Control edges (us)
     - Click, sequencer (mV)
     - Click, hard switch (mV)
   * - enable
     - 0
     - 157.6 (unmute)
     - 36.2
     - 155.9
   * - mute
     - 400
     - 655.1
     - 32.5
     - 315.5
   * - release
     - 900
     - 1157.6
     - 36.2
     - 316.1
   * - disable
     - 1400
     - 1655.1, 1657.6, 1660.1
     - 33.1
     - 288.4

The click is the largest change of the differential output, filtered by a
second-order 20 kHz Butterworth low-pass, over one clock period (2.5 us),
from the request to 100 us after the crossing that ends the wait. The tone
itself changes by 31.4 mV per period at its crossings, so no transition can
read below that. Under hard switching the controls change at the requests,
in the same order. Because unmute changes 5 to 7.5 us after the crossing,
the step that remains grows with the signal frequency.

The sequencer is synthesisable SystemVerilog (``rtl/clusterd_sequencer.sv``)
in the dvdd domain. After the stock OpenROAD flow on sky130hd it has 146 cells
(32 flip-flops) in 1610.3 um2 of cells within a core of 2432 um2 (the
``seq_flow`` report of that CI run), and no routing violation.

.. list-table:: Sequencer ports
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 400 kHz clock
   * - rst_n
     - input
     - active low, clears every output at once, released on clk
   * - supply_ready
     - input
     - from supply_good, low acts as rst_n
   * - en, mute_req
     - input
     - requests, each through two flip-flops
   * - zc
     - input
     - input zero crossing, either edge counts
   * - en_bias, en_switch, en_loop, unmute
     - output
     - registered, en_switch and en_loop always equal

Typical curves
--------------

.. figure:: thdn_power.png

   THD+N at 1 kHz against output power, with 200 mVpp of 217 Hz ripple on
   vdd (loop model at tt, ``make curves``).

.. figure:: spectrum_1khz.png

   Spectrum of the speaker current at 1 kHz and 0.25 W (loop model at tt,
   ``make curves``).

.. figure:: efficiency_power.png

   Efficiency against output power with DC across the speaker (transistors
   with the extracted core, ``efficiency`` bench at tt, ``make curves``).

.. figure:: psrr_frequency.png

   PSRR at 3 sigma against ripple frequency, from the supply conversion of
   the first integrator over 30 mismatch samples (``ota1_psrr`` bench,
   schematic, tt, ``make curves``).

.. figure:: modulator_layout.png

   The drawn modulator core, 270.6 by 287.1 um, 77,807 um2 by signoff's
   measure (``make layout-png``).

How this design departs from the published one
----------------------------------------------

The technique comes from a published 65 nm design (L. Guo, "Analysis and
Design of Audio Class D Amplifiers", PhD thesis, Nanyang Technological
University, 2015, chapter 4), whose prototype delivers 500 mW into 8 ohm from
3.6 V. clusterd keeps its filterless bridge and its second-order loop, and
departs from it as follows.

Process and supply
   clusterd runs from 4.5 to 5.5 V on g5v0d10v5 devices, so the 0.25 W of the
   chime needs only 2 V peak at the speaker and the loop has more than 2 V of
   headroom. The 5 V devices are slower than thin-oxide 65 nm devices: the
   comparators take 22.5 to 35.4 ns from a carrier crossing to their output
   edge over the four corners (``core_timing`` bench, ``make model``), and the bridge needs 10 mm of PMOS and 6 mm of
   NMOS for a path under 1.1 ohm at ss_hot (``bridge_ron`` bench).

Fixed clock against an input-modulated carrier
   The published carrier runs near 320 kHz at idle and rises with the input,
   which attenuates the fed-back ripple most where the signal is largest.
   clusterd's carrier is locked to the chip's 400 kHz clock, as the
   specification asks, so its ripple attenuation does not grow with the
   signal and its emissions sit at 400 kHz and its harmonics.

Modulator
   The published phase-error-free modulator (section 4.3.2 of the thesis)
   rebuilds each pulse from a half-pulse with a tracking capacitor, so that
   every pulse is centred on the carrier peak. clusterd uses two plain
   continuous-time comparators against one carrier. Its pulse centres move
   with the signal by up to 28 to 37 ns (pulse_shift_ns, ``make model``), but
   this shift does not set the THD. In the loop model at ss_hot with ideal
   delays, edges and on-resistance, a half-pulse modulator with no shift gives
   0.0215 % against 0.0207 % for the two comparators, and doubling C1 halves
   the shift and leaves 0.0220 %, while the same ideal loop switched at
   800 kHz gives 0.0086 % (``make modulator-study``). What remains is the
   second integrator's ripple intermodulating with the carrier. The half-pulse
   stage would also delay every falling edge by up to half a period, which
   raises the step overshoot from 18 to 28 % at ss_hot in the same study.

Loop filter
   The published filter is a double-feedback loop of two second-order
   integrators with 126 dB of loop gain at 1 kHz. clusterd has one feedback
   path through two integrators, the second with a zero at 45 kHz and a gain
   of 0.75 above it, and 66 to 76 dB of loop gain at 1 kHz (``make
   loop-gain``; 71.2 dB at tt). The crossover moves from 80.5 kHz at ss_hot to
   171.9 kHz at ff_cold, with 58.7 to 64.4 deg of phase margin.

Figures that follow
   .. list-table::
      :header-rows: 1
      :widths: 34 33 33

      * - Figure
        - Published prototype
        - clusterd
      * - THD+N at 1 kHz
        - 0.0027 % at 500 mW, 3.6 V
        - 0.0192 % at 250 mW, tt (model), 0.0248 % at ss_hot
      * - PSRR at 1 kHz, 200 mVpp
        - 90 dB (101 dB at 217 Hz)
        - 77.9 dB at 3 sigma of mismatch, tt (model)
      * - Efficiency
        - 94 %
        - 90.3 % at 0.5 W DC, tt
      * - Quiescent current
        - 3.1 mA
        - 1.36 mA at 5 V, tt
      * - Idle noise, A-weighted
        - about 35 uV
        - 22.5 uV at tt (estimate from .noise)
      * - Switching frequency
        - about 320 kHz, input-modulated
        - 400 kHz, from the clock

   The published PSRR is a measurement of one device, while clusterd's is
   the 3 sigma of 30 mismatch samples, which the specification asks for.

Limits and open items
---------------------

The items below are known and stand in ``signoff/pending`` or in the design
notes with their figures.

* At 5.5 V the bridge device that is on sees up to 5.63 V from gate to
  channel while it carries the freewheeling load current in reverse, against
  the kit's 5.5 V (``dead_time`` bench at the crossings). Keep vdd at or below
  5.4 V where that margin matters.
* After a full-range DC input is released, the output leaves 20.1 mV below
  500 Hz at ss_hot against an ideal release (``overload_dc`` bench), just over
  the 20 mV that the design holds itself to. The speaker's own current decay
  adds about 25 mV more, which no amplifier removes.
* THD+N misses the stretch goal of 0.01 % at every corner (0.0151 to
  0.0248 %, model), because the second integrator's ripple intermodulates
  with the 400 kHz carrier (``make modulator-study``).
* PSRR is a model figure set entirely by the first integrator's supply
  conversion at 3 sigma, which the model takes from the ``ota1_psrr`` bench;
  the switching loop alone adds nothing measurable (psrr_loop_db reads its
  200 dB floor). The whole amplifier's own figure (``make psrr``, 78.5 dB at 3
  sigma over ten samples, before the last loop change) is a lower bound set by
  the measure's floor.
* With en_bias low the comparators' outputs are held only by leakage, and
  the shutdown current has no figure yet. At rest the bridge's NMOS are on,
  so an output shorted to vdd draws about 3 A, and no over-current protection
  exists yet.
* Idle noise is an estimate from .noise of the first integrator with its
  resistors, referred to the output and A-weighted. It leaves out the second
  integrator, the comparators and any switching noise folded into the band.
* The sequencer was timed on the kit's ss_100C_1v60 and ff_n40C_1v95
  libraries, the nearest to the dvdd range and temperatures that the kit
  offers, with nominal extraction.
* supply_ready's thresholds follow the devices' threshold voltage (rising
  2.8 to 4.1 V, falling 1.4 to 3.6 V over the corners, ``make power-up``).
