import re

import numpy as np
import pytest

from waimea import pump
from waimea.tuning import buffer_input
from waimea.measure import MeasurementError

VDD = 1.2
PERIOD = pump.PERIOD


def constants():
    # The known answers below are worked with K = 640, whatever the design value.
    return dict(pump.package_constants(), K_DEFAULT=640)


# PACKAGE CONSTANTS

def test_package_constants_are_read():
    values = constants()
    assert 0 < values["K_DEFAULT"] < 1024
    assert (values["ICP_MIN"], values["ICP_MAX"]) == (1, 31)
    assert values["GAIN_WINDOW"] == 1536


def test_missing_package_fails(tmp_path):
    with pytest.raises(MeasurementError):
        pump.package_constants(tmp_path / "waimea_pkg.sv")


def test_garbled_localparam_fails(tmp_path):
    path = tmp_path / "waimea_pkg.sv"
    path.write_text(re.sub(r"K_DEFAULT = \d+;", "K_DEFAULT = 6x0;", pump.PACKAGE.read_text()))
    with pytest.raises(MeasurementError):
        pump.package_constants(path)


def test_package_without_a_trim_constant_fails(tmp_path):
    path = tmp_path / "waimea_pkg.sv"
    path.write_text(pump.PACKAGE.read_text().replace("ICP_MAX", "ICP_TOP"))
    with pytest.raises(MeasurementError):
        pump.package_constants(path)


# COUNTS AND TRIM

def test_count_at_the_target_is_the_window():
    assert pump.window_count(32 * 235e6, 1536) == 1536
    assert pump.window_count(2 * 32 * 235e6, 1536) == 3072
    assert pump.window_count(32 * 235e6 * (1 + 10.5 / 1536), 1536) == 1546


@pytest.mark.parametrize("low, high, code", [
    (1520, 1552, 20),   # 640 / 32
    (1520, 1551, 21),   # 20.6 rounds up
    (1500, 1580, 8),    # exactly 8
    (1500, 2780, 1),    # 0.5 rounds half up to 1
    (1500, 3500, 1),    # 0.32 is clamped to the smallest code
    (1530, 1540, 31),   # 64 is clamped to the largest code
])
def test_trim_code(low, high, code):
    assert pump.trim_code(low, high, constants()) == code


def test_half_rounds_up():
    values = dict(constants(), K_DEFAULT=10)
    assert pump.trim_code(100, 104, values) == 3


@pytest.mark.parametrize("low, high", [(1540, 1540), (1550, 1530)])
def test_gain_that_does_not_rise_fails(low, high):
    with pytest.raises(MeasurementError):
        pump.trim_code(low, high, constants())


# BAND CHOICE

LEVELS = {"low": 0.35, "middle": 0.575, "high": 0.8}


def tuning(top=8.2e9, step=85e6, gain=350e6):
    def measure(points):
        return [top - step * band + gain * (LEVELS[level] - 0.575) for band, level in points]
    return measure


def test_band_nearest_the_target_is_chosen():
    # Band 8 sits at 7.52 GHz in the middle, so its lock point is exactly mid-span.
    chosen = pump.choose_band(tuning(top=7.52e9 + 8 * 85e6), constants())
    assert chosen["band"] == 8
    assert chosen["position"] == pytest.approx(0.5, abs=0.02)
    # 7.44125 and 7.59875 GHz count 1519.9 and 1552.1, read as 1519 and 1552; 640 / 33 is 19.4.
    assert chosen["counts"] == (1519, 1552)
    assert chosen["code"] == 19


def test_lock_point_near_an_end_moves_one_band():
    # The search keeps band 8, 70 MHz fast at mid-span, which puts the lock point at 0.06;
    # band 9 holds it at 0.6.
    chosen = pump.choose_band(tuning(top=7.59e9 + 8 * 85e6), constants())
    assert chosen["band"] == 9
    assert 0.2 <= chosen["position"] <= 0.8


def test_code_follows_the_inverse_of_the_gain():
    strong = pump.choose_band(tuning(top=7.52e9 + 8 * 85e6, gain=700e6), constants())
    weak = pump.choose_band(tuning(top=7.52e9 + 8 * 85e6, gain=175e6), constants())
    assert strong["code"] == 10
    assert weak["code"] == 31  # 40 is clamped


def test_target_beyond_every_band_fails():
    with pytest.raises(MeasurementError):
        pump.choose_band(tuning(top=7.2e9), constants())


# ONE POINT

