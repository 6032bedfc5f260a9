import math

import numpy as np
import pytest
from scipy import signal

from dauro import measure, post
from dauro.stimulus import PATTERNS, THD, UI

STEP = 5e-12


def nrz(bits, delay, amplitude=0.2, edge=100e-12, stop=None, stretch=0.0):
    """A differential NRZ record: bits from `delay`, linear edges, runs of ones widened by `stretch` UI."""
    stop = stop if stop is not None else delay + len(bits) * UI
    time = np.arange(0, stop, STEP)
    value = np.full_like(time, -amplitude)
    index = 0
    while index < len(bits):
        run = 1
        while index + run < len(bits) and bits[index + run] == bits[index]:
            run += 1
        if bits[index]:
            begin = delay + index * UI - stretch * UI / 2
            end = delay + (index + run) * UI + stretch * UI / 2
            value[(time >= begin) & (time < end)] = amplitude
        index += run
    kernel = np.ones(int(edge / STEP)) / int(edge / STEP)
    return time, np.convolve(value, kernel, mode="same")


# bit errors

def test_clean_pattern_has_no_errors_and_finds_latency():
    bits = measure.prbs7(300)
    time, value = nrz(bits, delay=3.3 * UI)
    errors, latency, _ = measure.bit_errors(time, value, bits, UI, 0.0, 20 * UI, 254)
    assert errors == 0
    assert latency == 3


def test_flipped_bits_are_counted():
    bits = measure.prbs7(300)
    sent = bits.copy()
    received = bits.copy()
    received[100] ^= 1
    received[150] ^= 1
    time, value = nrz(received, delay=2.4 * UI)
    errors, _, _ = measure.bit_errors(time, value, sent, UI, 0.0, 20 * UI, 254)
    assert errors == 2


def test_inverted_output_is_not_forgiven():
    bits = measure.prbs7(300)
    time, value = nrz(bits, delay=2.0 * UI)
    errors, _, _ = measure.bit_errors(time, -value, bits, UI, 0.0, 20 * UI, 254)
    assert errors > 50
    assert measure.bit_errors(time, -value, bits, UI, 0.0, 20 * UI, 254, polarity=-1)[0] == 0


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


# pulse width and swing

@pytest.mark.parametrize("stretch", [0.1, -0.1])
def test_pulse_width_distortion_of_stretched_ones(stretch):
    bits = measure.prbs7(300)
    time, value = nrz(bits, delay=1.5 * UI, stretch=stretch)
    pwd = measure.pwd_percent(time, value, UI, 20 * UI, 270 * UI)
    assert pwd == pytest.approx(10, abs=0.6)


def test_swing_is_peak_to_peak():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.15 * np.sin(2 * math.pi * 10e6 * time) + 0.05
    assert measure.swing(time, value, 0, 1e-6) == pytest.approx(0.30, rel=1e-3)


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential_step(sign):
    time = np.arange(0, 2e-6, 1e-9)
    tau, t_on = 100e-9, 100e-9
    value = 0.8 + sign * 0.3 * np.where(time > t_on, 1 - np.exp(-(time - t_on) / tau), 0)
    expected = tau * math.log(50)
    assert measure.settle_time(time, value, t_on) == pytest.approx(expected, rel=0.02)


def test_settle_needs_a_step():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 0.9), 100e-9)


def test_still_moving_at_the_end_is_an_error():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.5 * time / 1e-6, 100e-9)


def test_pattern_ripple_does_not_count_as_moving():
    # a settled level with 4 mV of ripple at the pattern rate, against a 190 mV step
    time = np.arange(0, 1.3e-6, 1e-9)
    value = np.where(time > 35e-9, 0.266, 0.456) + 0.002 * np.sin(2 * math.pi * time / 127e-9)
    settle = measure.settle_time(time, value, 30e-9)
    assert 5e-9 < settle < 7e-9


# distortion

