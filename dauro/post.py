"""Figures of the transient benches, from the files their decks write in the run folder.

    python3 -m dauro.post prbs|light_on|func|thd|dc|power_budget|eye|adapt [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled record is an error (exit 1).
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .stimulus import ADAPT_AT, ADAPT_UNIT, EYE_UNIT, PATTERNS, THD, UI

# Two pattern periods are checked, ending this long before the threshold step so that any
# latency up to the search limit still finds its sent bits.
CHECK_BITS = 2 * 127
CHECK_MARGIN = 10e-9
PRBS_PERIOD = 127 * UI


def check_window(pattern):
    start = pattern.stop - CHECK_MARGIN - CHECK_BITS * UI
    return start, start + CHECK_BITS * UI


def data_figures(time, difference, pattern):
    start, stop = check_window(pattern)
    errors, latency, _ = measure.bit_errors(time, difference, pattern.bits(), UI, pattern.t_on, start, CHECK_BITS)
    pp = measure.swing(time, difference, start, stop)
    part_time, part = measure.window(time, difference, start, stop)
    return {
        "errors": errors,
        "latency_ui": latency,
        "pwd_pct": measure.pwd_percent(time, difference, UI, start, stop),
        "swing_mv": pp * 1e3,
        # slice position: mean of the output over the check, as a share of half its swing
        "slice_pct": 100 * measure.time_mean(part_time, part) / (pp / 2),
    }


def power_mw(time, supply, current, start, stop):
    part_time, volts = measure.window(time, supply, start, stop)
    _, amps = measure.window(time, current, start, stop)
    return -measure.time_mean(part_time, volts * amps) * 1e3


def threshold_step(time, control, stop, end, period):
    """The compression loop's damping after the threshold step at `stop`, as a phase margin."""
    if time[-1] < end - 1e-12:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, before {end:.4g} s")
    zeta, margin, step = measure.step_damping(time, control, stop, period)
    return {"agc_step_zeta": zeta, "agc_step_pm_deg": margin, "agc_step_mv": step * 1e3}


def tia_margin_mv(time, m1_margin, mp_margin, start, stop):
    """Lowest V_DS - V_DSsat of M1 and MP over the window, in mV."""
    _, m1 = measure.window(time, m1_margin, start, stop)
    _, mp = measure.window(time, mp_margin, start, stop)
    if not (np.all(np.isfinite(m1)) and np.all(np.isfinite(mp))):
        raise measure.MeasureError("a saturation margin of the TIA is not a number")
    return float(min(m1.min(), mp.min())) * 1e3


def prbs(folder):
    pattern = PATTERNS["prbs_1p5ma"]
    time, (difference, control, output, reference, gate, m1_margin, mp_margin) = \
        measure.read_wrdata(folder / "prbs.txt", 7)
    figures = data_figures(time, difference, pattern)
    before = time <= pattern.stop
    figures["settle_us"] = measure.settle_time(time[before], control[before], pattern.t_on) * 1e6
    figures["vc_step_mv"] = (control[before][-1] - control[0]) * 1e3
    start, stop = check_window(pattern)

    # compression at work: the shunt's gate opens and out stays near the dark level
    _, excursion = measure.window(time, output - reference, start, stop)
    _, shunt_gate = measure.window(time, gate, start, stop)
    figures.update(out_below_mv=-excursion.min() * 1e3, out_above_mv=excursion.max() * 1e3,
                   shunt_gate_mv=shunt_gate.max() * 1e3, shunt_gate_dark_mv=gate[time < pattern.t_on].max() * 1e3)
    figures["tia_margin_mv"] = tia_margin_mv(time, m1_margin, mp_margin, start, stop)
    figures.update(threshold_step(time, control, pattern.stop, pattern.end, PRBS_PERIOD))
    return figures


# The light-on record stops early: its last pattern period must be settled, and it gives the power.
LIGHT_ON_END = 1.05e-6


def light_on(folder):
    """Settling and supply power from the short light-on record: dark, then one settled pattern."""
    pattern = PATTERNS["prbs_1p5ma"]
    time, (control, supply, current) = measure.read_wrdata(folder / "light_on.txt", 3)
    if time[-1] < LIGHT_ON_END - 1e-12:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, before {LIGHT_ON_END:.4g} s")
    figures = {"settle_us": measure.settle_time(time, control, pattern.t_on) * 1e6}
    dark = power_mw(time, supply, current, 2e-9, pattern.t_on)
    light = power_mw(time, supply, current, time[-1] - PRBS_PERIOD, time[-1])
    figures.update(dark_mw=dark, prbs_mw=light, total_mw=max(dark, light))
    return figures


