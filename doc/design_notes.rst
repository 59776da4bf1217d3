Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Where an entry names a bench, its figures were printed by
``signoff sim signoff/clusterd.toml BENCH --corner CORNER`` at the corner
given, on the schematic. Figures in entries that name no bench come from
scratch runs made while designing the block, which are not kept.

supply_good pull-up had no model
--------------------------------
The first weak pull-up was one PMOS of 0.5/40 um, and ngspice stopped with no
model for it. The kit's g5v0d10v5 bins end at L = 20 um. The pull-up is now
two 0.5/20 um devices in series.

Measures at half supply failed in control mode
-----------------------------------------------
``meas ... when v(out)={vdd/2}`` failed because deck parameters are not
visible in ngspice's control language. The threshold is now taken from the
supply node itself (``mean(v(vdd)) / 2``).

Bridge path too close to its limit
----------------------------------
In the ``bridge_ron`` bench the planned 5.5 mm of NMOS and 9 mm of PMOS gave
1.17 ohm at ss_hot and 4.5 V
(2.35 ohm mm for the NMOS, 6.68 ohm mm for the PMOS), with almost no margin to
1.2 ohm. The halves now have 6 mm and 10 mm, which measure 1.085 ohm in the
``bridge_ron`` bench at ss_hot.

Gate pull-up junction stopped the transient
-------------------------------------------
When the output rose above vdd during dead time, the PMOS gate-drain
capacitance lifted gp 0.84 V above vdd. That forward-biased the drain junction
of the 400 um final gp pull-up, and the transient stopped with "timestep too
small". Gear integration and looser tolerances did not help. The final gp
pull-up is now 800 um and the gn pull-down 400 um, which hold the gates to
their rails.

Dead time too short with plain gate sensing
-------------------------------------------
In the ``dead_time`` bench, gate sensing alone gave 0.65 to 0.84 ns at tt, below the 2 ns floor. Each
"other device is off" signal now passes an asymmetric RC delay (res_high_po
and MIM) that slows only the enabling edge, so a narrow pulse cannot shorten
the protection.

Falling dead time too long
--------------------------
The NOR trips low, so the falling p_on edge took (``dead_time`` bench) 5.9 ns at tt and 8.4 ns at
ss_hot. Halving its delay resistor brought it to 3.8 ns at tt and under 5 ns
at ss_hot.

Dead time read to 0.01 ns only
------------------------------
Differences of two ``meas when`` results in control mode were quantised. The
``dead_time`` bench uses trig/targ measures, each preset so that a missed
event prints as failed.

Open-loop OTA test latched at a rail
------------------------------------
Inductors from the OTA outputs back to its inputs, used to hold the open-loop
test at its DC point, closed a positive common-mode loop. The ``ota1_ac`` and
``ota2_ac`` benches now servo the differential signal only.

OTA bandwidth read as 72 MHz
----------------------------
The first gain measurement (an early ``ota1_ac`` bench at tt) was taken at the OTA pins inside the closed
integrator, so C1 fed the input straight through to the output. The benches
now measure the open loop with the integrator network as load only.

Common-mode phase margin read high
----------------------------------
Injecting at vcm_ref picked up the feedback pair's common-mode current and
the coupling through Cgs into the sense node, so the ``stability`` bench read
4 to 5 deg high. A
mirror now subtracts the reference side's current, the pair is smaller and
the sense capacitors larger. An exact Tian probe at the pair's gate agrees
with the bench within 0.5 to 1.2 deg.

Right-half-plane pole in integrator2's common-mode loop
-------------------------------------------------------
A positive loop ran from the output through C2 to the summing node, into the
input pair's common mode and back through the tail current. The tail is now
cascoded.

Output common-mode offset of 40 to 67 mV
----------------------------------------
The CMFB standing current source sat at 3.5 V Vsd while the tail sat at
0.5 V, so their currents differed. It is cascoded like the tail, and the
offset is now about 10 mV.

Flicker noise of ota1 too high
------------------------------
In a scratch .noise run at tt, NMOS loads at L = 5 um gave 39 nV/rtHz at
1 kHz. At L = 10 um it is
28 nV/rtHz, and the larger gate area cut the common-mode margin in the ``stability`` bench
to 46 deg at ff_cold, which a 1:1 CMFB diode and 20 uA of standing current recovered.

OTA latched in reset during the supply ramp
-------------------------------------------
With en low the reset switches tie the inputs to the outputs, and in a normal
vdd ramp both outputs latched near 4.9 V with the input pair off. Two 2.5 uA
pull-ups into the cascode sources, on only while en is low, now pull the OTA
out of that state at every corner.

Input pair short of headroom at ss_cold
---------------------------------------
The PMOS cascodes had their bodies on vdd, and the body effect raised their
Vsg. Each is now in its own well with the body on its source.

Phase margin printed a turn away
--------------------------------
The continuous phase of integrator2's common-mode loop started 360 deg off,
so the ``stability`` bench printed its margin as 423 deg. Every margin is now wrapped into +/-180 deg.

Carrier drifted to 3.96 V
-------------------------
In the ``carrier_wave`` bench at tt the up-current mirror sat at 3.7 V Vds against its 1.1 V diode, so the up
current exceeded the down current by 3 %. A cascode (MNC) holds its drain.

Plain restoring leak could not centre the carrier
-------------------------------------------------
A memoryless restoring current trades slope error against centre error: at
2 % slope error, 60 mV of centre error allows only 0.24 % up/down mismatch,
and the mirrors mismatch by about 0.5 %. The centre is now held by followers,
a ripple filter (pole near 80 kHz) and a 1 uA PMOS pair, which crosses near
30 kHz with about 70 deg of phase margin.

Carrier centre offset from mirror drains
----------------------------------------
The restoring stage's output mirrors sat at unequal drain voltages and gave
17 to 20 mV of offset. Cascodes (MCA, MCB, MCQ) bring it under 1 mV, and a
copy of the steering switch (MPC) removes a -0.42 % up/down error.

Comparator offset and skew
--------------------------
The first comparator's inverter tripped away from mirror balance, giving
8.3 mV of offset and 22 ns of skew in the ``comparator_delay`` bench at tt. A gain stage that copies the mirror diode
(M13, M14) now sets the trip point, and a clamp (M15) on the internal node
cut the skew from 5.5 to 3.6 ns.

Carrier did not start in the whole amplifier
--------------------------------------------
The carrier worked in its own bench, but in the first whole-amplifier run
from a supply ramp (``loop`` bench at tt) it stayed at 0 V. The NMOS cascode that feeds the PMOS
reference takes its gate from von_n, which is made from that same reference,
so both held each other off. A 1 uA leak (two 0.5/20 um PMOS with grounded
gates) into von_n starts it. Half of the carrier capacitor now also returns
to vdd, so car follows vdd/2 through the ramp and starts near its centre.

Whole-amplifier transient too slow
----------------------------------
The first ``loop`` run at tt took 5 min 47 s for 120 us, because the bench limited the
step to 2 ns everywhere. With a 20 ns limit, which still resolves each edge
through the step control, and the KLU solver, a scratch 80 us run of the same amplifier took 1 min
28 s, and the ``loop`` bench (127.5 us) takes about 3 min.

