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
    # a leg that never turns on leaves code 8 with no current: a DAC fault, named, not refused
    dead = up.copy()
    dead[8] = -1e-12
    assert characterise.pump_checked(dead, up)[2] == [7]     # it falls from code 7 to code 8
    garbled = up.copy()
    garbled[5, 2] = np.nan
    with pytest.raises(MeasurementError):
        characterise.pump_checked(garbled, up)


def test_pulse_widths_of_known_pulses():
    time = np.linspace(0, 20e-9, 20001)
    signal = np.where((time % 5e-9) < 0.12e-9, 1.2, 0.0)
    widths = characterise.pulse_widths(time, signal, 0.6, 1e-9)
    assert widths == pytest.approx(np.full(3, 0.12e-9), abs=2e-12)


# DETECTOR AND PUMP CHARGE CURVE

def test_cycle_charges_follow_each_swept_cycle():
    offsets = characterise.CURVE_OFFSETS
    start = characterise.CURVE_START
    period = characterise.PERIOD
    cycles = characterise.CURVE_WARM_CYCLES + len(offsets)
    time = np.linspace(0, start + cycles * period, 200001)
    cycle = np.floor((time - start) / period + 0.5).astype(int)
    # each swept cycle carries a current proportional to its own lag, so an off-by-one cycle shows
    lags = np.array([0.0] * characterise.CURVE_WARM_CYCLES + list(offsets) + [0.0])
    current = 1e6 * lags[np.clip(cycle, 0, cycles)] * 55e-6 / 1e6 / 1e-12
    charges = characterise.cycle_charges(time, current)
    assert charges.shape == (len(offsets),)
    inner = slice(1, -1)
    expected = np.asarray(offsets) * 55e-6 / 1e-12 * period
    assert charges[inner] == pytest.approx(expected[inner], rel=2e-3, abs=5e-17)
    assert charges[-2] > 0 > charges[1]


def test_curve_sequence_warms_up_aligned():
    sequence = characterise.curve_sequence((-5e-12, 5e-12))
    assert sequence == [0.0] * characterise.CURVE_WARM_CYCLES + [-5e-12, 5e-12]
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    near = offsets[np.abs(offsets) <= 20.5e-12]
    assert np.diff(near) == pytest.approx(np.full(near.size - 1, 2e-12))
    assert offsets[0] == pytest.approx(-100e-12) and offsets[-1] == pytest.approx(100e-12)


CURRENT = 55e-6
BUMP = 1.5e-15      # the detector's extra charge, reached within a few tau of zero
TAU = 10e-12
ZERO_CHARGE = -0.58e-15   # the charge of aligned edges, which puts the lock point late


def tanh_curve(offset=ZERO_CHARGE, bump=BUMP, code=11):
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    charges = CURRENT * offsets + bump * np.tanh(offsets / TAU) + offset
    currents = [5e-6 * c for c in range(model.CODES)]
    currents[code] = CURRENT
    return model.ChargeCurve(offsets, {code: charges}, currents)


def lock_of(offset=ZERO_CHARGE, bump=BUMP):
    from scipy.optimize import brentq
    return brentq(lambda x: CURRENT * x + bump * np.tanh(x / TAU) + offset, -100e-12, 100e-12, xtol=1e-18)


def test_nonlinear_curve_locks_off_zero_with_its_local_slope():
    curve = tanh_curve()
    at = lock_of()
    assert at == pytest.approx(2.9e-12, abs=0.1e-12)   # late, since aligned edges pump down
    assert curve.lock_offset(11) == pytest.approx(at, abs=0.05e-12)
    slope = CURRENT + BUMP / TAU / np.cosh(at / TAU) ** 2
    assert curve.slope(11) == pytest.approx(slope, rel=0.03)
    assert curve.gain(11) == pytest.approx(slope / CURRENT, rel=0.03)
    assert curve.gain(11) > 2.5
    # far out the slope falls back to the DC current
    assert curve.slope(11, 90e-12) / CURRENT == pytest.approx(1.0, abs=0.02)


def test_lock_point_either_side():
    early = tanh_curve(offset=-ZERO_CHARGE)
    assert early.lock_offset(11) == pytest.approx(-lock_of(), abs=0.05e-12)
    assert early.lock_offset(11) < 0 < tanh_curve().lock_offset(11)


def test_unmeasured_code_scales_by_current_and_beyond_the_span_adds_dc():
    curve = tanh_curve()
    assert curve.charge(20, 10e-12) == pytest.approx(curve.charge(11, 10e-12) * 100e-6 / CURRENT)
    assert curve.gain(20) == pytest.approx(curve.gain(11), rel=1e-6)
    far = curve.charge(11, 300e-12) - curve.charge(11, 100e-12)
    assert far == pytest.approx(CURRENT * 200e-12, rel=1e-9)
    assert curve.excess(11, 300e-12) == pytest.approx(curve.excess(11, 100e-12))