def eye(folder):
    """The eye records at one level: the data figures, the eye's inner height and the TIA's margin."""
    pattern = EYE_UNIT
    time, (difference, m1_margin, mp_margin) = measure.read_wrdata(folder / "eye.txt", 3)
    figures = data_figures(time, difference, pattern)
    start, stop = check_window(pattern)
    figures["eye_inner_mv"] = measure.eye_inner(time, difference, UI, start, stop) * 1e3
    figures["tia_margin_mv"] = tia_margin_mv(time, m1_margin, mp_margin, start, stop)
    return figures


BLOCKS = ("bias", "tia", "shunt", "rep", "agc", "eq", "la", "adapt")
IBIAS = 100e-6


def power_budget(folder):
    """Each block's supply power, dark and over the data check, from the ammeters of the split channel."""
    pattern = PATTERNS["prbs_1p5ma"]
    time, (supply, total, *blocks) = measure.read_wrdata(folder / "power_budget.txt", 2 + len(BLOCKS))
    start, stop = check_window(pattern)
    figures = {}
    for name, current in zip(BLOCKS, blocks):
        # an ammeter's current flows into the block, the supply's out of it
        dark = power_mw(time, supply, -current, 2e-9, pattern.t_on)
        light = power_mw(time, supply, -current, start, stop)
        figures.update({f"{name}_dark_mw": dark, f"{name}_prbs_mw": light, f"{name}_extra_mw": light - dark})
    dark_total = power_mw(time, supply, total, 2e-9, pattern.t_on)
    light_total = power_mw(time, supply, total, start, stop)
    # the rest is the bench's IBIAS, which the supply feeds too
    rest = light_total - sum(figures[f"{name}_prbs_mw"] for name in BLOCKS)
    expected = IBIAS * measure.time_mean(*measure.window(time, supply, start, stop)) * 1e3
    if abs(rest - expected) > 0.05 * expected:
        raise measure.MeasureError(f"the blocks leave {rest:.4g} mW of the supply, not IBIAS's {expected:.4g} mW")
    figures.update(ibias_mw=rest, dark_mw=dark_total, prbs_mw=light_total)
    return figures


def func(folder):
    time, (difference,) = measure.read_wrdata(folder / "func.txt", 1)
    return data_figures(time, difference, PATTERNS["prbs_10ua"])


THD_PERIODS = 10
# vc's drift over the THD window, in its one-period mean; more means the loop is still settling
THD_DRIFT = 1e-3


def thd(folder):
    time, (output, control, m1_margin, mp_margin) = measure.read_wrdata(folder / "thd.txt", 4)
    start = THD.stop - THD_PERIODS / THD.frequency
    grid, mean = measure.moving_mean(time, control, 1 / THD.frequency)
    inside = mean[(grid >= start + 1 / THD.frequency) & (grid <= THD.stop)]
    if len(inside) == 0 or np.ptp(inside) > THD_DRIFT:
        raise measure.MeasureError("the compression loop is still moving in the THD window")
    figures = {"thd_dbc": measure.thd_dbc(time, output, THD.frequency, start, THD_PERIODS),
               "tia_margin_mv": tia_margin_mv(time, m1_margin, mp_margin, start, THD.stop)}
    figures.update(threshold_step(time, control, THD.stop, THD.end, 1 / THD.frequency))
    return figures


# The boost is settled once vq stays within this share of its final value.
ADAPT_BAND = 0.02


def boost_table(folder):
    """(vq, boost in dB) from the probe's runs, the 500 MHz gain over the 100 MHz gain at each vq."""
    points = []
    for path in folder.glob("adapt_probe_*"):
        frequency, (gain,) = measure.read_complex(path, 1)
        ends = [np.nonzero(np.isclose(frequency, f, rtol=1e-6))[0] for f in (100e6, 500e6)]
        if any(len(end) != 1 for end in ends):
            raise measure.MeasureError(f"{path.name} does not hold 100 and 500 MHz")
        low, high = (abs(gain[end[0]]) for end in ends)
        points.append((float(path.name.removeprefix("adapt_probe_")), 20 * np.log10(high / low)))
    if len(points) < 3:
        raise measure.MeasureError("the boost probe left fewer than three points")
    vq, boost = np.array(sorted(points)).T
    return vq, boost


