"""Writes plant_plan.json, a plant built from the plan's first-cut figures rather than from simulation."""
import json
from pathlib import Path

CONTROLS = [0.35, 0.4625, 0.575, 0.6875, 0.8]
STEP = 85e6
GAIN = 350e6
TOP_MIDDLE = 8.2e9 - 0.8 * STEP


def main():
    curves = [[TOP_MIDDLE - STEP * band + GAIN * (control - 0.575) for control in CONTROLS] for band in range(16)]
    plant = {
        "made_by": "python3 tests/cases/plant_plan.py",
        "view": "plan",
        "corner": "tt",
        "vdd": 1.2,
        "division": 32,
        "controls_v": CONTROLS,
        "vco_hz": curves,
        "preset_v": {"low": 0.35, "middle": 0.575, "high": 0.8},
        "preset_tau_s": 0.4e-6,
        "pump_a": [5e-6 * code for code in range(32)],
        "filter": {"r1": 18.5e3, "c1": 11.1e-12, "r2": 8.8e3, "c2": 0.59e-12, "c3": 0.2e-12},
        "divider_delay_s": 0.6e-9,
        "pfd_overlap_s": 0.12e-9,
    }
    path = Path(__file__).with_name("plant_plan.json")
    path.write_text(json.dumps(plant, indent=1) + "\n")


if __name__ == "__main__":
    main()
