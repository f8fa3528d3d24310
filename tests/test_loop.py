import math
from pathlib import Path

import numpy as np
import pytest

from waimea import characterise, loop, spice
from waimea.measure import MeasurementError

VDD = 1.2


def clock(time, period, delay, edge=20e-12):
    """A trapezoid clock whose rising edges cross vdd/2 at delay + k period."""
    phase = ((time - delay + edge / 2) % period)
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    return VDD * (rising - falling)


def waveforms(lag, wander=0.0, cycles=40):
    period = 1 / 235e6
    time = np.arange(0.0, cycles * period, 2e-12)
    feedback = clock(time, period, 1e-9 + lag)
    if wander:
        late = time > (cycles - 8) * period
        feedback = np.where(late, clock(time, period, 1e-9 + lag + wander), feedback)
    return {"time": time, "ref": clock(time, period, 1e-9), "fb": feedback,
            "vctrl": np.full(time.size, 0.6), "supply": np.full(time.size, -10e-3)}


# JUDGING LOCK

def test_steady_lag_is_locked_with_its_sign():
    figures = loop.judge(waveforms(150e-12), VDD)
    assert figures["phase_pp_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["phase_mean_ps"] == pytest.approx(150.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(12.0)


def test_leading_feedback_reads_negative():
    figures = loop.judge(waveforms(-80e-12), VDD)
    assert figures["phase_mean_ps"] == pytest.approx(-80.0, abs=0.5)


def test_wander_in_the_judged_cycles_shows_as_peak_to_peak():
    figures = loop.judge(waveforms(0.0, wander=30e-12), VDD)
    assert figures["phase_pp_ps"] == pytest.approx(30.0, abs=0.5)


def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError):
        loop.judge(waveforms(0.0, cycles=10), VDD)


# START POINT

def test_band_nearest_its_middle_is_chosen():
    low = np.array([7.70, 7.60, 7.50, 7.40]) * 1e9
    high = low + 0.16e9
    band, position = loop.choose_band(low, high, 7.52e9)
    assert band == 3  # 7.52 sits at 0.75 of band 3 and 0.125 of band 2
    assert position == pytest.approx(0.75)


def test_target_beyond_every_band_fails():
    low = np.array([7.70, 7.60]) * 1e9
    with pytest.raises(MeasurementError):
        loop.choose_band(low, low + 0.16e9, 7.0e9)


def ordered_bands(count=16, top=8.0e9, step=0.075e9, width=0.18e9):
    low = top - step * np.arange(count)
    return low, low + width


def counted(low, high):
    asked = []

    def measure(points):
        asked.extend(points)
        return [(low, high)[end][band] for band, end in points]
    return measure, asked


@pytest.mark.parametrize("target", np.linspace(6.95e9, 8.15e9, 61))
def test_band_search_picks_what_the_full_sweep_picks(target):
    low, high = ordered_bands()
    measure, asked = counted(low, high)
    band, ends = loop.search_band(measure, target)
    assert band == loop.choose_band(low, high, target)[0]
    assert len(asked) == len(set(asked)) <= 12
    assert band in ends and ends[band] == (low[band], high[band])


def test_band_search_measures_few_bands():
    low, high = ordered_bands()
    measure, asked = counted(low, high)
    band, ends = loop.search_band(measure, low[7] + 0.5 * (high[7] - low[7]))
    assert band == 7
    whole = {(band, end) for band in (6, 7, 8) for end in (0, 1)}
    assert set(asked) == whole | {(5, 0), (9, 1)}
    assert sorted(ends) == [6, 7, 8]


def test_bands_out_of_order_are_all_measured():
    low, high = ordered_bands()
    low[[6, 7]], high[[6, 7]] = low[[7, 6]], high[[7, 6]]
    for target, every in ((low[6] + 0.1e9, True), (low[7] + 0.1e9, True), (low[12] + 0.05e9, False)):
        measure, asked = counted(low, high)
        band, _ = loop.search_band(measure, target)
        assert band == loop.choose_band(low, high, target)[0]
        assert (len(set(asked)) == 32) == every


