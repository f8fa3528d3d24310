from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "circuit" / "cml2cmos.sp"
PFD = ROOT / "circuit" / "pfd.sp"
TSPC = ROOT / "bench" / "tspc_div2.sp"
INPUT_NODES = {"vdd", "vss", "inp", "inn", "amp_n", "amp_p", "tail", "mid_n", "mid_p", "tail2"}
FB_NODES = {"vdd", "vss", "fb", "reset", "reset_bar", "dn_stack", "dn_charge", "dn_latch", "dn_foot", "dn_tail",
            "dn_mid", "dn_buf"}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cparasitic": 2, "cap_cmim": 2}


def subcircuit(text, name):
    """Device lines of one subcircuit, comments and spacing dropped."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words and not words[0].startswith("*"):
            model = next((word for word in words[1:] if word in TERMINALS), None)
            if model is None or words.index(model) != 1 + TERMINALS[model]:
                raise ValueError(f"unread device line in {name}: {line.strip()}")
            lines.append(words)
    raise ValueError(f"no complete subcircuit {name}")


def within(text, name, nodes):
    """Device lines of a subcircuit whose every terminal is one of nodes."""
    return [" ".join(words) for words in subcircuit(text, name)
            if set(words[1:1 + TERMINALS[next(w for w in words if w in TERMINALS)]]) <= nodes]


def input_stage(buffer_text):
    return within(buffer_text, "cml2cmos", INPUT_NODES)


def deck_stage(deck_text):
    return [" ".join(words) for words in subcircuit(deck_text, "cml2cmos_input")]


# PHASE BUFFER INPUT STAGE
def test_tspc_input_stage_repeats_the_buffer():
    stage = deck_stage(TSPC.read_text())
    assert stage == input_stage(BUFFER.read_text())
    assert stage[0] == "xmin amp_n inp tail vss sg13_lv_nmos w=5u l=0.13u ng=2"
    assert {"xm2n", "xm2p", "xrt", "xrt2"} <= {line.split()[0] for line in stage}
    assert not any("sg13_lv_pmos" in line or "cap_cmim" in line for line in stage)


def test_a_changed_buffer_no_longer_matches():
    changed = BUFFER.read_text().replace("xm2n mid_n amp_p tail2 vss sg13_lv_nmos w=10u",
                                         "xm2n mid_n amp_p tail2 vss sg13_lv_nmos w=12u")
    assert deck_stage(TSPC.read_text()) != input_stage(changed)


def test_missing_or_garbled_subcircuit_fails():
    with pytest.raises(ValueError):
        deck_stage("* no input stage here\n")
    with pytest.raises(ValueError):
        input_stage(".subckt cml2cmos vdd vss inp inn out\nxmin amp_n inp tail sg13_lv_nmos w=5u\n.ends\n")
    with pytest.raises(ValueError):
        deck_stage(".subckt cml2cmos_input vdd vss inp inn\nxmin amp_n inp tail vss sg13_lv_nmos w=5u\n")


# PFD FB INPUT
def test_tspc_fb_input_repeats_the_pfd():
    latch = [" ".join(words) for words in subcircuit(TSPC.read_text(), "pfd_fb_input")]
    assert latch == within(PFD.read_text(), "pfd", FB_NODES)
    names = {line.split()[0] for line in latch}
    assert {"xmp6", "xmn6", "xmn20", "xmp20", "xmn24", "xmp24"} <= names
    assert not names & {"xmp2", "xmn2", "xmn11", "xmn19", "xmp19"}


def test_a_changed_pfd_no_longer_matches():
    changed = PFD.read_text().replace("xmn6 dn_latch fb dn_foot vss sg13_lv_nmos w=3u",
                                      "xmn6 dn_latch fb dn_foot vss sg13_lv_nmos w=4u")
    latch = [" ".join(words) for words in subcircuit(TSPC.read_text(), "pfd_fb_input")]
    assert latch != within(changed, "pfd", FB_NODES)
