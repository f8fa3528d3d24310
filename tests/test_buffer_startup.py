import math
from pathlib import Path

import pytest

from waimea import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "cml2cmos.sp"
VDD = 1.2
HALF = 0.5 / 3.76e9


def startup_block():
    text = BENCH.read_text()
    start = text.index("* START-UP")
    return text[start:text.index(".endc", start)]


def run(points, tmp_path):
    """The bench's start-up measures on a piecewise-linear output."""
    table = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    deck = "\n".join(["start-up measure", f"vdd vdd 0 {VDD}", f"vout out 0 pwl({table})", ".control",
                      "set num_threads=1", "tran 0.5p 4.5n 0 0.5p", startup_block(), ".endc", ".end", ""])
    figures, _, _ = spice.run(deck, tmp_path, "startup")
    return figures


def square(first_edge, first_level, next_level, stop=4.5e-9, low=0.0, high=VDD, edge=10e-12):
    """first_level until first_edge, then next_level and its opposite in turn every half period."""
    points = [(0.0, first_level)]
    level, following, time = first_level, next_level, first_edge
    while time < stop:
        points.append((time, level))
        points.append((time + edge, following))
        level, following = following, (low if following == high else high)
        time += HALF
    return points


# FIRST FULL-SWING TOGGLE

def test_output_starting_high_counts_its_first_fall(tmp_path):
    figures = run(square(0.3e-9, VDD, 0.0), tmp_path)
    # 10% of vdd is reached 9 ps into the 10 ps fall.
    assert figures["startup_ns"] == pytest.approx(0.309, abs=1e-3)
    assert figures["settled_ns"] == pytest.approx(1e9 * HALF, abs=1e-3)


def test_output_starting_low_counts_its_first_rise(tmp_path):
    figures = run(square(0.5e-9, 0.0, VDD), tmp_path)
    assert figures["startup_ns"] == pytest.approx(0.509, abs=1e-3)


@pytest.mark.parametrize("first, second, expected", [(VDD, 0.0, 0.709), (0.0, VDD, 0.709)])
def test_output_starting_between_bands_needs_a_whole_swing(first, second, expected, tmp_path):
    points = [(0.0, 0.6), (0.4e-9, 0.6), (0.41e-9, first), (0.7e-9, first), (0.71e-9, second),
              (4.5e-9, second)]
    assert run(points, tmp_path)["startup_ns"] == pytest.approx(expected, abs=1e-3)


# SETTLING

def test_short_swings_delay_settling(tmp_path):
    # Swings between 0.3 and 0.9 V, inside both bands, then full swings from a fall at 2.05 ns.
    full_from = 2.05e-9
    points = square(0.1e-9, 0.9, 0.3, stop=full_from - HALF / 2, low=0.3, high=0.9)
    points += square(full_from, points[-1][1], 0.0)[1:]
    figures = run(points, tmp_path)
    # The fall at 2.05 ns starts inside the bands, so the first whole swing is the rise after it.
    assert figures["startup_ns"] == pytest.approx(1e9 * (full_from + HALF) + 0.009, abs=2e-3)
    # The first window holding both bands ends 9 ps after that rise, and every later one is full.
    settled = math.ceil((full_from + 9e-12) / HALF - 1) * HALF
    assert figures["settled_ns"] == pytest.approx(1e9 * settled, abs=1e-3)


# NO TOGGLE

def test_output_that_never_toggles_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run([(0.0, VDD), (4.5e-9, VDD)], tmp_path)