def trapezoid(time, rises, widths, edge=10e-12):
    """Pulses rising at vdd/2 at each time in rises, each as wide as given at vdd/2."""
    signal = np.zeros(time.size)
    for rise, width in zip(rises, widths):
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((time - rise - width) / edge + 0.5, 0.0, 1.0)
        signal = np.maximum(signal, up - down)
    return VDD * signal


def point(lag, up_current=100e-6, down_current=100e-6, overlap=120e-12, ripple=50e-6, cycles=pump.CYCLES,
          alternate=0.0, lost=None):
    """A detector and pump in which the later edge ends both pulses after the overlap."""
    time = np.arange(0.0, pump.FIRST_EDGE + (cycles - 0.5) * PERIOD + 0.3e-9, 1e-12)
    references = pump.FIRST_EDGE + PERIOD * np.arange(cycles)
    feedbacks = references + lag + alternate * (-1.0) ** np.arange(cycles)
    if lost is not None:
        feedbacks[lost] += PERIOD / 2
    ends = np.maximum(references, feedbacks) + overlap
    up = trapezoid(time, references, ends - references)
    down = trapezoid(time, feedbacks, ends - feedbacks)
    current = (up_current * up - down_current * down) / VDD
    vctrl = 0.575 + 1e3 * time + ripple * np.sin(2 * np.pi * pump.REFERENCE * time + 0.3)
    return {"time": time, "ref": trapezoid(time, references, np.full(cycles, PERIOD / 2)),
            "fb": trapezoid(time, feedbacks, np.full(cycles, PERIOD / 2)), "up": up, "dn": down,
            "vctrl": vctrl, "current": current, "dump": np.full(time.size, 0.577),
            "filter": np.full(time.size, 0.575), "up_bias": np.full(time.size, 0.7)}


def test_lagging_feedback_reads_positive_and_charges_up():
    result = pump.judge_run(point(30e-12), VDD)
    assert result["offset"] == pytest.approx(30e-12, abs=0.1e-12)
    assert result["charge"] == pytest.approx(100e-6 * 30e-12, rel=0.01)
    assert result["width_up"] == pytest.approx(150e-12, abs=0.2e-12)
    assert result["width_down"] == pytest.approx(120e-12, abs=0.2e-12)
    assert result["dump_error"] == pytest.approx(2e-3)


def test_leading_feedback_reads_negative_and_charges_down():
    result = pump.judge_run(point(-30e-12), VDD)
    assert result["offset"] == pytest.approx(-30e-12, abs=0.1e-12)
    assert result["charge"] == pytest.approx(-100e-6 * 30e-12, rel=0.01)


def test_mismatch_charges_with_coincident_edges():
    result = pump.judge_run(point(0.0, up_current=105e-6), VDD)
    assert result["charge"] == pytest.approx(5e-6 * 120e-12, rel=0.02)


def test_ripple_of_the_control_is_its_fundamental():
    assert pump.judge_run(point(0.0), VDD)["ripple"] == pytest.approx(50e-6, rel=0.01)
    assert pump.judge_run(point(0.0, ripple=100e-6), VDD)["ripple"] == pytest.approx(100e-6, rel=0.01)


def test_alternate_edges_of_the_dividers_average_out():
    result = pump.judge_run(point(10e-12, alternate=1.5e-12), VDD)
    assert result["offset"] == pytest.approx(10e-12, abs=0.1e-12)


def test_lost_feedback_edge_fails():
    with pytest.raises(MeasurementError):
        pump.judge_run(point(10e-12, lost=pump.CYCLES - 2), VDD)


def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError):
        pump.judge_run(point(0.0, cycles=pump.CYCLES - 1), VDD)


def test_pulse_that_never_falls_fails():
    time = np.arange(0.0, 2e-9, 1e-12)
    signal = trapezoid(time, [1e-9], [5e-9])
    with pytest.raises(MeasurementError):
        pump.pulse_widths(time, signal, VDD / 2, 0.0, 2e-9)


def test_charge_per_cycle_of_a_steady_current():
    time = np.linspace(0.0, 10 * PERIOD, 1001)
    assert pump.charge_per_cycle(time, np.full(time.size, 2e-6), PERIOD, 4) == pytest.approx(2e-6 * PERIOD)
    with pytest.raises(MeasurementError):
        pump.charge_per_cycle(time, np.full(time.size, 2e-6), 8 * PERIOD, 4)


