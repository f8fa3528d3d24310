import numpy as np
import pytest

from waimea import noise
from waimea.measure import MeasurementError

CARRIER = 3.76e9
GRID = noise.offsets()


# INTEGRATION

def test_flat_phase_noise_integrates_to_its_width():
    level = 1e-12
    density = np.full_like(GRID, level)
    expected = np.sqrt(level * (1e8 - 1e4)) / (2 * np.pi * CARRIER)
    assert noise.jitter_s(GRID, density, CARRIER) == pytest.approx(expected, rel=1e-6, abs=0)


def test_falling_phase_noise_integrates_in_closed_form():
    scale = 1e2      # rad^2 Hz, so S(1 MHz) = 1e-10 rad^2/Hz
    coarse = np.geomspace(1e3, 1e9, 7)
    density = scale / coarse ** 2
    expected = np.sqrt(scale * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * CARRIER)
    assert noise.jitter_s(coarse, density, CARRIER) == pytest.approx(expected, rel=1e-6, abs=0)


def test_single_sideband_is_half_the_phase_density():
    assert noise.single_sideband_dbc(2e-10) == pytest.approx(-100.0)


def test_one_over_f_piece_is_integrated_exactly():
    frequency = np.array([1e3, 1e9])
    assert noise.band_power(frequency, 1.0 / frequency, 1e4, 1e8) == pytest.approx(np.log(1e4), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e3, 1e8), (1e4, 1e9)])
def test_integration_outside_the_data_fails(low, high):
    with pytest.raises(MeasurementError):
        noise.integrated_phase(GRID, np.ones_like(GRID), low, high)


@pytest.mark.parametrize("density", [
    np.full(GRID.size, np.nan),
    -np.ones(GRID.size),
    np.ones(GRID.size - 1),
    np.zeros(GRID.size),
])
def test_garbled_phase_density_fails(density):
    with pytest.raises(MeasurementError):
        noise.jitter_s(GRID, density, CARRIER)


# LOOP SHAPING

def type_two_loop(crossover=3e6):
    return (crossover / GRID) ** 2 * np.exp(-1j * np.pi * 0.9)


def test_vco_noise_is_high_passed():
    shaping = noise.vco_shaping(type_two_loop())
    low = GRID[0]
    assert shaping[0] == pytest.approx((low / 3e6) ** 4, rel=0.01)
    assert shaping[-1] == pytest.approx(1.0, rel=0.01)


def test_reference_noise_is_low_passed_with_the_division():
    shaping = noise.reference_shaping(type_two_loop(), 32)
    assert shaping[0] == pytest.approx(32 ** 2, rel=1e-3)
    assert shaping[-1] == pytest.approx(32 ** 2 * (3e6 / GRID[-1]) ** 4, rel=0.01)


def test_output_is_six_db_below_the_vco():
    density = np.full_like(GRID, 1e-12)
    output = noise.output_phase_noise(GRID, np.zeros_like(GRID), 32, {"vco": density}, {})
    assert output["vco"] == pytest.approx(density / 4, rel=1e-6, abs=0)
    assert output["total"] == pytest.approx(density / 4, rel=1e-6, abs=0)


def test_detector_noise_reaches_the_output_with_half_the_division():
    density = np.full_like(GRID, 1e-16)
    loop = np.full(GRID.size, 1e6, dtype=complex)
    output = noise.output_phase_noise(GRID, loop, 32, {}, {"pump": density})
    assert output["pump"][0] == pytest.approx(1e-16 * 16 ** 2, rel=1e-5, abs=0)


def test_loop_gain_off_the_grid_fails():
    with pytest.raises(MeasurementError):
        noise.output_phase_noise(GRID, np.ones(5), 32, {"vco": np.ones_like(GRID)}, {})


# IMPULSE SENSITIVITY

FREQUENCY = 7.5e9
SENSITIVITY = 0.01       # rad of jump for a kick at the peak
OFFSET = 0.6             # rad, where the synthetic ISF peaks is pi/2 - OFFSET


def kicked_waveform(kicks, drift=1e15):
    time = np.arange(0, kicks[-1] + 1.2e-9, 0.5e-12)
    phase = 2 * np.pi * FREQUENCY * time + 2 * np.pi * drift * time ** 2
    for kick in kicks:
        cycle = np.mod(np.interp(kick, time, phase), 2 * np.pi)
        phase = phase + np.where(time > kick, SENSITIVITY * np.sin(cycle + OFFSET), 0.0)
    return time, np.sin(phase)


