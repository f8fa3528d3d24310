import re
import subprocess

from waimea import constants, logic

LINE = re.compile(r"^trim (\d+) (\d+) (\d+)$", re.MULTILINE)


def test_rtl_trim_matches_the_shared_rounding(tmp_path):
    binary = tmp_path / "trim.vvp"
    sources = [str(path) for path in logic.sources()] + [str(logic.TB / "trim_test.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    results = [tuple(map(int, match)) for match in LINE.findall(run.stdout)]
    assert len(results) == 8 * 13
    values = constants.load()
    for k, difference, code in results:
        assert code == constants.trim_code(k, 0, difference, values), (k, difference)

    # Half up, then both clamps
    table = {(k, difference): code for k, difference, code in results}
    assert table[(30, 20)] == 2
    assert table[(640, 26)] == 25
    assert table[(640, 20)] == 31 and table[(640, 21)] == 30
    assert table[(640, 54)] == 12
    assert table[(0, 20)] == values["ICP_MIN"]
    assert table[(1023, 1)] == values["ICP_MAX"]
