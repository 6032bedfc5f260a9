import math
from pathlib import Path

import control
import numpy as np
import pytest

from dauro import model
from dauro.measure import MeasureError, prbs7

CASES = Path(__file__).parent / "cases"


# spectra

def two_pole_density(frequency, low_pole, high_pole):
    s = 2j * math.pi * frequency
    return np.abs(1 / ((1 + s / low_pole) / (1 + 0j) * (1 + s / high_pole))) ** 2


def test_integrated_noise_of_a_two_pole_transfer():
    low_pole, high_pole = 2 * math.pi * 1e6, 2 * math.pi * 10e6
    density = 4e-24
    grid = model.band(1.0, 1e11)
    rms = model.integrated_rms(grid, density * two_pole_density(grid, low_pole, high_pole), 1.0, 1e11)
    # the integral of |H|^2 over all frequencies is ab / (4 (a + b)) for poles a, b in rad/s
    expected = math.sqrt(density * low_pole * high_pole / (4 * (low_pole + high_pole)))
    assert rms == pytest.approx(expected, rel=2e-3)


def test_integrated_noise_keeps_to_its_band():
    grid = model.band(1e3, 1e9)
    white = np.full_like(grid, 1e-24)
    assert model.integrated_rms(grid, white, 1e6, 1e8) == pytest.approx(math.sqrt(1e-24 * (1e8 - 1e6)), rel=1e-6)
    with pytest.raises(MeasureError):
        model.integrated_rms(grid, white, 1e2, 1e8)
    with pytest.raises(MeasureError):
        model.integrated_rms(grid[::-1], white, 1e6, 1e8)
    garbled = white.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        model.integrated_rms(grid, garbled, 1e6, 1e8)


def test_device_noise_fit_finds_gamma_and_corner():
    frequency = model.band(1e4, 1e9, 10)
    gm, temperature = 50e-3, 300.0
    density = model.drain_noise(frequency, 0.85, 20e6, gm, temperature)
    gamma, corner = model.device_noise_fit(frequency, density, gm, temperature)
    assert gamma == pytest.approx(0.85, rel=1e-6)
    assert corner == pytest.approx(20e6, rel=1e-6)
    with pytest.raises(MeasureError):
        model.device_noise_fit(frequency, -density, gm, temperature)


# decision

