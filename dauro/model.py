"""Budget model of the Dauro channel: noise by block, eye closure, sensitivity and dynamic range.

Runs as the sign-off command bench `model`. Its parameters come from its own ngspice runs at the
corner it is given: the whole channel (operating point, AC, noise, loop-closed DC transfer and a
zero run after steady light) and copies of single devices and of the equaliser held at the
channel's operating point. It prints dr_db and noise_err_pct, with the figures behind them.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import control
import numpy as np
from scipy import optimize, special

from . import measure, stab
from .measure import MeasureError
from .stimulus import FIBRES

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# link
BIT_RATE = 1e9
BER = 1e-12
PATTERN_BITS = 127
EDGE = 150e-12
OFFSET_SIGMAS = 3

# bench photodiode: 60% fast, 40% behind a 1 MHz pole
PD_FAST = 0.6
PD_TAIL = 0.4
PD_TAIL_POLE = 1e6

# the noise bench's band and the frequency of its transimpedance
NOISE_LOW = 10e3
NOISE_HIGH = 1e9
NOISE_NORMAL = 100e6
# the decision point sees the LA's own band too
DECISION_HIGH = 20e9

# largest input: levels of the zero run after steady light, and the longest zero run.
# The margin is the lower of two curves, so a straight line between 0.5 mA levels read it
# 0.1 mA low at ss_hot (Design failures, Model). The zero runs step by 0.5 mA, and the interval
# where the margin first goes negative is run again in 0.1 mA steps. The margin has fallen with
# level in every record so far, so this finds the crossing of a 0.1 mA sweep in 15 runs, not 51.
COARSE_STEP = 0.5e-3
FINE_STEP = 0.1e-3
TRANSFER_TOP = 6e-3
LEVELS = [round(k * COARSE_STEP, 7) for k in range(2, round(TRANSFER_TOP / COARSE_STEP) + 1)]
ZERO_RUN = 8e-9

# Adaptive equaliser: the vq points at which the equaliser copy gives the boost, for the records'
# fibres (stimulus.FIBRES). The detectors balance when the power through eq_adapt's high-band
# path is ADAPT_RATIO of the power through its whole-band path. That is the paths' ratio on the
# fixed channel behind the 400 MHz fibre at tt, where the detectors balance on transistors
# (README, Adaptive equaliser).
VQ_POINTS = [round(0.05 * k, 3) for k in range(23)]
ADAPT_RATIO = 0.766

# channel nodes read at the operating point
NODES = {"v_in": "v(in)", "v_out": "v(xdut.out)", "v_vbp": "v(xdut.vbp)", "v_vbn": "v(xdut.vbn)",
         "v_g": "v(xdut.g)", "v_vq": "v(xdut.vq)"}
# schematic devices of the channel read at the operating point (the LA is not drawn)
LA_DEVICES = {"la1": "n.xdut.xla.x1.xmnp.nsg13_lv_nmos", "la1_dp": "n.xdut.xla.x1.xmdp.nsg13_lv_pmos",
              "la1_sp": "n.xdut.xla.x1.xmsp.nsg13_lv_pmos", "dcoc": "n.xdut.xla.xdc.xmip.nsg13_lv_nmos"}
PROBE = {"m1": "n.xprobe.xm1.nsg13_lv_nmos", "mp": "n.xprobe.xmp.nsg13_lv_pmos"}


# statistics of the decision

def q_factor(ber):
    """Q of a Gaussian decision at this bit-error ratio."""
    if not 0 < ber < 0.5:
        raise MeasureError(f"bit-error ratio {ber} outside 0..0.5")
    return math.sqrt(2) * special.erfcinv(2 * ber)


def bit_error_ratio(q):
    return 0.5 * special.erfc(np.asarray(q, float) / math.sqrt(2))


def sensitivity_pp(sigma, offset, opening_per_amp, q):
    """Peak-to-peak photocurrent whose eye, less the offset, is q sigma from the threshold on each side."""
    if sigma <= 0 or opening_per_amp <= 0 or offset < 0:
        raise MeasureError(f"sensitivity needs positive noise and opening (sigma {sigma}, opening {opening_per_amp}, offset {offset})")
    return 2 * (q * sigma + offset) / opening_per_amp


def pair_offset_sigma(a_vt, a_beta, width, length, id_over_gm):
    """Input offset of a MOS pair from Pelgrom's law: threshold and current-factor terms.

    a_vt in V um and a_beta as a fraction um, width and length in metres.
    """
    area = width * length * 1e12
    if area <= 0 or id_over_gm <= 0:
        raise MeasureError("pair offset needs a positive area and Id/gm")
    return math.sqrt(2) * math.hypot(a_vt, id_over_gm * a_beta) / math.sqrt(area)


# spectra

def integrated_rms(frequency, density, low, high):
    """Square root of a power density integrated from low to high, trapezoids in linear frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("a spectrum needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a spectrum needs rising frequencies and finite, non-negative densities")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise MeasureError(f"band {low:.4g}..{high:.4g} Hz is outside the spectrum {frequency[0]:.4g}..{frequency[-1]:.4g} Hz")
    keep = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.trapezoid(density[keep], frequency[keep]))


