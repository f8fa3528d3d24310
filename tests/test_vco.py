from pathlib import Path

import numpy as np
import pytest

from waimea import tuning, vco
from waimea.measure import MeasurementError


def bands(step=85e6, span=160e6, top=8.2e9):
    centre = top - step * np.arange(16)
    return centre - span / 2, centre + span / 2


def test_output_figures_are_half_the_vco():
    low, high = bands()
    figures = tuning.figures_of(low, high)
    assert figures["fout_max_ghz"] == pytest.approx(4.14)
    assert figures["fout_min_ghz"] == pytest.approx((8.2e9 - 15 * 85e6 - 80e6) / 2e9)
    assert figures["band_step_mhz"] == pytest.approx(85.0)


def test_overlap_and_gain_of_even_bands():
    low, high = bands()
    figures = tuning.figures_of(low, high)
    assert figures["overlap_steps"] == pytest.approx((160 - 85) / 85)
    assert figures["kvco_mhz_v"] == pytest.approx(160 / 0.45)


def test_falling_tuning_gives_negative_gain():
    low, high = bands()
    assert tuning.figures_of(high, low)["kvco_mhz_v"] == pytest.approx(-160 / 0.45)


def test_point_file_with_too_few_points_fails(tmp_path):
    path = tmp_path / "point_0.txt"
    path.write_text("time v(tp,tn)\n0 0\n1e-12 0.1\n")
    with pytest.raises(MeasurementError):
        tuning.read_point(path)


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tuning.read_point(tmp_path / "point_0.txt")


def test_point_script_sets_band_bits_and_control():
    script = tuning.point_script([(3, (5, 0.35))], 1.2)
    assert "alter vb0 dc=1.2" in script and "alter vb2 dc=1.2" in script
    assert "alter vb1 dc=0.0" in script and "alter vb3 dc=0.0" in script
    assert "alter vctrl dc=0.35" in script
    assert "wrdata point_3.txt" in script


# STEPPED TUNING

def test_schedule_leads_in_with_an_equal_step():
    levels, steps, windows, stop = tuning.schedule((0.35, 0.44, 0.53))
    assert levels == pytest.approx([0.26, 0.35, 0.44, 0.53])
    assert steps[:2] == pytest.approx([0.0, tuning.START_SETTLE])
    assert windows[0] == pytest.approx((steps[1] + tuning.LEVEL_SETTLE, steps[1] + tuning.LEVEL_SETTLE + tuning.COUNT))
    assert steps[2] == pytest.approx(windows[0][1])
    assert windows[2][0] == pytest.approx(steps[3] + tuning.LEVEL_SETTLE)
    assert stop == pytest.approx(windows[2][1])


def test_stepped_source_holds_each_level_until_its_step():
    levels, steps, _, _ = tuning.schedule((0.35, 0.8))
    source = tuning.stepped_source(levels, steps)
    values = [float(word.strip("()")) for word in source[4:].split()]
    times, voltages = values[0::2], values[1::2]
    assert voltages == pytest.approx([0.0, 0.0, 0.35, 0.35, 0.8])
    assert times[1] == pytest.approx(steps[1], rel=1e-4)
    assert times[2] - times[1] == pytest.approx(tuning.EDGE, rel=1e-3)
    assert times[3] == pytest.approx(steps[2], rel=1e-4)


def test_bench_prints_the_tuning_figures_and_runs_no_control_step(monkeypatch, capsys):
    low, high = bands()
    levels = np.asarray(vco.LEVELS)
    share = (levels - levels[0]) / (levels[-1] - levels[0])
    table = low[:, None] + (high - low)[:, None] * share
    monkeypatch.setattr(vco.spice, "Environment", Env)
    monkeypatch.setattr(vco, "tuning", lambda env, controls, inputs_only: (table, np.full(16, 1.1), 12.0))

    def no_step(*args, **options):
        raise AssertionError("the vco bench ran a control step")
    monkeypatch.setattr(tuning, "control_step", no_step)
    assert vco.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert names == ["fout_min_ghz", "fout_max_ghz", "overlap_steps", "kvco_mhz_v", "band_step_mhz",
                     "kvco_flatness_pct", "varactor_vgb_peak_v", "cpu_tuning_s", "cpu_s"]


def test_missing_band_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tuning.read_band(tmp_path / "tuning_band_3.txt")


# DIVIDER LOAD

class Env:
    vdd = 1.2
    folder = Path("no_such_folder")   # no band file, so the tuning stops after its decks

    def preamble(self, *includes, behavioural=()):
        return "* models"


