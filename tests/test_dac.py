import numpy as np
import pytest
from scipy.optimize import brentq

from waimea import characterise, dac, model
from waimea.measure import MeasurementError

TOP = 31
CODES = np.arange(32)
UNIT = 5e-6
TRANSIMPEDANCE = model.element_transimpedance(characterise.NOMINAL_FILTER)
JUDGED = np.arange(dac.FIRST_CODE, TOP + 1)


def currents(**scaled):
    """A proportional DAC with some codes scaled, given as code_N=factor."""
    values = CODES * UNIT
    for name, factor in scaled.items():
        values[int(name.split("_")[1])] *= factor
    return values


def expected(values):
    """Departure at each judged code, from the loop gain's magnitude alone.

    The delay leaves the magnitude alone, so the loop gain at a code is the current over the
    proportional one times |Z(f)| / f, scaled to one at the nominal crossover.
    """
    unit = np.dot(JUDGED, values[JUDGED]) / np.dot(JUDGED, JUDGED)

    def magnitude(frequency):
        return abs(TRANSIMPEDANCE(2j * np.pi * frequency)) / frequency

    departures = {}
    for code in JUDGED:
        ratio = values[code] / (code * unit)
        crossing = brentq(lambda f: np.log(ratio * magnitude(f) / magnitude(dac.BANDWIDTH)),
                          dac.BANDWIDTH / 3, dac.BANDWIDTH * 3, xtol=1e-3)
        departures[int(code)] = (crossing / dac.BANDWIDTH - 1) * 100
    return departures


def departure(values, codes=CODES):
    return dac.bandwidth_departure(codes, values, TRANSIMPEDANCE, TOP)


# KNOWN ANSWERS

def test_linear_dac_departs_by_nothing():
    result = departure(currents())
    assert result["unit"] == pytest.approx(UNIT, rel=1e-12)
    assert result["figure"] == pytest.approx(0.0, abs=1e-6)
    assert sorted(result["departures"]) == list(range(dac.FIRST_CODE, TOP + 1))


def test_departure_is_scale_free():
    values = currents(code_12=1.05)
    assert departure(values * 1e3)["figure"] == pytest.approx(departure(values)["figure"], rel=1e-9)


def test_one_code_ten_percent_high():
    values = currents(code_20=1.1)
    result = departure(values)
    # The fit through the origin takes 40 / 9910 of the step, so code 20 stands 9.56 % above its line.
    assert result["unit"] == pytest.approx(UNIT * (1 + 0.1 * 400 / 9910), rel=1e-12)
    assert result["worst_code"] == 20
    truth = expected(values)
    assert 7 < truth[20] < 9.6
    assert result["figure"] == pytest.approx(truth[20], abs=0.01)
    assert result["departures"][31] == pytest.approx(truth[31], abs=0.01)
    assert result["departures"][31] < 0


def test_crossover_follows_the_current_not_the_code():
    # The same departure read at a low and a high code, each 5 % high alone.
    low = departure(currents(code_12=1.05))
    high = departure(currents(code_31=1.05))
    assert low["worst_code"] == 12 and high["worst_code"] == 31
    assert low["figure"] > high["figure"]
    assert low["figure"] == pytest.approx(expected(currents(code_12=1.05))[12], abs=0.01)
    assert high["figure"] == pytest.approx(expected(currents(code_31=1.05))[31], abs=0.01)


@pytest.mark.parametrize("scaled, worst, other", [
    ({"code_12": 1.08, "code_31": 0.98}, 12, 31),   # the larger departure first
    ({"code_12": 1.02, "code_31": 0.92}, 31, 12),   # and last
])
def test_larger_of_two_departures(scaled, worst, other):
    values = currents(**scaled)
    result = departure(values)
    truth = expected(values)
    assert abs(truth[worst]) > abs(truth[other]) + 1
    assert result["worst_code"] == worst
    assert result["figure"] == pytest.approx(abs(truth[worst]), abs=0.01)
    assert result["figure"] == max(abs(value) for value in result["departures"].values())


def test_codes_below_the_first_are_not_judged():
    result = departure(currents(code_5=0.5, code_11=1.5))
    assert result["figure"] == pytest.approx(0.0, abs=1e-6)


# REFUSED INPUT

def test_missing_code_fails():
    kept = CODES != 17
    with pytest.raises(MeasurementError):
        departure(currents()[kept], CODES[kept])


def test_missing_top_code_fails():
    with pytest.raises(MeasurementError):
        departure(currents()[:-1], CODES[:-1])


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_current_that_is_not_a_number_fails(value):
    values = currents()
    values[20] = value
    with pytest.raises(MeasurementError):
        departure(values)


@pytest.mark.parametrize("value", [0.0, -60e-6])
def test_current_that_is_not_positive_fails(value):
    values = currents()
    values[12] = value
    with pytest.raises(MeasurementError):
        departure(values)


@pytest.mark.parametrize("values, codes", [
    (np.column_stack((CODES * UNIT, CODES * UNIT)), CODES),   # up and down, not their mean
    (CODES[:-1] * UNIT, CODES),                               # one current short
    (CODES * UNIT, CODES.reshape(4, 8)),
])
def test_wrong_shape_fails(values, codes):
    with pytest.raises(MeasurementError):
        departure(values, codes)


def test_code_given_twice_fails():
    codes = CODES.copy()
    codes[3] = 20
    with pytest.raises(MeasurementError):
        departure(currents(), codes)
