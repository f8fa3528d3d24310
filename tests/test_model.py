import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from waimea import model, model_bench, spice
from waimea.model import Plant, PlantError, SampledLoop

CASES = Path(__file__).parent / "cases"
PLAN = CASES / "plant_plan.json"
REFERENCE = 235e6
PERIOD = 1 / REFERENCE


def plan():
    return Plant.load(PLAN)


def run(loop, cycles, band=7, code=20, preset=0, cp_en=1):
    errors, counts = [], []
    for _ in range(cycles):
        counts.append(len(loop.advance(band, code, preset, cp_en)))
        errors.append(loop.phase_error_s)
    return np.array(errors), counts


# PLANT DATA

def test_plant_round_trip(tmp_path):
    plant = plan()
    plant.save(tmp_path / "plant.json")
    again = Plant.load(tmp_path / "plant.json")
    assert again == plant
    saved = json.loads((tmp_path / "plant.json").read_text())
    assert "control_transfer" not in saved
    assert saved["vco_hz"] == plant.tuning_hz


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlantError):
        Plant.load(tmp_path / "plant_tt.json")


@pytest.mark.parametrize("key", ["pump_a", "filter", "divider_delay_s", "made_by", "preset_tau_s"])
def test_missing_key_fails(tmp_path, key):
    data = json.loads(PLAN.read_text())
    del data[key]
    (tmp_path / "plant.json").write_text(json.dumps(data))
    with pytest.raises(PlantError):
        Plant.load(tmp_path / "plant.json")


@pytest.mark.parametrize("change", [
    lambda data: data["vco_hz"].pop(),
    lambda data: data["vco_hz"][3].pop(),
    lambda data: data["pump_a"].pop(),
    lambda data: data["controls_v"].reverse(),
    lambda data: data["filter"].update(r1=-1.0),
    lambda data: data["preset_v"].update(low=0.9),
    lambda data: data.update(division=16),
    lambda data: data.update(extra=1),
])
def test_garbled_plant_fails(tmp_path, change):
    data = json.loads(PLAN.read_text())
    change(data)
    (tmp_path / "plant.json").write_text(json.dumps(data))
    with pytest.raises(PlantError):
        Plant.load(tmp_path / "plant.json")


def test_truncated_json_fails(tmp_path):
    (tmp_path / "plant.json").write_text(PLAN.read_text()[:200])
    with pytest.raises(PlantError):
        Plant.load(tmp_path / "plant.json")


def test_tuning_curve_interpolates_and_extrapolates():
    plant = plan()
    middle = plant.tuning_hz[7][2]
    assert plant.vco_hz(7, 0.575) == pytest.approx(middle)
    assert plant.vco_hz(7, 0.6) == pytest.approx(middle + 350e6 * 0.025)
    assert plant.vco_hz(7, 0.2) == pytest.approx(middle - 350e6 * 0.375)
    assert plant.vco_hz(7, 1.0) == pytest.approx(middle + 350e6 * 0.425)
    assert plant.vco_hz(6, 0.575) - plant.vco_hz(7, 0.575) == pytest.approx(85e6)


def test_falling_curve_keeps_its_sign():
    data = json.loads(PLAN.read_text())
    data["vco_hz"] = [row[::-1] for row in data["vco_hz"]]
    plant = Plant.from_dict(data)
    assert plant.gain_hz_per_v(7, 0.5) == pytest.approx(-350e6)


# CONTROL PATH

def transfer(gain, tz, tp, frequencies=(1e6, 3e6, 30e6)):
    s = 2j * np.pi * np.array(frequencies)
    values = gain * (1 + s * tz) / (1 + s * tp)
    return {"frequency_hz": list(frequencies), "gain_hz_per_v_re": list(values.real),
            "gain_hz_per_v_im": list(values.imag)}


def test_control_path_fit_returns_zero_and_pole():
    gain, tz, tp = model.fit_control_path(transfer(350e6, 18.5e-9, 26.5e-9))
    assert gain == pytest.approx(350e6)
    assert tz == pytest.approx(18.5e-9)
    assert tp == pytest.approx(26.5e-9)