def band(low, high, per_decade=200):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def device_noise_fit(frequency, current_density, gm, temperature):
    """(gamma, flicker corner) of a drain noise density S = 4kT gamma gm (1 + fc/f), in A^2/Hz."""
    frequency, current_density = np.asarray(frequency, float), np.asarray(current_density, float)
    if len(frequency) < 3 or frequency.shape != current_density.shape or gm <= 0:
        raise MeasureError("a device noise fit needs three or more points and a positive gm")
    if np.any(current_density <= 0) or np.any(~np.isfinite(current_density)):
        raise MeasureError("a device noise density must be finite and positive")
    # least squares in relative terms: S/S = a/S + b/(f S)
    # A device that is nearly off shows no 1/f term, so neither term may go negative.
    basis = np.column_stack([1 / current_density, 1 / (frequency * current_density)])
    scale = np.abs(basis).max(axis=0)
    (white, flicker), _ = optimize.nnls(basis / scale, np.ones_like(frequency))
    white, flicker = white / scale[0], flicker / scale[1]
    if white <= 0:
        raise MeasureError(f"device noise does not fit white plus 1/f (white {white:.3g}, flicker {flicker:.3g})")
    return white / (4 * BOLTZMANN * temperature * gm), flicker / white


def drain_noise(frequency, gamma, corner, gm, temperature):
    return 4 * BOLTZMANN * temperature * gamma * gm * (1 + corner / np.asarray(frequency, float))


# transfer functions

def fit_rational(frequency, response, zeros, poles, iterations=40, scale=2 * math.pi * 1e8):
    """A control transfer function with `zeros` and `poles` fitted to a frequency response.

    Sanathanan-Koerner iterations on s scaled by `scale`. Returns (tf, worst error relative to
    the largest magnitude); unstable poles raise MeasureError.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if len(frequency) < 2 * (zeros + poles + 1) or frequency.shape != response.shape:
        raise MeasureError("too few points for the fit")
    s = 2j * math.pi * frequency / scale
    weight = np.ones_like(s)
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) / weight[:, None]
        target = response / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.polyval(denominator[::-1], s)
    # back to unscaled s: coefficient k of s^k divides by scale^k
    tf = control.tf(numerator[::-1] / scale ** np.arange(zeros, -1, -1),
                    denominator[::-1] / scale ** np.arange(poles, -1, -1))
    if np.any(np.real(control.poles(tf)) >= 0):
        raise MeasureError(f"a fit with {zeros} zeros and {poles} poles has an unstable pole")
    error = np.abs(evaluate(tf, frequency) - response).max() / np.abs(response).max()
    return tf, float(error)


def best_fit(frequency, response, orders, tolerance):
    """The first order in `orders` whose fit is stable and within tolerance."""
    tried = []
    for zeros, poles in orders:
        try:
            tf, error = fit_rational(frequency, response, zeros, poles)
        except MeasureError as problem:
            tried.append(f"{zeros}/{poles}: {problem}")
            continue
        if error <= tolerance:
            return tf, error
        tried.append(f"{zeros}/{poles}: error {error:.3g}")
    raise MeasureError("no fit within tolerance: " + "; ".join(tried))


def evaluate(tf, frequency):
    return np.asarray(tf(2j * math.pi * np.asarray(frequency, float)), complex).reshape(-1)


def photodiode():
    s = control.tf("s")
    return PD_FAST + PD_TAIL / (1 + s / (2 * math.pi * PD_TAIL_POLE))


def tia_transfer(gm, input_admittance, feedback, load):
    """Shunt-feedback TIA, output volts per input amp.

    Node `in` has input_admittance to ground, Rf with its parallel capacitance (feedback) joins it
    to `out`, M1 drives `out`, and `out` has the load admittance. Works on control transfer
    functions and on complex arrays alike.
    """
    return -(gm - feedback) / ((load + feedback) * (input_admittance + feedback) + feedback * (gm - feedback))


def tia_output_impedance(gm, input_admittance, feedback, load):
    """Volts at `out` per amp injected there, the same circuit as tia_transfer."""
    return (input_admittance + feedback) / ((load + feedback) * (input_admittance + feedback) + feedback * (gm - feedback))


def drain_referral(gm, input_admittance, feedback):
    """|input current / drain current|^2 for a noise current at M1's drain."""
    return np.abs(input_admittance + feedback) ** 2 / np.abs(gm - feedback) ** 2


def input_node_fit(frequency, v_in, v_out, current):
    """(C_T, 1/Rf, C_F) from the current balance at the TIA's input: i = v_in sC_T + (v_in - v_out)(1/Rf + sC_F)."""
    s = 2j * math.pi * np.asarray(frequency, float)
    matrix = np.column_stack([v_in * s, v_in - v_out, (v_in - v_out) * s])
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([current.real, current.imag]), rcond=None)
    residual = np.abs(matrix @ solution - current).max() / np.abs(current).max()
    if np.any(solution <= 0) or residual > 0.02:
        raise MeasureError(f"the input node does not fit C_T, Rf and C_F (residual {residual:.3g})")
    return tuple(float(value) for value in solution)


def load_fit(frequency, admittance, taus=np.logspace(-9, -5, 81)):
    """(G, C, G_x, tau) of a load Y = G + sC + G_x s tau / (1 + s tau), tau from a grid."""
    s = 2j * math.pi * np.asarray(frequency, float)
    # each point weighted by its own size, so the low frequencies count as much as the high ones
    weight = 1 / np.abs(admittance)
    best = None
    for tau in taus:
        matrix = np.column_stack([np.ones_like(s), s, s * tau / (1 + s * tau)])
        weighted = matrix * weight[:, None]
        solution, *_ = np.linalg.lstsq(np.vstack([weighted.real, weighted.imag]),
                                       np.concatenate([(admittance * weight).real, (admittance * weight).imag]), rcond=None)
        error = (np.abs(matrix @ solution - admittance) * weight).max()
        if best is None or error < best[0]:
            best = (error, *solution, tau)
    return best[1:]