@pytest.mark.parametrize("second, third, expected", [(0.01, 0.0, -40.0), (0.0, 0.0316, -30.0), (0.02, 0.0, -33.98)])
def test_thd_of_known_harmonics(second, third, expected):
    f0 = 50e6
    time = np.arange(0, 400e-9, 2e-12)
    value = 0.6 + 0.2 * np.sin(2 * math.pi * f0 * time) + 0.2 * second * np.sin(4 * math.pi * f0 * time + 0.3)
    value += 0.2 * third * np.cos(6 * math.pi * f0 * time)
    assert measure.thd_dbc(time, value, f0, 100e-9, 10) == pytest.approx(expected, abs=0.05)


# loops

def loop_responses(frequency, g, y_in, y_out):
    """The probe quantities of a transconductance loop whose return ratio is g / (y_in + y_out)."""
    total = y_in + y_out + g
    v_in = y_out / total
    v_out = -(y_in + g) / total
    i_probe = -y_in / total
    return v_in, v_out, i_probe


def test_tian_recovers_a_known_loop_gain():
    frequency = np.logspace(3, 10, 200)
    s = 2j * math.pi * frequency
    g = 0.05 / (1 + s / (2 * math.pi * 3e9))
    y_in, y_out = 1e-4 + s * 1e-12, 2e-3 + s * 0.2e-12
    expected = g / (y_in + y_out)
    found = measure.tian_loop_gain(*loop_responses(frequency, g, y_in, y_out))
    assert np.allclose(found, expected, rtol=1e-9)


def two_pole(frequency, dc, p1, p2):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(3, 11, 4000)
    p1, p2, dc = 2 * math.pi * 1e6, 2 * math.pi * 300e6, 300
    gain = two_pole(frequency, dc, p1, p2)
    unity = frequency[np.argmin(abs(abs(gain) - 1))]
    expected = 180 - math.degrees(math.atan(2 * math.pi * unity / p1) + math.atan(2 * math.pi * unity / p2))
    assert measure.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.5)
    assert 40 < expected < 60


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worst_crossing(order):
    # a loop gain that crosses unity twice: the worse margin must be reported wherever it lies
    frequency = np.logspace(3, 10, 3000)
    bump = 1 + 30 * np.exp(-((np.log10(frequency) - 8) ** 2) / 0.02)
    magnitude = 10 / (frequency / 1e6) * bump
    phase = np.where(frequency < 1e8, -100.0, -150.0) if order == 1 else np.where(frequency < 1e8, -150.0, -100.0)
    gain = magnitude * np.exp(1j * np.radians(phase))
    crossings = frequency[np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]]
    assert len(crossings) >= 2
    margins = [180 + (-100 if (c < 1e8) == (order == 1) else -150) for c in crossings]
    assert len(set(margins)) == 2
    assert measure.phase_margin(frequency, gain) == pytest.approx(min(margins), abs=1)


def test_no_unity_crossing_is_an_error():
    frequency = np.logspace(3, 9, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(100, 0.5 + 0j))


@pytest.mark.parametrize("values, lowest, expected", [([50, 40], True, 40), ([40, 50], True, 40), ([3, 7], False, 7), ([7, 3], False, 7)])
def test_worst_in_both_orders(values, lowest, expected):
    assert measure.worst(values, lowest) == expected


