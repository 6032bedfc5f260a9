import numpy as np
import pytest

from dauro import stimulus


def rise_time(points):
    """10-90% time of a rising PWL from 0 to 1."""
    times, values = (np.array(column) for column in zip(*points))
    grid = np.linspace(times[0], times[-1], 200001)
    wave = np.interp(grid, times, values)
    return grid[np.argmax(wave >= 0.9)] - grid[np.argmax(wave >= 0.1)]


@pytest.mark.parametrize("bandwidth", [400e6, 700e6])
def test_fibre_step_rises_as_a_gaussian_filter(bandwidth):
    step = [(0.0, 0.0), (5e-9, 0.0), (5e-9 + 1e-13, 1.0), (20e-9, 1.0)]
    assert rise_time(stimulus.through_fibre(step, bandwidth)) == pytest.approx(0.3396 / bandwidth, rel=0.01)


def test_fibre_delays_by_its_span_and_keeps_the_levels():
    step = [(0.0, 0.0), (5e-9, 0.0), (5e-9 + 1e-13, 1.0), (20e-9, 1.0)]
    points = stimulus.through_fibre(step, 400e6)
    times, values = (np.array(column) for column in zip(*points))
    half = np.interp(0.5, values[(times > 4e-9) & (times < 10e-9)], times[(times > 4e-9) & (times < 10e-9)])
    assert half == pytest.approx(5e-9 + stimulus.FIBRE_SPAN * stimulus.fibre_sigma(400e6), abs=5e-12)
    assert values[0] == 0.0 and values[-1] == pytest.approx(1.0, abs=1e-6)


def test_thinned_pattern_stays_within_its_tolerance():
    points = stimulus.EYE_UNIT.points()[:200]
    full_times = np.arange(points[0][0], points[-1][0], stimulus.fibre_sigma(400e6) / 16)
    thinned = stimulus.through_fibre(points, 400e6, tolerance=1e-3)
    dense = stimulus.through_fibre(points, 400e6, tolerance=0.0)
    assert len(thinned) < len(dense) / 4
    inside = full_times[full_times > dense[1][0]]
    error = np.interp(inside, *zip(*thinned)) - np.interp(inside, *zip(*dense))
    assert np.max(np.abs(error)) <= 1.01e-3
