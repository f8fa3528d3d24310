"""Provisional plant data of tt, ss and ff for the logic bench, from the plan's figures.

These stand in until the model's characterisation writes tests/cases/plant_<corner>.json. They are written
into a build folder and never committed.
"""
from pathlib import Path

from waimea.model import Plant

CONTROLS = [0.35, 0.4125, 0.475, 0.5375, 0.575, 0.6125, 0.675, 0.7375, 0.8]
MIDDLE = 0.575
REFERENCE_VCO = 7.5e9

# Band 0 at the middle preset, band step, secant gain over 0.35 to 0.8 V at 7.5 GHz, and the ratio of the
# upper half's local gain to the lower half's. The bank's gain falls with frequency cubed.
CORNERS = {
    "tt": {"top": 8.13e9, "step": 80e6, "gain": 350e6, "ratio": 1.26, "tau": 0.40e-6, "delay": 0.66e-9},
    "ss": {"top": 8.25e9, "step": 88e6, "gain": 336e6, "ratio": 1.25, "tau": 0.49e-6, "delay": 0.80e-9},
    "ff": {"top": 7.97e9, "step": 72e6, "gain": 330e6, "ratio": 1.60, "tau": 0.33e-6, "delay": 0.55e-9},
}


def curve(middle_hz, gain, ratio):
    half = 0.225
    bend = gain * (ratio - 1) / (half * (ratio + 1))
    return [middle_hz + gain * (v - MIDDLE) + bend * ((v - MIDDLE) ** 2 - half ** 2 / 3) for v in CONTROLS]


def plant_data(corner, made_by):
    """The JSON keys of a provisional plant."""
    figures = CORNERS[corner]
    curves = []
    for band in range(16):
        middle = figures["top"] - band * figures["step"]
        gain = figures["gain"] * (middle / REFERENCE_VCO) ** 3
        curves.append(curve(middle, gain, figures["ratio"]))
    return {
        "made_by": made_by,
        "view": "plan",
        "corner": corner,
        "vdd": 1.2,
        "division": 32,
        "controls_v": CONTROLS,
        "vco_hz": curves,
        "preset_v": {"low": 0.35, "middle": 0.575, "high": 0.8},
        "preset_tau_s": figures["tau"],
        "pump_a": [5e-6 * code for code in range(32)],
        "filter": {"r1": 18.5e3, "c1": 11.1e-12, "r2": 8.8e3, "c2": 0.59e-12, "c3": 0.2e-12},
        "divider_delay_s": figures["delay"],
        "pfd_overlap_s": 0.12e-9,
    }


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        data = plant_data(corner, "python3 -m waimea.logic --provisional")
        Plant.from_dict(data, corner).save(folder / f"plant_{corner}.json")
    return folder
