import numpy as np
import pytest

from waimea.measure import (MeasurementError, average, band_overlap, crossings, duty_cycle, edge_offsets, gain_flatness,
                            frequency, peak_magnitude, peak_to_peak, secant_gain, step_spectrum)


def square(frequency_hz, duty, stop, points=20000, delay=0.0):
    time = np.linspace(0.0, stop, points)
    phase = ((time - delay) * frequency_hz) % 1.0
    return time, np.where(phase < duty, 1.0, 0.0)


# CROSSINGS AND FREQUENCY

def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 5001)
    signal = np.sin(2 * np.pi * 3.76e9 * time)
    assert frequency(time, signal, 0.0, start=1e-9) == pytest.approx(3.76e9, rel=1e-4)


def test_duty_cycle_and_its_complement():
    time, signal = square(1e9, 0.3, 20e-9)
    assert duty_cycle(time, signal, 0.5) == pytest.approx(0.3, abs=2e-3)
    assert duty_cycle(time, 1.0 - signal, 0.5) == pytest.approx(0.7, abs=2e-3)


def test_unknown_edge_fails():
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1], 0.5, "both")


# MISSING OR GARBLED WAVEFORMS

@pytest.mark.parametrize("time, signal", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(MeasurementError):
        crossings(time, signal, 0.5)


def test_flat_waveform_has_no_frequency():
    with pytest.raises(MeasurementError):
        frequency(np.linspace(0, 1e-9, 100), np.zeros(100), 0.5)


# EDGE OFFSETS

def test_lagging_feedback_gives_positive_offset():
    reference = np.arange(10) * 4.255e-9
    feedback = reference + 300e-12
    assert edge_offsets(reference, feedback) == pytest.approx(np.full(10, 300e-12))


def test_leading_feedback_gives_negative_offset():
    reference = np.arange(10) * 4.255e-9
    feedback = reference - 120e-12
    assert edge_offsets(reference, feedback) == pytest.approx(np.full(10, -120e-12))


def test_swapped_edges_change_sign():
    reference = np.arange(10) * 4.255e-9
    feedback = reference + 300e-12
    assert edge_offsets(feedback, reference) == pytest.approx(np.full(10, -300e-12))


def test_missing_feedback_edge_fails():
    reference = np.arange(10) * 4.255e-9
    feedback = np.delete(reference + 50e-12, 5)
    with pytest.raises(MeasurementError):
        edge_offsets(reference, feedback)


def test_peak_to_peak_takes_only_the_last_values():
    values = [100.0, -50.0, 3.0, 1.0, 2.0]
    assert peak_to_peak(values, 3) == pytest.approx(2.0)
    assert peak_to_peak(values[::-1], 3) == pytest.approx(150.0)
    with pytest.raises(MeasurementError):
        peak_to_peak(values, 6)


# AVERAGE

def test_average_of_a_ramp():
    time = np.linspace(0.0, 1.0, 11)
    assert average(time, 2.0 * time, 0.2, 0.6) == pytest.approx(0.8)


def test_average_outside_the_waveform_fails():
    with pytest.raises(MeasurementError):
        average(np.linspace(0.0, 1.0, 11), np.ones(11), 0.5, 1.5)


# BANDS

def test_band_overlap_in_steps():
    low = np.array([7.0, 7.1, 7.2]) * 1e9
    high = low + 0.15e9
    assert band_overlap(low, high) == pytest.approx(0.5)


def test_band_overlap_picks_the_worst_pair_in_either_order():
    low = np.array([7.0, 7.1, 7.2]) * 1e9
    high = low + np.array([0.15, 0.12, 0.15]) * 1e9
    expected = (7.22 - 7.2) / (7.275 - 7.16)
    assert band_overlap(low, high) == pytest.approx(expected)
    assert band_overlap(low[::-1], high[::-1]) == pytest.approx(expected)
    assert band_overlap(high, low) == pytest.approx(expected)


def test_band_gap_is_negative_overlap():
    low = np.array([7.0, 7.3]) * 1e9
    high = low + 0.1e9
    assert band_overlap(low, high) < 0


def test_missing_band_fails():
    with pytest.raises(MeasurementError):
        band_overlap([7.0e9, float("nan")], [7.1e9, 7.2e9])
    with pytest.raises(MeasurementError):
        band_overlap([7.0e9], [7.1e9])


def test_secant_gain_sign_and_scale():
    assert secant_gain(7.4e9, 7.55e9, 0.35, 0.8) == pytest.approx(333.33e6, rel=1e-4)
    assert secant_gain(7.55e9, 7.4e9, 0.35, 0.8) < 0
    with pytest.raises(MeasurementError):
        secant_gain(7.4e9, 7.5e9, 0.5, 0.5)


# PEAKS

def test_peak_magnitude_searches_only_the_windows():
    time = np.linspace(0.0, 10e-9, 10001)
    signal = 0.4 * np.sin(2 * np.pi * 1e9 * time) + np.where(time > 8e-9, 1.0, 0.0)
    assert peak_magnitude(time, signal, [(1e-9, 3e-9), (4e-9, 6e-9)]) == pytest.approx(0.4, rel=1e-4)
    assert peak_magnitude(time, signal, [(1e-9, 3e-9), (8.1e-9, 9e-9)]) == pytest.approx(1.4, rel=1e-3)
    assert peak_magnitude(time, -signal, [(8.1e-9, 9e-9), (1e-9, 3e-9)]) == pytest.approx(1.4, rel=1e-3)


def test_peak_magnitude_without_points_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        peak_magnitude(time, np.ones(11), [(2e-9, 3e-9)])
    with pytest.raises(MeasurementError):
        peak_magnitude(time, np.ones(11), [])


# GAIN FLATNESS

LEVELS = (0.35, 0.44, 0.53, 0.62, 0.71, 0.80)


def quadratic(slope, bend, top=7.5e9):
    controls = np.array(LEVELS)
    return top + slope * controls + bend * controls ** 2


def flatness(table):
    return gain_flatness(LEVELS, table, (0.35, 0.8), (0.44, 0.71))


def test_straight_tuning_is_flat():
    assert flatness([quadratic(350e6, 0.0)]) == pytest.approx(0.0, abs=1e-9)


def test_bent_tuning_against_its_secant():
    # Central differences are exact on a parabola: local 300 + 400 v, secant 300 + 200 x 1.15 MHz/V.
    assert flatness([quadratic(300e6, 200e6)]) == pytest.approx(100 * (584 / 530 - 1), rel=1e-6)
    assert flatness([quadratic(300e6, 400e6)]) == pytest.approx(100 * (868 / 760 - 1), rel=1e-6)
    assert flatness([quadratic(300e6, -100e6)]) == pytest.approx(100 * (1 - 158 / 185), rel=1e-6)


def test_flatness_takes_the_worst_band_in_either_order():
    table = [quadratic(300e6, 50e6), quadratic(300e6, -150e6), quadratic(300e6, 0.0)]
    worst = flatness([quadratic(300e6, -150e6)])
    assert worst > flatness([quadratic(300e6, 50e6)])
    assert flatness(table) == pytest.approx(worst)
    assert flatness(table[::-1]) == pytest.approx(worst)


def test_falling_tuning_has_the_same_flatness():
    rising = quadratic(300e6, 200e6)
    assert flatness([-rising]) == pytest.approx(flatness([rising]))


@pytest.mark.parametrize("controls, table", [
    (LEVELS[:4], [[7.0e9, 7.1e9, 7.2e9, 7.3e9]]),
    (LEVELS, [[7.0e9, 7.1e9, float("nan"), 7.3e9, 7.4e9, 7.5e9]]),
    (LEVELS, [[7.0e9, 7.1e9, 7.2e9, 7.3e9, 7.4e9]]),
    (LEVELS[::-1], [[7.0e9, 7.1e9, 7.2e9, 7.3e9, 7.4e9, 7.5e9]]),
    ((0.3, 0.44, 0.53, 0.62, 0.71, 0.8), [[7.0e9, 7.1e9, 7.2e9, 7.3e9, 7.4e9, 7.5e9]]),
    ((0.35, 0.44, 0.53, 0.62, 0.71, 0.8), [[7.0e9] * 6]),
])
def test_garbled_tuning_table_fails(controls, table):
    with pytest.raises(MeasurementError):
        gain_flatness(controls, table, (0.35, 0.8), (0.44, 0.71))


def test_lock_window_at_the_edge_fails():
    with pytest.raises(MeasurementError):
        gain_flatness(LEVELS, [quadratic(300e6, 0.0)], (0.35, 0.8), (0.35, 0.71))


# STEP SPECTRUM

def test_spectrum_of_a_first_order_step():
    time = np.arange(0.0, 40e-9, 5e-12)
    lag = 2e-9
    values = 0.3 + np.where(time >= 5e-9, 2.0 * (1 - np.exp(-(time - 5e-9) / lag)), 0.0)
    spectrum, final = step_spectrum(time, values, 5e-9, (3e6, 30e6))
    assert final == pytest.approx(2.0, rel=1e-3)
    expected = 2.0 / (1 + 2j * np.pi * np.array([3e6, 30e6]) * lag)
    assert np.abs(spectrum) == pytest.approx(np.abs(expected), rel=2e-3)
    assert np.angle(spectrum) == pytest.approx(np.angle(expected), abs=2e-3)
    falling, _ = step_spectrum(time, -values, 5e-9, (30e6,))
    assert falling[0] == pytest.approx(-spectrum[1], rel=1e-9)


def test_spectrum_without_a_baseline_fails():
    time = np.arange(0.0, 10e-9, 5e-12)
    with pytest.raises(MeasurementError):
        step_spectrum(time, np.ones(time.size), 0.005e-9, (3e6,))