def test_q_at_one_error_in_1e12():
    assert model.q_factor(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert model.bit_error_ratio(7.0345) == pytest.approx(1e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        model.q_factor(0.7)


def test_sensitivity_counts_both_sides_and_the_offset():
    assert model.sensitivity_pp(1.0, 0.0, 1.0, 7.0) == pytest.approx(14.0)
    assert model.sensitivity_pp(1.0, 0.5, 2.0, 7.0) == pytest.approx(7.5)
    with pytest.raises(MeasureError):
        model.sensitivity_pp(0.0, 0.0, 1.0, 7.0)


def test_pair_offset_from_pelgrom():
    # 3.9 mV um over 4 um^2, two devices
    assert model.pair_offset_sigma(3.9e-3, 0.0, 2e-6, 2e-6, 0.1) == pytest.approx(math.sqrt(2) * 1.95e-3, rel=1e-9)
    # current factor: 0.5% um over 1 um^2 at Id/gm = 0.2 V adds 1 mV per device
    assert model.pair_offset_sigma(0.0, 0.005, 1e-6, 1e-6, 0.2) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)


# eye

def pulse_wave(bits, cursors):
    """One sample per bit: the pattern through a pulse of (pre, main, post) cursors, circular."""
    pre, main, post = cursors
    bits = np.asarray(bits, float)
    return main * bits + pre * np.roll(bits, -1) + post * np.roll(bits, 1)


@pytest.mark.parametrize("cursors", [(0.1, 1.0, 0.3), (0.3, 1.0, 0.1), (-0.1, 1.0, 0.3), (0.1, 1.0, -0.3)])
def test_eye_of_a_known_pulse(cursors):
    bits = prbs7(127)
    opening, separation, _ = model.eye_opening(pulse_wave(bits, cursors), bits, 1)
    assert opening == pytest.approx(1.0 - abs(cursors[0]) - abs(cursors[2]), abs=1e-12)
    assert separation == pytest.approx(1.0, abs=0.05)


def test_eye_finds_the_delay_and_the_phase():
    bits = prbs7(127)
    samples = 4
    # a pulse that peaks in the third sample of its bit, delayed by five bits
    shape = np.array([0.2, 0.7, 1.0, 0.6])
    wave = np.zeros(len(bits) * samples)
    for index, bit in enumerate(bits):
        wave[index * samples:(index + 1) * samples] = bit * shape
    wave = np.roll(wave, 5 * samples)
    opening, separation, sample = model.eye_opening(wave, bits, samples)
    assert opening == pytest.approx(1.0)
    assert sample == 5 * samples + 2
    assert model.eye_opening(-wave, 1 - bits, samples)[0] == pytest.approx(1.0)


def test_eye_refuses_a_bad_record():
    bits = prbs7(127)
    with pytest.raises(MeasureError):
        model.eye_opening(np.zeros(100), bits, 1)
    with pytest.raises(MeasureError):
        model.eye_opening(np.zeros(127), np.ones(127, int), 1)


def test_periodic_response_of_one_pole_to_a_square_wave():
    samples, tau = 200, 0.3e-9
    bits = np.array([1, 0] * 8)
    wave = model.nrz_wave(bits, samples, 1)
    rate = samples * 1e9
    s = control.tf("s")
    response = model.periodic_response(1 / (1 + s * tau), wave, rate)
    # steady state of an RC under a 0/1 square wave of half-period T rises to 1 / (1 + exp(-T / tau))
    expected = 1 / (1 + math.exp(-1e-9 / tau))
    assert response.max() == pytest.approx(expected, rel=2e-3)
    # it peaks at the end of a one, not at its start nor in a zero
    peak = int(np.argmax(response))
    assert bits[peak // samples] == 1
    assert peak % samples >= samples - 2


# transfer functions

def test_rational_fit_recovers_a_known_transfer():
    s = control.tf("s")
    known = 4 * (1 + s / (2 * math.pi * 1e6)) / ((1 + s / (2 * math.pi * 3e5)) * (1 + s / (2 * math.pi * 2e9)))
    frequency = model.band(1e4, 1e10, 20)
    fitted, error = model.fit_rational(frequency, model.evaluate(known, frequency), 1, 2)
    assert error < 1e-6
    poles = np.sort(np.abs(control.poles(fitted))) / (2 * math.pi)
    assert poles == pytest.approx([3e5, 2e9], rel=1e-6)


def test_best_fit_fails_when_no_order_fits():
    frequency = model.band(1e4, 1e10, 20)
    s = 2j * math.pi * frequency
    response = 1 / (1 + s / 1e7) ** 4
    with pytest.raises(MeasureError):
        model.best_fit(frequency, response, [(0, 1)], 0.01)


def test_tia_transfer_at_low_frequency():
    gm, conductance, load = 50e-3, 1 / 1350, 3e-3
    expected = -(gm - conductance) / ((load + conductance) * conductance + conductance * (gm - conductance))
    assert model.tia_transfer(gm, 0j, conductance + 0j, load + 0j) == pytest.approx(expected)
    assert expected == pytest.approx(-1350 * (gm - conductance) / (gm + load), rel=1e-9)
    # a drain noise current refers to the input divided by the loop's gm Rf
    assert model.drain_referral(gm, 0j, conductance) == pytest.approx((conductance / (gm - conductance)) ** 2)


def test_input_node_fit():
    frequency = model.band(1e4, 2e9, 20)
    s = 2j * math.pi * frequency
    v_out = -1300 / (1 + s / 4e9)
    v_in = 80 / (1 + s / 3e9)
    current = v_in * s * 1.2e-12 + (v_in - v_out) * (1 / 1350 + s * 70e-15)
    found = model.input_node_fit(frequency, v_in, v_out, current)
    assert found == pytest.approx((1.2e-12, 1 / 1350, 70e-15), rel=1e-6)


# largest input

def test_first_crossing_interpolates():
    assert model.first_crossing([1, 2, 3], [0.3, 0.1, -0.1]) == pytest.approx(2.5)
    assert model.first_crossing([1, 2, 3], [0.3, 0.2, 0.1]) is None
    with pytest.raises(MeasureError):
        model.first_crossing([1, 2, 3], [-0.1, 0.2, 0.1])
    with pytest.raises(MeasureError):
        model.first_crossing([1, 2, 3], [0.3, float("nan"), 0.1])


def test_largest_input_takes_the_lower_limit_in_both_orders():
    early = ([1.0, 2.0, 3.0], [0.2, 0.1, -0.1])
    late = ([1.0, 2.0, 3.0, 4.0], [0.3, 0.3, 0.1, -0.1])
    assert model.largest_input(early, late) == (pytest.approx(2.5), False)
    assert model.largest_input(late, early) == (pytest.approx(2.5), False)
    flat = ([1.0, 2.0, 3.0], [0.2, 0.2, 0.2])
    assert model.largest_input(flat, late) == (pytest.approx(3.0), False)
    assert model.largest_input(flat, flat) == (pytest.approx(3.0), True)


def test_refined_levels_fill_the_first_failing_interval():
    levels = [1e-3, 1.5e-3, 2e-3, 2.5e-3]
    assert model.refined_levels(levels, [0.2, 0.1, -0.05, -0.2], 0.1e-3) == pytest.approx([1.6e-3, 1.7e-3, 1.8e-3, 1.9e-3])
    # a later failure does not move the interval
    assert model.refined_levels(levels, [0.2, -0.1, 0.1, -0.2], 0.1e-3) == pytest.approx([1.1e-3, 1.2e-3, 1.3e-3, 1.4e-3])
    assert model.refined_levels(levels, [0.2, 0.1, 0.05, 0.01], 0.1e-3) == []


def test_fine_levels_give_the_fine_sweep_crossing():
    # margin falling faster above 1.7 mA: a straight line between coarse levels reads the crossing early
    def margin(level):
        return 0.1 - 50 * (level - 1e-3) if level <= 1.7e-3 else 0.065 - 400 * (level - 1.7e-3)
    coarse = [1e-3, 1.5e-3, 2e-3]
    fine = model.refined_levels(coarse, [margin(level) for level in coarse], 0.1e-3)
    levels = sorted(coarse + fine)
    found = model.first_crossing(levels, [margin(level) for level in levels])
    assert found == pytest.approx(1.7e-3 + 0.065 / 400, rel=1e-6)
    assert model.first_crossing(coarse, [margin(level) for level in coarse]) < found - 0.05e-3


def test_margin_sweep_reads_the_lower_margin():
    levels, margin = model.margin_sweep(CASES / "margins.txt")
    assert list(levels) == pytest.approx([0.0, 1e-3, 2e-3])
    assert list(margin) == pytest.approx([0.3, 0.2, -0.2])


def test_margin_sweep_refuses_a_garbled_file():
    with pytest.raises(MeasureError):
        model.margin_sweep(CASES / "garbled_margins.txt")
    with pytest.raises(MeasureError):
        model.margin_sweep(CASES / "no_such_file.txt")


# netlists and logs

def test_device_size_reads_an_instance():
    text = (CASES / "tia_netlist.spice").read_text()
    assert model.device_size(text, "tia", "XM1") == ("sg13_lv_nmos", {"w": pytest.approx(160e-6), "l": pytest.approx(0.13e-6), "ng": 16})
    assert model.device_size(text, "tia", "XRF")[1]["l"] == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        model.device_size(text, "tia", "XMS")


def test_printed_values_and_missing_ones():
    log = "v(in) = 6.256761e-01\n@n.xm1.nsg13_lv_nmos[gm] = 5.25e-02\nonoise_total = 8.4e-04\ngarbage = nan-ish\n"
    values = model.printed(log)
    assert model.need(values, ["v(in)", "onoise_total"]) == [pytest.approx(0.6256761), pytest.approx(8.4e-4)]
    with pytest.raises(MeasureError):
        model.need(values, ["garbage"])


def test_kit_mismatch_reads_the_library(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
        ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n")
    header = f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n"
    found = model.kit_mismatch(header)
    assert found["nmos", "a_vt"] == 0.0039 and found["pmos", "a_beta"] == 0.0033
    with pytest.raises(MeasureError):
        model.kit_mismatch(".lib /nowhere/cornerRES.lib res_typ\n")
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(MeasureError):
        model.kit_mismatch(header)


# adaptive equaliser

def test_balance_rests_at_the_first_upward_crossing_past_a_dip():
    vq = [0.0, 0.5, 0.7, 0.8, 0.9, 1.0]
    vq_rest, inside = model.balance(vq, [0.5, 0.5, 0.49, 0.45, 0.6, 0.9], 0.75)
    assert inside and vq_rest == pytest.approx(0.95)


def test_balance_stays_fixed_or_rails():
    vq = [0.0, 0.5, 1.0]
    assert model.balance(vq, [0.8, 0.9, 1.0], 0.7) == (0.0, False)
    assert model.balance(vq, [0.2, 0.3, 0.4], 0.7) == (1.0, False)


def test_fibre_is_half_power_at_its_bandwidth():
    assert model.fibre([400e6], 400e6)[0] ** 2 == pytest.approx(0.5)
    assert model.fibre([1e9], None)[0] == 1.0