def buffer_instances(deck):
    return sorted(line.split()[1:] for line in deck.splitlines() if line.startswith("xbuf"))


def test_harness_keeps_the_whole_buffers_by_default():
    deck = tuning.harness(Env())
    assert buffer_instances(deck) == sorted(
        [["vdd", "0", "ip", "in", "clk_0", "cml2cmos"], ["vdd", "0", "qp", "qn", "clk_90", "cml2cmos"],
         ["vdd", "0", "in", "ip", "clk_180", "cml2cmos"], ["vdd", "0", "qn", "qp", "clk_270", "cml2cmos"],
         ["vdd", "0", "ip", "in", "fb_hi", "cml2cmos"], ["vdd", "0", "qp", "qn", "dummy", "cml2cmos"]])
    assert deck.count(" 100f") == 4
    assert "cml2cmos_input" not in deck


def test_harness_with_inputs_only_loads_the_divider_with_six_input_stages():
    deck = tuning.harness(Env(), inputs_only=True)
    assert buffer_instances(deck) == sorted(
        [["vdd", "0", "ip", "in", "cml2cmos_input"], ["vdd", "0", "qp", "qn", "cml2cmos_input"],
         ["vdd", "0", "in", "ip", "cml2cmos_input"], ["vdd", "0", "qn", "qp", "cml2cmos_input"],
         ["vdd", "0", "ip", "in", "cml2cmos_input"], ["vdd", "0", "qp", "qn", "cml2cmos_input"]])
    assert tuning.buffer_input() in deck
    assert "100f" not in deck and "fb_hi" not in deck
    assert "xdiv vdd 0 tp tn ip in qp qn ib_cml cml_div2" in deck
    assert "v(tp)=0.6500 v(tn)=0.5500" in deck


def test_harness_without_buffers_has_no_load():
    deck = tuning.harness(Env(), buffers=False, inputs_only=True)
    assert buffer_instances(deck) == [] and "cml2cmos" not in deck


def test_input_stages_fail_without_the_buffer_file(monkeypatch, tmp_path):
    original = tuning.buffer_input
    monkeypatch.setattr(tuning, "buffer_input", lambda: original(tmp_path / "absent.sp"))
    with pytest.raises(MeasurementError):
        tuning.harness(Env(), inputs_only=True)


@pytest.mark.parametrize("inputs_only", [False, True])
def test_tuning_decks_take_the_load_asked_for(monkeypatch, inputs_only):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return {}, 1.0
    monkeypatch.setattr(vco.spice, "run", run)
    with pytest.raises(MeasurementError):
        tuning.tuning(Env(), (0.35, 0.8), bands=[3, 8], workers=2, inputs_only=inputs_only)
    assert len(decks) == 2
    for deck in decks:
        assert ("cml2cmos_input" in deck) == inputs_only
        assert ("100f" in deck) != inputs_only
        assert "pwl(" in deck


@pytest.mark.parametrize("inputs_only", [False, True])
def test_control_step_decks_take_the_load_asked_for(monkeypatch, inputs_only):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return {}, 1.0
    monkeypatch.setattr(vco.spice, "run", run)
    with pytest.raises(MeasurementError):
        tuning.control_step(Env(), 6, 0.575, inputs_only=inputs_only)
    assert len(decks) == 2
    for deck in decks:
        assert ("cml2cmos_input" in deck) == inputs_only
        assert ("100f" in deck) != inputs_only


# CONTROL STEP

def step_waveforms(gain=350e6, lag=1e-9, lead=0.25e-9, capacitance=0.3e-12, step=0.02, stop=16e-9, drift=0.0):
    """A tank frequency-modulated by a lead-lag response to a vctrl step, and the current that charges vctrl.

    drift adds a slow settling of the frequency from the start, as the bank gives.
    """
    time_step = 0.25e-12
    time = np.arange(0.0, stop, time_step)
    ramp = np.clip((time - tuning.STEP_TIME) / tuning.EDGE, 0.0, 1.0)
    vctrl = 0.565 + step * ramp
    lowpass = np.zeros_like(ramp)
    decay = np.exp(-time_step / lag)
    for index in range(1, time.size):
        lowpass[index] = ramp[index] + (lowpass[index - 1] - ramp[index]) * decay
    response = step * (lead / lag * ramp + (1 - lead / lag) * lowpass)
    frequency_hz = 7.52e9 + gain * response - drift * np.exp(-time / 4e-9)
    phase = np.cumsum(frequency_hz) * time_step
    current = capacitance * np.gradient(vctrl, time)
    return {"time": time, "tank": 0.5 * np.sin(2 * np.pi * phase), "vctrl": vctrl,
            "control": vctrl + current * tuning.CONTROL_RESISTANCE}