@pytest.mark.parametrize("phase", [0.0, 0.3, np.pi / 2, 2.0])
def test_fundamental_over_two_periods_is_not_taken_by_a_ramp(phase):
    time = np.linspace(0.0, 3 * PERIOD, 3001)
    omega = 2 * np.pi * pump.REFERENCE
    signal = 0.575 + 2e4 * time + 50e-6 * np.sin(omega * time + phase) + 20e-6 * np.sin(omega * time / 2)
    assert pump.fundamental(time, signal, pump.REFERENCE, 0.5 * PERIOD, 2.5 * PERIOD) == \
        pytest.approx(50e-6, rel=0.002)
    assert pump.fundamental(time, 2 * signal, pump.REFERENCE, 0.5 * PERIOD, 2.5 * PERIOD) == \
        pytest.approx(100e-6, rel=0.002)


def test_window_of_broken_periods_fails():
    time = np.linspace(0.0, 10 * PERIOD, 10001)
    with pytest.raises(MeasurementError):
        pump.fundamental(time, np.sin(2 * np.pi * pump.REFERENCE * time), pump.REFERENCE, 0.0, 2.5 * PERIOD)


# RESULT FILES

def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        pump.read_run(tmp_path / "pump_0v575_0.txt")


def test_run_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "pump_0v575_0.txt"
    np.savetxt(path, np.zeros((200, 9)), header="time a b c d e f g h", comments="")
    with pytest.raises(MeasurementError):
        pump.read_run(path)


# ZERO-CHARGE SEARCH

def charge_curve(root, slope=0.1e-15 / 1e-12, skew=7e-12, bend=0.0):
    """A measured point at each requested offset.

    The first point lands skew away from its request, as before the feedback
    path is calibrated, and later ones within 0.03 ps.
    """
    calls = []

    def evaluate(offset):
        real = offset + (0.03e-12 if calls else skew)
        calls.append(real)
        shifted = real - root
        return {"offset": real, "charge": slope * shifted + bend * shifted ** 2 / 1e-12 * slope}
    return evaluate, calls


def test_zero_of_a_straight_curve_is_found():
    evaluate, calls = charge_curve(-23e-12)
    root, points = pump.find_zero(evaluate, 20e-12, 0.0)
    assert root == pytest.approx(-23e-12, abs=0.01e-12)
    assert len(points) == 3


def test_zero_of_a_bent_curve_is_found():
    evaluate, _ = charge_curve(31e-12, bend=0.01)
    root, points = pump.find_zero(evaluate, 20e-12, 0.0)
    assert root == pytest.approx(31e-12, abs=pump.OFFSET_TOLERANCE)
    assert abs(points[-1]["offset"] - 31e-12) <= 2 * pump.OFFSET_TOLERANCE


def test_falling_charge_fails():
    evaluate, _ = charge_curve(10e-12, slope=-0.1e-15 / 1e-12)
    with pytest.raises(MeasurementError):
        pump.find_zero(evaluate, 20e-12, 0.0)


def test_flat_charge_fails():
    with pytest.raises(MeasurementError):
        pump.find_zero(lambda offset: {"offset": offset, "charge": 1e-15}, 20e-12, 0.0)


def test_search_that_does_not_settle_fails():
    evaluate, _ = charge_curve(10e-12, bend=2.0)
    with pytest.raises(MeasurementError):
        pump.find_zero(evaluate, 200e-12, -200e-12, limit=3)


def test_search_from_one_point_takes_two_runs_when_the_slope_is_known():
    # The first run lands 7 ps off its request at -12 ps; the DC slope puts the second on the root.
    evaluate, calls = charge_curve(-19e-12, slope=70e-6)
    root, points = pump.find_zero(evaluate, -12e-12, slope=70e-6)
    assert root == pytest.approx(-19e-12, abs=0.05e-12)
    assert len(points) == 2
    assert calls[1] == pytest.approx(-19e-12 + 0.03e-12, abs=1e-15)


def test_search_from_one_point_with_a_wrong_slope_runs_on():
    # A slope guessed twice too high puts the second run at -12 ps, halfway from -5 ps; the secant
    # then finds the root.
    evaluate, _ = charge_curve(-19e-12, slope=70e-6)
    root, points = pump.find_zero(evaluate, -12e-12, slope=140e-6)
    assert root == pytest.approx(-19e-12, abs=pump.OFFSET_TOLERANCE)
    assert len(points) == 3
    assert points[1]["offset"] == pytest.approx(-12e-12, abs=0.1e-12)


def test_search_for_a_root_above_the_first_point():
    evaluate, _ = charge_curve(9e-12, slope=70e-6, skew=-3e-12)
    root, _ = pump.find_zero(evaluate, 2e-12, slope=66e-6)
    assert root == pytest.approx(9e-12, abs=pump.OFFSET_TOLERANCE)