@pytest.mark.parametrize("target", [7.40e9, 7.57e9, 7.10e9])
def test_band_falling_with_its_control_sends_the_search_to_every_band(target):
    low, high = ordered_bands()
    low[7], high[7] = high[7], low[7]    # the first band that the bisection measures
    measure, asked = counted(low, high)
    band, _ = loop.search_band(measure, target)
    assert band == loop.choose_band(low, high, target)[0]
    assert len(set(asked)) == 32


def test_band_search_beyond_every_band_fails():
    low, high = ordered_bands()
    with pytest.raises(MeasurementError):
        loop.search_band(counted(low, high)[0], 9.0e9)
    with pytest.raises(MeasurementError):
        loop.search_band(counted(low, high)[0], 6.0e9)


def test_band_search_with_a_missing_frequency_fails():
    low, high = ordered_bands()
    high[8] = np.nan
    with pytest.raises(MeasurementError):
        loop.search_band(counted(low, high)[0], 7.52e9)
    with pytest.raises(MeasurementError):
        loop.search_band(lambda points: [7.5e9], 7.52e9)


def pump_rows(code=15):
    up = np.full((32, 6), np.nan)
    down = np.full_like(up, np.nan)
    up[code] = np.linspace(80e-6, 70e-6, 6)
    down[code] = np.linspace(70e-6, 80e-6, 6) + 4e-6
    up[31] = down[31] = 160e-6
    return up, down


def test_pump_current_is_the_mean_at_the_control():
    up, down = pump_rows()
    assert loop.pump_current(up, down, 15, 0.32) == pytest.approx(77e-6)
    up[15], down[15] = np.linspace(60e-6, 90e-6, 6), np.linspace(50e-6, 80e-6, 6)
    assert loop.pump_current(up, down, 15, 0.595) == pytest.approx(70e-6)
    assert loop.pump_current(up, down, 15, 0.375) == pytest.approx(58e-6)


def test_pump_without_its_code_or_full_scale_fails():
    up, down = pump_rows()
    with pytest.raises(MeasurementError):
        loop.pump_current(up, down, 14, 0.5)
    up[31, 2] = np.nan
    with pytest.raises(MeasurementError):
        loop.pump_current(up, down, 15, 0.5)
    with pytest.raises(MeasurementError):
        loop.pump_current(up[:16], down[:16], 15, 0.5)


@pytest.mark.parametrize("table", ["up", "down"])
def test_pump_full_scale_of_the_wrong_sign_fails(table):
    up, down = pump_rows()
    (up if table == "up" else down)[31, 4] = -160e-6
    with pytest.raises(MeasurementError):
        loop.pump_current(up, down, 15, 0.5)


def test_control_voltage_interpolates():
    # three points give the model their parabola, f = 7.4 GHz + 0.5 GHz/V u - 0.2 GHz/V^2 u^2, u = v - 0.35
    controls = [0.35, 0.575, 0.8]
    frequencies = [7.4e9 + 0.5e9 * u - 0.2e9 * u * u for u in (0.0, 0.225, 0.45)]

    def inverse(target):
        return 0.35 + (0.5 - math.sqrt(0.25 - 0.8 * (target - 7.4e9) / 1e9)) / 0.4

    for target in (7.45e9, 7.55e9):
        assert loop.control_for(controls, frequencies, target) == pytest.approx(inverse(target), abs=1e-9)
    assert loop.control_for(controls, frequencies, 7.45e9) < 0.4599 - 0.004  # the chord's 0.4599 V
    falling = [-value for value in frequencies]
    assert loop.control_for(controls, falling, -7.45e9) == pytest.approx(inverse(7.45e9), abs=1e-9)
    with pytest.raises(MeasurementError):
        loop.control_for(controls, frequencies, 7.7e9)


# RESULT FILES