def response(frequencies, held=None, **options):
    return tuning.step_response(step_waveforms(**options), held or step_waveforms(step=0.0, **options), frequencies)


def lead_lag(frequency_hz, gain=350e6, lag=1e-9, lead=0.25e-9):
    s = 2j * np.pi * frequency_hz
    return gain * (1 + s * lead) / (1 + s * lag)


def test_transfer_of_a_known_lead_lag():
    frequencies = (3e6, 30e6)
    transfer, low_frequency, _ = response(frequencies)
    assert low_frequency == pytest.approx(350e6, rel=2e-3)
    for value, frequency_hz in zip(transfer, frequencies):
        expected = lead_lag(frequency_hz)
        assert abs(value) == pytest.approx(abs(expected), rel=3e-3)
        assert np.degrees(np.angle(value)) == pytest.approx(np.degrees(np.angle(expected)), abs=0.2)


def test_transfer_phase_lags_by_the_right_amount():
    transfer, _, _ = response((30e6,))
    assert np.degrees(np.angle(transfer[0])) == pytest.approx(-7.97, abs=0.2)
    transfer, _, _ = response((30e6,), lag=0.25e-9, lead=1e-9)
    assert np.degrees(np.angle(transfer[0])) == pytest.approx(7.97, abs=0.2)


def test_falling_tuning_gives_a_negative_transfer():
    transfer, low_frequency, _ = response((3e6,), gain=-175e6)
    assert low_frequency == pytest.approx(-175e6, rel=2e-3)
    assert transfer[0].real < 0


def test_admittance_of_a_known_capacitance():
    frequencies = (1e6, 30e6)
    _, _, admittance = response(frequencies)
    for value, frequency_hz in zip(admittance, frequencies):
        assert value.imag / (2 * np.pi * frequency_hz) == pytest.approx(0.3e-12, rel=1e-2)
        assert abs(value.real) < 0.05 * abs(value.imag)


def test_drift_common_to_both_runs_cancels():
    transfer, low_frequency, _ = response((3e6, 30e6), drift=20e6)
    assert low_frequency == pytest.approx(350e6, rel=2e-3)
    assert np.degrees(np.angle(transfer[1])) == pytest.approx(-7.97, abs=0.2)


def test_drift_without_the_unstepped_run_is_not_hidden():
    held = step_waveforms(step=0.0)
    _, low_frequency, _ = tuning.step_response(step_waveforms(drift=20e6), held, (3e6,))
    assert low_frequency > 1.1 * 350e6


def test_control_that_does_not_step_fails():
    with pytest.raises(MeasurementError):
        tuning.step_response(step_waveforms(step=0.0), step_waveforms(step=0.0), (3e6,))


def test_tank_that_does_not_oscillate_fails():
    columns = step_waveforms()
    columns["tank"] = np.zeros_like(columns["tank"])
    with pytest.raises(MeasurementError):
        tuning.step_response(columns, step_waveforms(step=0.0), (3e6,))


def test_short_unstepped_run_fails():
    held = step_waveforms(step=0.0, stop=8e-9)
    with pytest.raises(MeasurementError):
        tuning.step_response(step_waveforms(), held, (3e6,))


def test_step_before_the_record_fails():
    columns = step_waveforms()
    keep = columns["time"] > tuning.STEP_TIME
    trimmed = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(MeasurementError):
        tuning.step_response(trimmed, trimmed, (3e6,))


def test_step_gives_fifty_steps_a_cycle_at_the_highest_frequency():
    assert tuning.HIGHEST_FREQUENCY * tuning.STEP_MAX * tuning.STEPS_A_CYCLE == pytest.approx(1.0)
    assert 8.20e9 < tuning.HIGHEST_FREQUENCY < 8.4e9


def test_frequency_under_the_step_rule_passes_in_order():
    values = tuning.within_step_rule([7.3e9, 8.2e9])
    assert list(values) == [7.3e9, 8.2e9]


@pytest.mark.parametrize("values", [[8.4e9, 7.3e9], [7.3e9, 8.4e9]])
def test_frequency_above_the_step_rule_fails_in_either_place(values):
    with pytest.raises(MeasurementError, match="fewer than 50 steps"):
        tuning.within_step_rule(values)


# CONTROL SOURCE

class SourceEnv:
    vdd = 1.2
    folder = Path("/nonexistent")

    def preamble(self, *includes, behavioural=()):
        return "* preamble"