@pytest.mark.parametrize("slope", [None, 0.0, -70e-6, float("nan")])
def test_search_from_one_point_without_a_rising_slope_fails(slope):
    evaluate, calls = charge_curve(-19e-12, slope=70e-6)
    with pytest.raises(MeasurementError):
        pump.find_zero(evaluate, -12e-12, slope=slope)
    assert not calls


def test_dc_current_is_the_mean_of_up_and_down():
    currents = {"i_up_0v350_ua": 67.5, "i_dn_0v350_ua": 66.5, "i_up_0v800_ua": 80.0, "i_dn_0v800_ua": 70.0}
    assert pump.dc_current(currents, 0.35) == pytest.approx(67e-6)
    assert pump.dc_current(currents, 0.8) == pytest.approx(75e-6)


def test_dc_current_of_an_unmeasured_control_fails():
    with pytest.raises(MeasurementError):
        pump.dc_current({"i_up_0v350_ua": 67.5}, 0.35)


# SPUR AND WORST

def test_spur_of_a_known_fm_tone():
    # An output at 3.76 GHz modulated at the reference by 175 MHz/V times 2 mV.
    gain, ripple, reference = 175e6, 2e-3, 235e6
    rate = 64 * reference
    time = np.arange(4096 * 16) / rate
    index = gain * ripple / reference
    carrier = 16 * reference
    signal = np.cos(2 * np.pi * carrier * time + index * np.sin(2 * np.pi * reference * time))
    spectrum = np.abs(np.fft.rfft(signal))
    bins = np.fft.rfftfreq(time.size, 1 / rate)
    measured = 20 * np.log10(spectrum[np.argmin(np.abs(bins - carrier - reference))]
                             / spectrum[np.argmin(np.abs(bins - carrier))])
    assert pump.spur_dbc(ripple, gain, reference) == pytest.approx(measured, abs=0.05)
    assert pump.spur_dbc(ripple, gain, reference) == pytest.approx(-62.56, abs=0.01)
    assert pump.spur_dbc(ripple, 2 * gain, reference) == pytest.approx(-62.56 + 6.02, abs=0.01)


def test_spur_without_ripple_fails():
    with pytest.raises(MeasurementError):
        pump.spur_dbc(0.0, 175e6)


@pytest.mark.parametrize("values", [[-31.0, 12.0, 5.0], [12.0, 5.0, -31.0]])
def test_worst_offset_keeps_its_sign(values):
    assert pump.worst_magnitude(values) == -31.0


@pytest.mark.parametrize("values", [[40.0, -12.0], [-12.0, 40.0]])
def test_worst_positive_offset(values):
    assert pump.worst_magnitude(values) == 40.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasurementError):
        pump.worst_magnitude(values)


# DECKS

def test_deck_sets_band_code_and_start_level():
    class Env:
        vdd = 1.2

        def preamble(self, *includes):
            return "* models"

    deck = pump.pump_deck(Env(), 9, 21, 0.35, 1.1e-9, 30e-9, "pump_test")
    assert deck.splitlines()[0].startswith("waimea-clock pump")
    for bit, level in enumerate((1.2, 0.0, 1.2, 0.0, 1.2)):
        assert f"vicp{bit} icp{bit}_src 0 {level}" in deck
    for bit, level in enumerate((1.2, 0.0, 0.0, 1.2)):
        assert f"vband{bit} band{bit}_src 0 {level}" in deck
    assert "v(vctrl)=0.35000" in deck
    assert "pulse(0 1.2 1.100000e-09" in deck
    assert "xvco vdd 0 tp tn vctrl vco_control" in deck
    assert "xpreset vdd 0 vctrl preset_gates" in deck
    assert "xrefdiv vdd 0 ref clk div4" in deck and "xfbdiv vdd 0 fb fb_clk div4" in deck
    assert " vco\n" not in deck and " preset\n" not in deck
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("x")]
    assert instances.index("xcp") < instances.index("xpreset") and instances.index("xcp") < instances.index("xvco")


def test_vco_harness_loads_the_divider_with_six_input_stages():
    class Env:
        vdd = 1.2

        def preamble(self, *includes):
            return "* models"

    deck = pump.vco_harness(Env())
    assert deck.splitlines()[0].startswith("waimea-clock pump")
    instances = [line.split() for line in deck.splitlines() if line.startswith("xbuf")]
    assert sorted(words[3:5] for words in instances) == sorted(
        [["ip", "in"], ["qp", "qn"], ["in", "ip"], ["qn", "qp"], ["ip", "in"], ["qp", "qn"]])
    assert " cml2cmos\n" not in deck + "\n"
    assert "100f" not in deck
    assert ".subckt cml2cmos_input vdd vss inp inn" in deck
    assert "xdiv vdd 0 tp tn ip in qp qn ib_cml cml_div2" in deck
    assert "v(tp)=0.6500 v(tn)=0.5500" in deck


