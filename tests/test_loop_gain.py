import numpy as np
import pytest

from waimea import characterise, model
from waimea.measure import MeasurementError

FN = 1e6


def second_order(damping=1 / np.sqrt(2), natural=FN):
    wn = 2 * np.pi * natural
    return lambda s: wn ** 2 * (1 + 2 * damping * s / wn) / s ** 2


def b14_loop(delay=0.0, scale=1.0):
    """The b = 14 filter alone, its crossover put at sqrt 15 / (R1 C1)."""
    elements = {"r1": 18.5e3, "c1": 11.1e-12, "r2": 1e-3, "c2": 11.1e-12 / 14, "c3": 1e-21}
    transimpedance = model.element_transimpedance(elements)
    peak = np.sqrt(15) / (elements["r1"] * elements["c1"]) / (2 * np.pi)
    unit = model.open_loop(1.0, 350e6, transimpedance, 0.0)
    current = 1 / abs(unit(2j * np.pi * peak))
    return model.open_loop(current * scale, 350e6, transimpedance, delay), peak


# CROSSOVER AND CLOSED LOOP

def test_second_order_loop_known_answers():
    loop = second_order()
    crossing = model.crossover(loop)
    assert crossing == pytest.approx(np.sqrt(1 + np.sqrt(2)) * FN, rel=1e-4)
    assert model.closed_loop_bandwidth(loop) == pytest.approx(2.058 * FN, rel=1e-3)
    assert model.phase_margin(loop, crossing) == pytest.approx(np.degrees(np.arctan(np.sqrt(2) * 1.5538)),
                                                               abs=0.05)


def test_closed_loop_lies_above_the_crossover():
    loop = second_order()
    assert model.closed_loop_bandwidth(loop) / model.crossover(loop) == pytest.approx(2.058 / 1.5538, rel=1e-3)


def test_open_loop_scale_of_a_type_one_loop():
    # I R K / N in rad/s: 100 uA, 10 k, 350 MHz/V, N = 32 gives 1.7408 MHz.
    loop = model.open_loop(100e-6, 350e6, lambda s: 10e3 + 0 * s, 0.0)
    assert model.crossover(loop) == pytest.approx(1e-4 * 1e4 * 350e6 / 32 / (2 * np.pi), rel=1e-4)


def test_doubled_current_moves_the_crossover():
    single, peak = b14_loop()
    double, _ = b14_loop(scale=2.0)
    assert model.crossover(single) == pytest.approx(peak, rel=1e-4)
    assert model.crossover(double) > 1.5 * peak


# PHASE MARGIN

def test_b14_margin_without_delay():
    loop, peak = b14_loop()
    expected = np.degrees(np.arctan(np.sqrt(15)) - np.arctan(1 / np.sqrt(15)))
    assert expected == pytest.approx(61.04, abs=0.01)
    assert model.phase_margin(loop, model.crossover(loop)) == pytest.approx(expected, abs=0.05)


def test_b14_margin_with_delay():
    delay = 0.6e-9 + 0.5 / 235e6
    loop, peak = b14_loop(delay)
    crossing = model.crossover(loop)
    assert crossing == pytest.approx(peak, rel=1e-4)
    expected = 61.04 - 360 * peak * delay
    assert model.phase_margin(loop, crossing) == pytest.approx(expected, abs=0.05)


def test_swapped_sign_fails():
    loop, peak = b14_loop()
    with pytest.raises(MeasurementError):
        model.phase_margin(lambda s: -loop(s), peak)


def test_control_path_lag_lowers_the_margin():
    elements = {"r1": 18.5e3, "c1": 11.1e-12, "r2": 1e-3, "c2": 11.1e-12 / 14, "c3": 1e-21}
    transimpedance = model.element_transimpedance(elements)
    plain = model.open_loop(100e-6, 350e6, transimpedance, 0.0)
    lagging = model.open_loop(100e-6, 350e6, transimpedance, 0.0, control_path=(18.5e-9, 26.5e-9))
    crossing = model.crossover(plain)
    lag = np.degrees(np.arctan(2 * np.pi * crossing * 26.5e-9) - np.arctan(2 * np.pi * crossing * 18.5e-9))
    assert model.phase_margin(lagging, crossing) == pytest.approx(model.phase_margin(plain, crossing) - lag,
                                                                  abs=0.01)


def test_gain_below_one_everywhere_fails():
    with pytest.raises(MeasurementError):
        model.crossover(lambda s: 1e-3 / s * 1e4)


# MEASURED TRANSIMPEDANCE

def test_measured_transimpedance_matches_its_elements():
    elements = {"r1": 18.5e3, "c1": 11.1e-12, "r2": 8.8e3, "c2": 0.59e-12, "c3": 0.2e-12}
    frequency = np.geomspace(1e4, 1e9, 101)
    exact = model.element_transimpedance(elements)
    measured = model.measured_transimpedance(frequency, exact(2j * np.pi * frequency))
    at = 2j * np.pi * np.array([3e6, 47e6])
    assert np.allclose(measured(at), exact(at), rtol=2e-3)


