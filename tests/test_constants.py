import pytest

from waimea import constants
from waimea.constants import ConstantsError

PACKAGE = """// Test package.
package waimea_pkg;
  localparam int K_DEFAULT = 640;   // code 20
  localparam int ICP_MIN = 1;
  localparam int ICP_MAX = 31;
  localparam logic [1:0] PRESET_HIGH = 2'd3;
endpackage
"""


def test_package_values_are_read():
    values = constants.parse(PACKAGE)
    assert values == {"K_DEFAULT": 640, "ICP_MIN": 1, "ICP_MAX": 31, "PRESET_HIGH": 3}


def test_project_package_gives_attributes():
    assert constants.K_DEFAULT == constants.load()["K_DEFAULT"]
    assert constants.ICP_MIN < constants.ICP_MAX


def test_unknown_name_is_an_attribute_error():
    with pytest.raises(AttributeError):
        constants.NO_SUCH_COUNT


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConstantsError):
        constants.load(tmp_path / "waimea_pkg.sv")


@pytest.mark.parametrize("line", [
    "localparam int K_DEFAULT = 6x0;",
    "localparam int K_DEFAULT = 640",
    "localparam int K_DEFAULT = 2 * 320;",
    "localparam logic [1:0] PRESET_HIGH = 2'd7;",
])
def test_garbled_localparam_fails(line):
    with pytest.raises(ConstantsError):
        constants.parse(PACKAGE.replace("localparam int ICP_MIN = 1;", line))


def test_file_without_localparam_fails():
    with pytest.raises(ConstantsError):
        constants.parse("package waimea_pkg;\nendpackage\n")


# TRIM

LIMITS = {"ICP_MIN": 1, "ICP_MAX": 31}


@pytest.mark.parametrize("difference, code", [
    (32, 20),    # 640 / 32 exactly
    (31, 21),    # 20.65
    (33, 19),    # 19.39
    (25, 26),    # 25.6
    (30, 21),    # 21.33
    (128, 5),    # 5.0
    (256, 3),    # 2.5 rounds half up
    (1280, 1),   # 0.5 rounds half up to 1
    (1281, 1),   # 0.4996 clamps up to ICP_MIN
    (20, 31),    # 32 clamps to ICP_MAX
    (0, 31),
    (-5, 31),
])
def test_trim_rounds_half_up_and_clamps(difference, code):
    assert constants.trim_code(640, 1000, 1000 + difference, LIMITS) == code


def test_trim_uses_the_difference_not_its_order():
    assert constants.trim_code(640, 1000, 1040, LIMITS) == 16
    assert constants.trim_code(640, 1040, 1000, LIMITS) == 31