def test_control_path_that_lags_while_it_rises_keeps_its_zero_and_pole_in_the_left_half_plane():
    # the oscillating VCO's transfer at ff in band 6 at 0.44 V, read from its plant file
    frequencies = (1e6, 2e6, 3e6, 10e6, 30e6)
    magnitudes = np.array([257.65, 257.65, 257.66, 257.77, 258.46]) * 1e6
    phases = np.radians([-0.046, -0.092, -0.138, -0.466, -1.551])
    values = magnitudes * np.exp(1j * phases)
    data = {"frequency_hz": list(frequencies), "gain_hz_per_v_re": list(values.real),
            "gain_hz_per_v_im": list(values.imag)}
    gain, tz, tp = model.fit_control_path(data)
    assert gain == pytest.approx(257.65e6, rel=2e-3)
    assert tz >= 0.0 and tp >= 0.0
    # the lag is kept: about 0.14 ns more pole than zero
    assert tp - tz == pytest.approx(0.144e-9, rel=0.2)


def test_control_path_of_a_falling_curve_keeps_its_sign():
    gain, tz, tp = model.fit_control_path(transfer(-350e6, 0.3e-9, 0.45e-9))
    assert gain == pytest.approx(-350e6)
    assert tz == pytest.approx(0.3e-9, rel=1e-3)
    assert tp == pytest.approx(0.45e-9, rel=1e-3)


def test_control_path_with_two_poles_fails():
    data = transfer(350e6, 0.0, 20e-9)
    s = 2j * np.pi * np.array(data["frequency_hz"])
    values = (np.array(data["gain_hz_per_v_re"]) + 1j * np.array(data["gain_hz_per_v_im"])) / (1 + s * 20e-9)
    data.update(gain_hz_per_v_re=list(values.real), gain_hz_per_v_im=list(values.imag))
    with pytest.raises(PlantError):
        model.fit_control_path(data)


# SAMPLED LOOP

def test_feedback_runs_once_a_period_when_locked():
    loop = SampledLoop(plan(), REFERENCE, 0.575 + (7.52e9 - plan().tuning_hz[7][2]) / 350e6, band=7)
    errors, counts = run(loop, 200)
    assert counts[10:] == [1] * 190
    assert np.max(np.abs(errors[-50:])) < 0.1e-12


@pytest.mark.parametrize("lag", [0.3e-9, -0.3e-9])
def test_lag_and_lead_settle_with_their_sign(lag):
    plant = plan()
    start = 0.575 + (7.52e9 - plant.tuning_hz[7][2]) / 350e6
    loop = SampledLoop(plant, REFERENCE, start, band=7, phase_s=lag)
    assert loop.phase_error_s == lag
    errors, _ = run(loop, 1)
    assert errors[0] == pytest.approx(lag, abs=1e-15)
    assert np.sign(loop.vctrl - start) == np.sign(lag)
    errors, _ = run(loop, 400)
    assert abs(errors[-1]) < 1e-12


def test_frequency_error_pulls_in():
    loop = SampledLoop(plan(), REFERENCE, 0.5, band=7)
    errors, counts = run(loop, 1200)
    assert abs(errors[-1]) < 1e-12
    assert loop.vctrl == pytest.approx(0.575 + (7.52e9 - plan().tuning_hz[7][2]) / 350e6, abs=1e-4)


def test_preset_holds_filter_toward_its_level():
    plant = plan()
    loop = SampledLoop(plant, REFERENCE, 0.575, band=7)
    cycles = int(plant.preset_tau_s / PERIOD)
    run(loop, cycles, preset=model.PRESET_HIGH)
    assert loop.vctrl == pytest.approx(0.8 - 0.225 * np.exp(-1), abs=2e-3)
    run(loop, 20 * cycles, preset=model.PRESET_LOW)
    assert loop.vctrl == pytest.approx(0.35, abs=1e-4)