def test_loop_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.zeros((200, 4)), header="time a b c", comments="")
    with pytest.raises(MeasurementError):
        loop.read_loop(path)


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        loop.read_loop(tmp_path / "loop.txt")


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time ref fb vctrl supply\n0 1 2 3 4\n1e-12 x 2 3 4\n")
    with pytest.raises(MeasurementError):
        loop.read_loop(path)


# NGSPICE LOGS

def test_figures_are_parsed_and_other_lines_ignored():
    text = "band 3: 7.40 to 7.56 GHz\nphase_pp_ps = 4.5\nnoise = nan\nx = 1e-3\n"
    figures = spice.parse_figures(text)
    assert figures["phase_pp_ps"] == 4.5
    assert figures["x"] == 1e-3
    assert "band" not in figures


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
    "Error: no such vector v(xpll.fb)",
    "tran simulation(s) aborted",
])
def test_failed_simulation_is_caught(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"Circuit: loop\n{line}\n", "loop.log", 0)


def test_nonzero_exit_is_caught():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Circuit: loop\n", "loop.log", 139)


def test_run_outside_signoff_fails():
    with pytest.raises(spice.SimulationError):
        spice.Environment({"SIGNOFF_DIR": "/tmp"})


def test_behavioural_blocks_are_taken_out_of_the_netlist():
    text = ".subckt vco a b\nr1 a b 1\n.ends vco\n.subckt pfd c d\nr2 c d 1\n.ends pfd\n"
    kept = spice.drop_subcircuits(text, ["vco"])
    assert ".subckt pfd" in kept and "r2" in kept
    assert "vco" not in kept and "r1" not in kept


def test_cycle_slips_before_the_judged_cycles_are_allowed():
    columns = waveforms(0.0, cycles=40)
    period = 1 / 235e6
    early = columns["time"] < 10 * period
    slipping = clock(columns["time"], period * 1.02, 1e-9)
    columns["fb"] = np.where(early, slipping, columns["fb"])
    figures = loop.judge(columns, VDD)
    assert figures["phase_pp_ps"] == pytest.approx(0.0, abs=0.1)


def test_start_offset_is_the_first_edge_pair():
    figures = loop.judge(waveforms(-200e-12), VDD)
    assert figures["start_offset_ps"] == pytest.approx(-200.0, abs=0.5)


# RUN STARTED IN LOCK

def locked_waveforms(offsets, vctrl_rise, extra_edge=False):
    period = 1 / 235e6
    time = np.arange(0.0, 0.5e-9 + (len(offsets) - 0.4) * period, 2e-12)
    reference = clock(time, period, 0.5e-9)
    feedback = np.zeros(time.size)
    edges = [0.5e-9 + k * period + offset for k, offset in enumerate(offsets)]
    if extra_edge:
        edges.append(0.5e-9 + 2.5 * period)
    for edge in edges:
        feedback = np.maximum(feedback, np.where((time >= edge) & (time < edge + 1e-9), VDD, 0.0))
    vctrl = 0.56 + vctrl_rise * time / time[-1]
    return {"time": time, "ref": reference, "fb": feedback, "vctrl": vctrl,
            "supply": np.full(time.size, -15e-3)}


def test_lag_corrected_upward_passes():
    offsets = [100e-12, 600e-12, 550e-12, 500e-12, 450e-12]
    figures = loop.locked_check(locked_waveforms(offsets, 0.01), VDD)
    assert figures["count_error"] == 0
    assert figures["correction_sign"] == 1
    assert figures["locked_offset_second_ps"] == pytest.approx(600.0, abs=3.0)
    assert figures["power_mw"] == pytest.approx(18.0)


def test_lag_driven_the_wrong_way_fails():
    offsets = [100e-12, 600e-12, 550e-12, 500e-12, 450e-12]
    assert loop.locked_check(locked_waveforms(offsets, -0.01), VDD)["correction_sign"] == -1


