"""A bench's figures must repeat on the same commit, on any processor.

The loop bench's settling run sits at its numerical noise floor, so a change in the last digit of any
value in its deck moves phase_pp_ps and step_error_pct by up to 40 %. The values that a fit writes
there must not follow the last bits of the floating-point arithmetic, which differ with the BLAS
kernels and vector units of the processor.
"""
import numpy as np
import pytest

from waimea import characterise, loop

# The control input of the oscillating VCO as the loop bench fitted it at ff: the gate node's corner
# lies near 300 MHz, ten times above the highest measured frequency.
FF_INPUT = {"c_direct": 1.156e-14, "r_direct": 1.643e11, "c_varactor": 2.752e-13, "c_couple": 8.137e-13,
            "r_bias": 651.0}
CURVE = ((0.35, 0.4625, 0.575, 0.6875, 0.8), (7.433e9, 7.472e9, 7.517e9, 7.564e9, 7.607e9))


def fitted_deck(admittance):
    inputs, misfit, how = characterise.control_input(None, None, admittance)
    assert how == "oscillating"
    assert misfit < 1e-3
    return loop.oscillator_divider(CURVE, 447e-12, 0.736, 1.26, inputs, (4.7e-10, 6.4e-10))


def test_fitted_oscillator_repeats_through_noise_in_the_last_bits():
    admittance = characterise.input_admittance(FF_INPUT, characterise.TRANSFER_FREQUENCIES)
    first = fitted_deck(admittance)
    rng = np.random.default_rng(35)
    for _ in range(20):
        noisy = admittance * (1 + 1e-12 * rng.standard_normal(admittance.shape))
        assert fitted_deck(noisy) == first


def test_fit_still_follows_a_changed_input():
    admittance = characterise.input_admittance(FF_INPUT, characterise.TRANSFER_FREQUENCIES)
    larger = characterise.input_admittance(dict(FF_INPUT, c_varactor=1.1 * FF_INPUT["c_varactor"]),
                                           characterise.TRANSFER_FREQUENCIES)
    first, _, _ = characterise.control_input(None, None, admittance)
    second, _, _ = characterise.control_input(None, None, larger)
    assert second["c_direct"] + second["c_varactor"] == pytest.approx(
        1.1 * (first["c_direct"] + first["c_varactor"]), rel=0.02)


def test_deck_writes_the_fitted_input_to_four_digits():
    deck = loop.oscillator_divider(CURVE, 447e-12, 0.736, 1.26, FF_INPUT)
    assert "cvaractor vctrl gate 2.752e-13" in deck
    assert "rbias gate vss 6.510e+02" in deck
