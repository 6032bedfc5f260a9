"""Waveform measurements behind the transient and loop benches.

Each function takes plain arrays and raises MeasureError rather than return a number it could
not find. The command line reads what a deck wrote with wrdata and prints `name = value` lines.
"""

import math

import numpy as np
from scipy import optimize, signal


class MeasureError(ValueError):
    pass


# wrdata files

def _rows(path, width):
    """The number rows of a wrdata file, each `width` wide, as an array."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row: {line[:80]!r}") from None
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors against one scale: (scale, [vector, ...])."""
    data = _rows(path, 2 * columns)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return scale, [data[:, 2 * k + 1] for k in range(columns)]


def read_complex(path, columns):
    """An AC wrdata file: (frequency, [complex vector, ...]). ngspice writes real and imaginary parts."""
    data = _rows(path, 3 * columns)
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


# crossings and windows

def crossings(time, value, level=0.0):
    """Times where value crosses level, linearly interpolated, with +1 for rising and -1 for falling."""
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    above = value > 0
    edges = np.nonzero(above[1:] != above[:-1])[0]
    fraction = value[edges] / (value[edges] - value[edges + 1])
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    return times, np.where(above[edges + 1], 1, -1)


def window(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s is outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 4:
        raise MeasureError("window holds fewer than four points")
    return time[keep], value[keep]


def time_mean(time, value):
    """Mean over time of a record with uneven steps, as a simulator writes it (trapezoidal)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time[-1] <= time[0]:
        raise MeasureError("a mean over no time")
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def sample(time, value, at):
    time = np.asarray(time, float)
    at = np.asarray(at, float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, value)


# data

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, starting from a fixed non-zero register."""
    if not 0 < seed < 128:
        raise MeasureError("PRBS7 seed must be 1..127")
    register, bits = seed, []
    for _ in range(count):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, int)


def eye_phase(time, value, ui, start, stop):
    """Mean zero-crossing phase within a UI, in seconds from start, by a circular mean."""
    times, _ = crossings(*window(time, value, start, stop))
    if len(times) < 4:
        raise MeasureError(f"only {len(times)} zero crossings between {start:.4g} and {stop:.4g} s")
    angle = 2 * math.pi * ((times - start) / ui)
    return (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * math.pi) % 1.0) * ui


def eye_inner(time, value, ui, start, stop):
    """Smallest distance from zero of the samples at the eye's centre, half a UI from the crossings."""
    phase = eye_phase(time, value, ui, start, stop)
    first = start + (phase + ui / 2) % ui
    centres = np.arange(first, stop, ui)
    if len(centres) < 2:
        raise MeasureError("fewer than two bits to sample")
    return float(np.abs(sample(time, value, centres)).min())


def bit_errors(time, value, bits, ui, first_bit_time, check_start, count, polarity=1, max_latency=32):
    """Errors over `count` bits sampled mid-UI from check_start, against the sent bits.

    bits[k] is sent over first_bit_time + k*ui. The sampling phase comes from the crossings and the
    whole-UI latency from the best match, as a clock recovery would find them. The polarity is given,
    never searched, so an inverted output counts as errors. Returns (errors, latency in UI, phase).
    """
    stop = check_start + count * ui
    phase = eye_phase(time, value, ui, check_start, stop)
    centres = check_start + phase + ui / 2 + ui * np.arange(count)
    if centres[-1] > time[-1]:
        centres -= ui
    received = (polarity * sample(time, value, centres) > 0).astype(int)
    best = None
    for latency in range(max_latency + 1):
        index = np.floor((centres - first_bit_time) / ui).astype(int) - latency
        if index[0] < 0 or index[-1] >= len(bits):
            continue
        errors = int(np.count_nonzero(received != np.asarray(bits)[index]))
        if best is None or errors < best[0]:
            best = (errors, latency)
    if best is None:
        raise MeasureError("the check window does not fit the sent bits at any latency")
    return best[0], best[1], phase