def test_pump_disabled_holds_vctrl():
    loop = SampledLoop(plan(), REFERENCE, 0.5, band=7)
    run(loop, 300, cp_en=0)
    assert loop.vctrl == pytest.approx(0.5, abs=1e-9)


def test_vco_edges_follow_the_curve_in_open_loop():
    plant = plan()
    loop = SampledLoop(plant, REFERENCE, 0.6, band=3)
    edges = []
    for _ in range(64):
        edges += loop.advance(3, 20, 0, 0)
    period = np.mean(np.diff(edges))
    assert period == pytest.approx(32 / plant.vco_hz(3, 0.6), rel=1e-9)


def test_slip_delays_the_feedback_by_whole_cycles():
    plant = plan()
    start = 0.575 + (7.52e9 - plant.tuning_hz[7][2]) / 350e6
    loop = SampledLoop(plant, REFERENCE, start, band=7)
    run(loop, 50)
    loop.slip(1)
    counts = [len(loop.advance(7, 20, 0, 0)) for _ in range(2)]
    assert counts == [0, 1]
    # The up pulse runs a whole period until the late edge.
    assert loop.phase_error_s == pytest.approx(PERIOD, rel=1e-3)


def test_divider_delay_shows_in_the_first_edge():
    plant = plan()
    loop = SampledLoop(plant, REFERENCE, 0.6, band=7, phase_s=0.2e-9)
    first = loop.advance(7, 20, 0, 0)
    assert first[0] == pytest.approx(PERIOD / 2 + 0.2e-9)
    data = json.loads(PLAN.read_text())
    data["divider_delay_s"] = 2e-9
    slow = SampledLoop(Plant.from_dict(data), REFERENCE, 0.6, band=7, phase_s=0.2e-9)
    assert slow.advance(7, 20, 0, 0)[0] == pytest.approx(PERIOD / 2 + 0.2e-9)


def test_bad_codes_are_refused():
    loop = SampledLoop(plan(), REFERENCE, 0.5, band=7)
    for band, code, preset in ((16, 20, 0), (7, 32, 0), (7, 20, 4)):
        with pytest.raises(ValueError):
            loop.advance(band, code, preset, 1)


# STEP PLOT

def test_step_plot_from_an_earlier_run(tmp_path, monkeypatch, capsys):
    run = [0.0] * 32 + [-100e-12 * np.exp(-k / 10) for k in range(64)]
    data = {"corner": "tt", "period_s": PERIOD, "step_s": 100e-12, "before": 32, "run_s": run,
            "model_s": [value + 5e-12 for value in run]}
    (tmp_path / "step_trajectories.json").write_text(json.dumps(data))
    monkeypatch.setattr(model_bench, "PLOTS", tmp_path)
    assert model_bench.step_plot("tt", True, tmp_path) == 0
    assert (tmp_path / "step_response_tt.png").is_file()
    assert "step_error_pct = 0.00" in capsys.readouterr().out


def test_step_plot_without_a_run_fails(tmp_path):
    with pytest.raises(model.MeasurementError):
        model_bench.step_plot("tt", True, tmp_path)
    with pytest.raises(SystemExit):
        model_bench.step_plot("zz", True, tmp_path)


# CALIBRATION REPLICA

VALUES = {"SEARCH_STEPS": 4, "SEARCH_WINDOW": 256, "GAIN_WINDOW": 1536, "PLACE_LOW_PERMILLE": 200,
          "PLACE_HIGH_PERMILLE": 800, "K_DEFAULT": 640, "ICP_MIN": 1, "ICP_MAX": 31}


def test_search_keeps_a_band_on_the_slow_side_either_way():
    # Frequency falling with the code: a fast trial band needs a higher code.
    assert model.search_keeps_bit(257, 256, falling=True)
    assert not model.search_keeps_bit(255, 256, falling=True)
    assert model.search_keeps_bit(255, 256, falling=False)
    assert not model.search_keeps_bit(257, 256, falling=False)