Transient stalled at ss_hot from a cold ramp
--------------------------------------------
At ss_hot the ``loop`` and ``efficiency`` benches stopped with "timestep too small" in
its first nanosecond, at nodes of the carrier. The carrier alone, in a scratch deck with
the same ramp, showed the same, and only at 125 C. Removing the centre loop's PMOS pair or its tail
cleared it, and so did moving those three devices from L = 20 um to L = 8 um
at the same W/L, which is the fix. Gear integration, a larger gmin and a
shunt resistance did not help.

Both outputs rose with vdd while dvdd was absent
------------------------------------------------
In the ``power_up`` bench at tt (``make power-up``), with dvdd 50 us late, both outputs followed vdd to 1.85 V
for about 0.7 us of the ramp. The 1 uA pull-up of supply_good could not keep
its sense node up with a 0.5 V/us ramp, so good read high, and the level
shifters passed the state their latches had settled into. A 0.5 pF capacitor
from vdd to the sense node and a first inverter with a low trip point now
hold good low through the ramp, and the outputs stay within 2.4 uV of vss
once vdd passes 2 V.

A truncated tone run still read 250 mW
--------------------------------------
ngspice's ``meas avg`` ends quietly at the end of the run when its window
reaches past it. Over half a period, the products with the 1 kHz sine and
cosine average to the same value as over a whole one, so a tone run stopped
at 0.6 ms printed the full power (now the case ``test_tone_truncated_fails``). Every whole-amplifier bench now prints its
figures only when the run reached the end of its last window, and the
known-answer tests in ``tests/test_measures.py`` include truncated runs.

Start-up bench stalled at hot crossings
---------------------------------------
The first ``startup`` bench held dvdd at its full value from t = 0 while vdd
started at 0 V. At the ff_hot_lv, fs_hot and ss_hot_lowrc crossings
(``signoff sim crossings/crossings.toml startup --corner NAME``) ngspice
stopped with "timestep too small", at fs_hot within the first 21 ps. The
bench now ramps dvdd over 5 us from 10 ns, as the whole-amplifier harness
does, and every corner and crossing starts. The vdd-late power-up run covers
dvdd present before vdd in the whole amplifier.

supply_ready tripped at 4.26 V
------------------------------
In the first ``power_up_dip`` run at tt, supply_ready rose only at 4.26 V and
fell at 3.15 V, because the single 0.5/20 um pull-up fed several microamps
into a 4/2 um sense device, which then needed about 0.2 V of overdrive. The
sense devices are now 20/2 um and the pull-up two 0.5/20 um devices in series,
which brings the rising threshold to 3.51 V at tt (``power_up_vdd``).

supply_ready fell late on a fast ramp
-------------------------------------
With vdd falling by 1 V/us, supply_ready fell only at 2.30 V at tt, because
the weak pull-up recharges the sense node slowly while vdd keeps falling. The
power-up benches now ramp vdd down and up over 20 us (0.1 to 0.25 V/us, still
fast for a battery rail), and the falling threshold reads 2.86 V at tt. The
hysteresis of 0.65 V is larger than the 2 % tap step suggests, because both
sense devices work in weak inversion, where the added M12 and its higher tap
multiply the pull-down current several times.

Outputs switched on after supply_ready fell
-------------------------------------------
In the vdd-late run with vdd falling while switching, an output still reached
2.86 V after supply_ready had fallen, because good only fell once the 1 uA
pull-up had charged x and its 0.45 pF coupling capacitor. M23 now lifts x as
soon as vdd_ok falls, and both outputs stay within 0.7 mV of vss from 200 ns
after supply_ready falls (``power_up_vdd`` at tt).

Gain spread over the crossings
------------------------------
The gain read 3.978 to 3.992 at tt and 4.005 to 4.051 at sf_hot in three
runs of the same loop bench with different window positions (scratch copies
of ``loop`` with the averages moved later, 20 ns maximum step). The summing
nodes of integrator1 stayed within 7 uV of each other, and the mute switches
took 0.08 % of the input, so neither the loop gain nor the switches explain
it. The first integrator's output wandered by 1 to 2.5 mV within a 20 us
window, which through C1 and Rfb moves the average output by about 1 mV, or
0.5 % of the 200 mV level. With a 2 ns maximum step the same runs gave 3.999
and 4.005 at tt and 3.993 and 3.995 at sf_hot. The spread is therefore the
solver's edge-timing error at a 20 ns step, averaged over only eight
switching periods, and not a property of the circuit. The kit's res_high_po
model carries no voltage coefficient (its voltage-coefficient terms are
commented out) and the feedback and input units are identical, so a real
voltage coefficient of the feedback units, which see the full bridge swing,
is not represented in any simulation here. The ``loop`` bench keeps its 20 ns
step for run time, and its gain row has 2 % of room against the 0.5 %
scatter.

Input-pair dummies kept by LVS
------------------------------
In the first comparator layout, the dummies at both ends of the input pair had
their gates on vss and their source and drain on tail. LVS (``signoff extract``
on a scratch configuration of the comparator alone) found 12 NMOS against 11,
because it drops a dummy only when every terminal is on one net. The dummy
gates now sit on tail too, which holds them off and lets LVS drop them.

Guard ring under the hvi width
------------------------------
The kit's mvsubconn guard ring draws a 0.17 um tap, and the hvi marker that
Magic grows around it is 0.54 um wide. Where no device lies near the ring, the
KLayout deck flagged hvi.1 (0.6 um minimum) along the top of the comparator's
NMOS ring (``signoff run --only drc`` on the comparator alone). The layout
script now widens the p-tap of every ring to 0.3 um. The same widening on the
nwell rings broke diff/tap.19 (0.33 um of nwell around an MV n-tap) in Magic,
so the n-taps keep the kit's width, and their hvi already lies inside the
well's.

Port tracks under the metal3 area minimum
-----------------------------------------
int2n, outb and ib_cmpb each reach only comparator B (int2p, outa and ib_cmpa
only comparator A), so their tracks in the core's channel were a single via
long, 0.2 um2 against the 0.24 um2 minimum (m3.6 in both decks,
``signoff run signoff/modulator.toml --only drc,lvs``). Every port track now
runs to the edge of the core on its own comparator's side, which also puts the
pins on the edge.

Layout helper hid a Magic command
---------------------------------
The kit's device generators call Magic's ``snap`` command, and a layout script
procedure of the same name replaced it, so the first generator call failed with
"wrong # args". The helper is now called ``on_grid``. Magic still exits with 0
when its script fails, so ``make layout`` removes the GDS before drawing and
checks for it afterwards.

Extracted MIM units load the carrier
------------------------------------
Besides each 35.2 um cap_mim_m3_1 unit, Magic extracts 108 fF between its
metal4 top connection and its metal3 bottom plate (4.4 % of the unit). This was
found in a scratch extraction of one unit. On car the four units add 432 fF,
and the extracted car carries 611 fF of wiring capacitance in all, against the
20 fF that was estimated. The carrier therefore swings 0.962 V peak to peak in
the ``core`` bench at tt, against 1.022 V on the schematic
(``signoff sim signoff/modulator.toml core --corner tt``, with and without
``--schematic``). The modulator gain rises by about 6 %. The switching
frequency does not move (400.0 kHz against 400.0 to 400.2 kHz).