def test_isf_of_a_sine_pattern():
    kicks = noise.kick_schedule(FREQUENCY, count=20, start=1.5e-9, spacing=1.0e-9)
    time, signal = kicked_waveform(kicks)
    jumps, phases = noise.phase_steps(time, signal, kicks, 0.2e-9)
    assert jumps == pytest.approx(SENSITIVITY * np.sin(phases + OFFSET), abs=2e-5)
    charge = 1e-14
    qmax = 5e-13
    rms, mean = noise.isf_summary(phases, jumps, charge, qmax)
    assert rms == pytest.approx(SENSITIVITY * qmax / charge / np.sqrt(2), rel=0.02)
    assert abs(mean) < 0.01 * rms
    peak = noise.sensitivity_on(phases, jumps, charge, np.pi / 2 - OFFSET)
    trough = noise.sensitivity_on(phases, jumps, charge, 3 * np.pi / 2 - OFFSET)
    assert peak == pytest.approx(SENSITIVITY / charge, rel=0.02)
    assert trough == pytest.approx(-SENSITIVITY / charge, rel=0.02)


def ideal_tank(kicks, charge, amplitude=1.0, common=0.9):
    """Columns of the isf run of an LC tank kicked into tp: v(tp,tn) steps by dq / C_node at each kick.

    The amplitude is restored after each kick and the phase kept, as the
    oscillator's limiting does by the time the next kick comes. The tank
    starts half a kick step into its cycle, so that no kick lands on a zero
    crossing, which a sampled step would blur.
    """
    time = np.arange(0, kicks[-1] + 1.2e-9, 0.5e-12)
    omega = 2 * np.pi * FREQUENCY
    step = charge / noise.node_capacitance(FREQUENCY)
    tank = np.empty_like(time)
    bounds = np.concatenate([[0.0], kicks, [np.inf]])
    angle = np.pi / kicks.size
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        tank[inside] = amplitude * np.sin(omega * time[inside] + angle)
        if np.isfinite(stop):
            value = amplitude * np.sin(omega * stop + angle) + step
            slope = amplitude * np.cos(omega * stop + angle)
            angle = np.arctan2(value, slope) - omega * stop
    columns = {"time": time, "tank": tank, "tp": common + tank / 2, "tn": common - tank / 2}
    columns.update({node: np.full_like(time, 0.5) for node in noise.HELD_NODES[2:]})
    return columns


def test_isf_of_an_ideal_tank_is_a_sine_of_rms_one_over_root_two():
    kicks = noise.kick_schedule(FREQUENCY, count=20, start=1.5e-9, spacing=1.0e-9)
    amplitude = 1.0
    charge = 0.01 * noise.node_capacitance(FREQUENCY) * amplitude
    columns = ideal_tank(kicks, charge, amplitude)
    jumps, phases = noise.phase_steps(columns["time"], columns["tank"], kicks, 0.2e-9)
    _, measured_amplitude, period = noise.held_points(columns, kicks[0])
    assert measured_amplitude == pytest.approx(amplitude, rel=1e-3)
    measured = {"phases": phases, "jumps": jumps, "charge": charge, "amplitude": measured_amplitude,
                "frequency": 1 / period}
    figures = noise.isf_figures(measured)
    assert figures["isf_rms"] == pytest.approx(1 / np.sqrt(2), rel=0.02)
    assert abs(figures["isf_mean"]) < 0.01
    assert figures["kick_share_pct"] == pytest.approx(1.0, rel=1e-3)
    # A charge into tp at the rising zero crossing of v(tp,tn) advances the phase by dq / qmax.
    qmax = noise.charge_swing(FREQUENCY, amplitude)
    assert noise.sensitivity_on(phases, jumps, charge, 0.0) * qmax == pytest.approx(1.0, rel=0.02)
    assert noise.sensitivity_on(phases, jumps, charge, np.pi) * qmax == pytest.approx(-1.0, rel=0.02)


def test_charge_swing_of_no_amplitude_fails():
    with pytest.raises(MeasurementError):
        noise.charge_swing(FREQUENCY, 0.0)
    with pytest.raises(MeasurementError):
        noise.charge_swing(FREQUENCY, np.nan)


def test_kicks_cover_the_cycle():
    kicks = noise.kick_schedule(FREQUENCY, count=20, start=2.5e-9, spacing=1.0e-9)
    cycle = np.sort(np.mod(kicks * FREQUENCY, 1.0))
    assert cycle == pytest.approx(np.arange(20) / 20, abs=1e-6)
    assert np.all(np.diff(kicks) > 0.9e-9)


def test_isf_of_half_a_cycle_fails():
    phases = np.linspace(0, np.pi, 12)
    with pytest.raises(MeasurementError):
        noise.sensitivity_on(phases, np.ones(12), 1e-14, 0.0)


def test_isf_of_too_few_kicks_fails():
    with pytest.raises(MeasurementError):
        noise.sensitivity_on(np.linspace(0, 6, 4), np.ones(4), 1e-14, 0.0)


