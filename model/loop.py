# clusterd switching loop

from dataclasses import dataclass

import numpy as np
from numba import njit
from scipy.linalg import expm

# States of the differential loop:
#   y1   first integrator capacitor, summing node to output (vs1 + vo1)
#   vo1  ota1 output
#   uf   second integrator's Cf, across the zero resistor
#   w2   second integrator capacitor (vza + vo2)
#   vo2  ota2 output, which the comparators compare with the carrier
#   i    speaker current, out of the outp half
STATES = 6

# Inputs, held as their average over each step:
#   vin   differential input at the pins
#   vfb   bridge outn - outp, into the feedback resistors
#   vload bridge outp - outn, across the speaker
#   verr  differential error at ota1's input (supply conversion)
INPUTS = 4


@dataclass
class Loop:
    vdd: float
    r_in: float
    r_fb: float
    c1: float
    r2: float
    r_z: float
    c_f: float
    c2: float
    ota1_gain: float
    ota1_gbw_hz: float
    ota2_gain: float
    ota2_gbw_hz: float
    carrier_vpp: float
    carrier_centre: float
    carrier_peak_delay: float
    cmp_rise: float
    cmp_fall: float
    edge_current: np.ndarray
    edge_rise: np.ndarray
    edge_fall: np.ndarray
    ron_p: float
    ron_n: float
    r_load: float = 8.0
    l_load: float = 40e-6
    clock_hz: float = 400e3
    clock_start: float = 102.5e-9
    supply_conversion: float = 0.0
    half_pulse: bool = False

    def state_space(self):
        """Continuous-time A and B of the loop filter and the speaker."""
        a = np.zeros((STATES, STATES))
        b = np.zeros((STATES, INPUTS))
        g1 = 1 / self.r_in + 1 / self.r_fb
        wp1 = 2 * np.pi * self.ota1_gbw_hz / self.ota1_gain
        wp2 = 2 * np.pi * self.ota2_gbw_hz / self.ota2_gain

        # first integrator: C1 dy1/dt = vin/Rin + vfb/Rfb - vs1 (1/Rin + 1/Rfb), vs1 = y1 - vo1
        a[0, 0] = -g1 / self.c1
        a[0, 1] = g1 / self.c1
        b[0, 0] = 1 / (self.r_in * self.c1)
        b[0, 1] = 1 / (self.r_fb * self.c1)

        # ota1 as one pole: dvo1/dt = wp1 (A1 (vs1 + verr) - vo1)
        a[1, 0] = wp1 * self.ota1_gain
        a[1, 1] = -wp1 * self.ota1_gain - wp1
        b[1, 3] = wp1 * self.ota1_gain

        # second integrator: iR2 = (vo1 - vs2)/R2 with vs2 = uf + w2 - vo2
        # Cf duf/dt = iR2 - uf/Rz,  C2 dw2/dt = iR2
        row = np.array([1.0, 1.0, -1.0]) / self.r2
        a[2, 1] = 1 / (self.r2 * self.c_f)
        a[2, 2:5] = -row / self.c_f
        a[2, 2] -= 1 / (self.r_z * self.c_f)
        a[3, 1] = 1 / (self.r2 * self.c2)
        a[3, 2:5] = -row / self.c2

        # ota2: dvo2/dt = wp2 (A2 vs2 - vo2)
        a[4, 2] = wp2 * self.ota2_gain
        a[4, 3] = wp2 * self.ota2_gain
        a[4, 4] = -wp2 * self.ota2_gain - wp2

        # speaker: L di/dt = vload - R i
        a[5, 5] = -self.r_load / self.l_load
        b[5, 2] = 1 / self.l_load
        return a, b

    def discrete(self, step):
        """Exact step matrices for inputs held over the step."""
        a, b = self.state_space()
        augmented = np.zeros((STATES + INPUTS, STATES + INPUTS))
        augmented[:STATES, :STATES] = a
        augmented[:STATES, STATES:] = b
        transition = expm(augmented * step)
        return transition[:STATES, :STATES].copy(), transition[:STATES, STATES:].copy()

    def run(self, periods, step=1e-9, tone=(0.0, 1e3), dc=0.0, input_step=(1.0, 0.0),
            ripple=(0.0, 217.0), slices=20, injection=(0.0, 1e3, 0.0)):
        """Simulate whole clock periods.

        The bridge output is averaged over each period. The speaker voltage is
        averaged over slices of a period, so that the switching sidebands stay
        above the audio band instead of folding into it. The injection (peak,
        frequency, start) is a differential sine added to the bridge output on
        its way into the feedback resistors, as in the loop-gain bench.
        """
        steps_per_period = int(round(1 / (self.clock_hz * step)))
        if abs(steps_per_period * step * self.clock_hz - 1) > 1e-9:
            raise ValueError("the step must divide the clock period")
        if steps_per_period % slices:
            raise ValueError("the slices must divide the clock period's steps")
        phi, gamma = self.discrete(step)
        settings = np.array([
            self.vdd, ripple[0], ripple[1], tone[0], tone[1], dc, input_step[0], input_step[1],
            self.carrier_vpp, self.carrier_centre, self.carrier_peak_delay, 1 / self.clock_hz,
            self.cmp_rise, self.cmp_fall, self.ron_p, self.ron_n, self.supply_conversion,
            self.clock_start, injection[0], injection[1], injection[2], float(self.half_pulse),
        ])
        bridge, bridge_slices, current, shift = _simulate(
            phi, gamma, settings, int(periods), steps_per_period, slices, step,
            np.asarray(self.edge_current, float), np.asarray(self.edge_rise, float),
            np.asarray(self.edge_fall, float))
        if not (np.all(np.isfinite(bridge)) and np.all(np.isfinite(current))):
            raise FloatingPointError("the loop model diverged")
        times = self.clock_start + np.arange(int(periods)) / self.clock_hz
        return Result(times, bridge, current * self.r_load, self.clock_hz * slices, shift,
                      bridge_slices)