def test_lock_point_and_its_window():
    assert model.lock_point(1520, 1552, 1536) == pytest.approx(0.5)
    assert model.lock_point(1552, 1520, 1536) == pytest.approx(0.5)
    assert model.lock_point(1530, 1530, 1536) is None
    assert model.placed(0.2, VALUES) and model.placed(0.8, VALUES)
    assert not model.placed(0.19, VALUES) and not model.placed(0.81, VALUES)
    assert model.bracketed(0.0) and not model.bracketed(1.01)


def test_band_move_goes_toward_the_target():
    assert model.move_toward(7, 0.9, falling=True) == 6
    assert model.move_toward(7, 0.1, falling=True) == 8
    assert model.move_toward(7, 0.9, falling=False) == 8
    assert model.move_toward(7, -0.2, falling=False) == 6


def test_settled_calibration_keeps_the_band_nearest_its_middle():
    plant = plan()
    # 7.52 GHz sits at 0.39 of band 7 (7.458 to 7.616 GHz) and at 0.93 of band 8.
    band = model.settled_calibration(plant, 235e6, VALUES, math.floor)
    assert band == 7
    vctrl = model.control_for(plant, band, 32 * 235e6)
    assert plant.vco_hz(band, vctrl) == pytest.approx(32 * 235e6)


def test_trim_codes_cover_count_rounding():
    codes = model.trim_codes(plan(), 7, 235e6, VALUES)
    # 1536 * 157.5 MHz / 7.52 GHz = 32.2 counts between the presets
    assert codes == [19, 20, 21]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_plant_cases_load_and_lock(corner):
    plant = Plant.load(CASES / f"plant_{corner}.json")
    assert plant.corner == corner and plant.view == "extracted vco and cml_div2"
    assert f"--corner {corner} on commit " in plant.made_by
    band = model.settled_calibration(plant, REFERENCE, VALUES, math.floor)
    vctrl = model.control_for(plant, band, 32 * REFERENCE)
    loop = SampledLoop(plant, REFERENCE, vctrl, band=band, phase_s=0.2e-9)
    code = min(plant.curve.charges)   # a trimmed code with its own measured curve
    errors, _ = run(loop, 300, band=band, code=code)
    # the loop settles where the measured charge curve crosses zero, a few picoseconds late
    assert errors[-1] == pytest.approx(plant.curve.lock_offset(code), abs=1e-12)
    assert 1e-12 < plant.curve.lock_offset(code) < 20e-12


# PARTIAL TUNING TABLE

def partial(bands):
    data = json.loads(PLAN.read_text())
    data["vco_hz"] = [row if band in bands else None for band, row in enumerate(data["vco_hz"])]
    return Plant.from_dict(data)


def test_partial_plant_round_trips_and_refuses_an_unmeasured_band(tmp_path):
    plant = partial({3, 7, 8})
    plant.save(tmp_path / "plant.json")
    again = Plant.load(tmp_path / "plant.json")
    assert again == plant
    assert json.loads((tmp_path / "plant.json").read_text())["vco_hz"][4] is None
    assert again.measured_bands() == [3, 7, 8]
    assert again.vco_hz(7, 0.575) == plan().vco_hz(7, 0.575)
    with pytest.raises(model.UnmeasuredBand) as error:
        again.vco_hz(4, 0.575)
    assert error.value.band == 4
    with pytest.raises(model.UnmeasuredBand):
        again.gain_hz_per_v(9, 0.575)


@pytest.mark.parametrize("bands", [set(), {5}])
def test_plant_with_fewer_than_two_bands_fails(bands):
    with pytest.raises(PlantError):
        partial(bands)


def test_short_row_beside_a_null_fails():
    data = json.loads(PLAN.read_text())
    data["vco_hz"][2] = None
    data["vco_hz"][3] = data["vco_hz"][3][:-1]
    with pytest.raises(PlantError):
        Plant.from_dict(data)