# adaptive equaliser

def fibre(frequency, bandwidth):
    """Gaussian low-pass with its -3 dB point at bandwidth; flat for no fibre."""
    frequency = np.asarray(frequency, float)
    if bandwidth is None:
        return np.ones_like(frequency)
    return np.exp(-math.log(2) / 2 * (frequency / bandwidth) ** 2)


def on_lines(frequency, response, lines):
    """A complex response interpolated on log frequency at the pattern's lines (above the sweep's first point)."""
    log_f = np.log(np.maximum(lines, frequency[0]))
    return np.interp(log_f, np.log(frequency), response.real) + 1j * np.interp(log_f, np.log(frequency), response.imag)


def balance(vq, ratios, target):
    """Where the loop comes to rest from the fixed mode at vq[0]; (vq, whether the detectors balance there).

    The loop raises vq while the high band's share is below the target, so it stops at the first
    upward crossing of the target, or at vq[0] if the share already exceeds it there, or at the top.
    MQ's turn-on makes the share dip before it rises, so the share need not rise everywhere.
    """
    ratios = np.asarray(ratios, float)
    if ratios[0] >= target:
        return vq[0], False
    above = np.nonzero(ratios >= target)[0]
    if len(above) == 0:
        return vq[-1], False
    k = above[0]
    return float(vq[k - 1] + (target - ratios[k - 1]) / (ratios[k] - ratios[k - 1]) * (vq[k] - vq[k - 1])), True


# eye