Carrier start is set by the centring loop
-----------------------------------------
Before en_bias rises the carrier rests at vcm_ref, because its capacitor is
split between vdd and vss. Its first ramp after the currents start runs from
that level for up to a whole half period, so the first triangle sits up to
half its amplitude (0.45 V) away from vcm_ref, and the 27 kHz centring loop
then takes most of the start time to remove it: about 3 us of slewing at the
1 uA restoring current and 10 us of settling. With en_bias raised 10 us after
the supply ramp at four clock phases 0.625 us apart, the ``startup`` bench
(extracted core, scratch copies with t_bias moved) gave 13.5 to 15 us at tt
and 18 to 19 us at ss_hot. With en_bias raised 190 us after the ramp it gave
20 us at ss_hot, exactly the specification's limit. The windows now step by
0.5 us instead of a whole period, so the figure is no longer rounded up to
2.5 us. Starting the first ramp at a carrier peak on a clock edge, which the
sequencer's clocked en_bias makes possible, would remove most of this time;
it is not built.

Whole-amplifier PSRR read at its own floor
------------------------------------------
The first ``psrr`` bench took the 1 kHz products of the raw bridge
difference over one 1 ms window. At tt it gave 56.2 to 90.8 dB over ten
samples (``signoff sim signoff/clusterd.toml psrr --corner tt --samples 10``).
In eight samples the 3 kHz products of the same runs were within 2 dB of the
1 kHz ones, and in the other two they were larger. A run of sample 2 without
ripple read 81 uV at 1 kHz. A second run of the same
deck read 15.9 uV where the first had read 154.9 uV, because whole-amplifier
runs do not repeat exactly and the idle loop magnifies the difference. In two
probed runs, ota1's summing-node difference at 1 kHz was only 0.26 to
0.52 uV, so the loop never saw that content. A 5 ns maximum step did not lower it. The
bench now takes the output across the speaker's 8 ohm and prints the floor
(2 to 5 kHz) beside ``psrr_db``. In the ten-sample run at tt the floor is
still 72 to 81 dB at 200 mVpp. The supply rejection was therefore taken from
the ``ota1_psrr`` bench, which is small-signal
(``signoff sim signoff/clusterd.toml ota1_psrr --corner tt --samples 30``),
until the tapered window below lowered the floor.

Bridge average did not track vcm
--------------------------------
In a whole-amplifier run at tt (sample 1), the bridge's idle average carried
0.434 of the supply ripple and vcm carried 0.501. The idle duty was 0.487 and
fell with vdd. The 6.7 mV difference per 100 mV drives common-mode current
through Rin and Rfb, and the ratio mismatch between the sides (one 50 kOhm
unit for Rin) turns it into differential output. In the ``ota1_psrr`` bench at
tt (30 samples) this gave 71.2 dB at 3 sigma, and 81.3 dB with the bridge at
exactly vdd/2. With the network's resistor mismatch removed in a scratch
copy, the bridge path rose from 56 to 100 dB to 103 to 134 dB. Rin and Rfb are
now 16 units a side each (Rin four strings of four units, Rfb two strings of
eight). The bench gives 77.7 dB at 3 sigma, and 78.3 dB over 100 samples.

One-period window leaked the idle output
----------------------------------------
The ``psrr`` bench's floor held after the network change. A scratch rerun of
sample 2 that wrote its waveform showed why: the idle output across the 8 ohm
rises about 40 dB a decade, from about 8 uV at 1 to 2 kHz to 1 to 2 mV near
100 kHz, the loop's own shaping of the switching. Over a plain 1 ms window
that content leaked into the 1 kHz product through the window's slow
sidelobes (17.9 uV), while a Hann taper over the same record gave 8.2 uV.
A tighter tolerance (reltol 1e-4) stopped with "timestep too small" at 33 us.
The bench now takes three ripple periods (0.1 to 3.1 ms) under a Hann taper,
which has no leakage from DC or any multiple of 333 Hz, and reads its floor
at six frequencies from 2.33 to 4.67 kHz that are no multiple of 1 kHz.
In ``make psrr`` (tt, 200 mVpp, ten samples, with C2 at 12 units and the
output snubber) the floor fell from 72 to 81 dB to 86 to 93 dB, and the
samples read 83.2 to 101.6 dB, 78.5 dB at 3 sigma (66.0 dB before, all at the
old floor). Every sample is still within 6 dB of its own floor or below it,
so 78.5 dB is a lower bound. It leaves 13.5 dB over the specification's 65 dB,
and it agrees with the ``ota1_psrr`` bench's prediction of 77.7 dB at 3 sigma
within 0.8 dB.

ota1's supply conversion left as it is
--------------------------------------
With the supply path alone, ota1 converts 85.6 dB at 3 sigma. This figure
comes from scratch runs of the ``ota1_psrr`` circuit with one ripple path at a
time, 100 samples at tt. Runs with mismatch on one group
of devices at a time put it in the first-stage loads and cascodes. Through the
ib line, the loads alone give 89.8 dB. These changes were tried:

- Longer MB1 and MB2 (L = 8 um) gained 1 dB.
- A longer MB4 gained 0.4 dB.
- vcasc raised by 0.2 V lost 2.5 dB.
- Loads at L = 20 um sat in triode (bp 0.39 V) and lost 3.5 dB.

None is kept, because the network sets the figure.

Block bench latched at a rail
-----------------------------
The first ``ota1_psrr`` bench closed its ideal loop with the wrong sign, and
the operating point put both integrator outputs 5 V apart. The bridge side
now takes +kpwm/2 of int2's difference on fbb and -kpwm/2 on fba, and every
sample's operating point holds the output at a few mV.

Dead time was not what limited the distortion
---------------------------------------------
Transistor runs of the 1 kHz tone at 0.25 W with a 2 ns step gave 0.029 % THD
at tt and 0.049 % at ss_hot before the ``thd`` bench existed, with odd
harmonics near -75 to -80 dBc up to H19 and a burst at each zero crossing.
The dead time was then 3.1 to 5.0 ns (``dead_time`` bench), set by a
res_high_po and MIM delay on each "other device is off" signal. The delays
were removed, which brought the dead time to 0.59 to 1.28 ns over the corners.
The ``thd`` bench then gave 0.032 % at tt and 0.041 % at ss_hot (2 ns step,
two periods, ``signoff sim signoff/clusterd.toml thd --corner tt,ss_hot``),
and 0.039 % at ss_hot with a 1 ns step over one period against 0.041 % over
the same period at 2 ns. Referred back through the measured loop gain, the
remaining error near the zero crossings is roughly 50 times the dead-time
error of the new driver, so it comes from elsewhere in the loop.

Plain gate sensing overlapped at ff_cold
----------------------------------------
With the delays removed and the 2/0.5 sensing loads kept, the ``dead_time``
bench at ff_cold gave -0.24 ns on the sourcing half's rising edge, that is
0.45 ns of overlap. The 2/0.5 pull-up let n_off rise while gn was still about
0.5 V above the NMOS threshold. MP4 and MN5 are now 2/2, so each sensing
inverter trips close to its device's threshold. The shortest dead time is
then 0.59 ns (ff_cold), with no overlap at any corner or crossing.

Dead-time bench step too coarse
-------------------------------
The ``dead_time`` bench ran with ngspice's default step limit, which took
steps of about 0.4 ns across the edges. At ff_cold a 50 ps limit moved the
dead time from 0.49 to 0.59 ns, the lift of gp above vdd from 0.18 to 0.82 V
and the output overshoot from 1.56 to 1.78 V. With fine steps some corners stop
with "timestep too small" at the sinking half's rising edge, and which step
passes varies from corner to corner (tt failed at 50 and 200 ps, ff_cold at 50
and 100 ps, ss_cold_hv and fs_cold at 50, 100 and 200 ps). Gear integration
failed as well. The bench now tries 100, 50, 200, 150 and 70 ps in turn, then
1 ns, and prints the step that passed as ``max_step_ps``. Because signoff voids a run
after any ngspice error, a corner whose first step stops is still reported
as failed (ss_cold_hv, fs_hot, fs_cold and ff_cold_highrc in
``signoff sim crossings/crossings.toml dead_time``). Those crossings were
listed as not recorded until the output snubber (below) slowed the edge; since
then every corner and crossing passes at 100 ps, and the bench runs that step
alone, with no fallback.

