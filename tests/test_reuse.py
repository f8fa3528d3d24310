"""A deck's results are taken from an earlier run only when all that ngspice reads for it is the same."""
import os
import time
from pathlib import Path

import pytest

from waimea import reuse, spice

CELLS = """* cells
.param unit=1k
.subckt leaf a b
r1 a b {unit}
.ends leaf
.subckt top a b
x1 a mid leaf ; a comment that names no cell
x2 mid b leaf
.ends top
.subckt unused a b
r1 a b 5k
.ends unused
"""

DECK = """reuse test deck
.include {cells}
v1 in 0 pulse(0 1 1n 1n 1n 5n 10n)
xt in out top
c1 out 0 1p
.control
set wr_singlescale
tran 0.1n 20n
wrdata out.txt v(out)
meas tran level find v(out) at=15n
echo "level_done = 1"
quit
.endc
.end
"""


def run_folder(root, *parts):
    folder = Path(root, *parts)
    folder.mkdir(parents=True)
    return folder


def write_deck(folder, cells=CELLS, deck=DECK, name="d"):
    (folder / "cells.spice").write_text(cells)
    path = folder / f"{name}.sp"
    path.write_text(deck.format(cells=folder / "cells.spice"))
    return path


def key(folder, **kwargs):
    return reuse.deck_key(write_deck(folder, **kwargs))[0]


def test_the_same_deck_in_another_folder_has_the_same_key(tmp_path):
    assert key(run_folder(tmp_path, "a")) == key(run_folder(tmp_path, "b"))


def test_a_change_in_an_instanced_cell_changes_the_key_even_two_levels_down(tmp_path):
    before = key(run_folder(tmp_path, "a"))
    assert key(run_folder(tmp_path, "b"), cells=CELLS.replace("r1 a b {unit}", "r1 a b {2*unit}")) != before
    assert key(run_folder(tmp_path, "c"), cells=CELLS.replace("x2 mid b leaf", "x2 b mid leaf")) != before


def test_a_change_in_a_cell_that_no_instance_reaches_leaves_the_key(tmp_path):
    before = key(run_folder(tmp_path, "a"))
    assert key(run_folder(tmp_path, "b"), cells=CELLS.replace("r1 a b 5k", "r1 a b 6k")) == before


def test_top_level_lines_of_included_files_and_control_lines_enter_the_key(tmp_path):
    before = key(run_folder(tmp_path, "a"))
    assert key(run_folder(tmp_path, "b"), cells=CELLS.replace("unit=1k", "unit=2k")) != before
    assert key(run_folder(tmp_path, "c"), deck=DECK.replace("at=15n", "at=16n")) != before
    assert key(run_folder(tmp_path, "d"), deck=DECK.replace("reuse test deck", "another title")) != before


def test_the_subcircuit_of_an_instance_is_the_last_word_before_its_parameters():
    assert reuse.instanced("x1 a b sub w=1u l=2u") == "sub"
    assert reuse.instanced("x1 a b sub") == "sub"
    assert reuse.instanced("x1 a b sub w = 1u") == "sub"
    assert reuse.instanced("x1 a b sub params: w=1") == "sub"
    assert reuse.instanced(reuse.strip_comment("x1 a b sub ; feeds the pump")) == "sub"


@pytest.mark.parametrize("cells, deck, reason", [
    (CELLS, DECK.replace("{cells}", "{cells}.missing"), "is not beside"),
    (CELLS.replace(".subckt leaf a b", ".subckt leaf2 a b").replace(".ends leaf", ".ends leaf2"), DECK, "defines"),
    (CELLS, DECK.replace("quit", "shell rm -f out.txt"), "not known"),
    (CELLS, DECK.replace('echo "level_done = 1"', "print v(out) > other.txt"), "redirection"),
    (CELLS, DECK.replace("wrdata out.txt", "wrdata ../out.txt"), "written file"),
    (CELLS + 'a1 in out model\n.model model d_cosim simulation="lib.so"\n', DECK, "may read a file"),
])
def test_what_cannot_be_read_here_is_unreadable(tmp_path, cells, deck, reason):
    folder = run_folder(tmp_path, "a")
    with pytest.raises(reuse.Unreadable, match=reason):
        reuse.deck_key(write_deck(folder, cells=cells, deck=deck))


def kept_run(tmp_path):
    """A deck and its outputs in a sign-off run's folder, recorded as if it had just run."""
    folder = run_folder(tmp_path, "run", "spec", "bench", "tt")
    deck = write_deck(folder)
    started = time.time_ns() - 1
    for file, text in (("d.log", "level = 0.5\n"), ("d.err", ""), ("out.txt", "time v(out)\n0 0\n")):
        (folder / file).write_text(text)
    reuse.keep(deck, "d", 12.5, started, time.time_ns() + 1)
    return folder