def test_control_source_decks_differ_only_in_the_source(monkeypatch):
    monkeypatch.setattr(tuning, "input_stages", lambda: "* input stages\n")
    decks = vco.control_source_decks(SourceEnv(), 6, 0.562)
    resistor, filtered = decks["resistor"], decks["filter"]
    assert "rctrl control vctrl 1000" in resistor and "lpf" not in resistor
    assert "xlpf control vctrl 0 lpf" in filtered and "rctrl" not in filtered
    assert "vctrl control 0 dc 0.56200" in resistor and "vctrl control 0 dc 0.56200" in filtered
    assert resistor.replace("rctrl control vctrl 1000", "xlpf control vctrl 0 lpf").replace(
        "source_resistor", "source_filter") == filtered


def test_source_figures_of_a_known_tank_and_ripple():
    time = np.arange(0, 12.01e-9, 1e-12)
    columns = {"time": time, "tank": np.sin(2 * np.pi * 7.52e9 * time),
               "vctrl": 0.55 + 0.04 * np.sin(2 * np.pi * 15.04e9 * time)}
    figures = vco.source_figures(columns)
    assert figures["frequency_hz"] == pytest.approx(7.52e9, rel=1e-3)
    assert figures["vctrl_mean_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["vctrl_pp_mv"] == pytest.approx(80.0, rel=0.01)


def test_source_run_short_of_its_window_fails():
    time = np.arange(0, 4e-9, 1e-12)
    columns = {"time": time, "tank": np.sin(2 * np.pi * 7.52e9 * time), "vctrl": np.full(time.size, 0.55)}
    with pytest.raises(MeasurementError, match="does not cover"):
        vco.source_figures(columns)


def test_garbled_control_source_argument_fails(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                       ("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    with pytest.raises(MeasurementError, match="BAND:V,V"):
        vco.main(["--control-source", "six:0.5"])


# FIGURES OF THE TABLE

def stepped_table(levels, low, high, bulge=0.0):
    """Bands linear in the control between 0.35 and 0.8 V, with a bulge of the local gain at 0.53 V."""
    levels = np.asarray(levels)
    share = (levels - 0.35) / 0.45
    table = low[:, None] + (high - low)[:, None] * share
    table[:, np.isclose(levels, 0.53)] += bulge
    return table


def test_table_figures_read_only_the_rows_span():
    low, high = bands()
    levels = (0.26, 0.35, 0.44, 0.53, 0.62, 0.71, 0.80, 0.89)
    figures = tuning.table_figures(levels, stepped_table(levels, low, high), np.full(16, 1.1))
    assert figures["fout_max_ghz"] == pytest.approx(4.14)
    assert figures["overlap_steps"] == pytest.approx((160 - 85) / 85)
    assert figures["kvco_flatness_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["varactor_vgb_peak_v"] == pytest.approx(1.1)


def test_table_figures_flatness_matches_the_levels_of_the_span_alone():
    low, high = bands()
    wide = (0.26, 0.35, 0.44, 0.53, 0.62, 0.71, 0.80, 0.89)
    narrow = wide[1:-1]
    stress = np.linspace(1.0, 1.2, 16)
    flat_wide = tuning.table_figures(wide, stepped_table(wide, low, high, 9e6), stress)
    flat_narrow = tuning.table_figures(narrow, stepped_table(narrow, low, high, 9e6), stress[::-1])
    # the central differences beside 0.53 V see 9 MHz over 180 mV, 50 MHz/V against a secant of 160 MHz / 0.45 V
    assert flat_wide["kvco_flatness_pct"] == pytest.approx(50 / (160 / 0.45) * 100, rel=1e-6)
    assert flat_wide == pytest.approx(flat_narrow)
    assert flat_wide["varactor_vgb_peak_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("levels", [(0.26, 0.36, 0.44, 0.53, 0.62, 0.71, 0.80, 0.89),
                                    (0.26, 0.35, 0.44, 0.53, 0.62, 0.71, 0.79, 0.89)])
def test_table_without_an_end_of_the_span_fails(levels):
    low, high = bands()
    with pytest.raises(MeasurementError):
        tuning.table_figures(levels, stepped_table(levels, low, high), np.full(16, 1.1))


def test_table_short_of_a_band_fails():
    low, high = bands()
    levels = (0.35, 0.44, 0.53, 0.62, 0.71, 0.80)
    with pytest.raises(MeasurementError):
        tuning.table_figures(levels, stepped_table(levels, low, high)[:-1], np.full(15, 1.1))