Bridge junction current could not be probed by name
---------------------------------------------------
The bridge units are named with brackets (``XMN[0]``), and ``save`` does not
accept a device quantity such as ``[ibd]`` under such a name. Copies of one
unit driven from ideal copies of the output stopped the transient with
"timestep too small" at their controlling sources. The ``dead_time`` bench now
saves the internal body nodes of one unit, which can be named in quotes, and
takes the junction current through the kit's 50 ohm rbdb and rbpd.

Gate lift above the rail read low
---------------------------------
At the 1 ns step the ``dead_time`` bench showed gp 0.18 V above vdd at
ff_cold. With fine steps it is 0.75 to 0.85 V at every corner, for the old
driver as well (0.73 V at ss_cold). The final pull-up MP13 then sees 5.8 V
from gate to its drain at tt and 6.2 V at ff_cold, above the kit's 5.5 V, and
gn 0.5 V below vss gives MN23 the same. The output snubber below cuts the
lift; what is left is listed.

Output edge lifted the gates past the rails
-------------------------------------------
In dead time the load current alone moves the output, and with only the
drain junctions on it (about 9 pF) 0.32 A slews it 6.4 V in 0.18 ns, about
35 V/ns (a scratch copy of the ``dead_time`` deck at tt that writes its
waveforms). The bridge PMOS's gate-drain capacitance carries that edge into
gp faster than the 800 um final pull-up can hold it, and gn likewise. Scratch
copies of the deck at ff_cold with capacitors from each output to vss gave:

- 20 pF: gp 0.38 V above vdd, gn 0.18 V below vss, final driver 5.85 V;
- 40 pF: 0.13 V, 0.08 V and 5.62 V;
- 40 pF with MP13 and MN23 doubled: 0.09 V, 0.05 V and 5.56 V.

bridge_half now carries four 70 x 70 um MIM units (about 40 pF) from its
output to vss; the final driver is unchanged, because the bridge itself sets
the remaining figure (below). With it, ``signoff sim signoff/clusterd.toml
dead_time --corner tt,ss_hot,ss_cold,ff_cold`` gives gp 0.29, 0.29, 0.14 and
0.13 V above vdd, gn at most 0.13 V below vss, and a largest final-driver
gate-to-channel voltage of 5.12, 4.76, 4.63 and 5.62 V. The dead time is 0.61
to 1.32 ns with no overlap. The hard edges now charge 40 pF each, about
0.8 mW for both outputs at 5 V and 400 kHz (2 C V^2 f, worked by hand); the
``idle`` row at tt rose from 1.19 to 1.34 mA (CI runs before and after). The slower edge also ended the
"timestep too small" stops: every corner and crossing passes at the bench's
first step of 100 ps (``make crossing-dead_time``).

At 5.5 V the bridge device that is on carries the freewheeling load current
in reverse, so the output sits I Ron past the rail while its gate is at the
other rail: 5.62 V from gate to channel at ff_cold, with gp at 0 V and the
output 0.12 V above vdd (same scratch waveforms). No output capacitance or
driver size changes that; only a gate drive that stops short of the rails, or
a lower top supply, would. The row stays open with 5.62 V as its best figure.

Through current read the snubber's charge
-----------------------------------------
The ``dead_time`` bench took the through current as the smaller of each
half's PMOS and NMOS supply currents. With the snubber, the current that
charges it on a hard rising edge returns through the half's vss pin, and the
figure read 0.70 to 1.12 A with no overlap of the gates (``signoff sim
signoff/clusterd.toml dead_time --corner tt,ss_hot,ss_cold,ff_cold``, the
first run with the snubber). The bench now takes the PMOS supply current
while the NMOS gate is past its threshold, which either overlap would show:
45 to 63 mA at the four corners (``make block-dead_time``) and 38 to 67 mA at
the crossings (``make crossing-dead_time``), the displacement current of the
PMOS drain junction while the output falls.

Loop-gain injection compressed at 0.5 V
---------------------------------------
In the ``loop_gain`` bench at tt and 100 kHz, a 0.5 V differential injection
gave 2.5 dB of loop gain, while 0.25 V and 0.1 V gave 4.9 dB within 0.05 dB
and 3 deg of each other. At 1 kHz, 0.25 V left only 0.1 mV at the feedback
taps, and the phase read -215 deg. The bench injects 0.25 V from 5 kHz up and
1 V below, where the loop holds the output to the injection.

Outer loop crosses over higher than planned
-------------------------------------------
With C2 at 20 units, the ``loop_gain`` bench (``python3 scripts/loop_gain.py
CORNER``) gave a crossover of 167 kHz with 66.8 deg of phase margin at tt, 111 kHz and 75.7 deg
at ss_hot, and 240 kHz and 57.3 deg at ff_cold, against the planned 100, 75
and 130 kHz near 70 deg. The gain at 15 kHz is 26.4 dB at tt, about 3 dB above
the plan's hand figure.

More loop gain at the harmonics (attempt 2)
-------------------------------------------
With the dead time cut, the ``thd`` bench still gave 0.041 % at ss_hot. A copy
of integrator2 with 12 instead of 20 capacitor units a side raises the loop
gain below the zero by 4.4 dB and moves the zero from 29 to 49 kHz. One period
at ss_hot with a 2 ns step then gave 0.023 % against 0.041 % over the same
period, with the OTA phase margins unchanged (``stability`` bench) and the
outer loop at tt moved from 167 kHz and 66.8 deg to about 176 kHz and 60 deg
(``loop_gain`` bench). It was not adopted, because the margin at ff_cold
(57 deg) would fall to about 52 deg and tt was not run with it; attempt 3
(below) ran those and adopted it.

Distortion attempts at ss_hot
-----------------------------
The goal was a transistor THD at ss_hot of at most half the specification's
0.05 %. Attempt 1 is the shorter dead time above: 0.041 % at ss_hot and
0.032 % at tt (``thd`` bench, 2 ns step, two periods). Attempt 2 raised the
loop gain below the second integrator's zero by 4.4 dB, with C2 at 12 units a
side instead of 20, which moves the zero from 29 to 49 kHz. In a copy of the
bench (one period at ss_hot, 2 ns step) it gave 0.023 % against 0.041 % over
the same period, but the outer loop's phase margin at tt fell from 66.8 to
about 60 deg, and the ``loop_gain`` runs put ff_cold at 57.3 deg already
before the change. It is not adopted, because the ff_cold margin with the
smaller C2, the tt run and the second period were not run.

