import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import harness  # noqa: E402
import provisional_plant  # noqa: E402
from waimea.model import Plant, PlantError  # noqa: E402

STEP = 80e6
GAIN = 400e6


def linear_plant():
    data = provisional_plant.plant_data("tt", "test")
    data["vco_hz"] = [[8.0e9 - STEP * band + GAIN * (v - 0.575) for v in data["controls_v"]] for band in range(16)]
    return Plant.from_dict(data)


# EXPECTED FIGURES
def test_lock_point_and_trim_of_a_known_band():
    plant = linear_plant()
    reference = (8.0e9 - 3 * STEP + GAIN * 0.045) / 32   # band 3, 0.045 V above the middle: p = 0.6
    expect = harness.Expect(plant, reference)
    assert expect.point(3) == pytest.approx(0.6)
    assert expect.point(2) == pytest.approx(0.6 - STEP / (GAIN * 0.45))
    difference = 1536 * GAIN * 0.45 / (32 * reference)
    assert expect.difference(3) == pytest.approx(difference)
    assert expect.exact_code(3) == pytest.approx(harness.CONSTANTS["K_DEFAULT"] / difference)
    assert expect.exact_code(3, k=320) == pytest.approx(320 / difference)


def test_reference_at_inverts_the_lock_point():
    plant = linear_plant()
    for band, point in ((0, 0.9), (15, 0.1)):
        assert harness.Expect(plant, harness.reference_at(plant, band, point)).point(band) == pytest.approx(point)


def test_midband_reference_moves_the_search_count_by_one():
    plant = linear_plant()
    vco = 8.0e9 - 8 * STEP
    for off in (+1, -1):
        reference = harness.midband_reference(plant, 8, off)
        assert 256 * vco / (32 * reference) == pytest.approx(256 + off)


def test_rising_load_reverses_the_bands_only(monkeypatch, tmp_path):
    monkeypatch.setenv("WAIMEA_PLANT_DIR", str(tmp_path))
    linear_plant().save(tmp_path / "plant_tt.json")
    plant = harness.load_plant("tt")
    rising = harness.load_plant("tt", rising=True)
    assert rising.vco_hz(15, 0.5) == plant.vco_hz(0, 0.5)
    assert rising.vco_hz(0, 0.8) == plant.vco_hz(15, 0.8)
    assert rising.vco_hz(1, 0.6) > rising.vco_hz(0, 0.6)
    assert plant.vco_hz(1, 0.6) < plant.vco_hz(0, 0.6)
    assert rising.preset_v == plant.preset_v


def test_provisional_plants_load(tmp_path):
    folder = provisional_plant.write(tmp_path)
    for corner in ("tt", "ss", "ff"):
        assert (folder / f"plant_{corner}.json").is_file()


def test_missing_plant_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("WAIMEA_PLANT_DIR", str(tmp_path))
    with pytest.raises(PlantError, match="plant_tt.json"):
        harness.load_plant("tt")
    monkeypatch.delenv("WAIMEA_PLANT_DIR")
    with pytest.raises(RuntimeError, match="WAIMEA_PLANT_DIR"):
        harness.load_plant("tt")


# RAILS
@pytest.mark.parametrize("nodes", [[0.5, 0.6, 0.55, 0.52], [-0.01, 0.3, 0.2, 0.2], [0.4, 1.3, 1.25, 0.9],
                                   [-0.0, 0.2, 0.3, 0.3], [0.0, 0.2, 0.3, 1.2], [1.2, 1.2, 1.2, 1.2]])
def test_clamp_gives_the_clipped_state(nodes):
    plant = linear_plant()
    loop = harness.ClosedLoop(None, plant, 235e6)
    loop.loop.state = np.array(nodes)
    expected = np.clip(np.array(nodes), 0.0, plant.vdd)
    loop.clamp()
    assert loop.loop.state.tobytes() == expected.tobytes()