def test_kick_without_crossings_after_it_fails():
    kicks = noise.kick_schedule(FREQUENCY, count=8, start=1.5e-9, spacing=1.0e-9)
    time, signal = kicked_waveform(kicks)
    late = np.append(kicks[:-1], time[-1] - 0.1e-9)
    with pytest.raises(MeasurementError):
        noise.phase_steps(time, signal, late, 0.2e-9)


def test_flat_waveform_fails():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(MeasurementError):
        noise.phase_steps(time, np.ones_like(time), np.array([1e-9, 2e-9]), 0.2e-9)


# VCO PHASE NOISE

def test_white_noise_through_a_flat_isf():
    sensitivity = np.full(12, 1e12)
    white = np.full(12, 1e-21)
    total, white_part, flicker_part = noise.vco_phase_density(sensitivity, white, np.zeros((12, GRID.size)), GRID)
    assert white_part == pytest.approx(1e24 * 1e-21 / (2 * np.pi * GRID) ** 2, rel=1e-6, abs=0)
    assert np.all(flicker_part == 0)


def test_flicker_is_upconverted_by_the_mean_of_the_effective_isf():
    phases = noise.held_phases(12)
    flicker = np.full((12, GRID.size), 1e-20)
    odd = noise.vco_phase_density(1e12 * np.sin(phases), np.zeros(12), flicker, GRID)[2]
    assert np.max(odd * (2 * np.pi * GRID) ** 2) < 1e-20
    even = noise.vco_phase_density(1e12 * (0.3 + np.sin(phases)), np.zeros(12), flicker, GRID)[2]
    assert even == pytest.approx((0.3e12) ** 2 * 1e-20 / (2 * np.pi * GRID) ** 2, rel=1e-6, abs=0)


def test_flicker_is_scaled_to_the_carrier_floor():
    white = np.array([1e-21, 4e-21])
    low = np.array([[11.0, 2.0, 1.0], [3.0, 1.0, 1.0]])
    expected = np.array([[1e-20, 1e-21, 0.0], [8e-21, 0.0, 0.0]])
    assert noise.flicker_density(white, low) == pytest.approx(expected, rel=1e-6, abs=0)


def test_mismatched_held_noise_fails():
    with pytest.raises(MeasurementError):
        noise.vco_phase_density(np.ones(12), np.ones(11), np.zeros((12, GRID.size)), GRID)
    with pytest.raises(MeasurementError):
        noise.flicker_density(np.ones(3), np.ones((2, 4)))


# EDGES, PUMP AND CONTROL

def test_edge_noise_below_and_above_half_the_reference():
    frequency = np.geomspace(1e3, 1e10, 29)
    level = 1e-18          # V^2/Hz
    slew = 2e10            # V/s
    reference = 235e6
    density = noise.edge_phase_density(frequency, np.full_like(frequency, level), slew, reference, GRID)
    time_density = level / slew ** 2
    folded = time_density * (1e10 - reference / 2) / (reference / 2)
    assert density == pytest.approx((2 * np.pi * reference) ** 2 * (time_density + folded), rel=1e-6, abs=0)


def test_edge_noise_run_that_stops_short_fails():
    frequency = np.geomspace(1e3, 1e8, 21)
    with pytest.raises(MeasurementError):
        noise.edge_phase_density(frequency, np.ones_like(frequency), 1e10, 235e6, GRID)


# GATED SOURCES

RUN = np.geomspace(1e3, 1e10, 29)       # a .noise run at four points a decade
SHARE = 0.1


@pytest.mark.parametrize("white, coefficient", [(1e-22, 0.0), (0.0, 1e-16), (1e-22, 1e-16)])
def test_gated_white_scales_with_the_share_and_flicker_with_its_square(white, coefficient):
    # Flicker corner at 1 MHz in the mixed case, whose power-law interpolation between the run's points
    # costs a few parts in a thousand.
    gated = noise.gated_density(RUN, white + coefficient / RUN, SHARE, GRID)
    assert gated == pytest.approx(SHARE * white + SHARE ** 2 * coefficient / GRID, rel=5e-3, abs=0)


def test_white_floor_and_flicker_coefficient_are_fitted():
    white, coefficient = noise.white_and_flicker(RUN, 1e-22 + 1e-16 / RUN)
    assert white == pytest.approx(1e-22, rel=1e-6, abs=0)
    assert coefficient == pytest.approx(1e-16, rel=1e-6, abs=0)