def test_a_kept_run_is_taken_by_an_identical_deck_inside_the_run(tmp_path):
    source = kept_run(tmp_path)
    assert len(list((tmp_path / "run" / reuse.INDEX).glob("*.json"))) == 1
    folder = run_folder(tmp_path, "run", "faults", "planted", "run", "spec", "bench", "tt")
    taken = reuse.take(write_deck(folder, name="e"), "e")
    assert taken == (source / "d.sp", 12.5)
    assert (folder / "e.log").read_text() == "level = 0.5\n"
    assert (folder / "out.txt").read_text() == (source / "out.txt").read_text()


def test_nothing_is_taken_for_another_deck_a_changed_output_or_a_folder_outside_the_run(tmp_path):
    source = kept_run(tmp_path)
    inside = run_folder(tmp_path, "run", "faults", "planted", "run", "spec", "bench", "tt")
    changed = CELLS.replace("r1 a b {unit}", "r1 a b {3*unit}")
    assert reuse.take(write_deck(inside, cells=changed), "d") is None
    outside = run_folder(tmp_path, "other", "spec", "bench", "tt")
    assert reuse.take(write_deck(outside), "d") is None
    (source / "out.txt").write_text("time v(out)\n0 1\n")
    assert reuse.take(write_deck(inside), "d") is None
    assert not (inside / "out.txt").exists()


def test_an_output_written_after_the_run_is_not_kept(tmp_path):
    folder = run_folder(tmp_path, "run", "spec", "bench", "tt")
    deck = write_deck(folder)
    started = time.time_ns() - 1
    for file in ("d.log", "d.err"):
        (folder / file).write_text("")
    ended = time.time_ns()
    time.sleep(0.02)
    (folder / "out.txt").write_text("time v(out)\n0 0\n")
    os.utime(folder / "out.txt", ns=(ended + 10**7, ended + 10**7))
    reuse.keep(deck, "d", 1.0, started, ended)
    assert not (tmp_path / "run" / reuse.INDEX).exists()


def test_a_folder_that_is_no_bench_run_keeps_nothing(tmp_path):
    deck = write_deck(tmp_path)
    for file in ("d.log", "d.err", "out.txt"):
        (tmp_path / file).write_text("")
    reuse.keep(deck, "d", 1.0, 0, time.time_ns() + 10**9)
    assert reuse.own_index(tmp_path) is None
    assert not any(path.name == reuse.INDEX for path in tmp_path.rglob("*"))


def test_ngspice_runs_a_deck_once_and_the_planted_copy_takes_its_results(tmp_path, capsys):
    first = run_folder(tmp_path, "run", "spec", "bench", "tt")
    deck = DECK.format(cells=write_deck(first).parent / "cells.spice")
    figures, cpu, _ = spice.run(deck, first, "d")
    assert figures["level_done"] == 1 and cpu > 0
    second = run_folder(tmp_path, "run", "faults", "planted", "run", "spec", "bench", "tt")
    (second / "cells.spice").write_text(CELLS.replace("r1 a b 5k", "r1 a b 7k"))
    again, cpu_again, _ = spice.run(deck.replace(str(first), str(second)), second, "d")
    assert again == figures and cpu_again == 0.0
    assert "results taken from the identical deck" in capsys.readouterr().out
    assert (second / "out.txt").read_bytes() == (first / "out.txt").read_bytes()
    (second / "cells.spice").write_text(CELLS.replace("unit=1k", "unit=2k"))
    moved, cpu_moved, _ = spice.run(deck.replace(str(first), str(second)), second, "d")
    assert cpu_moved > 0 and (second / "out.txt").read_bytes() != (first / "out.txt").read_bytes()


def test_the_start_file_enters_the_key_but_its_folder_and_sourcepath_do_not(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, "a")
    deck = write_deck(folder)
    keys = {}
    for label, line in (("one", "setcs sourcepath = ( $sourcepath '/one' )"),
                        ("two", "setcs sourcepath = ( $sourcepath '/two' )"), ("three", "set numdgt=8")):
        home = run_folder(tmp_path, f"home_{label}")
        (home / ".spiceinit").write_text(f"set num_threads=1\n{line}\n")
        monkeypatch.setenv("HOME", str(home))
        keys[label] = reuse.deck_key(deck)[0]
    assert keys["one"] == keys["two"] != keys["three"]


def test_in_line_comments_and_the_locale_enter_the_key(tmp_path, monkeypatch):
    before = key(run_folder(tmp_path, "a"))
    assert key(run_folder(tmp_path, "b"), cells=CELLS.replace("names no cell", "names none")) != before
    monkeypatch.setenv("LC_NUMERIC", "nokit_locale")
    assert key(run_folder(tmp_path, "c")) != before
