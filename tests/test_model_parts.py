import numpy as np
import pytest

from waimea import characterise, noise, spice
from waimea.measure import MeasurementError

# a fitted control input of the VCO at tt
INPUTS = {"c_direct": 5.9e-15, "r_direct": 1.4e9, "c_varactor": 2.3e-13, "c_couple": 1.0e-12, "r_bias": 650.0}


@pytest.fixture
def env(signoff_corner):
    return signoff_corner(1.2, "tt")


# DECKS WITHOUT THE PHASE BUFFERS

def captured_decks(monkeypatch):
    decks = {}

    def run(deck, folder, name):
        decks[name] = deck
        return {}, 1.0, ""
    monkeypatch.setattr(spice, "run", run)
    return decks


def test_bare_control_step_holds_no_buffer(env, monkeypatch):
    decks = captured_decks(monkeypatch)
    with pytest.raises(MeasurementError, match="missing"):
        characterise.control_path(env, 6, 0.537, buffers=False)
    assert set(decks) == {"model_control_stepped", "model_control_held"}
    for deck in decks.values():
        assert "cml2cmos" not in deck and "xdiv vdd 0 tp tn ip in qp qn ib_cml cml_div2" in deck
    assert "pwl(0 0.52700 3.50000e-09 0.52700 3.55000e-09 0.54700)" in decks["model_control_stepped"]
    assert "pwl(0 0.52700 3.50000e-09 0.52700 3.55000e-09 0.52700)" in decks["model_control_held"]


def test_vco_noise_decks_keep_the_buffers_by_default(env):
    with_buffers, _, _ = noise.isf_deck(env, 6, 0.537, 7.52e9)
    bare, _, _ = noise.isf_deck(env, 6, 0.537, 7.52e9, buffers=False)
    assert with_buffers.count("cml2cmos") == 6 and "cml2cmos" not in bare
    held = np.full((noise.HELD_PHASES, len(noise.HELD_NODES)), 0.6)
    assert "cml2cmos" in noise.held_noise_deck(env, 6, 0.537, held, 7.52e9)
    assert "cml2cmos" not in noise.held_noise_deck(env, 6, 0.537, held, 7.52e9, buffers=False)


# DIVIDER PROBE

def test_divider_probe_deck_holds_the_divider_path_alone(env, monkeypatch):
    decks = captured_decks(monkeypatch)
    with pytest.raises(MeasurementError, match="missing"):
        characterise.divider_probe(env, 6, 0.537)
    deck = decks["divider_probe"]
    for present in ("xhalf4 vdd vss fb_8 fb tspc_div2", "xbufdummy", "xpfd vdd vss ref fb", "xfbdiv",
                    "v(xpll.xhalf1.outb)=1.2", "tran 1p 6.500000e-09"):
        assert present in deck
    for absent in ("xrefbuf", "xrefdiv", " cp\n", "preset"):
        assert absent not in deck


def probe_waveforms(folder, feedback_edges):
    """A tank at 7.5 GHz, and each stage of the chain rising 20 ps after every rise of its input."""
    time = np.arange(0, 6e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * 7.5e9 * time)
    columns = [time, tank, (tank > 0) * 1.2, (tank <= 0) * 1.2]
    for stage in range(1, 5):
        columns.append(np.interp(time - 20e-12 * stage, time, columns[2], left=0.0))
    rises = time[1:][np.diff(columns[-1]) > 0]
    second = rises[rises < 5.3e-9][-1] + 20e-12
    feedback = np.zeros_like(time)
    for edge in (0.4e-9, second)[:feedback_edges]:
        feedback[(time >= edge) & (time < edge + 0.5e-9)] = 1.2
    columns.append(feedback)
    np.savetxt(folder / "divider_probe.txt", np.column_stack(columns), header="time " + "x " * 9, comments="")


@pytest.mark.parametrize("edges", [0, 1])
def test_divider_probe_without_a_settled_feedback_edge_fails(env, monkeypatch, edges):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: (probe_waveforms(folder, edges), 1.0, ""))
    with pytest.raises(MeasurementError, match="not two"):
        characterise.divider_probe(env, 6, 0.537)


def test_divider_probe_missing_output_fails(env, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ({}, 1.0, ""))
    with pytest.raises(MeasurementError, match="missing"):
        characterise.divider_probe(env, 6, 0.537)


