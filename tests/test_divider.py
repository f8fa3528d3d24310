import numpy as np
import pytest

from waimea import divider, spice, tuning
from waimea.measure import MeasurementError, differential_swing, duty_cycle, quadrature_error

PERIOD = 1 / 3.76e9


def clock(time, delay, duty=0.5, period=PERIOD):
    return np.where(((time - delay) / period) % 1.0 < duty, 1.2, 0.0)


def phases(time, degrees, duties=(0.5, 0.5, 0.5, 0.5)):
    return [clock(time, PERIOD * angle / 360, duty) for angle, duty in zip(degrees, duties)]


TIME = np.linspace(0.0, 24 * PERIOD, 96001)


# QUADRATURE

def test_ideal_quadrature_has_no_error():
    assert quadrature_error(TIME, phases(TIME, (0, 90, 180, 270)), 0.6, 0.0, 16) == pytest.approx(0.0, abs=0.1)


def test_quadrature_error_of_one_late_phase():
    # 90 deg phase 3 deg late: its gaps read 93 and 87
    assert quadrature_error(TIME, phases(TIME, (0, 93, 180, 270)), 0.6, 0.0, 16) == pytest.approx(3.0, abs=0.1)


@pytest.mark.parametrize("degrees", [(0, 92, 180, 265), (0, 95, 180, 268)])
def test_quadrature_error_takes_the_worst_gap_in_either_order(degrees):
    assert quadrature_error(TIME, phases(TIME, degrees), 0.6, 0.0, 16) == pytest.approx(5.0, abs=0.1)


def test_swapped_phases_read_as_a_half_cycle():
    assert quadrature_error(TIME, phases(TIME, (0, 270, 180, 90)), 0.6, 0.0, 16) == pytest.approx(180.0, abs=0.1)


def test_quadrature_needs_four_phases_and_enough_cycles():
    with pytest.raises(MeasurementError):
        quadrature_error(TIME, phases(TIME, (0, 90, 180)), 0.6, 0.0, 16)
    with pytest.raises(MeasurementError):
        quadrature_error(TIME, phases(TIME, (0, 90, 180, 270)), 0.6, 0.0, 30)


def test_quadrature_with_a_phase_that_stops_fails():
    waves = phases(TIME, (0, 90, 180, 270))
    waves[2] = np.where(TIME < 10 * PERIOD, waves[2], 0.0)
    with pytest.raises(MeasurementError):
        quadrature_error(TIME, waves, 0.6, 0.0, 16)


# DUTY OVER A COUNT OF CYCLES

def test_duty_counts_only_the_cycles_asked_for():
    signal = np.where(TIME < 17 * PERIOD, clock(TIME, 0.0, 0.48), clock(TIME, 0.0, 0.6))
    assert duty_cycle(TIME, signal, 0.6, 0.0, 16) == pytest.approx(0.48, abs=1e-3)
    assert duty_cycle(TIME, signal, 0.6, 0.0) > 0.5


def test_duty_with_too_few_cycles_fails():
    with pytest.raises(MeasurementError):
        duty_cycle(TIME, clock(TIME, 0.0), 0.6, 12 * PERIOD, 16)


# SWING

def test_differential_swing_of_two_sines():
    time = np.linspace(0.0, 4 * PERIOD, 4001)
    positive = 0.8 + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    negative = 0.8 - 0.3 * np.sin(2 * np.pi * time / PERIOD)
    assert differential_swing(time, positive, negative, 0.0, time[-1]) == pytest.approx(1.2, rel=1e-3)
    assert differential_swing(time, negative, positive, 0.0, time[-1]) == pytest.approx(1.2, rel=1e-3)


def test_swing_outside_the_waveform_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        differential_swing(time, time, -time, 2e-9, 3e-9)


# FIGURES OF A POINT

def columns(duties=(0.5, 0.5, 0.5, 0.5), amplitudes=(0.5, 0.5)):
    time = np.linspace(0.0, divider.STOP, 64001)
    result = {"time": time}
    for name, wave in zip(divider.PHASES, phases(time, (0, 90, 180, 270), duties)):
        result[name] = wave
    for pair, amplitude in zip((("ip", "in"), ("qp", "qn")), amplitudes):
        wave = amplitude * np.sin(2 * np.pi * time / PERIOD)
        result[pair[0]], result[pair[1]] = 0.8 + wave / 2, 0.8 - wave / 2
    return result


def test_point_figures_in_percent_millivolts_and_gigahertz():
    figures = divider.point_figures(columns((0.47, 0.5, 0.53, 0.5), (0.5, 0.4)), 1.2)
    assert figures["duty"] == pytest.approx([47.0, 50.0, 53.0, 50.0], abs=0.1)
    assert figures["swing_mv"] == pytest.approx(800.0, rel=1e-3)
    assert figures["fout_ghz"] == pytest.approx(3.76, rel=1e-4)
    assert divider.point_figures(columns(amplitudes=(0.4, 0.5)), 1.2)["swing_mv"] == pytest.approx(800.0, rel=1e-3)


def test_drift_between_the_halves_of_the_window():
    full = columns()
    time = full["time"]
    later = time > divider.START + 8.5 * PERIOD
    full["clk_180"] = np.where(later, clock(time, PERIOD / 2, 0.52), full["clk_180"])
    figures = divider.point_figures(full, 1.2)
    assert figures["duty_drift_pct"] == pytest.approx(2.0, abs=0.1)
    assert figures["duty"][2] == pytest.approx(51.0, abs=0.2)
    assert divider.point_figures(columns(), 1.2)["duty_drift_pct"] == pytest.approx(0.0, abs=0.05)


