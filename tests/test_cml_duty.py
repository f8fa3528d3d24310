import re
from pathlib import Path

import pytest

from waimea import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "cml.sp"
EDGE = 10e-12


def control_block():
    text = BENCH.read_text()
    start = text.index(".control")
    return text[start:text.index(".endc", start) + len(".endc")]


def source(name, node, duty, delay, level="0.5"):
    """A 0 to 1 V square wave at half the input frequency, high for duty of its period at the zero
    crossings against level (the mid-points of its edges), or a constant level."""
    if duty is None:
        return f"{name} {node} 0 {level}"
    return (f"{name} {node} 0 pulse(0 1 {{{delay}/fvco}} {EDGE} {EDGE} "
            f"{{{duty}*2/fvco - {EDGE}}} {{2/fvco}})")


def run(tmp_path, ip=None, inn=None, qp=None, qn=None):
    deck = "\n".join([
        "cml duty measure", ".param fvco=7.36e9",
        source("vip", "ip", ip, 0), source("vin", "in", inn, 0),
        source("vqp", "qp", qp, 0.5), source("vqn", "qn", qn, 0.5),
        control_block(), ".end", ""])
    _, _, text = spice.run(deck, tmp_path, "duty")
    values = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


# KNOWN DUTY

@pytest.mark.parametrize("duty_i, duty_q", [(0.40, 0.55), (0.55, 0.40)])
def test_each_output_at_both_frequencies(duty_i, duty_q, tmp_path):
    values = run(tmp_path, ip=duty_i, qp=duty_q)
    assert values["fvco_ghz"] == pytest.approx([7.36, 7.68])
    assert values["ratio"] == pytest.approx([2.0, 2.0], abs=1e-3)
    assert values["duty_i_pct"] == pytest.approx([100 * duty_i] * 2, abs=0.05)
    assert values["duty_q_pct"] == pytest.approx([100 * duty_q] * 2, abs=0.05)
    assert values["duty_pct"] == pytest.approx([100 * duty_i, 100 * duty_q] * 2, abs=0.05)


def test_high_time_is_taken_from_the_positive_line(tmp_path):
    # The pulse sits on the negative lines, so ip - in is high while they are low.
    values = run(tmp_path, inn=0.40, qn=0.45)
    assert values["duty_i_pct"] == pytest.approx([60.0, 60.0], abs=0.05)
    assert values["duty_q_pct"] == pytest.approx([55.0, 55.0], abs=0.05)


# NO OUTPUT

def test_output_that_never_crosses_fails(tmp_path):
    # ip and in both sit at 0.5 V while the Q pair toggles.
    with pytest.raises(spice.SimulationError, match="ri_first"):
        run(tmp_path, qp=0.5)


def test_missing_output_fails(tmp_path):
    deck_without_qn = "\n".join(["cml duty measure", ".param fvco=7.36e9", source("vip", "ip", 0.5, 0),
                                 source("vin", "in", None, 0), source("vqp", "qp", 0.5, 0.5),
                                 control_block(), ".end", ""])
    with pytest.raises(spice.SimulationError, match="dq=0"):
        spice.run(deck_without_qn, tmp_path, "duty")
