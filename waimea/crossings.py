"""Block benches at the crossings of the specification's ranges, through a scratch configuration."""
import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "waimea.toml"
SCRATCH = ROOT / "build" / "crossings.toml"

# The dump deck takes the pump code that the trim gives and the oscillating VCO's control capacitance at each
# sign-off corner, and must be given both at any other. Neither the pump bench's trim nor the vco bench was run
# at the crossings, so each crossing gives those of the sign-off corner with its transistors: code 15 and
# 261 fF at ss, code 14 and 292 fF at ff (README, table "Loop, pump and VCO figures", CI run of 475c329).
TRIMMED = {
    "ss": {"pump_code": 15, "vco_control_c": 261e-15},
    "ff": {"pump_code": 14, "vco_control_c": 292e-15},
}

# slow and cold; fast and hot at low supply; passives against the other transistor corner
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                "params": TRIMMED["ss"]},
    "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                   "params": TRIMMED["ff"]},
    "ss_passives_bcs": {"process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                        "params": TRIMMED["ss"]},
    "ff_passives_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                        "params": TRIMMED["ff"]},
}


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return f'"{value}"' if isinstance(value, str) else repr(value)


def block_benches(config):
    return [bench for bench in config.get("bench", []) if "deck" in bench]


def scratch(config):
    library = config["library"]
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "block benches at the crossings, outside sign-off"', "", "[library]",
             "cells = [" + ", ".join(f'"{cell}"' for cell in library["cells"]) + "]"]
    for key in ("schematic", "layout"):
        if key in library:
            lines.append(f'{key} = "{library[key]}"')
    for name, corner in CROSSINGS.items():
        lines += ["", "[[corner]]", f'name = "{name}"']
        for key, value in corner.items():
            lines.append(f"{key} = {toml_value(value)}")
    for bench in block_benches(config):
        lines += ["", "[[bench]]", f'name = "{bench["name"]}"', f'deck = "{bench["deck"]}"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waimea.crossings")
    parser.add_argument("benches", nargs="*", help="block benches to run (default: every deck bench)")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="default: all four")
    args = parser.parse_args(argv)
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    known = [bench["name"] for bench in block_benches(config)]
    unknown = sorted(set(args.benches) - set(known))
    if unknown:
        print(f"unknown benches {', '.join(unknown)}; the block benches are {', '.join(known)}", file=sys.stderr)
        return 2
    SCRATCH.parent.mkdir(parents=True, exist_ok=True)
    SCRATCH.write_text(scratch(config))
    failed = 0
    for crossing in args.crossing or list(CROSSINGS):
        for bench in args.benches or known:
            command = ["signoff", "sim", str(SCRATCH.relative_to(ROOT)), bench, "--corner", crossing]
            print("$ " + " ".join(command), flush=True)
            result = subprocess.run(command, cwd=ROOT)
            failed += result.returncode != 0
    print(f"{failed} of {len(args.crossing or CROSSINGS) * len(args.benches or known)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