def test_growing_error_fails():
    offsets = [100e-12, 200e-12, 300e-12, 400e-12, 500e-12]
    assert loop.locked_check(locked_waveforms(offsets, 0.01), VDD)["correction_sign"] == -1


def test_extra_feedback_edge_is_counted():
    offsets = [100e-12, 150e-12, 140e-12, 130e-12, 120e-12]
    assert loop.locked_check(locked_waveforms(offsets, 0.01, extra_edge=True), VDD)["count_error"] == 1


def test_failed_bench_exits_one_and_says_why(capsys):
    def failing():
        raise MeasurementError("no band reaches 7.5200 GHz")
    assert spice.bench_main(failing, "loop") == 1
    assert "loop bench failed: no band reaches" in capsys.readouterr().err


# REFERENCE STEP AND MODEL AGREEMENT

def pwl_edges(lines):
    text = " ".join(line.lstrip("+").strip() for line in lines[1:-2])
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    return np.array([t for t, (a, b) in zip(times[1:], zip(levels, levels[1:])) if a == 0.0 and b == VDD])


def test_reference_step_delays_every_later_edge():
    lines = loop.reference(VDD, 1e-9, steps=((5, loop.STEP),), stop=20 * loop.PERIOD)
    assert lines[0].startswith("vref ref_src 0 pwl(") and lines[-1] == "rref ref_src ref_in 50"
    edges = pwl_edges(lines)
    gaps = np.diff(edges)
    assert gaps[:4] == pytest.approx(np.full(4, loop.PERIOD), abs=1e-15)
    assert gaps[4] == pytest.approx(loop.PERIOD + loop.STEP, abs=1e-15)
    assert gaps[5:] == pytest.approx(np.full(gaps.size - 5, loop.PERIOD), abs=1e-15)


def stepped_waveforms(lag_after, settle=8.0):
    """Reference with the step at STEP_CYCLE; the feedback follows it with a decaying lag."""
    period = loop.PERIOD
    cycles = loop.STEP_CYCLE + loop.STEP_AFTER + 4
    time = np.arange(0.0, loop.SETTLING_FIRST_EDGE + cycles * period, 4e-12)
    cycle = np.floor((time - loop.SETTLING_FIRST_EDGE + period / 2) / period)
    shift = np.where(cycle >= loop.STEP_CYCLE, loop.STEP, 0.0)
    after = np.clip(cycle - loop.STEP_CYCLE, 0, None)
    follow = np.where(cycle >= loop.STEP_CYCLE, loop.STEP * (1 - np.exp(-after / settle)), 0.0) + lag_after
    reference = clock(time - shift, period, loop.SETTLING_FIRST_EDGE)
    feedback = clock(time - follow, period, loop.SETTLING_FIRST_EDGE)
    return {"time": time, "ref": reference, "fb": feedback, "vctrl": np.full(time.size, 0.6),
            "supply": np.full(time.size, -10e-3), "cp": np.full(time.size, 0.61), "zero": np.full(time.size, 0.62)}


def test_step_trajectory_reads_the_step_and_the_state():
    offsets, state = loop.step_trajectories(stepped_waveforms(0.0), VDD)
    assert offsets.size == loop.STEP_BEFORE + loop.STEP_AFTER
    assert offsets[:loop.STEP_BEFORE] == pytest.approx(np.zeros(loop.STEP_BEFORE), abs=0.3e-12)
    assert offsets[loop.STEP_BEFORE] == pytest.approx(-loop.STEP, abs=0.5e-12)
    assert offsets[-1] == pytest.approx(-loop.STEP * np.exp(-(loop.STEP_AFTER - 1) / 8.0), abs=0.5e-12)
    assert state == pytest.approx({"vctrl": 0.6, "cp": 0.61, "zero": 0.62})


def test_step_trajectory_without_the_step_fails():
    columns = stepped_waveforms(0.0)
    columns["ref"] = clock(columns["time"], loop.PERIOD, loop.SETTLING_FIRST_EDGE)
    with pytest.raises(MeasurementError):
        loop.step_trajectories(columns, VDD)