# vq may sit a few mV outside the probe's sweep (the fixed mode's switch to vss, the transconductor's top)
PROBE_MARGIN = 0.02


def boost_at(table, vq):
    vq_points, boost = table
    if np.min(vq) < vq_points[0] - PROBE_MARGIN or np.max(vq) > vq_points[-1] + PROBE_MARGIN:
        raise measure.MeasureError(f"vq left the probe's range {vq_points[0]:.3g} to {vq_points[-1]:.3g} V")
    return np.interp(vq, vq_points, boost)


def adapt_settle(time, vq, start, final, period=PRBS_PERIOD):
    """Time after `start` when vq last leaves ADAPT_BAND of its final value; None while it still moves."""
    earlier = (time >= time[-1] - 2 * period) & (time < time[-1] - period)
    if abs(measure.time_mean(time[earlier], vq[earlier]) - final) > ADAPT_BAND * abs(final):
        return None
    outside = np.nonzero((time >= start) & (np.abs(vq - final) > ADAPT_BAND * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    return float(time[min(outside[-1] + 1, len(time) - 1)] - start)


def adapt(folder):
    """The adaptive mode with a fibre: data, the adapted vq and boost, settling, ripple and the step's damping."""
    pattern = ADAPT_UNIT
    time, (difference, vq, detectors) = measure.read_wrdata(folder / "adapt.txt", 3)
    if time[-1] < pattern.end - 1e-12:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, before {pattern.end:.4g} s")
    table = boost_table(folder)
    figures = data_figures(time, difference, pattern)
    before = time <= pattern.stop
    last = before & (time >= pattern.stop - PRBS_PERIOD)
    fixed = measure.time_mean(time[time < ADAPT_AT], vq[time < ADAPT_AT])
    final = measure.time_mean(time[last], vq[last])
    ripple = np.ptp(boost_at(table, vq[last]))
    figures.update(vq_fixed_v=fixed, vq_v=final, vq_moved_mv=(final - fixed) * 1e3,
                   boost_fixed_db=float(boost_at(table, fixed)), boost_db=float(boost_at(table, final)),
                   vq_ripple_mv=np.ptp(vq[last]) * 1e3, ripple_db=float(ripple),
                   detectors_mv=measure.time_mean(time[last], detectors[last]) * 1e3)
    settle = adapt_settle(time[before], vq[before], ADAPT_AT, final)
    if settle is None:
        print("note: vq is still moving at the end of the data check, so there is no settling time")
    else:
        figures["settle_us"] = settle * 1e6
    try:
        zeta, margin, step = measure.step_damping(time, vq, pattern.stop, PRBS_PERIOD, disturbance=True)
        figures.update(step_zeta=zeta, step_pm_deg=margin, step_mv=step * 1e3)
    except measure.MeasureError as error:
        print(f"note: no margin from the vq step: {error}")
    return figures


# Devices carrying less than this are off by design (the shunt in the dark, start-up legs).
MIN_CURRENT = 1e-6

# Switches, which sit in triode by design: the drive input holds the shunt's gate at ground in
# the dark, the load switch and its enable chain are driven rail to rail, the switch's reference
# source holds sense at vdd until MK outruns it, and the clamp's short mirror pulls its node to
# ground below the clamp level. A drawn cell's devices are renumbered by extraction, so a
# conducting device with under SWITCH_VDS across it is taken as a closed switch too. The probes
# are copies of the TIA and the shunt and are left out.
SWITCHES = ("xdut.xshunt.xmd.", "xdut.xshunt.xme.", "xdut.xshunt.xma.", "xdut.xshunt.xmk.", "xdut.xshunt.xmq.",
            "xdut.xagc.xmnz.", "xprobe.", "xshunt_probe.")
SWITCH_VDS = 0.02


def saturation_margins(log, probe=False):
    """{section: {device: vds - vdss}} of every conducting MOS in an ngspice `show all` listing.

    Switches and the saturation probe are left out, unless probe is set, which keeps the probe alone.
    """
    sections, names, current, table = {}, [], None, None
    for line in log.splitlines():
        if line.startswith("operating point: "):
            current = line.removeprefix("operating point: ").strip()
            sections[current] = table = {}
            continue
        words = line.split()
        if not words or current is None:
            continue
        if words[0] == "device":
            names = words[1:]
            continue
        if words[0] in ("vds", "vdss", "ids") and len(words) == len(names) + 1:
            for name, word in zip(names, words[1:]):
                try:
                    table.setdefault(name, {})[words[0]] = float(word)
                except ValueError:
                    raise measure.MeasureError(f"unreadable {words[0]} of {name}: {word}") from None
    found = {}
    for section, devices in sections.items():
        conducting = {name: values for name, values in devices.items()
                      if {"vds", "vdss", "ids"} <= values.keys() and abs(values["ids"]) >= MIN_CURRENT}
        if probe:
            margins = {name: v["vds"] - v["vdss"] for name, v in conducting.items() if "xprobe." in name}
        else:
            margins = {name: v["vds"] - v["vdss"] for name, v in conducting.items()
                       if abs(v["vds"]) >= SWITCH_VDS and not any(switch in name for switch in SWITCHES)}
        if not margins:
            raise measure.MeasureError(f"no MOS operating point in section {section!r}")
        found[section] = margins
    if not found:
        raise measure.MeasureError("no operating point listing in the log")
    return found


# operating points of the dc bench, by the name that its figures carry
DC_SECTIONS = {"dark": "dark", "750 uA": "light", "1.5 mA": "full"}
TIA_DEVICES = ("xprobe.xm1.", "xprobe.xmp.")


def dc(folder):
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the run log: {error}") from None
    found = saturation_margins(log)
    probe = saturation_margins(log, probe=True)
    if set(found) != set(DC_SECTIONS) or set(probe) != set(DC_SECTIONS):
        raise measure.MeasureError(f"operating points {sorted(found)}, expected {sorted(DC_SECTIONS)}")
    figures = {}
    for section, margins in found.items():
        device = min(margins, key=margins.get)
        key = DC_SECTIONS[section]
        print(f"worst saturation margin, {section}: {device}")
        figures[f"margin_{key}_mv"] = margins[device] * 1e3
        tia = [margin for name, margin in probe[section].items() if any(part in name for part in TIA_DEVICES)]
        if len(tia) != len(TIA_DEVICES):
            raise measure.MeasureError(f"M1 and MP of the TIA's probe not both conducting at {section}")
        figures[f"tia_margin_{key}_mv"] = min(tia) * 1e3
    figures.update(shunt_dark(log))
    return figures


SHUNT_STATE = "shunt in the dark:"
SHUNT_VALUES = ("ms", "ml", "m1", "ma_vgs", "ma_vth", "g", "probe_g")
# The probe's own drive must put its g where the cell's is, or the copy does not stand for the
# drawn shunt. Extraction adds capacitance only, so the two agree to well under a millivolt.
PROBE_GATE_TOLERANCE = 2e-3


def shunt_dark(log):
    """MS and ML as a share of M1's current and MA's gate overdrive, dark, from the dc bench's probes."""
    lines = [line for line in log.splitlines() if line.startswith(SHUNT_STATE)]
    if len(lines) != 1:
        raise measure.MeasureError(f"{len(lines)} lines of the shunt's dark state in the log, expected 1")
    words = lines[0].removeprefix(SHUNT_STATE).split()
    if tuple(words[0::2]) != SHUNT_VALUES or len(words) != 2 * len(SHUNT_VALUES):
        raise measure.MeasureError(f"garbled shunt state: {lines[0]!r}")
    try:
        values = {name: float(word) for name, word in zip(words[0::2], words[1::2])}
    except ValueError:
        raise measure.MeasureError(f"unreadable shunt state: {lines[0]!r}") from None
    if not all(np.isfinite(list(values.values()))):
        raise measure.MeasureError(f"shunt state not a number: {lines[0]!r}")
    if values["m1"] <= 0:
        raise measure.MeasureError("M1 of the TIA's probe carries no current in the dark")
    offset = values["probe_g"] - values["g"]
    if abs(offset) > PROBE_GATE_TOLERANCE:
        raise measure.MeasureError(f"the shunt probe's g is {offset * 1e3:.3g} mV from the cell's")
    return {"ms_dark_pct": 100 * abs(values["ms"]) / values["m1"],
            "ml_dark_pct": 100 * abs(values["ml"]) / values["m1"],
            "ma_overdrive_mv": (values["ma_vgs"] - values["ma_vth"]) * 1e3}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("prbs", "light_on", "func", "thd", "dc", "power_budget", "eye", "adapt"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        figures = globals()[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
