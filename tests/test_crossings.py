import re
import tomllib
from pathlib import Path

from waimea import crossings

ROOT = Path(__file__).resolve().parents[1]
DUMP = ROOT / "bench" / "dump.sp"


def deck_row(corner):
    """The pump code and control load that the dump deck takes at a sign-off corner."""
    text = DUMP.read_text()
    code = re.search(rf"^\.param code=\{{.*\bat_{corner} \? (\d+) :", text, re.M)
    load = re.search(rf"^\.param control_c=\{{.*\bat_{corner} \? ([0-9.e+-]+) :", text, re.M)
    return {"pump_code": int(code[1]), "vco_control_c": float(load[1])}


def test_each_crossing_gives_the_dump_deck_its_code_and_load():
    with open(crossings.CONFIG, "rb") as handle:
        scratch = tomllib.loads(crossings.scratch(tomllib.load(handle)))
    corners = {corner["name"]: corner for corner in scratch["corner"]}
    assert sorted(corners) == sorted(crossings.CROSSINGS)
    for corner in corners.values():
        params = corner["params"]
        assert isinstance(params["pump_code"], int) and 1 <= params["pump_code"] <= 31
        assert 100e-15 < params["vco_control_c"] < 1e-12


def test_crossings_take_the_sign_off_corner_with_their_transistors():
    for corner in ("ss", "ff"):
        assert crossings.TRIMMED[corner] == deck_row(corner)
    for crossing in crossings.CROSSINGS.values():
        assert crossing["params"] == crossings.TRIMMED[crossing["process"]]