def test_model_trajectory_takes_the_step():
    from waimea.model import Plant
    plant = Plant.load(Path(__file__).parent / "cases" / "plant_plan.json")
    vctrl = 0.575 + (7.52e9 - plant.tuning_hz[7][2]) / 350e6
    trajectory = loop.model_trajectory(plant, 7, {"vctrl": vctrl, "cp": vctrl, "zero": vctrl}, 0.0)
    assert trajectory[:loop.STEP_BEFORE] == pytest.approx(np.zeros(loop.STEP_BEFORE), abs=0.05e-12)
    assert trajectory[loop.STEP_BEFORE] == pytest.approx(-loop.STEP, abs=0.05e-12)
    assert trajectory[loop.STEP_BEFORE + 16] > -0.3 * loop.STEP
    assert abs(trajectory[-1]) < 0.2 * loop.STEP


def test_two_reference_steps_add_up():
    lines = loop.reference(VDD, 1e-9, steps=((4, 100e-12), (9, 20e-12)), stop=20 * loop.PERIOD)
    gaps = np.diff(pwl_edges(lines)) - loop.PERIOD
    assert gaps[3] == pytest.approx(100e-12, abs=1e-15)
    assert gaps[8] == pytest.approx(20e-12, abs=1e-15)
    assert np.delete(gaps, [3, 8]) == pytest.approx(np.zeros(gaps.size - 2), abs=1e-15)


def test_steps_of_the_settling_run_fit_in_it():
    cycles = (loop.SETTLING_STOP - loop.SETTLING_FIRST_EDGE) / loop.PERIOD
    (small_cycle, small), (large_cycle, large) = loop.STEPS
    assert large == loop.STEP and small == loop.SMALL_STEP and small < large
    # the large step's cycles before it lie after the small step's compared cycles
    assert large_cycle - small_cycle >= loop.STEP_AFTER + loop.STEP_BEFORE
    # the judged cycles come after the large step's compared cycles
    assert large_cycle + loop.STEP_AFTER + loop.JUDGED_CYCLES < cycles


def test_trimmed_code_follows_the_gain():
    values = {"GAIN_WINDOW": 1536, "K_DEFAULT": 390, "ICP_MIN": 1, "ICP_MAX": 31}
    controls_v = [0.35, 0.4625, 0.575, 0.6875, 0.8]

    def code(gain):
        frequencies = [7.52e9 + gain * (v - 0.575) for v in controls_v]
        return loop.trimmed_code((controls_v, frequencies), 1.2, values)
    # 400 MHz/V over the presets 0.350 and 0.800 V: 1536 * 0.18 GHz / 7.52 GHz = 36.8 counts, 390 / 37 = 10.5
    assert code(400e6) == 11
    assert code(800e6) == 5
    assert code(-400e6) == 31    # a falling curve has no gain that the trim can use
    # at 1.26 V the presets are 0.368 and 0.840 V, beyond the curve's 0.8 V end: 1536 * 0.1888 / 7.52 = 38.6,
    # 520 / 39 = 13.3; a curve clamped at its end would count 36.5 and give 14
    values = dict(values, K_DEFAULT=520)
    frequencies = [7.52e9 + 400e6 * (v - 0.575) for v in controls_v]
    assert loop.trimmed_code((controls_v, frequencies), 1.26, values) == 13


def stepped_plant(factor=1.0):
    import json
    from waimea import characterise
    from waimea.model import Plant
    data = json.loads((Path(__file__).parent / "cases" / "plant_plan.json").read_text())
    offsets = np.asarray(characterise.CURVE_OFFSETS)
    current = data["pump_a"][20]
    charges = current * offsets + 1.2 * current * 10e-12 * np.tanh(offsets / 10e-12) - 0.3e-15
    data["charge_curve"] = {"offset_s": list(offsets), "charge_c": {"20": list(charges)}}
    return Plant.from_dict(data).with_detector_scaled(factor)