@pytest.mark.parametrize("rising", [False, True])
def test_direction_comes_from_the_outermost_measured_bands(rising):
    data = json.loads(PLAN.read_text())
    if rising:
        data["vco_hz"] = data["vco_hz"][::-1]
    data["vco_hz"] = [row if band in (4, 6, 11) else None for band, row in enumerate(data["vco_hz"])]
    assert model.falls_with_code(Plant.from_dict(data)) is not rising


def test_nearest_band_is_the_tables_argmin_in_either_order():
    rows = np.asarray(plan().tuning_hz, dtype=float)
    controls = plan().controls_v
    for table in (rows, rows[::-1]):
        for target in (7.25e9, 7.52e9, 7.9e9):
            band, control = model_bench.nearest_band(table, controls, target, 2)
            assert band == int(np.argmin(np.abs(table[:, 2] - target)))
            assert np.interp(control, controls, table[band]) == pytest.approx(target)


def test_nearest_band_takes_the_lower_band_on_a_tie():
    table = np.array([[7.0e9, 7.1e9, 7.2e9], [7.4e9, 7.5e9, 7.6e9], [7.8e9, 7.9e9, 8.0e9]])
    band, control = model_bench.nearest_band(table, (0.4, 0.5, 0.6), 7.3e9, 1)
    assert band == 0 and control == pytest.approx(0.6)
    band, _ = model_bench.nearest_band(table[::-1], (0.4, 0.5, 0.6), 7.3e9, 1)
    assert band == 1


@pytest.mark.parametrize("broken", ["short", "nan"])
def test_garbled_table_fails_the_band_choice(broken):
    table = np.asarray(plan().tuning_hz, dtype=float)
    if broken == "short":
        table = table[:, :-1]
    else:
        table[4, 1] = np.nan
    with pytest.raises(model.MeasurementError):
        model_bench.nearest_band(table, plan().controls_v, 7.52e9, 2)


def test_levels_hold_the_rows_span_the_lock_window_and_the_models_span():
    levels = model_bench.LEVELS
    for value in (0.35, 0.44, 0.53, 0.62, 0.71, 0.80):
        assert any(abs(level - value) < 1e-9 for level in levels)
    assert levels[0] <= 0.32 and levels[-1] >= 0.87
    assert np.allclose(np.diff(levels), 0.09)


def test_tuning_table_as_an_array_is_read():
    data = json.loads(PLAN.read_text())
    data["vco_hz"] = np.asarray(data["vco_hz"])
    assert Plant.from_dict(data).vco_hz(7, 0.575) == plan().vco_hz(7, 0.575)


# PLANT VIEW

NETLIST = """* The cells of bench model
* vco, extracted by Magic
.subckt vco vdd vss tp tn
.ends vco
* bias
.subckt bias vdd vss en
.ends bias
* cml_div2, extracted by Magic
.subckt cml_div2 vdd vss ckp ckn
.ends cml_div2
"""


def test_view_names_the_extracted_cells_in_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert spice.view(path) == "extracted vco and cml_div2"
    path.write_text(NETLIST.replace(", extracted by Magic", ""))
    assert spice.view(path) == "schematic"


@pytest.mark.parametrize("text", [NETLIST.replace("* bias\n", ""), NETLIST.replace("* bias", "* pfd"), "* empty\n"])
def test_netlist_without_a_cell_head_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.view(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.view(tmp_path / "cells.spice")


@pytest.mark.parametrize("view, good", [("extracted vco and cml_div2", True), ("extracted vco", True),
                                        ("schematic", True), ("plan", True), ("extracted", False),
                                        ("extracted vco and", False), ("layout", False)])
def test_plant_accepts_only_a_known_view(view, good):
    data = json.loads(PLAN.read_text())
    data["view"] = view
    if good:
        assert Plant.from_dict(data).view == view
    else:
        with pytest.raises(PlantError):
            Plant.from_dict(data)