def test_point_that_ends_early_fails():
    full = columns()
    keep = full["time"] < divider.START + 10 * PERIOD
    with pytest.raises(MeasurementError):
        divider.point_figures({name: values[keep] for name, values in full.items()}, 1.2)


def test_missing_or_garbled_point_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        divider.read_point(tmp_path / "divider_low.txt")
    garbled = tmp_path / "divider_high.txt"
    garbled.write_text("time v(clk_0)\n0 0\n1e-12 1.2\n")
    with pytest.raises(MeasurementError):
        divider.read_point(garbled)


# SURVEY

def fake_measure(bank_step, varactor_gain, top=8.2e9):
    """VCO frequency of a linear bank and varactor, in either direction."""
    calls = []

    def measure(env, points, name, workers):
        calls.append(list(points))
        base = top if bank_step < 0 else top - 15 * bank_step
        return np.array([base + bank_step * band + varactor_gain * (control - 0.575)
                         for band, control in points]), 1.0
    return measure, calls


@pytest.mark.parametrize("bank_step, gain, lowest, highest", [
    (-85e6, 350e6, (15, 0.35), (0, 0.8)),
    (85e6, 350e6, (0, 0.35), (15, 0.8)),
    (-85e6, -350e6, (15, 0.8), (0, 0.35)),
])
def test_survey_finds_the_ends_without_assuming_a_direction(bank_step, gain, lowest, highest):
    measure, _ = fake_measure(bank_step, gain)
    points, _ = divider.survey(None, measure)
    assert points["lowest"] == lowest
    assert points["highest"] == highest
    band, control = points["middle"]
    base = 8.2e9 if bank_step < 0 else 8.2e9 - 15 * bank_step
    assert base + bank_step * band + gain * (control - 0.575) == pytest.approx(divider.MIDDLE_TARGET, rel=1e-6)
    assert 0.35 <= control <= 0.8


def test_survey_moves_to_a_neighbour_when_the_guess_misses():
    # The bank's step grows with the code, so the straight-line guess (band 6) runs fast and band 7 holds 7.52 GHz.
    def tank(band, control):
        return 8.2e9 - 60e6 * band - 4e6 * band * band + 350e6 * (control - 0.575)
    calls = []

    def measure(env, points, name, workers):
        calls.append(list(points))
        return np.array([tank(*point) for point in points]), 1.0
    points, _ = divider.survey(None, measure)
    band, control = points["middle"]
    assert band == 7
    assert [point[0] for point in calls[1]] == [6, 6]
    assert tank(band, control) == pytest.approx(divider.MIDDLE_TARGET, rel=1e-6)


def test_survey_reports_every_point_it_measured():
    measure, calls = fake_measure(-85e6, 350e6)
    report = []
    divider.survey(None, measure, report)
    measured = [point for call in calls for point in call]
    assert [point for point, _ in report] == measured
    assert report[0][1] == pytest.approx(8.2e9 - 0.225 * 350e6)


def test_survey_deck_has_the_divider_and_no_buffers():
    text = tuning.harness(Environment(), buffers=False)
    assert "xdiv vdd 0 tp tn ip in qp qn ib_cml cml_div2" in text
    assert "cml2cmos" not in text and "cload" not in text
    assert tuning.harness(Environment()).count(" cml2cmos") == 6


def test_window_leaves_room_for_the_cycles_at_the_lowest_frequency():
    # 17 rising edges of the slowest output at ss (3.39 GHz) must fall before the run ends
    assert divider.START + (divider.CYCLES + 1) / 3.39e9 < divider.STOP
    assert divider.SAVED_FROM < divider.START


def test_survey_fails_when_no_band_reaches_the_target():
    measure, _ = fake_measure(-85e6, 350e6, top=10e9)
    with pytest.raises(MeasurementError):
        divider.survey(None, measure)


# DECK

class Environment:
    vdd = 1.14

    def preamble(self, behavioural=()):
        return ".include header\n.include cells"


def test_deck_holds_the_six_buffers_without_halving_stages():
    text = divider.deck(Environment(), 5, 0.5, "divider_middle")
    for name in ("xbuf0", "xbuf90", "xbuf180", "xbuf270", "xbuffb", "xbufdummy"):
        assert f"{name} vdd 0" in text
    assert "tspc_div2" not in text
    assert "cloadfb fb_hi 0 3f" in text
    assert "cload0 clk_0 0 100f" in text
    assert f"tran 0.5p {divider.STOP:.4e} {divider.SAVED_FROM:.4e} 1.0000e-12" in text
    assert "alter vb0 dc=1.14" in text and "alter vb2 dc=1.14" in text
    assert "alter vb1 dc=0.0" in text and "alter vb3 dc=0.0" in text
    assert "vctrl control 0 dc 0.50000" in text
    assert "set num_threads=1" in text
    assert "wrdata divider_middle.txt" in text


# EXIT STATUS

def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    assert spice.bench_main(divider.main, "divider") == 1


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(divider, "survey", lambda env, report=None: ({"middle": (6, 0.6)}, 1.0))

    def crash(deck, folder, name):
        raise spice.SimulationError("ngspice exited 1")
    monkeypatch.setattr(spice, "run", crash)
    assert spice.bench_main(divider.main, "divider") == 1


def test_samples_are_judged_at_the_middle_point_alone():
    points = {"lowest": (15, 0.35), "middle": (7, 0.76), "highest": (0, 0.8)}
    assert divider.judged_points(points, "") == points
    assert divider.judged_points(points, "3") == {"middle": (7, 0.76)}
