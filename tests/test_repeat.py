"""A bench's figures must repeat on the same commit, on any processor.

The loop bench's settling run sits at its numerical noise floor, so a change in the last digit of any
value in its deck moves phase_pp_ps and step_error_pct by up to 40 %. The values that a fit writes
there must not follow the last bits of the floating-point arithmetic, which differ with the BLAS
kernels and vector units of the processor.
"""
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from waimea import characterise, loop, spice

# a fitted control input of the VCO at tt
INPUTS = {"c_direct": 5.9e-15, "r_direct": 1.4e9, "c_varactor": 2.3e-13, "c_couple": 1.0e-12, "r_bias": 650.0}

ROOT = Path(__file__).resolve().parent.parent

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


# A SHORT BENCH RUN TWICE
# The detector's charge curve deck at three lags, run twice on the kit at tt: every figure must repeat to
# the last digit. It needs ngspice and the kit under PDK_ROOT, and fails where either is missing.

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def kit_environment(folder):
    """A tt corner as a command bench sees it: the kit's corner libraries and the detector's cells."""
    models = KIT / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ", f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_typ", f".lib {models / 'cornerDIO.lib'} dio_tt",
        ".temp 27", ".param vdd=1.2", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuit" / f"{cell}.sp").read_text() + "\n" for cell in ("refbuf", "pfd", "cp", "lpf", "preset")))
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SPICE_USERINIT_DIR": str(init)}


def test_charge_curve_deck_repeats(tmp_path, monkeypatch):
    assert KIT.is_dir(), f"the kit's ngspice models are not at {KIT}"
    assert shutil.which("ngspice"), "ngspice is not installed"
    for name, value in kit_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    env = spice.Environment()
    lags = (-10e-12, 0.0, 10e-12)
    runs = []
    for attempt in range(2):
        _, _, _ = spice.run(characterise.curve_deck(env, 14, 0.575, INPUTS, offsets=lags), env.folder, f"repeat_{attempt}")
        columns = spice.read_waveforms(env.folder / "curve_14.txt", ("current",))
        runs.append(characterise.cycle_charges(columns["time"], columns["current"], offsets=lags))
    assert runs[0][2] > runs[0][1] > runs[0][0]     # a late feedback pumps up
    assert list(runs[1]) == list(runs[0])