def test_pump_noise_is_gated_and_divided_by_the_charge_a_radian():
    density = noise.pump_phase_density(RUN, 1e-22 + 1e-16 / RUN, 0.03, 1e-4, GRID)
    expected = (0.03 * 1e-22 + 0.03 ** 2 * 1e-16 / GRID) * (2 * np.pi / 1e-4) ** 2
    assert density == pytest.approx(expected, rel=5e-3, abs=0)
    with pytest.raises(MeasurementError):
        noise.pump_phase_density(RUN, np.full(RUN.size, 1e-22), 0.0, 1e-4, GRID)
    with pytest.raises(MeasurementError):
        noise.pump_phase_density(RUN, np.full(RUN.size, 1e-22), 0.03, 0.0, GRID)


def spiked(density, index=12, factor=10.0):
    density = density.copy()
    density[index] *= factor
    return density


@pytest.mark.parametrize("frequency, density", [
    (RUN, 1e-22 * RUN / 1e3),                          # rising: neither white nor flicker
    (RUN, 1e-22 * (1e3 / RUN) ** 2),                   # falling twice as steeply as flicker
    (RUN, spiked(np.full(RUN.size, 1e-22))),           # one point ten times off
    (RUN, np.where(RUN > 1e6, 0.0, 1e-22)),            # no floor
    (RUN, np.full(RUN.size, np.nan)),
    (RUN, -np.full(RUN.size, 1e-22)),
    (RUN, np.full(RUN.size - 1, 1e-22)),
    (RUN[RUN <= 1e7], np.full(np.count_nonzero(RUN <= 1e7), 1e-22)),   # stops short of the offsets
])
def test_unfittable_or_garbled_gated_noise_fails(frequency, density):
    with pytest.raises(MeasurementError):
        noise.gated_density(frequency, density, SHARE, GRID)


def test_control_noise_through_the_vco_gain():
    density = noise.control_phase_density(np.array([1e-16]), 4e8, np.array([1e6]))
    assert density[0] == pytest.approx(1e-16 * 400 ** 2, rel=1e-6, abs=0)


# WORST CASE

def test_worst_case_is_the_larger_jitter_in_either_order():
    small = {"band": 5, "jitter": {"total": 3e-13}}
    large = {"band": 6, "jitter": {"total": 4e-13}}
    assert noise.worst([small, large])["band"] == 6
    assert noise.worst([large, small])["band"] == 6
    with pytest.raises(MeasurementError):
        noise.worst([])


# NGSPICE OUTPUT

def test_noise_file_is_read_and_squared(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n")
    frequency, (density,) = noise.read_noise(path)
    assert frequency == pytest.approx([1e3, 1e4])
    assert density == pytest.approx([4e-18, 1e-18], rel=1e-6, abs=0)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path / "noise.txt")


@pytest.mark.parametrize("text", [
    "frequency onoise_spectrum\n1e3 2e-9\n",
    "frequency onoise_spectrum\n1e3 nan\n1e4 1e-9\n",
    "frequency onoise_spectrum\n1e4 2e-9\n1e3 1e-9\n",
    "frequency onoise_spectrum\n1e3 2e-9 4\n1e4 1e-9 5\n",
    "frequency onoise_spectrum\n1e3 two\n1e4 1e-9\n",
])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        noise.read_noise(path)


# PLOT INPUT

def test_plot_of_a_missing_or_short_run_fails(tmp_path):
    from waimea import noise_plot

    with pytest.raises(MeasurementError):
        noise_plot.load(tmp_path / "phase_noise_tt.json")
    path = tmp_path / "phase_noise_tt.json"
    path.write_text('{"corner": "tt", "run": "r", "commit": "c", "offset_hz": [1, 2], "jitter_ps": {}, '
                    '"output_dbc": {"total": [1]}}')
    with pytest.raises(MeasurementError):
        noise_plot.load(path)


def test_output_buffer_noise_passes_unshaped():
    density = np.full_like(GRID, 1e-15)
    loop = np.full(GRID.size, 1e6, dtype=complex)
    output = noise.output_phase_noise(GRID, loop, 32, {}, {}, {"output buffer": density})
    assert output["output buffer"] == pytest.approx(density, rel=1e-6, abs=0)


def test_edge_sources_keep_their_chains_apart():
    frequency = np.geomspace(1e3, 1e10, 29)
    flat = np.full_like(frequency, 1e-18)
    entries = [{"stage": noise.Stage(chain, path, "node", "rise", ["input"]), "slew": 2e10,
                "frequency": frequency, "density": flat}
               for chain, path in (("reference", "pfd"), ("feedback", "pfd"), ("output", "output buffer"))]
    detector = noise.edge_sources(entries, 235e6, GRID)
    single = noise.edge_phase_density(frequency, flat, 2e10, 235e6, GRID)
    assert set(detector) == {"pfd"}
    assert detector["pfd"] == pytest.approx(2 * single, rel=1e-6, abs=0)
    beyond = noise.edge_sources(entries, 3.76e9, GRID, chains=("output",))
    assert set(beyond) == {"output buffer"}