def test_gain_fit_finds_a_model_thirty_percent_off():
    """Transistors 30 % stronger than the model: the fit returns 1.3, outside the row's 0.9 to 1.1."""
    plant = stepped_plant()
    vctrl = 0.575 + (7.52e9 - plant.tuning_hz[7][2]) / 350e6
    state = {"vctrl": vctrl, "cp": vctrl, "zero": vctrl}
    for truth in (1.3, 0.7):
        run = loop.model_trajectory(stepped_plant(truth), 7, state, 0.0, loop.SMALL_STEP, 20)
        factor = loop.fitted_gain(plant, 7, state, run, loop.SMALL_STEP, 20)
        assert factor == pytest.approx(truth, rel=0.01)
        assert not 0.9 <= 1 / factor <= 1.1
    same = loop.model_trajectory(plant, 7, state, 0.0, loop.SMALL_STEP, 20)
    assert loop.fitted_gain(plant, 7, state, same, loop.SMALL_STEP, 20) == pytest.approx(1.0, rel=0.005)


def test_gain_fit_without_a_minimum_fails():
    plant = stepped_plant()
    vctrl = 0.575 + (7.52e9 - plant.tuning_hz[7][2]) / 350e6
    state = {"vctrl": vctrl, "cp": vctrl, "zero": vctrl}
    run = loop.model_trajectory(stepped_plant(4.0), 7, state, 0.0, loop.SMALL_STEP, 20)
    with pytest.raises(MeasurementError):
        loop.fitted_gain(plant, 7, state, run, loop.SMALL_STEP, 20)


def test_static_gain_error_against_the_table():
    plant = stepped_plant()
    slope = plant.gain_hz_per_v(7, 0.575)
    frequencies = [1e6, 3e6, 10e6, 30e6]
    for scale in (1.04, 0.92):
        transfer = {"frequency_hz": frequencies, "gain_hz_per_v_re": [scale * slope] * 4,
                    "gain_hz_per_v_im": [0.0] * 4}
        plant.control_transfer = transfer
        assert loop.static_gain_error_pct(plant, 7, 0.575) == pytest.approx(abs(scale - 1) * 100, rel=1e-6)
    plant.control_transfer = None
    with pytest.raises(MeasurementError):
        loop.static_gain_error_pct(plant, 7, 0.575)


# RUN STARTED IN LOCK: PLACEMENT AND EVERY CYCLE

def probe_columns(feedback_edges, reference_delay=60e-12, stop=10.5e-9):
    """Probe waveforms: a tank at 7.5 GHz, a chain rising 20 ps after its input, and the given feedback edges."""
    time = np.arange(0, stop, 0.5e-12)
    tank = np.sin(2 * np.pi * 7.5e9 * time)
    columns = {"time": time, "tank": tank, "ip": (tank > 0) * VDD, "in": (tank <= 0) * VDD}
    previous = columns["ip"]
    for name in ("fb_hi", "fb_2", "fb_4", "fb_8"):
        previous = np.interp(time - 20e-12, time, previous, left=0.0)
        columns[name] = previous
    feedback = np.zeros_like(time)
    for edge in feedback_edges:
        feedback[(time >= edge) & (time < edge + 1e-9)] = VDD
    columns["fb"] = feedback
    columns["ref_in"] = clock(time, loop.PERIOD, 0.5e-9)
    columns["ref"] = clock(time, loop.PERIOD, 0.5e-9 + reference_delay)
    return columns


def test_probe_reads_the_first_period_and_the_steady_one():
    probe = characterise.probe_figures(probe_columns([0.4e-9, 5.32e-9, 9.55e-9]), VDD)
    assert probe["first_feedback"] == pytest.approx(0.4e-9, abs=1e-12)
    assert probe["second_feedback"] == pytest.approx(5.32e-9, abs=1e-12)
    assert probe["feedback_period"] == pytest.approx(4.23e-9, abs=1e-12)
    assert probe["reference_delay"] == pytest.approx(60e-12, abs=1e-12)


