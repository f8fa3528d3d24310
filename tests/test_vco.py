import numpy as np
import pytest

from waimea import vco
from waimea.measure import MeasurementError


def bands(step=85e6, span=160e6, top=8.2e9):
    centre = top - step * np.arange(16)
    return centre - span / 2, centre + span / 2


def test_output_figures_are_half_the_vco():
    low, high = bands()
    figures = vco.figures_of(low, high)
    assert figures["fout_max_ghz"] == pytest.approx(4.14)
    assert figures["fout_min_ghz"] == pytest.approx((8.2e9 - 15 * 85e6 - 80e6) / 2e9)
    assert figures["band_step_mhz"] == pytest.approx(85.0)


def test_overlap_and_gain_of_even_bands():
    low, high = bands()
    figures = vco.figures_of(low, high)
    assert figures["overlap_steps"] == pytest.approx((160 - 85) / 85)
    assert figures["kvco_mhz_v"] == pytest.approx(160 / 0.45)


def test_falling_tuning_gives_negative_gain():
    low, high = bands()
    assert vco.figures_of(high, low)["kvco_mhz_v"] == pytest.approx(-160 / 0.45)


def test_point_file_with_too_few_points_fails(tmp_path):
    path = tmp_path / "point_0.txt"
    path.write_text("time v(tp,tn)\n0 0\n1e-12 0.1\n")
    with pytest.raises(MeasurementError):
        vco.read_point(path)


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        vco.read_point(tmp_path / "point_0.txt")


def test_point_script_sets_band_bits_and_control():
    script = vco.point_script([(3, (5, 0.35))], 1.2)
    assert "alter vb0 dc=1.2" in script and "alter vb2 dc=1.2" in script
    assert "alter vb1 dc=0.0" in script and "alter vb3 dc=0.0" in script
    assert "alter vctrl dc=0.35" in script
    assert "wrdata point_3.txt" in script
