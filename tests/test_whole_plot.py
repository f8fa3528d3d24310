import numpy as np
import pytest

from waimea import whole_plot
from waimea.measure import MeasurementError

PERIOD = 1 / 235e6
VDD = 1.2


def clock(time, delay, edge=20e-12):
    phase = (time - delay + edge / 2) % PERIOD
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))


def run_columns(lags, ripple_mv=100.0, ripple_hz=15.04e9, cycles=24):
    time = np.arange(0.0, cycles * PERIOD, 2e-12)
    feedback = np.zeros(time.size)
    for cycle in range(cycles):
        lag = lags(cycle)
        feedback = np.where((time >= 1e-9 + cycle * PERIOD + lag - 10e-12) & (time < 3e-9 + cycle * PERIOD),
                            np.maximum(feedback, clock(time, 1e-9 + lag)), feedback)
    vctrl = 0.55 + 0.5e-3 * ripple_mv * np.sin(2 * np.pi * ripple_hz * time)
    return {"time": time, "ref": clock(time, 1e-9), "fb": feedback, "vctrl": vctrl,
            "supply": np.full(time.size, -20e-3)}


def test_ripple_of_a_known_sine():
    time = np.arange(0, 60e-9, 2.5e-12)
    result = whole_plot.ripple(time, 0.54 + 0.05 * np.sin(2 * np.pi * 15.0e9 * time), 5e-9, 55e-9)
    assert result["vctrl_mean_v"] == pytest.approx(0.54, abs=1e-4)
    assert result["vctrl_pp_mv"] == pytest.approx(100.0, rel=0.02)
    assert result["ripple_ghz"] == pytest.approx(15.0, abs=0.1)


def test_ripple_at_half_the_frequency_reads_half():
    time = np.arange(0, 60e-9, 2.5e-12)
    result = whole_plot.ripple(time, 0.54 + 0.05 * np.sin(2 * np.pi * 7.5e9 * time), 5e-9, 55e-9)
    assert result["ripple_ghz"] == pytest.approx(7.5, abs=0.1)


def test_ripple_outside_the_run_fails():
    time = np.arange(0, 10e-9, 2.5e-12)
    with pytest.raises(MeasurementError, match="outside"):
        whole_plot.ripple(time, np.zeros(time.size), 5e-9, 12e-9)


def test_figures_of_a_lag_that_settles():
    figures, edges, offsets = whole_plot.figures(run_columns(lambda k: 300e-12 if k < 4 else -10e-12 + 1e-12 * (k % 3)),
                                                 VDD)
    assert figures["start_offset_ps"] == pytest.approx(300.0, abs=1.0)
    assert figures["phase_mean_ps"] == pytest.approx(-9.0, abs=1.0)
    assert figures["phase_pp_ps"] == pytest.approx(2.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(24.0)
    assert figures["vctrl_pp_mv"] == pytest.approx(100.0, rel=0.02)
    assert edges.size == offsets.size == 24


def test_leading_feedback_reads_negative():
    figures, _, _ = whole_plot.figures(run_columns(lambda k: -200e-12), VDD)
    assert figures["start_offset_ps"] == pytest.approx(-200.0, abs=1.0)


def test_corner_supply_and_an_unknown_corner():
    assert whole_plot.corner_vdd("ss") == pytest.approx(1.14)
    assert whole_plot.corner_vdd("ff") == pytest.approx(1.26)
    with pytest.raises(MeasurementError, match="unknown corner nokit"):
        whole_plot.corner_vdd("nokit")


def test_missing_run_fails(tmp_path, capsys):
    assert whole_plot.main([f"tt={tmp_path}", "--label", "test", "--output", str(tmp_path / "x.png")]) == 1
    assert "whole_plot:" in capsys.readouterr().err


def test_garbled_run_argument_fails(tmp_path, capsys):
    assert whole_plot.main([str(tmp_path), "--label", "test", "--output", str(tmp_path / "x.png")]) == 1
    assert "is not CORNER=FOLDER" in capsys.readouterr().err


def test_cycle_span_of_a_ripple_on_a_ramp():
    time = np.arange(0, 3 * PERIOD, 1e-12)
    vctrl = 0.5 + 1e6 * time + 0.05 * np.sin(2 * np.pi * 15.04e9 * time)
    centre, mean, low, high = whole_plot.cycle_span(time, vctrl, np.array([0.0, PERIOD, 2 * PERIOD]))
    assert centre == pytest.approx([0.5 * PERIOD, 1.5 * PERIOD])
    assert mean == pytest.approx(0.5 + 1e6 * centre, abs=2e-4)
    assert high - low == pytest.approx([0.1 + 1e6 * PERIOD] * 2, abs=2e-3)


def test_cycle_span_without_two_edges_fails():
    time = np.arange(0, PERIOD, 1e-12)
    with pytest.raises(MeasurementError, match="fewer than two"):
        whole_plot.cycle_span(time, np.zeros(time.size), np.array([0.0]))