Attempt 3 adopted C2 at 12 units a side in spice/integrator2.spice, together
with the output snubber (above), and ran everything that attempt 2 left out.
``make loop-gain`` now gives a crossover of 171, 116 and 241 kHz with 57.3,
68.1 and 49.7 deg of phase margin at tt, ss_hot and ff_cold (66.8, 75.7 and
57.3 deg with 20 units), and 31.3, 24.1 and 38.0 dB of loop gain at 15 kHz
(26.4, 20.9 and 33.0 dB). The OTA margins of the ``stability`` bench stay
above 85 deg for int2 at every crossing (``make crossing-stability``) and
at 91.3 deg or more at the four corners (CI). ``make thd`` (2 ns step, two periods)
gives THD+N 0.018 % at tt and 0.024 % at ss_hot, with odd harmonics at -78 to
-104 dBc and both periods within 0.0001 points of each other. With a 1 ns
step over the first period (the halving check of ``make thd``) ss_hot reads
0.0235 % against 0.0242 %, 3 % apart.
The goal of half the limit is met at ss_hot with little to spare. The price
is the outer loop's margin at ff_cold: 49.7 deg is less than the plan's
70 deg and less than the 55 deg that the specification asks of each OTA,
though no row binds the outer loop. The corners that raise the modulator's
gain (fast, cold, 5.5 V) have the least margin; a carrier whose amplitude
follows the supply would hold the crossover and the margin over the corners.


supply_ready hysteresis grows when hot
--------------------------------------
In ``make power-up`` (``power_up_vdd`` at four corners) supply_ready rises at
2.78 to 4.12 V and falls at 1.38 to 3.57 V, with the lowest thresholds and
the widest hysteresis (1.4 V) at ss_hot. Both sense devices trip in weak
inversion, so their threshold follows Vth and its temperature coefficient,
and the pull-down added by M12 counts for more when hot. The rising threshold
stays below the 4.5 V operating range at every corner. Below 2 V no output
device can turn on, so the low falling threshold at ss_hot does not let the
bridge drive the speaker, but a reference that does not follow Vth would hold
the thresholds much closer; it is not built.

