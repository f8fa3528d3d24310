"""Every transient deck that the project writes solves with KLU; no noise deck does, since KLU breaks .noise."""
import re
from pathlib import Path

import pytest

from waimea import characterise, core, loop, noise, pump, spice, tuning

# a fitted control input of the VCO at tt
INPUTS = {"c_direct": 5.9e-15, "r_direct": 1.4e9, "c_varactor": 2.3e-13, "c_couple": 1.0e-12, "r_bias": 650.0}

ROOT = Path(__file__).resolve().parents[1]
BLOCK_DECKS = sorted((ROOT / "bench").glob("*.sp"))
ANALYSES = ("tran", "noise", "ac", "dc", "op")


def solves_with_klu(text):
    return any(re.match(r"^\s*\.options?\b.*\bklu\b", line, re.IGNORECASE) for line in text.splitlines())


def analyses(text):
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().lstrip(".") in ANALYSES:
            found.add(words[0].lower().lstrip("."))
    return found


def test_the_check_reads_option_lines_and_nothing_else():
    assert solves_with_klu(".option klu")
    assert solves_with_klu(".options itl1=1000 klu")
    assert solves_with_klu(".option method=trap klu trtol=1")
    assert not solves_with_klu("* .option klu")
    assert not solves_with_klu(".option method=trap")
    assert not solves_with_klu("* solver: Sparse 1.3, since KLU breaks .noise")


def test_the_analyses_are_read_from_the_lines_that_start_them():
    assert analyses("tran 1p 2n\nnoise v(a) vin dec 10 1 1g\n* ac dec 10 1 1g") == {"tran", "noise"}
    assert analyses(".tran 1p 2n\n.op") == {"tran", "op"}


def test_every_block_deck_with_a_transient_solves_with_klu():
    transient = [deck for deck in BLOCK_DECKS if "tran" in analyses(deck.read_text())]
    assert len(transient) >= 12
    assert [deck.name for deck in transient if not solves_with_klu(deck.read_text())] == []


def test_no_block_deck_with_a_noise_analysis_solves_with_klu():
    assert [deck.name for deck in BLOCK_DECKS
            if "noise" in analyses(deck.read_text()) and solves_with_klu(deck.read_text())] == []


class Captured(Exception):
    pass


@pytest.fixture
def captured(monkeypatch):
    """The deck that a measurement hands to ngspice, caught before it runs."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        raise Captured(name)

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_transients_of_the_command_benches_solve_with_klu(signoff_corner, captured):
    env = signoff_corner()
    decks = {
        "tuning": tuning.harness(env) + tuning.band_script([6], env.vdd, 20e-9, ["v(tp,tn)"], "tuning"),
        "pfd": characterise.pfd_deck(env),
        "charge curve": characterise.curve_deck(env, 20, 0.575, INPUTS),
        "preset": characterise.preset_deck(env, 6),
        "whole loop": "\n".join(characterise.whole_loop(env, 6) + characterise.transient(1e-9, 1e-12, ["v(a)"], "x")),
        "core": core.deck(env, 6, 0.5),
        "pump vco": pump.vco_harness(env) + "\ntran 1p 1n",
        "pump lock": pump.pump_deck(env, 6, 20, 0.575, 0.0, 10e-9, "lock"),
        "isf": noise.isf_deck(env, 6, 0.5, 7.52e9)[0],
        "edges": noise.edge_transient_deck(env, 7.52e9, noise.edge_stages()),
    }
    with pytest.raises(Captured):
        characterise.divider_probe(env, 6, 0.5)
    decks["divider probe"] = captured[-1]
    curve = ([0.35, 0.8], [7.3e9, 7.7e9])
    inputs = {"c_direct": 1e-13, "r_direct": 1e9, "c_varactor": 1e-12, "c_couple": 1e-13, "r_bias": 1e5}
    load = {"reference_delay": 50e-12, "control_input": inputs,
            "control_path": (0.0, 0.0)}
    with pytest.raises(Captured):
        loop.settling_run(env, curve, 0.5, 1e-9, load, 20)
    decks["settling"] = captured[-1]
    for name, text in decks.items():
        assert "tran" in analyses(text), name
        assert solves_with_klu(text), name


def test_noise_decks_keep_sparse(signoff_corner):
    env = signoff_corner()
    held = [[0.5] * len(noise.HELD_NODES)]
    decks = {
        "held vco": noise.held_noise_deck(env, 6, 0.5, held, 7.52e9),
        "pump": noise.pump_noise_deck(env, [20], 0.575),
        "filter": noise.filter_noise_deck(env, 6, 0.575, 20),
    }
    for name, text in decks.items():
        assert "noise" in analyses(text), name
        assert not solves_with_klu(text), name