def test_divider_probe_reads_the_delay_after_the_second_feedback_edge(env, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: (probe_waveforms(folder, 2), 1.0, ""))
    probe, cpu = characterise.divider_probe(env, 6, 0.537)
    assert probe["first_feedback"] == pytest.approx(0.4e-9, abs=2e-12) and cpu == 1.0
    assert probe["divider_delay"] == pytest.approx(100e-12, abs=3e-12)


# CHARGE CURVE WITH ONE ALIGNED CYCLE

def test_cycle_charges_with_one_aligned_cycle_follow_each_swept_cycle():
    offsets, period = characterise.CURVE_OFFSETS, characterise.PERIOD
    start = 0.2e-9 + period / 2
    cycles = 1 + len(offsets)
    time = np.linspace(0, start + (cycles + 1) * period, 200001)
    cycle = np.floor((time - start) / period + 0.5).astype(int)
    lags = np.array([0.0] + list(offsets) + [0.0, 0.0])
    current = lags[np.clip(cycle, 0, cycles + 1)] * 55e-6 / 1e-12
    charges = characterise.cycle_charges(time, current, warm=1, start=start)
    expected = np.asarray(offsets) * 55e-6 / 1e-12 * period
    assert charges[1:-1] == pytest.approx(expected[1:-1], rel=2e-3, abs=5e-17)
    # read with the bench's two aligned cycles, every charge is one cycle late
    late = characterise.cycle_charges(time, current, warm=2, start=start)
    assert late[:-1] == pytest.approx(expected[1:], rel=2e-3, abs=5e-17)


def test_curve_deck_with_one_aligned_cycle_starts_early(env):
    start = 0.2e-9 + characterise.PERIOD / 2
    deck = characterise.curve_deck(env, 14, 0.575, INPUTS, offsets=(-10e-12, 10e-12), warm=1, start=start)
    reference = next(line for line in deck.splitlines() if line.startswith("vref "))
    rises = [float(value) for value in reference.split()[5::8]]
    assert rises == pytest.approx([start, start + characterise.PERIOD + 10e-12, start + 2 * characterise.PERIOD],
                                  abs=1e-14)
    assert f"tran 2p {start + 2.5 * characterise.PERIOD:.6e}" in deck


def test_divider_probe_without_the_loop_subcircuit_fails(env, monkeypatch, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt other vdd vss\nxvco vdd vss tp tn vctrl vco\n.ends other\n")
    monkeypatch.setattr(characterise, "TOP", (characterise.TOP[0], top))
    with pytest.raises(MeasurementError, match="no whole waimea_pll"):
        characterise.divider_probe(env, 6, 0.537)
    top.write_text(".subckt waimea_pll vdd vss\nxvco vdd vss tp tn vctrl vco\n.ends waimea_pll\n")
    with pytest.raises(MeasurementError, match="no whole waimea_pll"):
        characterise.divider_probe(env, 6, 0.537)


# THE CHARGE CURVE'S CODE

def test_the_charge_curve_is_measured_at_the_middle_code_of_the_trim():
    from waimea.model_bench import curve_code
    assert curve_code([18, 19, 20, 21, 22]) == 20
    assert curve_code([22, 18, 21, 19, 20]) == 20
    assert curve_code([14, 13]) == 13 and curve_code([13, 14]) == 13
    assert curve_code([16]) == 16


def test_no_code_for_the_charge_curve_fails():
    from waimea.model_bench import curve_code
    with pytest.raises(MeasurementError):
        curve_code([])


def test_curve_deck_drives_the_loaded_filter(env):
    deck = characterise.curve_deck(env, 14, 0.575, INPUTS, offsets=(-10e-12, 10e-12))
    lines = deck.splitlines()
    assert "vprobe out cp_out 0" in lines
    assert "xlpf cp_out vctrl 0 lpf" in lines
    assert "cvaractor vctrl gate 2.3000e-13" in lines
    assert not any(line.startswith("vhold") for line in lines)
    assert "wrdata curve_14.txt i(vprobe)" in lines
    assert ".ic v(vctrl)=0.57500 v(cp_out)=0.57500 v(xlpf.zero)=0.57500" in lines


def test_curve_deck_without_a_whole_control_input_fails(env):
    partial = {key: value for key, value in INPUTS.items() if key != "r_bias"}
    with pytest.raises(MeasurementError, match="lacks r_bias"):
        characterise.curve_deck(env, 14, 0.575, partial)