def test_nearest_code_either_way():
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    currents = [5e-6 * c for c in range(model.CODES)]
    curve = model.ChargeCurve(offsets, {10: 50e-6 * offsets + 1e-17, 14: 2 * 70e-6 * offsets + 1e-17}, currents)
    assert curve.gain(11) == pytest.approx(curve.gain(10), rel=1e-6)
    assert curve.gain(13) == pytest.approx(curve.gain(14), rel=1e-6)
    assert curve.gain(12) == pytest.approx(curve.gain(10), rel=1e-6)   # a tie goes to the lower code
    assert curve.gain(14) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("offset_s"),
    lambda d: d.update(charge_c={}),
    lambda d: d["charge_c"].update({"11": d["charge_c"]["11"][:-1]}),
    lambda d: d["charge_c"]["11"].__setitem__(3, float("nan")),
    lambda d: d["charge_c"].update({"40": d["charge_c"]["11"]}),
    lambda d: d.update(offset_s=list(reversed(d["offset_s"]))),
])
def test_garbled_charge_curve_fails(change):
    data = tanh_curve().to_dict()
    change(data)
    with pytest.raises(model.PlantError):
        model.ChargeCurve.from_dict(data, [5e-6 * c for c in range(model.CODES)])


def test_curve_that_never_or_twice_crosses_zero_fails():
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    currents = [5e-6 * c for c in range(model.CODES)]
    never = model.ChargeCurve(offsets, {11: CURRENT * offsets + 10e-15}, currents)
    with pytest.raises(MeasurementError):
        never.lock_offset(11)
    twice = model.ChargeCurve(offsets, {11: CURRENT * (offsets ** 2 / 30e-12 - 5e-12)}, currents)
    with pytest.raises(MeasurementError):
        twice.lock_offset(11)


def plan_plant(curve=None):
    from pathlib import Path
    import json
    data = json.loads((Path(__file__).parent / "cases" / "plant_plan.json").read_text())
    if curve is not None:
        data["charge_curve"] = curve
    return model.Plant.from_dict(data)


def scaled_curve(plant, gain, code=20, offset=0.0):
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    return {"offset_s": list(offsets), "charge_c": {str(code): list(gain * plant.pump_a[code] * offsets + offset)}}


def test_curve_gain_scales_the_first_kick():
    plain = plan_plant()
    assert plain.curve is None and plain.detector_gain(20) == 1.0
    stronger = plan_plant(scaled_curve(plain, 1.6))

    def first_kick(plant, lag):
        loop = model.SampledLoop(plant, 235e6, 0.5, band=7, phase_s=lag)
        before = loop.vctrl
        loop.advance(7, 20, 0, 1)
        return loop.vctrl - before
    # within the span the charge is the curve's; beyond it the DC current's alone is added
    assert first_kick(stronger, 50e-12) == pytest.approx(1.6 * first_kick(plain, 50e-12), rel=0.02)
    assert first_kick(stronger, -50e-12) == pytest.approx(1.6 * first_kick(plain, -50e-12), rel=0.02)
    assert first_kick(stronger, 50e-12) > 0 > first_kick(stronger, -50e-12)


def test_sampled_loop_locks_at_the_curve_zero():
    plain = plan_plant()
    target = 4e-12
    shifted = plan_plant(scaled_curve(plain, 1.0, offset=-plain.pump_a[20] * target))
    assert shifted.curve.lock_offset(20) == pytest.approx(target, rel=1e-6)
    for plant, expected in ((plain, 0.0), (shifted, target)):
        vctrl = model.control_for(plant, 7, 32 * 235e6)
        loop = model.SampledLoop(plant, 235e6, vctrl, band=7, phase_s=30e-12)
        errors = []
        for _ in range(600):
            loop.advance(7, 20, 0, 1)
            errors.append(loop.phase_error_s)
        assert np.mean(errors[-50:]) == pytest.approx(expected, abs=0.3e-12)


def test_small_step_follows_the_slope_at_the_lock_point():
    """A nonlinear curve and a line of its slope at the lock point give the same small-step response."""
    plain = plan_plant()
    current = plain.pump_a[20]
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    bent = current * offsets + 1.2 * current * TAU * np.tanh(offsets / TAU)
    nonlinear = plan_plant({"offset_s": list(offsets), "charge_c": {"20": list(bent)}})
    gain = nonlinear.detector_gain(20)
    assert gain == pytest.approx(2.2, rel=0.03)
    line = plan_plant(scaled_curve(plain, gain))

    def response(plant):
        vctrl = model.control_for(plant, 7, 32 * 235e6)
        loop = model.SampledLoop(plant, 235e6, vctrl, band=7, phase_s=0.0)
        for _ in range(400):
            loop.advance(7, 20, 0, 1)
        errors = []
        loop.reference_delay_s += 2e-12
        for _ in range(64):
            loop.advance(7, 20, 0, 1)
            errors.append(loop.phase_error_s)
        return np.array(errors)
    assert np.max(np.abs(response(nonlinear) - response(line))) < 0.1 * 2e-12
    assert np.max(np.abs(response(plain) - response(line))) > 0.2 * 2e-12


def test_lock_point_moves_with_the_curve_and_keeps_its_slope():
    plain = plan_plant()
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    current = plain.pump_a[20]
    bent = current * offsets + 1.2 * current * TAU * np.tanh(offsets / TAU) - 0.6e-15
    plant = plan_plant({"offset_s": list(offsets), "charge_c": {"20": list(bent)}})
    for target in (-3e-12, 2e-12):
        moved = plant.with_lock_point(20, target)
        assert moved.curve.lock_offset(20) == pytest.approx(target, abs=1e-15)
        assert moved.detector_gain(20) == pytest.approx(plant.detector_gain(20), rel=1e-9)
    with pytest.raises(model.PlantError):
        plain.with_lock_point(20, 0.0)