def nrz_wave(bits, samples_per_bit, edge_samples):
    """One period of a 0/1 NRZ pattern with linear edges of edge_samples, centred on the bit boundaries."""
    bits = np.asarray(bits, float)
    wave = np.repeat(bits, samples_per_bit)
    if edge_samples > 1:
        kernel = np.ones(edge_samples) / edge_samples
        # circular smoothing keeps the period
        wave = np.real(np.fft.ifft(np.fft.fft(wave) * np.fft.fft(np.pad(kernel, (0, len(wave) - edge_samples)))))
        wave = np.roll(wave, -(edge_samples // 2))
    return wave


def periodic_response(tf, wave, sample_rate):
    """Steady-state response of a linear system to a periodic input, one period by FFT."""
    spectrum = np.fft.rfft(wave)
    frequency = np.fft.rfftfreq(len(wave), 1 / sample_rate)
    return np.fft.irfft(spectrum * evaluate(tf, frequency), len(wave))


def eye_opening(wave, bits, samples_per_bit):
    """(opening, separation, sample) at the instant where ones and zeros are furthest apart.

    wave is one period of a response to the periodic pattern `bits`, delayed by any number of
    samples. opening is the lowest one less the highest zero there, and separation the mean one
    less the mean zero; sample counts from the start of the bit that the wave's first bit maps to.
    """
    bits = np.asarray(bits, int)
    wave = np.asarray(wave, float)
    if len(wave) != len(bits) * samples_per_bit or not (bits.any() and (1 - bits).any()):
        raise MeasureError("an eye needs both symbols and one sample row per bit")
    if np.any(~np.isfinite(wave)):
        raise MeasureError("the wave has a missing sample")
    best = None
    for shift in range(len(wave)):
        row = np.roll(wave, -shift)[::samples_per_bit]
        opening = row[bits == 1].min() - row[bits == 0].max()
        if best is None or opening > best[0]:
            best = (float(opening), float(row[bits == 1].mean() - row[bits == 0].mean()), shift)
    return best


# largest input

def first_crossing(levels, margins):
    """Lowest level at which a margin, interpolated linearly, reaches zero; None if it never does."""
    levels, margins = np.asarray(levels, float), np.asarray(margins, float)
    if len(levels) < 2 or levels.shape != margins.shape or np.any(np.diff(levels) <= 0):
        raise MeasureError("a margin sweep needs two or more rising levels")
    if np.any(~np.isfinite(margins)):
        raise MeasureError("a margin sweep has a missing point")
    if margins[0] < 0:
        raise MeasureError(f"the margin is already negative at the first level, {levels[0]:.4g}")
    for k in range(1, len(levels)):
        if margins[k] < 0:
            return float(levels[k - 1] + margins[k - 1] / (margins[k - 1] - margins[k]) * (levels[k] - levels[k - 1]))
    return None


def largest_input(transfer, zero_run):
    """Largest peak-to-peak input with M1 and MP in saturation, and whether the sweeps ended first.

    transfer and zero_run are (levels, margins) with each margin the lower of M1's and MP's.
    """
    found = [first_crossing(*sweep) for sweep in (transfer, zero_run)]
    ends = [transfer[0][-1], zero_run[0][-1]]
    limits = [end if crossing is None else crossing for crossing, end in zip(found, ends)]
    return min(limits), all(crossing is None for crossing in found)


# netlists

def device_size(text, subckt, instance):
    """(model, {w, l, ng}) of one instance line in a subcircuit of a schematic netlist."""
    lines = stab.folded(text)
    start, end = stab.subckt_span(lines, subckt)
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            try:
                size = {key: spice_number(values[key]) for key in ("w", "l")}
                size["ng"] = int(spice_number(values.get("ng", "1")))
            except (KeyError, ValueError):
                raise MeasureError(f"{instance} in .subckt {subckt} has no readable w and l") from None
            return nodes[-1], size
    raise MeasureError(f"no {instance} in .subckt {subckt}")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\S*", word.strip().lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def instance(name, nodes, model, size):
    return f"{name} {' '.join(nodes)} {model} w={size['w']:.6g} l={size['l']:.6g} ng={size['ng']}"


def printed(log):
    """Every `name = number` line of an ngspice log; a name printed twice keeps its last value."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, names):
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"not printed by the run: {', '.join(missing)}")
    return [values[name.lower()] for name in names]


def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise MeasureError(f"ngspice failed on {path}")
    return log


# the channel's own runs

def margins(device):
    """V_DS - V_DSsat of a device, in magnitudes so that a PMOS reads like an NMOS."""
    return f"abs(@{device}[vds]) - abs(@{device}[vdss])"


def channel_deck(header, texts, fixture, probe):
    level = LEVELS[0]
    lines = ["* Dauro model: the channel at one corner", header, *texts.values(), fixture, probe,
             f"vlight light 0 dc 0 ac 1 pwl({zero_run_pwl(level)})",
             ".control", "set num_threads=1",
             "op",
             "print " + " ".join(NODES.values()),
             "print " + " ".join(f"@{device}[{key}]" for device in LA_DEVICES.values() for key in ("gm", "ids")),
             "print " + " ".join(f"@{device}[gm]" for device in PROBE.values()),
             "ac dec 20 10k 20g",
             "wrdata model_ac.txt v(in) v(xdut.out) v(xdut.eqp) v(xdut.eqn) v(outp) v(outn)",
             "noise v(xdut.eqp, xdut.eqn) vlight dec 40 10k 1g",
             "print onoise_total",
             "setplot previous",
             "wrdata model_noise.txt onoise_spectrum",
             "save " + " ".join(f"@{device}[{key}]" for device in PROBE.values() for key in ("vds", "vdss")),
             f"dc vlight 0 {TRANSFER_TOP:.6g} 50u",
             f"let m1 = {margins(PROBE['m1'])}", f"let mp = {margins(PROBE['mp'])}",
             "wrdata model_transfer.txt m1 mp"]
    lines += zero_run_lines(LEVELS, "model_zero") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def zero_run_lines(levels, stem):
    """Control lines of one zero run after steady light at each level, written to STEM_INDEX.txt."""
    lines = []
    for index, level in enumerate(levels):
        lines += [f"alter @vlight[pwl] = [ {zero_run_pwl(level)} ]",
                  f"tran 10p {ZERO_RUN + 1.5e-9:.6g}",
                  f"let m1 = {margins(PROBE['m1'])}", f"let mp = {margins(PROBE['mp'])}",
                  f"wrdata {stem}_{index}.txt m1 mp"]
    return lines


def fine_deck(header, texts, fixture, probe, levels):
    """The zero runs again at finer levels, from the channel's own deck lines."""
    lines = ["* Dauro model: zero runs at fine levels", header, *texts.values(), fixture, probe,
             f"vlight light 0 dc 0 pwl({zero_run_pwl(levels[0])})",
             ".control", "set num_threads=1",
             "save " + " ".join(f"@{device}[{key}]" for device in PROBE.values() for key in ("vds", "vdss"))]
    lines += zero_run_lines(levels, "model_fine") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def refined_levels(levels, margins, step):
    """Levels strictly between the last coarse level with a margin and the first without; [] if none fails."""
    for k in range(1, len(levels)):
        if margins[k] < 0:
            count = round((levels[k] - levels[k - 1]) / step)
            return [round(levels[k - 1] + j * step, 7) for j in range(1, count)]
    return []


def zero_run_pwl(level):
    """Steady light, then a run of zeros with the bench's edges."""
    return f"0 {level:.6g} 1n {level:.6g} {1e-9 + EDGE:.6g} 0 {1e-9 + EDGE + ZERO_RUN:.6g} 0"


# copies held at the channel's operating point

def devices_deck(header, texts, sizes, point, source_resistance):
    vdd = "vdd"
    lines = ["* Dauro model: devices and the equaliser at the channel's operating point", header,
             *texts.values(), "vsupply vdd 0 {vdd}"]
    # name: (drain, gate, source) levels, its model and size
    copies = {
        "m1": (point["v_out"], point["v_in"], 0.0),
        "mp": (point["v_out"], point["v_vbp"], None),
        "ms": (point["v_in"], point["v_g"], 0.0),
        "mg": (point["v_g"], point["v_g"], 0.0),
    }
    for name, (drain, gate, source) in copies.items():
        model, size = sizes[name]
        supply = vdd if source is None else "0"
        lines += [f"v{name}g {name}g 0 dc {gate:.6g} ac 1", f"v{name}d {name}d 0 {drain:.6g}", f"v{name}i {name}d {name}dd 0",
                  instance(f"x{name}", [f"{name}dd", f"{name}g", supply, supply], model, size),
                  f"h{name} {name}n 0 v{name}i 1"]
    model, size = sizes["rb"]
    lines += [f"vrb rb 0 0.1", f"xrb rb 0 0 {model} w={size['w']:.6g} l={size['l']:.6g} b=0"]
    # the equaliser fed like `out` and loaded with the LA
    lines += [f"veqs eqs 0 dc {point['v_out']:.6g} ac 1", f"reqs eqs eqi {source_resistance:.6g} noisy=0",
              f"veqbn eqbn 0 {point['v_vbn']:.6g}", f"veqbp eqbp 0 {point['v_vbp']:.6g}",
              f"veqq eqq 0 {point['v_vq']:.6g}", "xeq eqi eqp eqn eqq eqbn vdd 0 eq",
              "xad eqp eqn 0 adq eqbn eqbp vdd 0 eq_adapt", "xla eqp eqn lap lan eqbn eqbp vdd 0 la", "cla lap lan 50f",
              ".control", "set num_threads=1", "op",
              "print " + " ".join(f"@n.x{name}.n{sizes[name][0]}[{key}]" for name in copies for key in ("gm", "ids")),
              "print i(vrb)"]
    for name in copies:
        lines += [f"noise v({name}n) v{name}g dec 10 10k 1g", "setplot previous", f"wrdata model_{name}.txt onoise_spectrum"]
    lines += ["noise v(eqp, eqn) veqs dec 20 10k 20g", "setplot previous", "wrdata model_eq.txt inoise_spectrum",
              "ac dec 20 10k 20g", "wrdata model_boost_fixed.txt v(eqp) v(eqn)",
              "let high = v(xad.ghp)/v(eqp)", "let whole = v(xad.gwp)/v(eqp)",
              "wrdata model_paths.txt high whole"]
    for index, vq in enumerate(VQ_POINTS):
        lines += [f"alter veqq dc = {vq}", "ac dec 20 10k 20g", f"wrdata model_boost_{index}.txt v(eqp) v(eqn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# the model

def kit_mismatch(header):
    """Pelgrom coefficients of the lv MOS from the kit's mismatch library, beside the corner library."""
    match = re.search(r"(?im)^\.lib\s+(\S*cornerMOSlv\.lib)\s", header)
    if not match:
        raise MeasureError("the header names no cornerMOSlv.lib")
    path = Path(match.group(1)).parent / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the kit's mismatch library: {error}") from None
    found = {}
    for kind in ("nmos", "pmos"):
        for key, name in (("a_vt", "delvto"), ("a_beta", "factuo")):
            match = re.search(rf"(?im)^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text)
            if not match:
                raise MeasureError(f"no sg13g2_lv_{kind}_{name}_mm in {path}")
            found[kind, key] = float(match.group(1))
    return found


def sizes_from(root):
    netlist = lambda name: (root / "build" / "netlist" / f"{name}.spice").read_text()
    return {"m1": device_size(netlist("tia"), "tia", "XM1"), "mp": device_size(netlist("tia"), "tia", "XMP"),
            "ms": device_size(netlist("shunt"), "shunt", "XMS"), "mg": device_size(netlist("shunt"), "shunt", "XMG"),
            "la1": device_size(netlist("la_stage"), "la_stage", "XMNP"),
            "dcoc": device_size(netlist("la_dcoc"), "la_dcoc", "XMIP"),
            "rb": device_size((root / "spice" / "la.spice").read_text(), "la", "XRBP")}


def margin_sweep(path, levels=None):
    """(levels, lower of M1's and MP's margins) from a wrdata file of m1 and mp."""
    scale, (m1, mp) = measure.read_wrdata(path, 2)
    return (scale if levels is None else levels), np.minimum(m1, mp)


def interpolate_at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz is outside the AC sweep")
    return np.interp(math.log(at), np.log(frequency), values)


def build(folder, root, header, texts, temperature):
    """Every figure of the model at this corner, from the two runs; returns (figures, records)."""
    fixture = stab.fixture(root)
    probe = (root / "benches/lib/tia_probe.spice").read_text().replace("$ROOT", str(root))
    log = run_deck(folder, "model_channel", channel_deck(header, texts, fixture, probe))
    values = printed(log)
    point = dict(zip(NODES, need(values, list(NODES.values()))))
    la = {name: dict(zip(("gm", "ids"), need(values, [f"@{device}[gm]", f"@{device}[ids]"])))
          for name, device in LA_DEVICES.items()}
    gm_m1, = need(values, [f"@{PROBE['m1']}[gm]"])
    onoise_total, = need(values, ["onoise_total"])
    four_kt = 4 * BOLTZMANN * temperature

    # linear response of each block
    frequency, (v_in, v_out, eqp, eqn, outp, outn) = measure.read_complex(folder / "model_ac.txt", 6)
    current = evaluate(photodiode(), frequency)
    node_band = frequency <= 2e9
    input_cap, conductance, feedback_cap = input_node_fit(frequency[node_band], v_in[node_band], v_out[node_band], current[node_band])
    s = 2j * math.pi * frequency
    y_input, y_feedback = s * input_cap, conductance + s * feedback_cap
    transimpedance = v_out / current
    load = (-(gm_m1 - y_feedback) / transimpedance - y_feedback * (gm_m1 - y_feedback)) / (y_input + y_feedback) - y_feedback
    load_band = frequency <= 5e9
    g_load, c_load, g_slow, tau_slow = load_fit(frequency[load_band], load[load_band])
    laplace = control.tf("s")
    tia = tia_transfer(gm_m1, input_cap * laplace, conductance + feedback_cap * laplace,
                       g_load + c_load * laplace + g_slow * tau_slow * laplace / (1 + tau_slow * laplace))
    tia_error = np.abs(evaluate(tia, frequency[load_band]) - transimpedance[load_band]).max() / np.abs(transimpedance).max()
    if tia_error > 0.03:
        raise MeasureError(f"the TIA model misses its AC response by {100 * tia_error:.3g}%")
    equaliser, eq_error = best_fit(frequency, (eqp - eqn) / v_out, [(5, 6), (6, 6), (6, 7), (7, 7), (4, 5)], 0.01)
    limiter, la_error = best_fit(frequency, (outp - outn) / (eqp - eqn), [(6, 7), (7, 7), (5, 6), (7, 8)], 0.01)

    # devices and the equaliser at the operating point
    sizes = sizes_from(root)
    z_out = abs(evaluate(tia_output_impedance(gm_m1, input_cap * laplace, conductance + feedback_cap * laplace,
                                              g_load + c_load * laplace), [NOISE_NORMAL])[0])
    log = run_deck(folder, "model_devices", devices_deck(header, texts, sizes, point, z_out))
    values = printed(log)
    device = {}
    for name in ("m1", "mp", "ms", "mg"):
        gm, ids = need(values, [f"@n.x{name}.n{sizes[name][0]}[gm]", f"@n.x{name}.n{sizes[name][0]}[ids]"])
        spectrum_f, (density,) = measure.read_wrdata(folder / f"model_{name}.txt", 1)
        gamma, corner = device_noise_fit(spectrum_f, density ** 2, gm, temperature)
        device[name] = {"gm": gm, "ids": abs(ids), "gamma": gamma, "corner": corner}
    bias_current, = need(values, ["i(vrb)"])
    bias_resistance = 0.1 / abs(bias_current)
    eq_f, (eq_density,) = measure.read_wrdata(folder / "model_eq.txt", 1)

    # input-referred densities at node `in`, A^2/Hz
    grid = band(NOISE_LOW, DECISION_HIGH)
    w = 2j * math.pi * grid
    y_input, y_feedback = w * input_cap, conductance + w * feedback_cap
    tia_grid, eq_grid, la_grid = evaluate(tia, grid), evaluate(equaliser, grid), evaluate(limiter, grid)
    referral = drain_referral(gm_m1, y_input, y_feedback)
    drain = {name: drain_noise(grid, d["gamma"], d["corner"], d["gm"], temperature) for name, d in device.items()}
    eq_volts = np.exp(np.interp(np.log(np.minimum(grid, eq_f[-1])), np.log(eq_f), np.log(eq_density ** 2)))
    la1_volts = 2 * four_kt * (device["m1"]["gamma"] * la["la1"]["gm"]
                               + device["mp"]["gamma"] * (la["la1_dp"]["gm"] + la["la1_sp"]["gm"])) / la["la1"]["gm"] ** 2
    parts = {
        "rf": np.full_like(grid, four_kt * conductance),
        "m1": drain["m1"] * referral,
        "mp": drain["mp"] * referral,
        # MG's noise reaches MS through the 1:2 mirror
        "shunt": drain["ms"] + (device["ms"]["gm"] / device["mg"]["gm"]) ** 2 * drain["mg"],
        "eq": eq_volts / np.abs(tia_grid) ** 2,
        "la1": la1_volts / np.abs(tia_grid * eq_grid) ** 2,
    }

    # the noise bench's figure: equaliser output over the 100 MHz transimpedance
    to_eq = np.abs(tia_grid * eq_grid) ** 2
    normal = abs(evaluate(photodiode() * tia * equaliser, [NOISE_NORMAL])[0])
    figures = {}
    squares = 0.0
    for name, density in parts.items():
        if name == "la1":
            continue
        rms = integrated_rms(grid, density * to_eq, NOISE_LOW, NOISE_HIGH) / normal
        figures[f"noise_{name}_na"] = rms * 1e9
        squares += rms ** 2
    model_noise = math.sqrt(squares)
    channel_100 = np.abs(eqp - eqn)
    transistor_noise = onoise_total / interpolate_at(frequency, channel_100, NOISE_NORMAL)
    figures["model_noise_na"] = model_noise * 1e9
    figures["transistor_noise_na"] = transistor_noise * 1e9
    figures["noise_err_pct"] = 100 * abs(model_noise - transistor_noise) / transistor_noise

    # eye of PRBS7 at the LA output, small signal
    decision = photodiode() * tia * equaliser * limiter
    samples = 64
    bits = measure.prbs7(PATTERN_BITS)
    wave = nrz_wave(bits, samples, max(1, round(EDGE * BIT_RATE * samples)))
    response = periodic_response(decision, wave, samples * BIT_RATE)
    opening, separation, _ = eye_opening(response, bits, samples)
    if opening <= 0:
        raise MeasureError("the small-signal eye is closed")
    closure = 1 - opening / separation

    # noise and offset at the decision point, in volts at the LA output
    to_decision = np.abs(tia_grid * eq_grid * la_grid) ** 2
    sigma = integrated_rms(grid, sum(parts.values()) * to_decision, NOISE_LOW, DECISION_HIGH)
    pelgrom = kit_mismatch(header)
    offsets = {}
    for name in ("la1", "dcoc"):
        width, length = sizes[name][1]["w"], sizes[name][1]["l"]
        offsets[name] = pair_offset_sigma(pelgrom["nmos", "a_vt"], pelgrom["nmos", "a_beta"], width, length,
                                          la[name]["ids"] / la[name]["gm"])
    # The offset loop holds the output at its own pair's offset. Stage 1's reaches the output
    # amplified by A and divided by the loop's 1 + A gm R, where R is stage 1's bias resistor.
    stages = abs(evaluate(limiter, [NOISE_NORMAL])[0])
    loop_gain = stages * la["dcoc"]["gm"] * bias_resistance
    offset = OFFSET_SIGMAS * math.hypot(offsets["dcoc"], offsets["la1"] * stages / (1 + loop_gain))
    q = q_factor(BER)
    sensitivity = sensitivity_pp(sigma, offset, opening, q)

    # largest input from the TIA's margins, steady light and a zero run after it
    transfer = margin_sweep(folder / "model_transfer.txt")
    zero_margins = [margin_sweep(folder / f"model_zero_{index}.txt")[1].min() for index in range(len(LEVELS))]
    fine = refined_levels(LEVELS, zero_margins, FINE_STEP)
    zero_run = dict(zip(LEVELS, zero_margins))
    if fine:
        run_deck(folder, "model_fine", fine_deck(header, texts, fixture, probe, fine))
        zero_run |= {level: margin_sweep(folder / f"model_fine_{index}.txt")[1].min() for index, level in enumerate(fine)}
    levels = sorted(zero_run)
    largest, open_ended = largest_input(transfer, (np.array(levels), np.array([zero_run[level] for level in levels])))

    figures.update({
        "tia_fit_err_pct": 100 * tia_error, "eq_fit_err_pct": 100 * eq_error, "la_fit_err_pct": 100 * la_error,
        "input_cap_pf": input_cap * 1e12, "rf_kohm": 1e-3 / conductance, "feedback_cap_ff": feedback_cap * 1e15,
        "m1_gamma": device["m1"]["gamma"], "mp_gamma": device["mp"]["gamma"],
        "m1_flicker_mhz": device["m1"]["corner"] * 1e-6, "mp_flicker_mhz": device["mp"]["corner"] * 1e-6,
        "decision_noise_mv": sigma * 1e3, "offset_mv": offset * 1e3, "offset_in_na": offset / separation * 1e9,
        "eye_closure_pct": closure * 100, "q": q,
        "sensitivity_ua": sensitivity * 1e6, "largest_ma": largest * 1e3,
        "dr_db": 20 * math.log10(largest / sensitivity),
    })
    levels = sensitivity * np.linspace(0.6, 1.4, 41)
    ber = bit_error_ratio((levels * opening / 2 - offset) / sigma)
    records = {"ber": (levels, ber), "open_ended": open_ended, "offset": offset}

    chain = {"front": photodiode() * tia * equaliser, "limiter": limiter, "parts": sum(parts.values()),
             "to_decision": to_decision, "grid": grid, "offset": offset, "q": q}
    adaptive_figures, records["adaptive"] = adaptive(folder, chain)
    figures |= adaptive_figures
    return figures, records


def adaptive(folder, chain):
    """The adapted vq, boost and sensitivity with each fibre, against the fixed mode.

    The equaliser copy gives the boost as the ratio of its differential response at each vq to
    its response at the fixed-mode vq, and each output's share of that differential signal. The
    pair is driven from one side, so the outputs are unequal at high frequency, and each detector
    squares both, so its power is the sum over the two outputs. The eq_adapt copy gives the two
    paths from one output to its detector gates. With the pattern's lines through the photodiode,
    fibre, TIA, equaliser and boost, the adapted vq is where the loop comes to rest from the
    fixed mode. The noise at the decision point passes the boost too.
    """
    frequency, (fixed_p, fixed_n) = measure.read_complex(folder / "model_boost_fixed.txt", 2)
    boosts, shares = [], []
    for index in range(len(VQ_POINTS)):
        _, (side_p, side_n) = measure.read_complex(folder / f"model_boost_{index}.txt", 2)
        boosts.append((side_p - side_n) / (fixed_p - fixed_n))
        shares.append((side_p / (side_p - side_n), side_n / (side_p - side_n)))
    fixed_share = (fixed_p / (fixed_p - fixed_n), fixed_n / (fixed_p - fixed_n))
    path_f, (high, whole) = measure.read_complex(folder / "model_paths.txt", 2)

    samples = 64
    bits = measure.prbs7(PATTERN_BITS)
    wave = nrz_wave(bits, samples, max(1, round(EDGE * BIT_RATE * samples)))
    spectrum = np.fft.rfft(wave)
    lines = np.fft.rfftfreq(len(wave), 1 / (samples * BIT_RATE))
    signal_lines = slice(1, None)
    front = evaluate(chain["front"], lines)
    limiter = evaluate(chain["limiter"], lines)
    high_lines, whole_lines = on_lines(path_f, high, lines[signal_lines]), on_lines(path_f, whole, lines[signal_lines])
    at_100, at_500 = (np.argmin(np.abs(frequency - f)) for f in (100e6, 500e6))

    def eye(light, boost):
        """(opening, separation) of the pattern through the light's path, the boost and the LA."""
        response = np.fft.irfft(spectrum * light * limiter * on_lines(frequency, boost, lines), len(wave))
        return eye_opening(response, bits, samples)[:2]

    def boost_db(boost):
        return 20 * math.log10(abs(boost[at_500]) / abs(boost[at_100]))

    def detected(signal, share):
        """High-band over whole-band power of a differential signal, summed over both outputs."""
        sides = [signal[signal_lines] * on_lines(frequency, part, lines[signal_lines]) for part in share]
        power = lambda path: sum(np.sum(np.abs(side * path) ** 2) for side in sides)
        return float(power(high_lines) / power(whole_lines))

    figures, records = {}, {"curves": {}, "sweep": {}}
    for name, bandwidth in FIBRES.items():
        light = front * fibre(lines, bandwidth)
        ratios = [detected(spectrum * light * on_lines(frequency, boost, lines), share)
                  for boost, share in zip(boosts, shares)]
        vq, inside = balance(VQ_POINTS, ratios, ADAPT_RATIO)
        if not inside:
            print(f"note: with fibre {name} the detectors do not balance inside vq {VQ_POINTS[0]} to {VQ_POINTS[-1]} V")
        upper = min(max(int(np.searchsorted(VQ_POINTS, vq)), 1), len(VQ_POINTS) - 1)
        weight = (vq - VQ_POINTS[upper - 1]) / (VQ_POINTS[upper] - VQ_POINTS[upper - 1])
        adapted = (1 - weight) * boosts[upper - 1] + weight * boosts[upper]
        figures[f"vq_{name}_v"] = vq
        figures[f"boost_{name}_db"] = boost_db(adapted)
        figures[f"ratio_{name}_fixed"] = detected(spectrum * light, fixed_share)

        # the eye at every vq, whatever the loop chooses
        records["sweep"][name] = []
        for vq_point, boost in zip(VQ_POINTS, boosts):
            opening, separation = eye(light, boost)
            records["sweep"][name].append((vq_point, boost_db(boost), 100 * (1 - opening / separation)))

        curves = {}
        for mode, boost in (("fixed", np.ones_like(frequency, complex)), ("adapt", adapted)):
            opening, separation = eye(light, boost)
            figures[f"closure_{name}_{mode}_pct"] = 100 * (1 - opening / separation)
            if opening <= 0:
                print(f"note: with fibre {name} the {mode} eye is closed")
                continue
            gain = np.abs(on_lines(frequency, boost, chain["grid"])) ** 2
            sigma = integrated_rms(chain["grid"], chain["parts"] * chain["to_decision"] * gain, NOISE_LOW, DECISION_HIGH)
            sensitivity = sensitivity_pp(sigma, chain["offset"], opening, chain["q"])
            figures[f"sens_{name}_{mode}_ua"] = sensitivity * 1e6
            curves[mode] = (sigma, opening)
        records["curves"][name] = curves
    return figures, records


ORDER = ["noise_rf_na", "noise_m1_na", "noise_mp_na", "noise_shunt_na", "noise_eq_na", "model_noise_na",
         "transistor_noise_na", "noise_err_pct", "tia_fit_err_pct", "eq_fit_err_pct", "la_fit_err_pct",
         "input_cap_pf", "rf_kohm", "feedback_cap_ff", "m1_gamma", "mp_gamma", "m1_flicker_mhz", "mp_flicker_mhz",
         "decision_noise_mv", "offset_mv", "offset_in_na", "eye_closure_pct", "q", "sensitivity_ua", "largest_ma", "dr_db"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        texts = {"cells": Path(os.environ["SIGNOFF_NETLIST"]).read_text()}
        temperature = float(os.environ["SIGNOFF_TEMP"]) + KELVIN
    except (KeyError, OSError, ValueError) as error:
        print(f"error: the model runs under the sign-off tool, which sets SIGNOFF_DIR, _HEADER, _NETLIST and _TEMP ({error})")
        return 1
    root = Path.cwd()
    try:
        texts["cells"] += "\n" + stab.missing_cells(root, texts["cells"])
        texts |= {name: (root / path).read_text() for name, path in stab.SOURCES.items()}
        figures, records = build(folder, root, header, texts, temperature)
    except (MeasureError, OSError, subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        print(f"error: {error}")
        return 1
    levels, ber = records["ber"]
    with open(folder / "ber.csv", "w") as out:
        out.write("input_ua_pp,log10_ber\n")
        for level, ratio in zip(levels, ber):
            out.write(f"{level * 1e6:.4f},{math.log10(max(ratio, 1e-300)):.4f}\n")
    with open(folder / "ber_adapt.csv", "w") as out:
        out.write("fibre,mode,input_ua_pp,log10_ber\n")
        for name, curves in records["adaptive"]["curves"].items():
            for mode, (sigma, opening) in curves.items():
                for level in figures[f"sens_{name}_{mode}_ua"] * 1e-6 * np.linspace(0.6, 1.4, 41):
                    ratio = bit_error_ratio((level * opening / 2 - records["offset"]) / sigma)
                    out.write(f"{name},{mode},{level * 1e6:.4f},{math.log10(max(ratio, 1e-300)):.4f}\n")
    with open(folder / "closure_vq.csv", "w") as out:
        out.write("fibre,vq_v,boost_db,closure_pct\n")
        for name, sweep in records["adaptive"]["sweep"].items():
            for vq, boost, closure in sweep:
                out.write(f"{name},{vq:.3f},{boost:.4f},{closure:.3f}\n")
    if records["open_ended"]:
        print(f"note: the TIA keeps its margins up to the top of the sweeps, so largest_ma is a lower bound")
    for name in ORDER:
        print(f"{name} = {figures[name]:.4g}")
    for name, value in figures.items():
        if name not in ORDER:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
