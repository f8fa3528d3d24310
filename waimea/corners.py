"""Checks a corner name against the corners of the locked limits."""
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "waimea.limits.toml"


def known(limits=LIMITS):
    with open(limits, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def main(argv):
    names = known()
    if len(argv) != 1 or argv[0] not in names:
        given = argv[0] if argv else "(none)"
        print(f"unknown corner {given}; the corners are {', '.join(names)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
