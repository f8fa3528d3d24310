import pytest

from waimea import core
from waimea.measure import MeasurementError


@pytest.fixture
def env(signoff_corner):
    return signoff_corner(1.14, "ss")


def test_margin_takes_the_high_side_when_it_is_the_smaller():
    # 7.0 GHz is 4.89 % below 7.36; 8.0 GHz is 4.17 % above 7.68
    assert core.range_margin_pct(7.0e9, 8.0e9) == pytest.approx(100 * 0.32 / 7.68)


def test_margin_takes_the_low_side_when_it_is_the_smaller():
    assert core.range_margin_pct(7.3e9, 8.0e9) == pytest.approx(100 * 0.06 / 7.36)


def test_margin_is_negative_when_the_range_falls_short():
    assert core.range_margin_pct(7.0e9, 7.6e9) == pytest.approx(-100 * 0.08 / 7.68)


@pytest.mark.parametrize("lowest, highest", [(8.0e9, 7.0e9), (None, 8e9), ("abc", 8e9), (float("nan"), 8e9),
                                             (7e9, 0.0)])
def test_swapped_missing_or_garbled_frequencies_fail(lowest, highest):
    with pytest.raises(MeasurementError):
        core.range_margin_pct(lowest, highest)


def test_deck_loads_the_core_with_the_coil_and_the_divider_input(env):
    text = core.deck(env, 15, 0.35)
    assert "xcoil tp tn coil" in text
    assert "cdivp tp 0 2.300e-14" in text and "cdivn tn 0 2.300e-14" in text
    assert "vctrl vctrl 0 0.35" in text
    assert all(f"alter vb{bit} dc=1.14" in text for bit in range(4))
    assert "cml_div2" not in text and "cml2cmos" not in text


def test_band_zero_opens_every_switch(env):
    text = core.deck(env, 0, 0.8)
    assert all(f"alter vb{bit} dc=0.0" in text for bit in range(4))