@pytest.mark.parametrize("change", ["short", "nan", "order"])
def test_garbled_transimpedance_fails(change):
    frequency = np.geomspace(1e4, 1e9, 101)
    values = 1e4 / (1 + 1j * frequency / 1e7)
    if change == "short":
        frequency, values = frequency[:5], values[:5]
    elif change == "nan":
        values[40] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasurementError):
        model.measured_transimpedance(frequency, values)


def test_filter_fit_recovers_its_elements():
    elements = {"r1": 17.0e3, "c1": 12.0e-12, "r2": 3.0e3, "c2": 0.4e-12, "c3": 0.5e-12}
    frequency = np.geomspace(1e4, 1e9, 101)
    impedance, transfer = characterise.filter_impedances(elements, frequency)
    fitted, misfit = characterise.fit_filter(frequency, impedance, transfer)
    assert misfit < 1e-4
    for name, value in elements.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3)


# STEP AGREEMENT

def test_offset_alone_is_no_error():
    run = 100e-12 * np.concatenate([np.zeros(32), np.exp(-np.arange(64) / 10.0)])
    assert model.step_error_pct(run + 7e-12, run, 100e-12) == pytest.approx(0.0, abs=1e-9)


def test_error_is_the_largest_difference_either_way():
    run = np.concatenate([np.zeros(32), np.full(64, 100e-12)])
    slower = run.copy()
    slower[40] += 15e-12
    faster = run.copy()
    faster[50] -= 25e-12
    assert model.step_error_pct(slower, run, 100e-12) == pytest.approx(15.0)
    assert model.step_error_pct(faster, run, 100e-12) == pytest.approx(25.0)
    assert model.step_error_pct(run, faster, 100e-12) == pytest.approx(25.0)


def test_short_or_broken_trajectory_fails():
    run = np.zeros(96)
    with pytest.raises(MeasurementError):
        model.step_error_pct(run[:90], run, 100e-12)
    broken = run.copy()
    broken[60] = np.nan
    with pytest.raises(MeasurementError):
        model.step_error_pct(broken, run, 100e-12)
    with pytest.raises(MeasurementError):
        model.step_error_pct(run, run, 0.0)


# BLOCK MEASUREMENTS

def test_preset_time_constant():
    time = np.linspace(0, 4e-6, 4001)
    start = 10e-9
    value = np.where(time < start, 0.35, 0.8 - 0.45 * np.exp(-(time - start) / 0.36e-6))
    assert characterise.exponential_tau(time, value, start, 0.35, 0.8) == pytest.approx(0.36e-6, rel=1e-3)
    with pytest.raises(MeasurementError):
        characterise.exponential_tau(time, value[::-1], start, 0.35, 0.8)


def test_pump_table_with_a_wrong_sign_fails_and_a_falling_step_is_named():
    up = np.outer(np.arange(32), np.full(6, 5e-6))
    characterise.pump_checked(up, up)
    with pytest.raises(MeasurementError):
        characterise.pump_checked(up, -up)
    scrambled = up.copy()
    scrambled[[20, 21]] = scrambled[[21, 20]]
    assert characterise.pump_checked(scrambled, up)[2] == [20]
    assert characterise.pump_checked(up, up)[2] == []
    with pytest.raises(MeasurementError):
        characterise.pump_checked(up[:31], up[:31])


def test_pulse_widths_of_known_pulses():
    time = np.linspace(0, 20e-9, 20001)
    signal = np.where((time % 5e-9) < 0.12e-9, 1.2, 0.0)
    widths = characterise.pulse_widths(time, signal, 0.6, 1e-9)
    assert widths == pytest.approx(np.full(3, 0.12e-9), abs=2e-12)


def test_pulse_charges_per_cycle():
    time = np.linspace(0, characterise.PULSE_START + 8 * characterise.PERIOD, 20001)
    columns = {"time": time, "late": np.full(time.size, 40e-6), "aligned": np.full(time.size, -2e-6),
               "early": np.full(time.size, -44e-6)}
    charges = characterise.pulse_charges(columns)
    assert charges["late"] == pytest.approx(40e-6 * characterise.PERIOD)
    assert charges["early"] == pytest.approx(-44e-6 * characterise.PERIOD)
    assert charges["aligned"] == pytest.approx(-2e-6 * characterise.PERIOD)


def test_pulse_gain_scales_the_loop_current():
    from pathlib import Path
    import json
    data = json.loads((Path(__file__).parent / "cases" / "plant_plan.json").read_text())
    plain = model.Plant.from_dict(data)
    assert plain.pulse_gain == 1.0
    data["pulse_gain"] = 1.6
    stronger = model.Plant.from_dict(data)
    data["pulse_gain"] = -1.6
    with pytest.raises(model.PlantError):
        model.Plant.from_dict(data)

    def first_kick(plant):
        loop = model.SampledLoop(plant, 235e6, 0.5, band=7, phase_s=0.2e-9)
        before = loop.vctrl
        loop.advance(7, 20, 0, 1)
        return loop.vctrl - before
    assert first_kick(stronger) == pytest.approx(1.6 * first_kick(plain), rel=0.02)