def pwd_percent(time, value, ui, start, stop):
    """Largest |run width - n UI| between successive zero crossings, in % of a UI."""
    times, _ = crossings(*window(time, value, start, stop))
    if len(times) < 3:
        raise MeasureError(f"only {len(times)} zero crossings in the window")
    widths = np.diff(times)
    runs = np.maximum(1, np.round(widths / ui))
    return float(np.max(np.abs(widths - runs * ui)) / ui * 100)


def swing(time, value, start, stop):
    """Peak-to-peak of value over the window."""
    _, part = window(time, value, start, stop)
    return float(part.max() - part.min())


def settle_time(time, value, t_on, band=0.02, period=127e-9):
    """Time after t_on when value last leaves band x its step from the start value to the final value.

    The final value is the mean of the last `period` (one pattern period, so that pattern ripple
    averages out). If that mean differs from the one before by more than the band, the value is
    still moving and there is no settling time. A step under 1 mV is an error: the loop did not act.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= t_on < time[-1] - 2 * period:
        raise MeasureError("light-on time outside the record, or the record is too short")
    tail = time >= time[-1] - period
    earlier = (time >= time[-1] - 2 * period) & (time < time[-1] - period)
    final = time_mean(time[tail], value[tail])
    start = float(np.interp(t_on, time, value))
    step = final - start
    if abs(step) < 1e-3:
        raise MeasureError(f"the control voltage moved only {step * 1e3:.3g} mV after light-on")
    if abs(final - time_mean(time[earlier], value[earlier])) > band * abs(step):
        raise MeasureError("the control voltage is still moving at the end of the record")
    after = time >= t_on
    outside = np.nonzero(after & (np.abs(value - final) > band * abs(step)))[0]
    if len(outside) == 0:
        return 0.0
    return float(time[min(outside[-1] + 1, len(time) - 1)] - t_on)


def thd_dbc(time, value, frequency, start, periods, harmonics=9):
    """THD of value over a whole number of periods from start, by least squares on the harmonics."""
    stop = start + periods / frequency
    part_time, part = window(time, value, start, stop)
    uniform = np.linspace(start, stop, 64 * periods * harmonics, endpoint=False)
    signal = np.interp(uniform, part_time, part)
    columns = [np.ones_like(uniform)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * frequency * uniform), np.sin(2 * math.pi * k * frequency * uniform)]
    fit = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)[0]
    amplitude = np.hypot(fit[1::2], fit[2::2])
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return float(20 * math.log10(math.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0]))


# loops

def tian_loop_gain(v_input_side, v_output_side, i_probe_current_run):
    """Loop gain from the two injections of Tian's method (Middlebrook's combination).

    The probe is a 0 V source from the loop's input side (+) to its output side (-), where the
    output side is driven by the amplifier, with a current source into the output side.
    v_* are from the voltage injection (1 V), i_probe_current_run is the probe source's current
    in the current injection (1 A).
    """
    v_in, v_out, i_probe = (np.asarray(x, complex) for x in (v_input_side, v_output_side, i_probe_current_run))
    if np.any(v_in == 0) or np.any(i_probe == 0):
        raise MeasureError("a zero injection response: the probe is not in a loop")
    t_voltage = -v_out / v_in
    t_current = (1 + i_probe) / (-i_probe)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the lowest of the unity-gain crossings (the worst one).

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop gain is
    taken to lie within +-180 degrees of zero.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through unity")
    margins = []
    for k in falls:
        x = (0 - math.log(magnitude[k])) / (math.log(magnitude[k + 1]) - math.log(magnitude[k]))
        crossing = phase[k] + x * (phase[k + 1] - phase[k])
        margins.append(180 + crossing)
    return float(min(margins))


def second_order_margin(zeta):
    """Phase margin in degrees of the loop s^2 + 2 zeta w s + w^2 closes, w^2 / (s (s + 2 zeta w))."""
    return math.degrees(math.atan2(2 * zeta, math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def moving_mean(time, value, span, origin=None):
    """Trailing mean over `span` on a uniform grid of span/64 from `origin`; returns (grid, mean), one span in."""
    grid = np.arange(time[0] if origin is None else origin, time[-1], span / 64)
    total = np.concatenate(([0.0], np.cumsum(np.interp(grid, time, value))))
    return grid[64:], (total[65:] - total[1:-64]) / 64


# A response slower than this is a dominant pole with a slow tail; the fit stops there, and its
# margin (89.9 degrees) stands for any larger damping.
MAX_ZETA = 10.0


def step_damping(time, value, t_step, period, stop=None, disturbance=False):
    """Damping of a loop's small step response under a periodic pattern: (zeta, margin, step).

    The record is averaged over one pattern period, which removes the pattern's ripple exactly,
    and a second-order step response, averaged the same way, is fitted to it. The margin is the
    phase margin of the two-pole loop with that damping. The record needs one settled period
    before t_step. With `disturbance`, the loop's own variable is knocked off at t_step and
    returns: the record jumps by `step` there and falls back through the same closed-loop step
    response, 1 - y(t).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    stop = time[-1] if stop is None else stop
    if t_step - period < time[0] or stop - t_step < 2 * period:
        raise MeasureError("the step needs one period before it and two after it in the record")
    keep = (time >= t_step - 2 * period) & (time <= stop)
    grid, smooth = moving_mean(time[keep], value[keep], period, origin=t_step - period)
    settled = (time >= t_step - period) & (time < t_step)
    start = time_mean(time[settled], value[settled])
    after = grid - t_step

    def model(parameters):
        step, zeta, log_omega = parameters
        fine = np.arange(-period, after[-1] + period / 64, period / 64)
        omega = math.exp(log_omega)
        system = signal.lti([omega ** 2], [1.0, 2 * zeta * omega, omega ** 2])
        response = np.zeros_like(fine)
        _, response[64:] = system.step(T=fine[64:] - fine[64])
        if disturbance:
            response[64:] = 1 - response[64:]
        total = np.concatenate(([0.0], np.cumsum(response)))
        averaged = (total[65:] - total[1:-64]) / 64
        return start + step * np.interp(after, fine[64:], averaged)

    if disturbance:
        raw = time[keep] - t_step
        jump = value[keep][(raw > 0) & (raw < period / 8)]
        guess_step = float(jump[np.argmax(np.abs(jump - start))] - start) if len(jump) else 0.0
    else:
        guess_step = float(np.mean(smooth[after > after[-1] - period])) - start
    if abs(guess_step) < 1e-4:
        raise MeasureError(f"the step moved the record by only {guess_step * 1e3:.3g} mV")
    guess = [guess_step, 0.7, math.log(2 * math.pi / (4 * period))]
    bounds = ([-np.inf, 0.05, math.log(2 * math.pi / (1000 * period))], [np.inf, MAX_ZETA, math.log(2 * math.pi / (period / 20))])
    fit = optimize.least_squares(lambda p: model(p) - smooth, guess, bounds=bounds, x_scale=[abs(guess[0]), 0.5, 1.0])
    step, zeta, _ = fit.x
    residual = math.sqrt(np.mean(fit.fun ** 2))
    if not fit.success or residual > 0.1 * abs(step):
        raise MeasureError(f"no second-order fit to the step (residual {residual:.3g} of a {step:.3g} step)")
    if zeta <= 0.051:
        raise MeasureError(f"the fitted damping {zeta:.3g} is at its lower bound")
    return float(zeta), second_order_margin(zeta), float(step)


def worst(values, lowest=True):
    """The worst of a sweep's figures; any missing figure is an error."""
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise MeasureError(f"a sweep point has no figure: {values}")
    return min(values) if lowest else max(values)