@dataclass
class Result:
    period_start: np.ndarray   # clock rising edge that opens each period, s
    bridge: np.ndarray         # outp - outn averaged over the period, V
    speaker: np.ndarray        # speaker current times 8 ohm averaged over each slice, V
    speaker_rate: float        # slices a second
    centre_shift: np.ndarray   # outp pulse centre against the carrier peak, s
    bridge_slices: np.ndarray  # outp - outn averaged over each slice, V

    def speaker_after(self, periods):
        """Speaker record from the start of clock period `periods` on."""
        return self.speaker[periods * len(self.speaker) // len(self.bridge):]


@njit(cache=False)
def _interpolate(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = np.searchsorted(xs, x) - 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


@njit(cache=False)
def _carrier(t, vpp, centre, peak, period):
    phase = ((t - peak) / period) % 1.0
    # distance from the peak in parts of a period, 0 at the peak and 0.5 at the valley
    distance = phase if phase < 0.5 else 1.0 - phase
    return centre + vpp / 2 - 2 * vpp * distance


@njit(cache=False)
def _half_average(state, queue_time, queue_state, count, t0, step, high, low):
    """Average level of one bridge half over a step, and its state after it."""
    area = 0.0
    t = t0
    for k in range(count):
        t_edge = queue_time[k]
        if t_edge >= t0 + step:
            break
        if t_edge > t:
            area += (high if state else low) * (t_edge - t)
            t = t_edge
        state = queue_state[k]
    area += (high if state else low) * (t0 + step - t)
    return area / step, state


@njit(cache=False)
def _pop_done(queue_time, queue_state, count, t_end):
    done = 0
    while done < count and queue_time[done] < t_end:
        done += 1
    for k in range(count - done):
        queue_time[k] = queue_time[k + done]
        queue_state[k] = queue_state[k + done]
    return count - done


@njit(cache=False)
def _schedule(queue_time, queue_state, count, t_edge, state):
    """Insert one bridge edge in time order and return the new count."""
    if count >= queue_time.size:
        raise RuntimeError("too many pending bridge edges")
    slot = count
    while slot > 0 and queue_time[slot - 1] > t_edge:
        queue_time[slot] = queue_time[slot - 1]
        queue_state[slot] = queue_state[slot - 1]
        slot -= 1
    queue_time[slot] = t_edge
    queue_state[slot] = state
    return count + 1


@njit(cache=False)
def _simulate(phi, gamma, settings, periods, steps_per_period, slices, step, edge_current,
              edge_rise, edge_fall):
    (vdd, ripple_amp, ripple_hz, tone_amp, tone_hz, dc, step_time, step_level, vpp, centre,
     peak_delay, period, cmp_rise, cmp_fall, ron_p, ron_n, conversion,
     clock_start, injection_peak, injection_hz, injection_start, half_pulse) = settings
    two_pi = 2 * np.pi
    peak = clock_start + peak_delay

    states = phi.shape[0]
    inputs = gamma.shape[1]
    x = np.zeros(states)
    x_next = np.zeros(states)
    u = np.zeros(inputs)
    bridge = np.zeros(periods)
    bridge_slices = np.zeros(periods * slices)
    current = np.zeros(periods * slices)
    slice_steps = steps_per_period // slices
    shift = np.full(periods, np.nan)

    # pending bridge edges of each half (time, new state), in time order
    queue_time = np.zeros((2, 8))
    queue_state = np.zeros((2, 8), np.int64)
    count = np.zeros(2, np.int64)
    # comparator input signs; half 0 is outp (comparator b, carrier against int2n)
    sign = np.zeros(2, np.int64)
    half_state = np.zeros(2, np.int64)
    rise_time = np.nan

    t = clock_start
    level_now = np.zeros(2)
    for half in range(2):
        level_now[half] = _carrier(t, vpp, centre, peak, period) - (-0.5 if half == 0 else 0.5) * x[4]
        sign[half] = 1 if level_now[half] > 0 else 0
        half_state[half] = sign[half]

    for p in range(periods):
        bridge_area = 0.0
        for n in range(steps_per_period):
            t = clock_start + (p * steps_per_period + n) * step
            t_end = t + step
            t_mid = t + step / 2
            supply = vdd + ripple_amp * np.sin(two_pi * ripple_hz * t_mid)

            # input, held at its mid-step value
            vin = dc + tone_amp * np.sin(two_pi * tone_hz * t_mid)
            if t_mid >= step_time:
                vin += step_level
            injected = 0.0
            if t_mid >= injection_start:
                injected = injection_peak * np.sin(two_pi * injection_hz * (t_mid - injection_start))

            # bridge levels with the on-resistance drop of the speaker current
            i_p = x[5]
            high_p = supply - ron_p * i_p
            low_p = -ron_n * i_p
            high_n = supply + ron_p * i_p
            low_n = ron_n * i_p
            v_p, state_p = _half_average(half_state[0], queue_time[0], queue_state[0], count[0],
                                         t, step, high_p, low_p)
            v_n, state_n = _half_average(half_state[1], queue_time[1], queue_state[1], count[1],
                                         t, step, high_n, low_n)

            # outp pulse centre against the carrier peak
            for k in range(count[0]):
                if queue_time[0, k] < t_end:
                    if queue_state[0, k] == 1:
                        rise_time = queue_time[0, k]
                    elif not np.isnan(rise_time):
                        centre_time = (rise_time + queue_time[0, k]) / 2
                        nearest = peak + np.round((centre_time - peak) / period) * period
                        shift[p] = centre_time - nearest
            count[0] = _pop_done(queue_time[0], queue_state[0], count[0], t_end)
            count[1] = _pop_done(queue_time[1], queue_state[1], count[1], t_end)
            half_state[0] = state_p
            half_state[1] = state_n

            # advance the loop filter and the speaker
            u[0] = vin
            u[1] = v_n - v_p - injected
            u[2] = v_p - v_n
            u[3] = conversion * (supply - vdd)
            x_start4 = x[4]
            x_start5 = x[5]

            # Multiply out by hand, because numba's matrix product allocates every step
            for row in range(states):
                total = 0.0
                for column in range(states):
                    total += phi[row, column] * x[column]
                for column in range(inputs):
                    total += gamma[row, column] * u[column]
                x_next[row] = total
            x, x_next = x_next, x
            bridge_area += (v_p - v_n) * step
            bridge_slices[p * slices + n // slice_steps] += (v_p - v_n) / slice_steps
            current[p * slices + n // slice_steps] += 0.5 * (x_start5 + x[5]) / slice_steps

            # Comparator crossings inside the step, found by linear interpolation;
            # each schedules its half's bridge edge after the comparator delay and the
            # effective edge delay at the half's present current. The half-pulse study
            # modulator takes only the rising crossing and mirrors its bridge edge about
            # the next carrier peak to make the falling one.
            for half in range(2):
                side = -0.5 if half == 0 else 0.5
                before = _carrier(t, vpp, centre, peak, period) - side * x_start4
                after = _carrier(t_end, vpp, centre, peak, period) - side * x[4]
                new_sign = 1 if after > 0 else 0
                if new_sign != sign[half]:
                    t_cross = t + step * before / (before - after)
                    half_current = x[5] if half == 0 else -x[5]
                    if new_sign == 1:
                        t_bridge = t_cross + cmp_rise + _interpolate(half_current, edge_current,
                                                                     edge_rise)
                        count[half] = _schedule(queue_time[half], queue_state[half], count[half],
                                                t_bridge, 1)
                        if half_pulse:
                            t_peak = peak + np.ceil((t_cross - peak) / period) * period
                            count[half] = _schedule(queue_time[half], queue_state[half],
                                                    count[half], max(2 * t_peak - t_bridge, t_bridge),
                                                    0)
                    elif not half_pulse:
                        t_bridge = t_cross + cmp_fall + _interpolate(half_current, edge_current,
                                                                     edge_fall)
                        count[half] = _schedule(queue_time[half], queue_state[half], count[half],
                                                t_bridge, 0)
                    sign[half] = new_sign
        bridge[p] = bridge_area / (steps_per_period * step)
    return bridge, bridge_slices, current, shift
