from waimea import corners


def test_locked_corners_are_known():
    assert corners.known() == ["tt", "ss", "ff"]


def test_unknown_corner_names_the_known_ones(capsys):
    assert corners.main(["zz"]) == 2
    assert "tt, ss, ff" in capsys.readouterr().err


def test_known_corner_passes():
    assert corners.main(["ss"]) == 0