Carrier peak missed at ss_hot
-----------------------------
The first ``core_timing`` bench found the carrier's peak as the time at which
the carrier came within 1 mV of its largest value over four periods. At ss_hot
the peak after the chosen clock edge was lower than the largest one by more
than that, and the measure found nothing. The bench now takes the carrier's
centre crossings, rising and then falling, and puts the peak midway between
them (1253 ns after the clock's rising edge at tt and 1254 ns at ss_hot).

Comparator kickback read as a carrier crossing
----------------------------------------------
The first ``core_timing`` run at tt gave a comparator fall delay of 843 ns,
because each comparator's output edge kicks its input through the 370 ohm
source, and the carrier then crossed the disturbed input a second time at the
output edge. The bench now compares the carrier with the input's source
voltage, which the kickback does not reach, and searches for the falling
crossing only after the rising one (31.1 ns rise and 27.2 ns fall at tt).

Loop model counted units instead of measuring the networks
----------------------------------------------------------
The first loop model read one res_high_po unit and one MIM unit from a small
bench and multiplied them by the unit counts of the integrator networks. A
slip in spice/integrator1.spice or spice/integrator2.spice would then have
left the model unchanged. The ``networks`` bench now drives each network by
port and reads Rin, Rfb, C1, R2, Rz, Cf and C2 from the currents at the
summing nodes, so the model follows the netlist. Cf reads 0.385 pF against
0.400 pF for a lone unit at tt, because Rz's units are distributed lines.

Step deck of the agreement stopped on a nested include
------------------------------------------------------
The agreement command writes its own deck around ``benches/step.sp`` and
replaced ``$ROOT`` in it, but the harness that the deck includes names
``$ROOT`` again, and ngspice stopped with "Cannot read environmental variable
ROOT". The model's runner now also sets ROOT in ngspice's environment.

Distortion is set by the modulator, not by the dead time
--------------------------------------------------------
The plan budgeted THD from the dead-time error divided by the loop gain. The
loop model (``make model``) gives 0.0176 % at tt and 0.0227 % at ss_hot at
1 kHz and 0.25 W, and the same to within 0.3 % with every bridge edge held at
its zero-current delay (thdn_flat_edges_pct), so the 0.6 to 1.3 ns of dead
time that the gate sensing leaves no longer counts. The zero-crossing burst is
still there. In scratch runs of the model with the parameters of that run at
ss_hot, the 20 kHz-band residual within 6 deg of each load-current zero
crossing had an RMS of 526 uV against 298 uV elsewhere, and with an ideal
modulator (no comparator delay, no dead time, no on-resistance) 506 uV
against 237 uV, at 0.0186 % THD+N. The burst and the flat odd harmonics were
then put on the modulator's phase error, the second integrator's ripple moving
the pulse centres by up to 38 ns (pulse_shift_ns). The entry "Residual
distortion is ripple intermodulation, not phase error" below shows that this
was wrong.

In the same scratch runs, 2, 4 and 8 ns added to every hard-switched edge
lowered THD+N from 0.0225 % to 0.0202, 0.0182 and 0.0155 % at ss_hot, because
the dead-time error partly cancels the modulator's. The transistor record
bears this out at tt, where cutting the dead time raised THD from 0.029 to
0.032 %, but not at ss_hot, where it fell from 0.049 to 0.041 % (attempt 1
of the distortion attempts above). The design does not lengthen the dead
time on the model's word.

ngspice's integrated input noise drifted with the grid
------------------------------------------------------
In the first ``int1_noise`` runs at tt, ngspice's own ``inoise_total`` read
36.1 uV at 5 points a decade and 30.3 uV at 20, while the output-referred
density integrated by the trapezoid rule gives 28.58 uV. That integration
agrees within 0.01 % with an exact power-law integration of each segment.
ngspice integrates the input-referred power with the slope of the output
power, which the integrator tilts by 1/f^2. The bench now writes the
output-referred density, and the loop model integrates it (model/noise.py),
with and without the A-curve.

Mute switch noise read nan at ff_cold
-------------------------------------
The kit gives an nfet_g5v0d10v5 that is on with no drain voltage negative
thermal noise. In ``int1_noise`` at ff_cold, the mute switch's series nfets (XM3, XM5)
had a noise power of -6.3e-15 V^2/Hz each at the integrator output, so every density
built from the devices read nan, and the switch as modelled summed to
-(3.7 nV/rtHz)^2 at the bridge. At tt it gave 3.5 nV/rtHz where 4kT Ron gives
5.3 nV/rtHz. The inverter nfets XM2 (mute switch) and XM19 (ota1's enable) read nan at
every corner, but they drive only gates and their powers are about -1e-37 V^2/Hz.
The bench now keeps signed powers (``set sqrnoise``), takes the switch's own
noise out and adds 4kT Ron back. It measures Ron on a copy of the switch
(53 ohm at tt, 88 ohm at ss_hot, 34 ohm at ff_cold). The swap moves the total by at most 0.05 %.
The poly resistors make their noise. At tt they give 181.7 nV/rtHz at the output against
182.3 nV/rtHz from 4kT and the units' resistance.

Step averages carried the solver's edge error
---------------------------------------------
With a 20 ns maximum step, the per-period averages of the ``step`` bench
scattered by 14 to 18 mV after settling (3.6 to 4.6 % of the 400 mV step). That
sequence differed from a 2 ns run by 3.3 to 4.1 % RMS of the step, more than the
3 % that the model agreement row allows (``signoff sim signoff/clusterd.toml step
--corner CORNER --at max_step=20n``; 5 ns gave 1.1 to 1.8 %). At 2 ns the scatter is 0.5 to
0.7 %. At tt, a 1 ns run differs from two 2 ns runs by 0.7 % RMS, which is also
how far those two runs differ from each other. The bench now runs at 2 ns, in 4 to 5 minutes
a corner instead of 1.5.

Step bench missed its last clock edge
-------------------------------------
The first ``step`` run at tt ended at 140.1 us, exactly when the last window's
clk edge starts, and the clk pin crosses dvdd/2 2.5 ns later, so the bench
found 32 of its 33 edges and printed nothing. The run now ends at 140.2 us.

Tie-cell padding named by its Liberty cell
------------------------------------------
In ``scripts/seq_flow.sh`` the first padding of the tie cell passed
``get_lib_cells sky130_fd_sc_hd__conb_1`` to ``set_placement_padding
-masters``, and detailed placement stopped with DPL-0039, because the option
takes master names. The padding now names the master directly, and the
routed sequencer has a free site on each side of its one conb_1.

Sequencer outputs never left reset in co-simulation
---------------------------------------------------
In a scratch deck of the sequencer alone, d_cosim held en_bias, en_switch,
en_loop and unmute low for the whole run. The RTL sets no timescale, so Icarus
counted in its default 1 s units, and d_cosim advances Icarus only in whole
units, which it never reached. The sequencer is now compiled with a default
timescale of 1 ns. A precision of 1 ps was tried first and gave time-reversal
errors at output edges in the ``loop`` bench with trtol 7 (tt and ss_hot),
because the solver steps back about 60 ps after such an edge and d_cosim calls
any step back of more than one tick an error.

Switching frequency read low after the second step
--------------------------------------------------
The first top-level ``loop`` bench stepped to -50 mV at 122.5 us, and the ten
periods from 102.5 us ran past that step, so fsw_khz read 399.09 at tt and
398.90 at ss_hot. The step now comes at 130 us, and the bench reads 400.0 at
both.

Tone window started too soon after unmute
-----------------------------------------
In the first top-level ``tone`` run at tt, the input crossed zero at 70 us but
unmute rose at 77.6 us (zero_cross delay, two synchroniser cycles and one
edge), 22.4 us before the window at 0.1 ms, so the bench printed no power. The
window now runs from 0.125 to 1.125 ms, and the bench prints pout_mw only when
unmute rose by 100 us.

Gain moved with the solver's time-step tolerance
------------------------------------------------
With the sequencer's XSPICE devices ngspice lowers trtol from 7 to 1. The
``loop`` bench at trtol 1 gave a gain of 4.0000 at tt and 3.9954 at ss_hot,
within 0.012 % of a run whose only difference was 1 ps in place of 1 ns in
the sequencer's time precision. At trtol 7 the same pair of runs gave 4.0126
at tt and 3.9610 against 4.0206 at ss_hot. The loop bench keeps trtol 1, at
5.7 minutes a corner instead of 1.75. The tone and enable/mute benches keep
trtol 7, because the tone did not finish within 40 minutes at trtol 1 and
their figures average over many periods.

Conditional netlist broke the kit's models
------------------------------------------
The first enable/mute bench chose the sequencer or the hard-switched controls
with ``.if``. With any ``.if`` in a deck that holds the kit's models, ngspice
reported undefined kit parameters (rrdl, cp1f and more) and stopped. The hard
switch is now a second deck, ``enable_mute_hard``, which shares
``benches/enable_mute.spice`` with ``enable_mute``.

Noise bench named every resistor unit
-------------------------------------
The first ``int1_noise`` bench summed the noise of the 64 Rin and Rfb units
by instance name, to give the resistors' share. In the first CI run with the
planted fault rin_string_short.patch, which leaves out one unit, ngspice
stopped on the missing name, so the model's psrr row gave no value instead of
failing on its figure. The bench now gives the total, A-weighted and at 1 kHz,
and the switch correction only. Its first version gave the split at tt: the
resistors 63 % of the output noise power at 1 kHz and 81 % over the band, and
ota1 27.9 nV/rtHz referred to its input.

Loop bench stopped at ff_cold at trtol 1
----------------------------------------
In the first CI run with the sequencer, the ``loop`` bench at ff_cold stopped
with "timestep too small" at 43.2 us, just after en_switch rose, at the body
node of a gate driver's MN5. ngspice had lowered trtol to 1 for the XSPICE
devices. A 10 ns maximum step stopped the same way at 53 us, and trtol 2 and
7 ran through. With Gear integration at trtol 1 every corner runs, and the
gain reads 3.9993, 3.9983, 3.9988 and 4.0005 at tt, ss_hot, ss_cold and
ff_cold, within 0.07 % of the trapezoid runs at tt, ss_hot and ss_cold
(``signoff sim signoff/clusterd.toml loop --corner CORNER``). The bench now
uses Gear integration.

Residual distortion is ripple intermodulation, not phase error
---------------------------------------------------------------
The entry on the dead time put the remaining THD+N on the two comparators'
phase error. The modulator study (``make modulator-study``, results in
``results/modulator_study.txt``) tests that claim on the loop model with the
parameters that it measured at ss_hot and tt. At ss_hot, with ideal delays,
edges and on-resistance, a half-pulse modulator, whose pulse centres sit on
the carrier peaks, gives 0.0196 % against 0.0188 % for the two comparators.
Doubling C1 halves the pulse-centre shift (30.9 to 15.6 ns) and leaves
THD+N at 0.01965 %. The same ideal loop switched at 800 kHz gives 0.0076 %.
With the measured delays the half-pulse modulator gives 0.0234 % against
0.0227 %, and its step response overshoots 39 % against 16 %, because it
delays every falling edge by up to half a period. The residual is therefore
the second integrator's ripple intermodulating with the carrier (a duty-cycle
error that grows with the ripple at the comparators), and the half-pulse
stage would not lower it. These figures are from the circuit before the
outer-loop change below; the record in results/ is from today's circuit.

Outer loop short of margin at ff_cold
-------------------------------------
With C2 at 12 units, ``make loop-gain`` put the switching loop's crossover at
241 kHz at ff_cold with 49.7 deg of phase margin, and its phase stayed between
-127 and -134 deg from 100 to 300 kHz, so no change of gain alone could reach
55 deg. The loop model's own injection (outer_pm_deg of the ``model`` bench)
follows the transistors within 1 to 4 deg and gave 50.8 deg there. With the
model's delays, edges and OTA bandwidths set ideal one at a time at ff_cold,
the comparator delay costs 3.9 deg, the OTAs 1.6 deg and the bridge edges
0.3 deg; with all of them ideal the margin is still only 56.8 deg at
207 kHz, where a double integrator with a 49 kHz zero would have 77 deg. Most
of the lag is the modulator's own response to the ripple at its inputs,
which grows with the crossover.

Three changes were tried on the model, with the parameters of the last model
record at ff_cold, tt and ss_hot (scratch runs, not kept), each with the THD+N
at ss_hot:

- Attempt 1, a lower zero through more C2 (16, 20 and 24 units): 54.7, 57.1
  and 58.7 deg at ff_cold, for 0.0296, 0.0362 and 0.0424 % at ss_hot against
  0.0227 %. This costs loop gain at every harmonic.
- Attempt 2, a lower zero through more Rz (four units): the crossover moved
  above 300 kHz at ff_cold and the margin fell.
- Attempt 3, less gain above the zero, with R2 at four units and Rz at three
  (Rz/R2 = 0.75): 56.9 deg at ff_cold and 0.0231 % at ss_hot with C2 at 12
  units, and 58.4, 62.2 and 63.8 deg at ff_cold, tt and ss_hot with 0.0249 %
  at 13 units. The crossover at ff_cold falls to about 165 kHz, where the
  modulator's lag is small enough that the unchanged zero leads by more.

Attempt 3 with 13 units of C2 is built in spice/integrator2.spice. A
transistor check at ff_cold (the ``loop_gain`` bench at 100, 130, 160 and
240 kHz on a scratch copy of the network) gave 0.74 dB and -121.3 deg at
160 kHz and -3.47 dB and -121.4 deg at 240 kHz, a crossover near 173 kHz and
58.7 deg, against the model's 58.4 deg.

``make loop-gain`` on the built circuit gives 118.5, 80.5 and 171.9 kHz with
64.4, 64.4 and 58.7 deg at tt, ss_hot and ff_cold at idle, and 59.4, 61.8 and
58.6 deg with 0.5 V DC at the input, where the crossover falls to 82.9, 62.5
and 106.9 kHz. The loop gain at 15 kHz is 26.2, 20.8 and 33.0 dB (31.3, 24.1
and 38.0 dB before). ``make model`` gives 62.2, 63.8, 63.1 and 58.4 deg at tt,
ss_hot, ss_cold and ff_cold. The price is THD: ``make thd`` (2 ns step, one
period) gives 0.0203 % at tt and 0.0267 % at ss_hot, against 0.018 and
0.024 % before, and the model 0.0192 to 0.0249 %. Half the limit at ss_hot
(0.025 %) is no longer met on transistors; 0.0267 % is the best that keeps
55 deg at ff_cold among the three attempts. The 1 ns halving run of the
period was not repeated on this circuit.

Loop bench at trtol 1 took 25 minutes a corner
----------------------------------------------
With Gear integration and the trtol of 1 that ngspice sets for the
sequencer's XSPICE devices, the ``loop`` bench took 20 to 25 minutes a
corner, more than a CI run may take. At trtol 7 with the trapezoid rule it
takes 3.5 minutes at tt and 5.2 at ff_cold, but with the old +/-50 mV levels
its gain had scattered by up to 1.5 %. The bench now steps the input by
+/-250 mV, so that the same edge-timing error counts a fifth as much. At tt
it reads 3.9899 against 3.9986 for the same levels at trtol 1 with Gear
integration (0.22 % apart), and 3.9962 at ff_cold (scratch copies of the
bench, circuit before the outer-loop change).

Tone bench over 20 minutes
--------------------------
The ``tone`` bench ran 1.125 ms of the whole amplifier and took 32 minutes.
Over half a period the products with the 1 kHz sine and cosine hold the
fundamental exactly and cancel every odd harmonic, so the bench now takes the
power over 0.1 to 0.6 ms. On the circuit before the outer-loop change, a
0.625 ms scratch copy read 248.34 mW over the half period from 0.125 ms,
against 248.3 mW over the whole period of the CI record, in 18.4 CPU minutes.
A 40 ns maximum step read 248.35 mW in the same time, because the bridge
edges, not the step limit, set the number of time points.

Carrier loop bench ran eight injections
---------------------------------------
The ``carrier_loop`` bench injected at eight frequencies, but the crossover
lies between 21 and 32 kHz at every corner and crossing, so only 10, 20, 30
and 50 kHz (and 1 MHz for the node capacitance) take part. It now runs those
five and reads 65.76 deg at tt, as before. A 10 us window for the 1 MHz run
was tried and moved the margin to 68.2 deg through the node capacitance, so
every window stays 100 us.

A stability run that never crossed 0 dB passed
----------------------------------------------
The ``stability`` bench preset each phase to 999 before its measure, so a
loop that never crossed 0 dB printed a margin of 99 deg and passed the
55 deg rows. Each margin is now printed only when its crossover measure found
its crossing, and a known-answer case (``tests/cases/stability_known.cir``)
checks both.

The psrr fault reran the whole model
------------------------------------
The planted Rin fault failed the model's psrr row, which reran the whole loop
model at four corners, about 25 CPU minutes, although the figure comes from
the ``ota1_psrr`` bench alone. That bench now has its own row, every one of
its 30 fixed-seed samples at tt at least 65 dB (79.8 dB at least,
``signoff sim signoff/clusterd.toml ota1_psrr --corner tt --samples 30``),
and the fault is aimed at it.

Overload bench over the CPU budget
----------------------------------
A 1 kHz tone at three times the 0.25 W level for 1 ms, then the 0.25 W tone,
would take over 20 minutes a corner, because each microsecond of the
switching amplifier costs about 1.9 s at tt and the maximum step does not set
it (20 and 100 ns gave the same Newton iterations at tt). With a 1 kHz
overload the wind-up also ends about 100 us before the drop at the next zero
crossing, so the recovery would read near zero. The ``overload`` bench
therefore drives one period of 5 kHz at 1.5 V peak differential, which clips
for about 45 us in each half and drives both integrators to their rails in
both polarities, and then the 0.25 W tone at 1 kHz from the zero crossing
that ends it. The ``overload_dc`` bench holds inp at vcm + vdd/2 and inn at
vcm - vdd/2 for 50 us and then releases them, in one polarity only. Both run
at a 20 ns step, because at 100 ns the per-period output scattered by 20 to
40 mV and the tone's recovery read 53.0 against 33.95 us at tt.

Integrators wind up in overload
-------------------------------
Every corner recovers within 70 us of the drop or release (``overload``:
33.95, 56.4, 47.6 and 26.1 us at tt, ss_hot, ss_cold and ff_cold;
``overload_dc``: 47.7, 68.65, 61.75 and 45.25 us), and no low-frequency
limit cycle appears. Both integrators still wind up to their rails and hold
the output on a rail for up to 11 us after the tone's drop and 13.5 to 25 us
after the DC release, and the output then swings 1.0 to 2.2 V the other way.
Through a 500 Hz filter that recovery leaves 24.9 mV at ss_hot after the tone
and 80 to 97 mV at every corner after the DC release, against 20 mV. These
rows stand in ``signoff/pending`` until the integrator clamps are built.
(Scratch runs of both benches, ``signoff sim signoff/clusterd.toml BENCH
--corner CORNER``, on today's circuit.)

Bridge edge table longer than it needs
--------------------------------------
The ``bridge_edges`` bench took 132 s of the model's 302 s of block benches
at tt for 13 load currents. With seven (every other point, both ends and
zero kept) the model's THD+N at ss_hot moved from 0.02267 to 0.02266 % and
its loop gain at 160 kHz by under 0.01 dB (scratch runs with the recorded
parameters), so the bench now runs seven.

800 kHz study case moved with the step
--------------------------------------
In the first ``make modulator-study`` on today's circuit, the ideal loop at
800 kHz read 0.0075 % at tt with a 1 ns step and 0.0067 % at 0.5 ns, more
than the 10 % that the study allows, and the study failed. That case now
runs at 0.5 ns with its check at 0.25 ns.

Offset read the idle pulses, not the offset
-------------------------------------------
At idle both bridge halves switch in phase and a differential pulse comes
only every few periods, so the average of the differential output over a few
periods counts whole pulses. The ``offset`` bench averaged 20 us from
57.5 us, and in a scratch run of three mismatch samples at tt the plain
average over 10 us windows moved from -6.8 to 11.1 mV within one sample,
whose average over 200 us was 1.53 mV. The first integrator counts every
pulse, so the change of its capacitor voltage over the window, times
Rfb C1 (8.0 us), is the part of the average that the pulses add. With that
taken off, every 10 us window of the same runs read within 0.15 mV of
1.44, -8.86 and -5.94 mV, against 1.53, -8.74 and -5.91 mV over 200 us. The
bench now ends at 55.5 us and averages 45 to 55 us with the correction, which
halves its run time. Over the 30 samples at tt the 3-sigma offset is
13.4 mV (``signoff sim signoff/clusterd.toml offset --corner tt --samples
30``), against 18.7 mV from the plain 20 us average, whose own scatter was
part of the spread.

Carrier loop bench in one run
-----------------------------
The ``carrier_loop`` bench ran one 160 us transient for each of its five
injections, about 4.3 minutes a corner. It now injects all five at once and
takes each from the same window, because every tone holds a whole number of
periods in the 100 us window. Against one run per tone the margin read
66.06 against 65.76 deg at tt and 68.21 against 67.78 deg at ss_hot (scratch
runs). A rerun of the 1 MHz tone alone, with the same circuit and window,
moved the node capacitance by 0.4 % and the margin by up to 0.5 deg, so the
difference is within what the bench repeats to. At the eight crossings of
``make crossing-carrier_loop`` the one-run bench read 60.7 to 71.1 deg, within
0.6 deg of the five-run record at each. The bench takes 53 s at tt.

Step bench shortened
--------------------
The ``step`` bench behind the model's agreement ran 140 us at a 2 ns step,
and 60 us of that, before the first period that it measures, cost 139 of its
314 s at tt. Its step now comes at 55.1 us, 20 us after unmute, with four
periods before it and 24 after, and the run ends at 115.2 us. The agreement at
tt read 0.637 % against 0.571 % with the step at 80.1 us (``signoff sim
signoff/clusterd.toml agreement --corner tt``). The difference comes from the
transistor periods after the step, whose edge-timing error moves single
periods by up to 6 mV from run to run.

Integrator clamps
-----------------
Each integrator output now has a PMOS and an NMOS clamp that conducts from
the output into the summing node of its own capacitor once the output passes
its level, vdd/2 +/- 0.14 vdd for the first integrator and vdd/2 +/- 0.155 vdd
for the second. Returning the clamp current to the summing node lets it stand
in for the input's excess, so the OTA stays linear while its output is held.
A clamp to a fixed level would leave the summing node free, and without
clamps the ``overload_dc`` bench at ss_hot moved ota1's summing nodes 1.4 V
off vcm_ref. The clamp gates come from replicas of the clamp devices, biased
at 2.5 uA from the bias block and tapped from a resistor string across vdd,
so the levels follow vdd and the thresholds follow the devices. The string
draws 10 uA at 5 V and is switched off with en_bias, and the idle current
rose from 1.337 to 1.368 mA at tt (``idle`` bench). After one clipping
5 kHz period the output below 500 Hz is now 2.3, 6.5, 5.2 and 0.95 mV at tt,
ss_hot, ss_cold and ff_cold, against 0.49 to 24.9 mV before, and the
recovery 19 to 28 us (``overload`` bench at each corner, before the blockers
of the entries below were added; 2.3, 6.5, 5.5 and 1.0 mV with them in the CI
run at commit f10de80). The 0.25 W tone is
unchanged: ``make thd`` gives 0.0200 % at tt and 0.0265 % at ss_hot, against
0.0203 and 0.0267 % without the clamps. That run had the clamps before their
blockers were added (next entries); the blockers sit in series with the
clamps and carry only their current, which at the tone's peak at ss_hot is
0.13 to 0.22 nA for the first integrator and 0.16 nA for the second (scratch
run of the tone to its first peak with the clamp currents saved).

Two earlier clamp designs were run at ss_hot first. Levels made from the bias
current through a res_high_po string rose with the resistors at ss_hot, where
the carrier is smallest, so the second integrator was held at 0.95 V against a
0.445 V carrier peak, and the DC release read 48.9 mV (with the speaker's
decay, next entry). Levels at vdd/2 +/- 0.11 vdd for the second integrator
read 37.6 mV, but at the tone's peak a second-integrator clamp then carried
13 to 26 nA into ota2's summing node. The built levels follow vdd, and the
second integrator's clamps are twice the replica's length.

Overdrive measure counted the speaker's own decay
-------------------------------------------------
With the clamps the DC release still read 41 to 43 mV below 500 Hz at every
corner, and the ``overload_dc`` bench held the output only against its idle
level. The speaker's current, about 4 to 5 V over 8 ohm before the release,
decays with its own L/R of 5 us even if the bridge goes to zero at once, and
through the 500 Hz filter that decay alone reads 24 to 31 mV (computed from
the speaker voltage before the release in each corner's run). No amplifier
can meet 20 mV on that measure. The bench now drives a copy of the speaker
from an ideal source that follows the bridge until the release and is zero
after it, as the ``overload`` bench drives its copy from the ideal tone, and
the row takes the output against that copy: 16.1, 19.5, 16.6 and 12.6 mV at
tt, ss_hot, ss_cold and ff_cold. The figure with the speaker's decay is
printed beside it as ``lowfreq_with_load_mv`` (41.3 to 43.3 mV). The margin
at ss_hot is thin, and it is set by the second-order loop's own overshoot
after the output leaves the rail.

Clamps gave the supply bench a false operating point
----------------------------------------------------
The first CI run with the clamps failed the model's THD+N and PSRR rows at
ss_cold and ff_cold (70.7 % and -22.9 dB at ff_cold), and the planted Rin
fault was no longer caught. The ``ota1_psrr`` bench, whose conversion the
model takes, had the clamps and their reference connected. Its operating
point at ff_cold put both outputs of the second integrator, and in one sample
of the first as well, within 0.05 V of vdd, with the summing nodes there too
and the PMOS clamps on (scratch runs of four mismatch samples, which read
39.7 to 133 dB). At idle in the amplifier every clamp is about 0.7 V from its
level, so the bench now holds the clamps off, as ``ota1_ac`` and
``int1_noise`` do. Over the 30 samples at tt it reads 82.1 dB at least
(``signoff sim signoff/clusterd.toml ota1_psrr --corner tt --samples 30``);
the figures differ from the 79.8 dB before the clamps because the added
devices change each seed's draws. The second state came from the PMOS clamps, which lifted both summing nodes
with the outputs and held ota1's input pair off. Each PMOS clamp now has an
NMOS in series whose gate sits at vdd/2 + 0.35 vdd, and each NMOS clamp a
PMOS whose gate sits at vdd/2 - 0.35 vdd, so a clamp cannot pull its summing
node more than about 0.5 V past vcm. With the clamps connected to their
reference, the bench's operating point then came out normal in all eight
mismatch samples at ff_cold and at ss_cold (scratch runs, every integrator
output within 60 mV of vcm_ref, 79.8 to 113 dB). The bench still holds the
clamps off, as they are at idle.

Blockers cost the overdrive row its margin
------------------------------------------
With the blockers in place, the clean-clone CI run at commit f10de80 read the
DC release's low-frequency error as 16.5, 20.09, 17.9 and 13.2 mV at tt,
ss_hot, ss_cold and ff_cold, against 16.1, 19.5, 16.6 and 12.6 mV without
them, so the own row overdrive_lowfreq is missed at ss_hot by 0.09 mV. The
blockers stay, because without them the clamps allowed a second DC state,
and the row stands in ``signoff/pending`` with its figure. Getting clearly
under 20 mV needs a clamp with a dead zone (a sense device and a current
mirror), so that the first integrator can be held at a lower level without
leaking into the summing node during the tone. That clamp is not built.
