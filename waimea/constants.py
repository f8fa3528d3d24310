"""Sequence counts and trim constants, read from the logic's own package."""
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "waimea_pkg.sv"

DECLARATION = re.compile(
    r"^\s*localparam\s+(?:int|logic\s*\[\s*\d+\s*:\s*\d+\s*\])\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
    r"(\d+|\d+\s*'\s*[dhb]\s*[0-9a-fA-F_]+)\s*;\s*(?://.*)?$")
RADIX = {"d": 10, "h": 16, "b": 2}


class ConstantsError(RuntimeError):
    pass


def literal(text):
    text = text.replace(" ", "").replace("_", "")
    if "'" not in text:
        return int(text)
    width, value = text.split("'")
    number = int(value[1:], RADIX[value[0].lower()])
    if number >= 1 << int(width):
        raise ConstantsError(f"{text} does not fit its width")
    return number


def parse(text, source="package"):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        code = line.split("//", 1)[0]
        if "localparam" not in code:
            continue
        match = DECLARATION.match(line)
        if not match:
            raise ConstantsError(f"{source}:{number}: cannot read {line.strip()!r}")
        name = match.group(1)
        if name in values:
            raise ConstantsError(f"{source}:{number}: {name} is declared twice")
        values[name] = literal(match.group(2))
    if not values:
        raise ConstantsError(f"{source} declares no localparam")
    return values


def load(path=PACKAGE):
    path = Path(path)
    if not path.is_file():
        raise ConstantsError(f"{path} is missing")
    return parse(path.read_text(), str(path))


def trim_code(k, count_low, count_high, values=None):
    """Pump code for a measured gain: round(K / difference), half up, clamped.

    Integer arithmetic exactly as the logic does it, (2K + d) div 2d. A
    difference of zero or less has no gain to trim, so it gets the top code.
    """
    values = load() if values is None else values
    difference = count_high - count_low
    if difference <= 0:
        return values["ICP_MAX"]
    code = (2 * k + difference) // (2 * difference)
    return max(values["ICP_MIN"], min(values["ICP_MAX"], code))


def __getattr__(name):
    values = load()
    if name in values:
        return values[name]
    raise AttributeError(f"{PACKAGE.name} declares no {name}")
