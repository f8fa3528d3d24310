"""The model's reading of a tuning table: the not-a-knot cubic spline, straight beyond its ends."""
import math

import numpy as np
import pytest

from waimea import plant as plant_module
from waimea.plant import PlantError, tuning_frequency, tuning_gain, tuning_points, tuning_slopes

# uneven points, as a table with a lead-in level may have them
CONTROLS = [0.35, 0.44, 0.575, 0.62, 0.8]


def cubic(x):
    return 7.2e9 + 300e6 * x - 180e6 * x ** 2 + 150e6 * x ** 3


def cubic_slope(x):
    return 300e6 - 360e6 * x + 450e6 * x ** 2


def test_a_cubic_is_read_exactly_between_the_points():
    curve = [cubic(x) for x in CONTROLS]
    for x in (0.36, 0.47, 0.5, 0.6, 0.79):
        assert tuning_frequency(CONTROLS, curve, x) == pytest.approx(cubic(x), abs=1.0)
        assert tuning_gain(CONTROLS, curve, x) == pytest.approx(cubic_slope(x), rel=1e-9)


def test_the_slope_is_the_curve_s_and_not_the_chord_s():
    # a bending curve: between 0.575 and 0.8 the chord is 5 % under the slope at 0.79
    curve = [cubic(x) for x in CONTROLS]
    chord = (curve[4] - curve[3]) / (CONTROLS[4] - CONTROLS[3])
    slope = tuning_gain(CONTROLS, curve, 0.79)
    assert chord / slope < 0.95
    assert slope == pytest.approx(cubic_slope(0.79), rel=1e-9)


def test_straight_on_beyond_the_ends_with_the_end_slopes():
    curve = [cubic(x) for x in CONTROLS]
    low_slope, high_slope = cubic_slope(0.35), cubic_slope(0.8)
    assert tuning_frequency(CONTROLS, curve, 0.25) == pytest.approx(cubic(0.35) - 0.1 * low_slope, abs=1.0)
    assert tuning_frequency(CONTROLS, curve, 0.9) == pytest.approx(cubic(0.8) + 0.1 * high_slope, abs=1.0)
    assert tuning_gain(CONTROLS, curve, 0.2) == pytest.approx(low_slope, rel=1e-9)
    assert tuning_gain(CONTROLS, curve, 1.0) == pytest.approx(high_slope, rel=1e-9)


def test_a_falling_curve_keeps_its_sign():
    curve = [-cubic(x) for x in CONTROLS]
    assert tuning_gain(CONTROLS, curve, 0.5) == pytest.approx(-cubic_slope(0.5), rel=1e-9)
    assert tuning_gain(CONTROLS, curve, 0.5) < 0


def test_two_points_give_their_line_and_three_their_parabola():
    assert tuning_gain([0.3, 0.8], [7.0e9, 7.2e9], 0.5) == pytest.approx(0.4e9)
    assert tuning_frequency([0.3, 0.8], [7.0e9, 7.2e9], 0.9) == pytest.approx(7.24e9)
    points = [0.3, 0.5, 0.8]
    curve = [7e9 + 1e8 * x + 2e8 * x * x for x in points]
    for x in (0.35, 0.6, 0.75):
        assert tuning_frequency(points, curve, x) == pytest.approx(7e9 + 1e8 * x + 2e8 * x * x, abs=1.0)
        assert tuning_gain(points, curve, x) == pytest.approx(1e8 + 4e8 * x, rel=1e-9)


def test_the_measured_points_are_kept():
    curve = [7.49e9, 7.52e9, 7.55e9, 7.59e9, 7.61e9]
    for x, f in zip(CONTROLS, curve):
        assert tuning_frequency(CONTROLS, curve, x) == pytest.approx(f, abs=1e-3)


@pytest.mark.parametrize("controls, curve", [
    ([0.35, 0.35, 0.8], [7.0e9, 7.1e9, 7.2e9]),      # a repeated control
    ([0.8, 0.575, 0.35], [7.2e9, 7.1e9, 7.0e9]),     # falling controls
    ([0.35, 0.575, 0.8], [7.0e9, math.nan, 7.2e9]),  # a point not measured
    ([0.35], [7.0e9]),                               # one point
    ([0.35, 0.575, 0.8], [7.0e9, 7.1e9]),            # lengths differ
])
def test_a_garbled_curve_fails(controls, curve):
    with pytest.raises(PlantError):
        tuning_slopes(controls, curve)


def test_the_dense_table_follows_the_spline():
    # band 7 at ss on the drawn core, the loop bench's five levels
    controls = [0.35, 0.4625, 0.575, 0.6875, 0.8]
    curve = [7.4882e9, 7.5194e9, 7.5540e9, 7.5866e9, 7.6137e9]
    points, values = tuning_points(controls, curve)
    assert points[0] < controls[0] and points[-1] > controls[-1]
    assert max(np.diff(points[1:-1])) <= 0.005 + 1e-12
    for x in np.linspace(0.2, 0.95, 301):
        assert np.interp(x, points, values) == pytest.approx(tuning_frequency(controls, curve, x), abs=20e3)


def test_the_plant_s_gain_is_the_spline_s(monkeypatch):
    calls = []
    monkeypatch.setattr(plant_module, "tuning_gain", lambda c, f, v: calls.append(v) or 1.0)
    sample = plant_module.Plant.__new__(plant_module.Plant)
    sample._controls = CONTROLS
    sample._curves = [None] * 7 + [[cubic(x) for x in CONTROLS]]
    assert sample.gain_hz_per_v(7, 0.5) == 1.0 and calls == [0.5]