def test_worst_refuses_a_missing_point():
    with pytest.raises(measure.MeasureError):
        measure.worst([50, float("nan")])


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "func.txt"
    path.write_text(" 0.0 0.1\n 1e-9 0.2\n 2e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "func.txt"
    path.write_text(" 0.0 0.1 0.0 0.3\n 1e-9 0.2 1e-9 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_post_fails_on_an_empty_folder(tmp_path, capsys):
    assert post.main(["post", "func", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_post_func_on_a_clean_record(tmp_path, capsys):
    pattern = PATTERNS["prbs_10ua"]
    time, value = nrz(pattern.bits(), delay=pattern.t_on + 2.3 * UI, stop=pattern.stop)
    rows = "\n".join(f" {t:.6e} {v:.6e}" for t, v in zip(time[::4], value[::4]))
    (tmp_path / "func.txt").write_text(rows + "\n")
    assert post.main(["post", "func", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert "latency_ui = 2" in out


SHOW = """operating point: dark
     device   n.x1.nsg13_lv_nmos   n.x2.nsg13_lv_pmos   n.x3.nsg13_lv_nmos
        ids           0.0004                5e-05             1e-12
        vds                   0.30                  0.50              0.01
       vdss              0.20                  0.45                0.3
operating point: 750 uA
     device   n.x1.nsg13_lv_nmos   n.x2.nsg13_lv_pmos
        ids           0.0004                5e-05
        vds                   0.25                  0.60
       vdss              0.20                  0.45
"""


def test_saturation_margins_pick_the_worst_conducting_device():
    margins = post.saturation_margins(SHOW)
    assert min(margins["dark"], key=margins["dark"].get) == "n.x2.nsg13_lv_pmos"
    assert margins["dark"]["n.x2.nsg13_lv_pmos"] == pytest.approx(0.05)
    assert "n.x3.nsg13_lv_nmos" not in margins["dark"]
    assert min(margins["750 uA"], key=margins["750 uA"].get) == "n.x1.nsg13_lv_nmos"


def test_saturation_margins_refuse_a_garbled_listing():
    with pytest.raises(measure.MeasureError):
        post.saturation_margins(SHOW.replace("0.45 ", "abc ", 1))
    with pytest.raises(measure.MeasureError):
        post.saturation_margins("no listing here\n")


SHUNT_DARK = ("shunt in the dark: ms 1.2E-06 ml 3.0E-05 m1 0.006 ma_vgs 0.001 ma_vth 0.351 "
              "g 0.1288 probe_g 0.1291\n")


def dc_listing(m1_light, mp_full, shunt=SHUNT_DARK):
    """A dc bench log: the TIA probe's M1 and MP, an amplifier device and a closed switch.

    Names are cut to 21 characters and PMOS values are magnitudes, as ngspice lists PSP devices.
    """
    names = "n.xprobe.xm1.nsg13_lv n.xprobe.xmp.nsg13_lv n.xdut.xeq.xm1.nsg13_ n.xdut.xshunt.x12.nsg"
    text = ""
    for section, m1, mp in (("dark", 0.40, 0.30), ("750 uA", m1_light, 0.25), ("1.5 mA", 0.30, mp_full)):
        text += (f"operating point: {section}\n     device   {names}\n        ids   0.006  0.006  0.001  0.001\n"
                 f"        vds   {0.2 + m1}  {0.2 + mp}  0.5  0.005\n       vdss   0.2  0.2  0.1  0.2\n")
        if section == "dark":
            text += shunt
    return text


@pytest.mark.parametrize("m1_light, mp_full", [(0.12, 0.05), (0.05, 0.12)])
def test_post_dc_gives_the_tia_margins_at_each_point(tmp_path, capsys, m1_light, mp_full):
    (tmp_path / "run.log").write_text(dc_listing(m1_light, mp_full))
    assert post.main(["post", "dc", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["tia_margin_dark_mv"]) == pytest.approx(300)
    assert float(figures["tia_margin_light_mv"]) == pytest.approx(min(m1_light, 0.25) * 1e3)
    assert float(figures["tia_margin_full_mv"]) == pytest.approx(min(0.30, mp_full) * 1e3)
    # the probe and the closed switch are left out of the worst device
    assert float(figures["margin_full_mv"]) == pytest.approx(400)


def test_post_dc_refuses_a_missing_operating_point(tmp_path):
    (tmp_path / "run.log").write_text(dc_listing(0.1, 0.1).split("operating point: 1.5 mA")[0])
    assert post.main(["post", "dc", str(tmp_path)]) == 1


def test_shunt_dark_state_as_shares_of_m1():
    figures = post.shunt_dark(dc_listing(0.1, 0.1))
    assert figures["ms_dark_pct"] == pytest.approx(0.02)
    assert figures["ml_dark_pct"] == pytest.approx(0.5)
    assert figures["ma_overdrive_mv"] == pytest.approx(-350)


@pytest.mark.parametrize("shunt", [
    "",
    SHUNT_DARK.replace("ml 3.0E-05", "ml nan"),
    SHUNT_DARK.replace("ml 3.0E-05", "ml abc"),
    SHUNT_DARK.replace("ma_vth 0.351 ", ""),
    SHUNT_DARK.replace("m1 0.006", "m1 0"),
    SHUNT_DARK + SHUNT_DARK,
    # the probe's g 10 mV from the cell's: the copy does not stand for the drawn shunt
    SHUNT_DARK.replace("probe_g 0.1291", "probe_g 0.1388"),
])
def test_shunt_dark_state_refuses_a_missing_or_garbled_line(tmp_path, shunt):
    (tmp_path / "run.log").write_text(dc_listing(0.1, 0.1, shunt))
    with pytest.raises(measure.MeasureError):
        post.shunt_dark(dc_listing(0.1, 0.1, shunt))
    assert post.main(["post", "dc", str(tmp_path)]) == 1


def second_order(time, start, zeta, frequency):
    """Unit step response of a two-pole loop from `start`, zero before it."""
    omega = 2 * math.pi * frequency
    system = signal.lti([omega ** 2], [1, 2 * zeta * omega, omega ** 2])
    response = np.zeros_like(time)
    after = time >= start
    if after.any():
        _, response[after] = system.step(T=time[after] - time[after][0])
    return response


def write_prbs_record(folder, end):
    """A prbs bench record: light-on, settling, data, then the threshold step, up to `end`."""
    pattern = PATTERNS["prbs_1p5ma"]
    time, value = nrz(pattern.bits(), delay=pattern.t_on + 1.6 * UI, stop=end)
    time, value = time[::4], value[::4]
    on = time > pattern.t_on
    control = np.where(on, 0.42 + 0.2 * np.exp(-(time - pattern.t_on) / 80e-9), 0.62)
    control += 0.015 * second_order(time, pattern.stop, 0.5, 3e6)
    reference = np.full_like(time, 0.63)
    output = reference - np.where(on, 0.1 + 0.05 * np.sign(value), 0.0)
    gate = np.where(on, 0.45, 0.0)
    # margins dip after the check, where they must not count
    m1_margin = np.where(time > pattern.stop, -0.2, 0.12)
    mp_margin = np.where(time > 1.2e-6, 0.03, 0.2)
    columns = [value, control, output, reference, gate, m1_margin, mp_margin]
    rows = [" ".join(f"{t:.7e} {c[k]:.7e}" for c in columns) for k, t in enumerate(time)]
    (folder / "prbs.txt").write_text("\n".join(rows) + "\n")


def test_post_prbs_on_a_synthetic_record(tmp_path, capsys):
    write_prbs_record(tmp_path, PATTERNS["prbs_1p5ma"].end)
    assert post.main(["post", "prbs", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["errors"]) == 0
    assert float(figures["settle_us"]) == pytest.approx(80e-3 * math.log(50), rel=0.05)
    assert float(figures["out_below_mv"]) == pytest.approx(150, abs=1)
    assert float(figures["out_above_mv"]) == pytest.approx(-50, abs=1)
    assert float(figures["shunt_gate_mv"]) == pytest.approx(450, abs=1)
    assert float(figures["agc_step_pm_deg"]) == pytest.approx(51.8, abs=1)
    assert float(figures["agc_step_mv"]) == pytest.approx(15, rel=0.02)
    assert float(figures["tia_margin_mv"]) == pytest.approx(30, abs=1e-3)


def test_post_prbs_refuses_a_record_that_stops_at_the_step(tmp_path, capsys):
    write_prbs_record(tmp_path, PATTERNS["prbs_1p5ma"].stop)
    assert post.main(["post", "prbs", str(tmp_path)]) == 1
    assert "record ends" in capsys.readouterr().out


def write_light_on_record(folder, end, settle=80e-9):
    """A light_on bench record: vc settling after light-on, with the supply current rising under light."""
    pattern = PATTERNS["prbs_1p5ma"]
    time = np.arange(0, end + 1e-12, 25e-12)
    on = time > pattern.t_on
    control = np.where(on, 0.42 + 0.2 * np.exp(-(time - pattern.t_on) / settle), 0.62)
    supply, current = np.full_like(time, 1.2), np.where(on, -14e-3, -11e-3)
    rows = [f"{t:.7e} {c:.7e} {t:.7e} {v:.7e} {t:.7e} {i:.7e}" for t, c, v, i in zip(time, control, supply, current)]
    (folder / "light_on.txt").write_text("\n".join(rows) + "\n")


def test_post_light_on_gives_settling_and_the_larger_power(tmp_path, capsys):
    write_light_on_record(tmp_path, post.LIGHT_ON_END)
    assert post.main(["post", "light_on", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(80e-3 * math.log(50), rel=0.05)
    assert float(figures["dark_mw"]) == pytest.approx(13.2, rel=1e-3)
    assert float(figures["prbs_mw"]) == pytest.approx(16.8, rel=1e-3)
    assert float(figures["total_mw"]) == pytest.approx(16.8, rel=1e-3)


def test_post_light_on_refuses_a_short_record(tmp_path, capsys):
    write_light_on_record(tmp_path, 0.9e-6)
    assert post.main(["post", "light_on", str(tmp_path)]) == 1
    assert "record ends" in capsys.readouterr().out


def test_post_light_on_refuses_a_loop_still_moving(tmp_path, capsys):
    write_light_on_record(tmp_path, post.LIGHT_ON_END, settle=400e-9)
    assert post.main(["post", "light_on", str(tmp_path)]) == 1
    assert "still moving" in capsys.readouterr().out


# threshold step damping

@pytest.mark.parametrize("zeta, margin", [(0.3, 33.27), (0.5, 51.83), (0.7, 65.16), (1.0, 76.35)])
def test_second_order_margin_of_known_damping(zeta, margin):
    assert measure.second_order_margin(zeta) == pytest.approx(margin, abs=0.01)


# three pattern periods after the step resolve loops of 2 MHz and faster
@pytest.mark.parametrize("zeta, frequency, sign", [(0.35, 2e6, 1), (0.7, 3e6, -1), (1.5, 3e6, 1)])
def test_step_damping_under_pattern_ripple(zeta, frequency, sign):
    period, start = 127e-9, 1.3e-6
    time = np.arange(0, start + 3 * period, 0.2e-9)
    ripple = 0.006 * np.sign(np.sin(2 * math.pi * 5 * time / period)) + 0.003 * np.sin(2 * math.pi * 9 * time / period)
    value = 0.5 + sign * 0.02 * second_order(time, start, zeta, frequency) + ripple
    found, margin, step = measure.step_damping(time, value, start, period)
    assert found == pytest.approx(zeta, rel=0.04)
    assert margin == pytest.approx(measure.second_order_margin(zeta), abs=1.5)
    assert step == pytest.approx(sign * 0.02, rel=0.03)


@pytest.mark.parametrize("zeta, frequency", [(0.4, 2e6), (0.8, 3e6)])
def test_disturbance_damping_under_pattern_ripple(zeta, frequency):
    period, start = 127e-9, 1.9e-6
    time = np.arange(0, start + 3 * period, 0.2e-9)
    ripple = 0.002 * np.sign(np.sin(2 * math.pi * 5 * time / period))
    knocked = np.where(time >= start, 1 - second_order(time, start, zeta, frequency), 0.0)
    found, margin, step = measure.step_damping(time, 0.7 - 0.015 * knocked + ripple, start, period, disturbance=True)
    assert found == pytest.approx(zeta, rel=0.04)
    assert step == pytest.approx(-0.015, rel=0.03)


def test_step_damping_orders_two_loops():
    period, start = 20e-9, 1.2e-6
    time = np.arange(0, start + 400e-9, 0.1e-9)
    margins = [measure.step_damping(time, 0.6 + 0.01 * second_order(time, start, zeta, 4e6), start, period)[1]
               for zeta in (0.4, 0.9)]
    assert margins[0] < 50 < margins[1]


def test_step_damping_needs_a_step():
    time = np.arange(0, 1.7e-6, 0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_damping(time, 0.5 + 0.004 * np.sin(2 * math.pi * time / 127e-9), 1.3e-6, 127e-9)


def test_step_damping_needs_record_after_the_step():
    time = np.arange(0, 1.4e-6, 0.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_damping(time, 0.5 + 0.02 * second_order(time, 1.3e-6, 0.5, 3e6), 1.3e-6, 127e-9)


# TIA saturation margin

@pytest.mark.parametrize("order", [0, 1])
def test_tia_margin_is_the_lowest_of_both_devices(order):
    time = np.linspace(0, 100e-9, 101)
    low = 0.05 + 0.1 * np.sin(2 * math.pi * time / 20e-9) ** 2
    high = np.full_like(time, 0.2)
    pair = (low, high) if order == 0 else (high, low)
    assert post.tia_margin_mv(time, *pair, 10e-9, 90e-9) == pytest.approx(50, abs=1e-6)


def test_tia_margin_ignores_what_lies_outside_the_window():
    time = np.linspace(0, 100e-9, 101)
    m1 = np.where(time < 20e-9, -0.3, 0.08)
    assert post.tia_margin_mv(time, m1, np.full_like(time, 0.1), 30e-9, 90e-9) == pytest.approx(80)


def test_tia_margin_refuses_a_window_outside_the_record():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        post.tia_margin_mv(time, time, time, 50e-9, 150e-9)


def test_tia_margin_refuses_a_missing_number():
    time = np.linspace(0, 100e-9, 101)
    m1 = np.full_like(time, 0.1)
    m1[50] = np.nan
    with pytest.raises(measure.MeasureError):
        post.tia_margin_mv(time, m1, np.full_like(time, 0.1), 10e-9, 90e-9)


def test_post_thd_prints_every_figure(tmp_path, capsys):
    time = np.arange(0, THD.end + 10e-12, 10e-12)
    output = 0.6 + 0.1 * np.sin(2 * math.pi * 50e6 * time) + 0.001 * np.sin(2 * math.pi * 100e6 * time)
    control = 0.5 + 0.004 * np.sin(2 * math.pi * 50e6 * time) - 0.01 * second_order(time, THD.stop, 0.7, 4e6)
    m1_margin = 0.1 + 0.02 * np.cos(2 * math.pi * 50e6 * time)
    mp_margin = 0.15 - 0.1 * np.sin(2 * math.pi * 50e6 * time)
    columns = [output, control, m1_margin, mp_margin]
    rows = [" ".join(f"{t:.7e} {c[k]:.7e}" for c in columns) for k, t in enumerate(time)]
    (tmp_path / "thd.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["post", "thd", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_dbc"]) == pytest.approx(-40, abs=0.1)
    assert float(figures["tia_margin_mv"]) == pytest.approx(50, abs=0.5)
    assert float(figures["agc_step_pm_deg"]) == pytest.approx(65.2, abs=1.5)
    assert float(figures["agc_step_mv"]) == pytest.approx(-10, rel=0.03)


def test_post_thd_refuses_a_loop_still_settling(tmp_path, capsys):
    time = np.arange(0, THD.end + 10e-12, 10e-12)
    output = 0.6 + 0.1 * np.sin(2 * math.pi * 50e6 * time)
    # vc still falls by 3 mV over the window
    control = 0.5 - 0.02 * np.exp(-time / 0.3e-6)
    margin = np.full_like(time, 0.1)
    columns = [output, control, margin, margin]
    rows = [" ".join(f"{t:.7e} {c[k]:.7e}" for c in columns) for k, t in enumerate(time)]
    (tmp_path / "thd.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["post", "thd", str(tmp_path)]) == 1
    assert "still moving" in capsys.readouterr().out


def test_post_thd_refuses_a_record_without_margins(tmp_path, capsys):
    time = np.arange(0, 400e-9, 10e-12)
    rows = [f" {t:.7e} {0.6 + 0.1 * math.sin(2 * math.pi * 50e6 * t):.7e}" for t in time]
    (tmp_path / "thd.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["post", "thd", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


@pytest.mark.parametrize("flip", [False, True])
def test_time_mean_weights_uneven_steps(flip):
    # dense steps on a 1 V half and sparse ones on a 0 V half: the mean over time is 0.5
    time = np.concatenate([np.linspace(0, 1e-6, 1001), np.linspace(1.1e-6, 2e-6, 10)])
    value = np.where(time <= 1e-6, 1.0, 0.0)
    if flip:
        value = 1 - value
    assert measure.time_mean(time, value) == pytest.approx(0.5, abs=0.03)
    assert abs(value.mean() - 0.5) > 0.4


def test_power_budget_splits_the_supply_by_block(tmp_path, capsys):
    pattern = PATTERNS["prbs_1p5ma"]
    time = np.arange(0, pattern.stop + 1e-9, 0.5e-9)
    on = time > pattern.t_on + 5e-9
    blocks = {name: np.full_like(time, 1e-3) for name in post.BLOCKS}
    blocks["shunt"] = np.where(on, 1.5e-3, 0.2e-3)
    total = -sum(blocks.values()) - post.IBIAS
    columns = [np.full_like(time, 1.2), total, *blocks.values()]
    rows = [" ".join(f"{t:.7e} {c[k]:.7e}" for c in columns) for k, t in enumerate(time)]
    (tmp_path / "power_budget.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["post", "power_budget", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["shunt_dark_mw"]) == pytest.approx(0.24, rel=1e-3)
    assert float(figures["shunt_extra_mw"]) == pytest.approx(1.56, rel=1e-3)
    assert float(figures["tia_extra_mw"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["prbs_mw"]) == pytest.approx(1.2 * (len(post.BLOCKS) - 1 + 1.5 + 0.1), rel=1e-3)
    assert float(figures["ibias_mw"]) == pytest.approx(0.12, rel=1e-3)


def test_power_budget_refuses_blocks_that_do_not_add_up(tmp_path, capsys):
    pattern = PATTERNS["prbs_1p5ma"]
    time = np.arange(0, pattern.stop + 1e-9, 0.5e-9)
    columns = [np.full_like(time, 1.2), np.full_like(time, -9e-3)] + [np.full_like(time, 1e-3)] * len(post.BLOCKS)
    rows = [" ".join(f"{t:.7e} {c[k]:.7e}" for c in columns) for k, t in enumerate(time)]
    (tmp_path / "power_budget.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["post", "power_budget", str(tmp_path)]) == 1


def test_step_damping_of_a_dominant_pole_with_a_slow_tail():
    period, start = 20e-9, 1.2e-6
    time = np.arange(0, start + 400e-9, 0.1e-9)
    after = np.clip(time - start, 0, None)
    value = 0.6 + np.where(time > start, 0.006 * (1 - np.exp(-after / 30e-9)) + 0.002 * (1 - np.exp(-after / 200e-9)), 0)
    zeta, margin, step = measure.step_damping(time, value, start, period)
    assert zeta > 2
    assert margin > 85


# eye

def test_eye_inner_height_of_a_clean_and_a_dented_record():
    bits = measure.prbs7(300)
    time, value = nrz(bits, delay=3.3 * UI, amplitude=0.2)
    assert measure.eye_inner(time, value, UI, 20 * UI, 250 * UI) == pytest.approx(0.2, rel=1e-3)
    # one bit pulled halfway to zero at its centre shows as the inner height
    dented = value.copy()
    centre = 3.3 * UI + 100.5 * UI
    dented[np.abs(time - centre) < 0.2 * UI] *= 0.5
    assert measure.eye_inner(time, dented, UI, 20 * UI, 250 * UI) == pytest.approx(0.1, rel=1e-2)


# adaptive record

def test_adapt_settle_from_the_fixed_value():
    time = np.arange(0, 1.9e-6, 1e-9)
    vq = np.clip((time - 0.3e-6) * 0.9e6, 0, 0.9)
    settle = post.adapt_settle(time, vq, 20e-9, 0.9)
    assert settle == pytest.approx(0.3e-6 + 0.98 * 1e-6 - 20e-9, abs=3e-9)


def test_adapt_settle_is_none_while_vq_moves():
    time = np.arange(0, 1.9e-6, 1e-9)
    assert post.adapt_settle(time, time * 0.5e6, 20e-9, 0.95) is None