def test_probe_with_two_feedback_edges_fails():
    with pytest.raises(MeasurementError, match="2 edges in the probe run, not three"):
        characterise.probe_figures(probe_columns([0.4e-9, 5.32e-9]), VDD)


@pytest.fixture
def captured(monkeypatch, tmp_path):
    """signoff's environment in a scratch folder, and the decks that spice.run is given, stopping there."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                       ("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    decks = {}

    def run(deck, folder, name):
        decks[name] = deck
        raise MeasurementError("stopped after the deck")
    monkeypatch.setattr(spice, "run", run)
    return decks


def test_probe_run_holds_the_pump_off_and_reaches_the_third_edge(captured):
    decks = captured
    with pytest.raises(MeasurementError, match="stopped"):
        characterise.probe_run(spice.Environment(), 6, 0.56)
    deck = decks["probe"]
    assert "vcpen cp_en_src 0 0.0" in deck and "vcpen cp_en_src 0 1.2" not in deck
    assert "tran 1p 1.050000e-08" in deck


def probe_at(first=0.4e-9, second=5.324e-9, delay=60e-12, period=4.2442e-9):
    return {"first_feedback": first, "second_feedback": second, "feedback_period": period,
            "reference_delay": delay}


def test_locked_reference_sits_before_each_feedback_edge_at_the_steady_period():
    first_edge, stretch, period = loop.locked_edges(probe_at())
    assert period == pytest.approx(4.2442e-9)
    detector = first_edge + loop.REFERENCE_EDGE / 2 + 60e-12
    assert detector == pytest.approx(0.4e-9 - loop.LOCKED_LAG, abs=1e-15)
    edges = pwl_edges(loop.reference(VDD, first_edge, ((1, stretch),), 6 * period, period))
    assert edges[1] - edges[0] == pytest.approx(5.324e-9 - 0.4e-9, abs=1e-15)
    assert np.diff(edges)[1:] == pytest.approx(np.full(edges.size - 2, 4.2442e-9), abs=1e-15)
    assert edges.size == 6


@pytest.mark.parametrize("period", [1 / 245e6, 1 / 225e6])
def test_locked_reference_outside_the_specified_range_fails(period):
    with pytest.raises(MeasurementError, match="outside 230 to 240 MHz"):
        loop.locked_edges(probe_at(period=period))


def test_locked_reference_before_time_zero_fails():
    with pytest.raises(MeasurementError, match="too early"):
        loop.locked_edges(probe_at(first=0.1e-9, second=5.0e-9))


@pytest.mark.parametrize("rise, sign", [(0.01, 1), (-0.01, -1)])
def test_correction_sign_reads_vctrl_through_its_ripple(rise, sign):
    offsets = [100e-12, 95e-12, 80e-12, 60e-12, 45e-12]
    columns = locked_waveforms(offsets, rise)
    # 140 mV of ripple at 15 GHz: the last sample less the sample at the second edge reads -20 mV for the 10 mV rise
    columns["vctrl"] = columns["vctrl"] + 0.07 * np.sin(2 * np.pi * 15.04e9 * columns["time"])
    assert loop.locked_check(columns, VDD)["correction_sign"] == sign


@pytest.mark.parametrize("second", [0.4e-9 + 1.6 * 4.255e-9, 0.4e-9 + 0.4 * 4.255e-9])
def test_locked_first_period_far_from_the_reference_fails(second):
    with pytest.raises(MeasurementError, match="first period"):
        loop.locked_edges(probe_at(second=second))


def test_locked_offset_is_printed_for_every_cycle():
    offsets = [100e-12, 95e-12, 80e-12, 60e-12, 45e-12]
    figures = loop.locked_check(locked_waveforms(offsets, 0.01), VDD)
    for cycle, offset in enumerate(offsets, 1):
        assert figures[f"locked_offset_{cycle}_ps"] == pytest.approx(offset * 1e12, abs=3.0)
    assert "locked_offset_6_ps" not in figures


# SETTLING RUN: DECK AND STUDY

def test_settling_deck_takes_its_step_control_and_keeps_the_dividers_and_preset(captured, tmp_path):
    decks = captured
    curve = ([0.35, 0.575, 0.8], [7.3e9, 7.52e9, 7.7e9])
    load = {"reference_delay": 60e-12, "control_input": {"c_direct": 1e-13, "r_direct": 1e9, "c_varactor": 1e-13,
                                                         "c_couple": 1e-13, "r_bias": 1e5},
            "control_path": (0.0, 0.0)}
    env = spice.Environment()
    for name, step_max, trtol in (("coarse", 20e-12, None), ("fine", 5e-12, 1)):
        with pytest.raises(MeasurementError, match="stopped"):
            loop.settling_run(env, curve, 0.575, 300e-12, load, 15, step_max=step_max, trtol=trtol, name=name)
    coarse, fine = decks["coarse"], decks["fine"]
    for present in ("xrefdiv vdd 0 ref clk div4_input", "xfbdiv vdd 0 fb fb_clk div4_input",
                    "xpreset vdd 0 sel0 sel1 vctrl preset"):
        assert present in coarse
    assert "div4.sp" not in coarse
    stand_in = (tmp_path / "oscillator_divider_coarse.sp").read_text()
    assert ".subckt div4_input vdd vss clk out\nx1 vdd vss clk out tspc_div2\n" in stand_in
    assert ".option method=trap klu\n" in coarse and "tran 1p 1.950000e-06 0 2.000000e-11" in coarse
    assert ".option method=trap klu trtol=1\n" in fine and "tran 1p 1.950000e-06 0 5.000000e-12" in fine
    assert "oscillator_divider_fine.sp" in fine and (tmp_path / "oscillator_divider_coarse.sp").is_file()


def test_edge_difference_of_a_known_offset():
    times = np.arange(100) * loop.PERIOD
    finest = (times, np.zeros(100))
    offsets = np.where(np.arange(100) % 2 == 0, 3e-12, -3e-12)
    offsets[-1] = 10e-12          # after the first 300 ns
    row = loop.edge_difference((times, offsets), finest)
    early = times < 300e-9
    assert row["edge_rms_early_ps"] == pytest.approx(3.0)
    assert row["edge_worst_early_ps"] == pytest.approx(3.0)
    assert row["edge_rms_ps"] == pytest.approx(np.sqrt((99 * 9 + 100) / 100))
    assert early.sum() == 71
    swapped = loop.edge_difference(finest, (times, offsets))
    assert swapped["edge_rms_ps"] == pytest.approx(row["edge_rms_ps"])


def test_edge_difference_pairs_reference_edges_a_few_picoseconds_apart():
    times = np.arange(100) * 4.255e-9
    row = loop.edge_difference((times + 2e-12, np.full(100, 1e-12)), (times, np.zeros(100)))
    assert row["edge_rms_ps"] == pytest.approx(1.0)


@pytest.mark.parametrize("other", [np.arange(99) * 4.255e-9, np.arange(100) * 4.255e-9 + 20e-12])
def test_edge_difference_of_runs_with_other_reference_edges_fails(other):
    times = np.arange(100) * 4.255e-9
    with pytest.raises(MeasurementError, match="same reference edges"):
        loop.edge_difference((other, np.zeros(other.size)), (times, np.zeros(100)))


def test_study_settings_end_at_the_finest():
    steps = [step for _, step, _ in loop.STUDY_SETTINGS]
    assert steps[-1] == min(steps) and loop.STUDY_SETTINGS[-1][2] == 1
    assert (loop.SETTLING_STEP_MAX, loop.SETTLING_TRTOL) in [(step, trtol) for _, step, trtol in loop.STUDY_SETTINGS]