@pytest.mark.parametrize("values", [[-101.0, -96.5, -99.0], [-96.5, -99.0, -101.0]])
def test_worst_spur_is_the_highest(values):
    assert pump.worst_spur(values) == -96.5


def test_worst_spur_of_nothing_fails():
    with pytest.raises(MeasurementError):
        pump.worst_spur([])


# BUFFER INPUT STAGES
def test_buffer_input_holds_the_input_pair_and_second_stage_only():
    text = buffer_input()
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names[:2] == ["xmin", "xmip"]
    assert {"xm2n", "xm2p", "xrt", "xrt2"} <= set(names)
    assert len(names) == 16
    assert "cap_cmim" not in text and "sg13_lv_pmos" not in text
    assert "xmin amp_n inp tail vss sg13_lv_nmos w=5u l=0.13u ng=2" in text


def test_buffer_input_follows_the_buffer_file(tmp_path):
    source = (pump.ROOT / "circuit" / "cml2cmos.sp").read_text()
    changed = tmp_path / "cml2cmos.sp"
    changed.write_text(source.replace("xmin amp_n inp tail vss sg13_lv_nmos w=5u", "xmin amp_n inp tail vss sg13_lv_nmos w=7u"))
    assert "w=7u" in buffer_input(changed)


def test_buffer_input_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasurementError):
        buffer_input(tmp_path / "absent.sp")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".subckt cml2cmos vdd vss inp inn out\nxmin amp_n inp tail sg13_lv_nmos w=5u\n.ends\n")
    with pytest.raises(MeasurementError):
        buffer_input(garbled)


# PARTS OF THE LOCK RUNS
def test_vco_control_holds_the_tank_side_and_varactors_only():
    text = pump.vco_control()
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_control vdd vss tp tn vctrl" and lines[-1] == ".ends vco_control"
    names = {line.split()[0] for line in lines[1:-1]}
    assert names == {"xmn1", "xmn2", "xcvp", "xcvn", "xrvp", "xrvn", "xvhp", "xvhn", "xvlp", "xvln", "xcf1", "xcf2"}
    assert "xvhp varp vctrl varp varp sg13_hv_pmos w=58u l=0.4u ng=8 rfmode=1" in text


def test_vco_control_follows_the_vco_file(tmp_path):
    source = (pump.ROOT / "circuit" / "vco.sp").read_text()
    changed = tmp_path / "vco.sp"
    changed.write_text(source.replace("xvhp varp vctrl varp varp sg13_hv_pmos w=58u",
                                      "xvhp varp vctrl varp varp sg13_hv_pmos w=62u"))
    assert "w=62u" in pump.vco_control(changed)


def test_preset_gates_are_off_at_code_zero():
    text = pump.preset_gates()
    devices = [line.split() for line in text.splitlines()[1:-1]]
    assert sorted(words[0] for words in devices) == ["xmthn", "xmthp", "xmtln", "xmtlp", "xmtmn", "xmtmp"]
    for words in devices:
        gate = "vss" if words[5] == "sg13_lv_nmos" else "vdd"
        assert words[1:5] == ["vdd", gate, "vctrl", gate]


@pytest.mark.parametrize("part", [pump.vco_control, pump.preset_gates])
def test_parts_fail_on_a_missing_garbled_or_emptied_file(part, tmp_path):
    with pytest.raises(MeasurementError):
        part(tmp_path / "absent.sp")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".subckt x vdd vss vctrl\nxm1 vctrl vdd sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(MeasurementError):
        part(garbled)
    emptied = tmp_path / "emptied.sp"
    emptied.write_text(".subckt x vdd vss vctrl\nxw1 vctrl vss cparasitic c=5f\n.ends\n")
    with pytest.raises(MeasurementError):
        part(emptied)


def test_preset_levels_deck_keeps_the_whole_preset(tmp_path, monkeypatch):
    class Env:
        vdd = 1.2
        folder = tmp_path

        def preamble(self, *includes):
            return "* models"

    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return {}, 0.0, ""

    monkeypatch.setattr(pump.spice, "run", run)
    with pytest.raises(MeasurementError):
        pump.preset_levels(Env())
    assert "xpreset vdd 0 sel0 sel1 vctrl preset" in decks[0]
    assert "preset_gates" not in decks[0]
