import pytest

from waimea import spice


@pytest.fixture
def signoff_corner(tmp_path, monkeypatch):
    """Sets the variables that signoff hands a command bench, with empty model and cell files, and returns
    the bench's Environment at the corner asked for."""
    def corner(vdd=1.2, name="tt"):
        for file in ("header.spice", "cells.spice"):
            (tmp_path / file).write_text("* empty\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
        monkeypatch.setenv("SIGNOFF_CORNER", name)
        return spice.Environment()
    return corner
