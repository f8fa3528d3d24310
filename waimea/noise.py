"""Phase noise and jitter of the locked loop, an estimate from the VCO's ISF and .noise at held bias points."""
import numpy as np

from . import spice, tuning
from .measure import MeasurementError, crossings

OFFSET_LOW = 1e4
OFFSET_HIGH = 1e8
OFFSET_POINTS = 241
NOISE_START = 1e3
NOISE_STOP = 1e10
NOISE_POINTS_PER_DECADE = 4


# INTEGRATION

def offsets(low=OFFSET_LOW, high=OFFSET_HIGH, points=OFFSET_POINTS):
    return np.geomspace(low, high, points)


def checked_spectrum(frequency, density, name="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError(f"{name}: frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError(f"{name} holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasurementError(f"{name} holds a negative density")
    return frequency, density


def band_power(frequency, density, low, high):
    """Integral of a one-sided density from low to high, taken as a power law between its points.

    Each piece is integrated exactly whatever its slope, so a coarse grid of a
    steep spectrum loses nothing.
    """
    frequency, density = checked_spectrum(frequency, density)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the density does not cover {low:g} to {high:g} Hz")
    if np.any(density <= 0):
        raise MeasurementError("the density must be positive to integrate on a log scale")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(total)


def integrated_phase(frequency, phase_density, low=OFFSET_LOW, high=OFFSET_HIGH):
    """Rms phase in rad of a one-sided phase density (rad^2/Hz), from low to high."""
    return float(np.sqrt(band_power(frequency, phase_density, low, high)))


def jitter_s(frequency, phase_density, carrier_hz, low=OFFSET_LOW, high=OFFSET_HIGH):
    """Rms time jitter of a carrier from its one-sided phase density."""
    if not carrier_hz > 0:
        raise MeasurementError("the carrier frequency must be positive")
    return integrated_phase(frequency, phase_density, low, high) / (2 * np.pi * carrier_hz)


def single_sideband_dbc(phase_density):
    """L(df) in dBc/Hz of a one-sided phase density in rad^2/Hz (small angles)."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# LOOP SHAPING

def vco_shaping(loop):
    """|1/(1+G)|^2: the loop high-passes the VCO's own noise."""
    loop = np.asarray(loop, dtype=complex)
    return np.abs(1 / (1 + loop)) ** 2


def reference_shaping(loop, division):
    """|N G/(1+G)|^2: phase noise at the detector reaches the VCO low-passed and multiplied by N."""
    loop = np.asarray(loop, dtype=complex)
    if not division > 0:
        raise MeasurementError("the division ratio must be positive")
    return np.abs(division * loop / (1 + loop)) ** 2


# IMPULSE SENSITIVITY

def phase_steps(time, signal, kicks, settle, guard=0.0):
    """Phase jump (rad) and cycle phase (rad, 0 at a rising zero crossing) of each kick.

    Every zero crossing between the previous kick's settling and the next kick is
    fitted by one phase trajectory with a slow drift (quadratic in time) and a
    jump at the kick, so the jump is taken against the unkicked projection. A
    separate offset for falling crossings absorbs any unevenness of the two
    half cycles. Crossings within settle after a kick are left out, because
    the amplitude disturbance moves the phase until it has decayed.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("the kicks must be two or more rising times")
    rises = crossings(time, signal, 0.0, "rise")
    falls = crossings(time, signal, 0.0, "fall")
    if rises.size < 4 or falls.size < 4:
        raise MeasurementError("the waveform holds too few zero crossings for an ISF")
    edges = np.concatenate([rises, falls])
    odd = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(edges)
    edges, odd = edges[order], odd[order]
    if np.any(np.diff(odd) == 0):
        raise MeasurementError("rising and falling zero crossings do not alternate")
    counts = (np.arange(edges.size) + odd[0]) * np.pi

    jumps, phases = [], []
    # The first kick gets a window as long as the others, to keep the start-up out of it.
    bounds = np.concatenate([[2 * kicks[0] - kicks[1]], kicks, [time[-1] + guard]])
    for index, kick in enumerate(kicks):
        start = bounds[index] + settle
        stop = bounds[index + 2] - guard
        before = (edges >= start) & (edges < kick - guard)
        after = (edges > kick + settle) & (edges < stop)
        if np.count_nonzero(before) < 6 or np.count_nonzero(after) < 6:
            raise MeasurementError(f"too few zero crossings around the kick at {kick * 1e9:.3f} ns")
        chosen = before | after
        lag = edges[chosen] - kick
        scale = np.ptp(lag)
        matrix = np.stack([np.ones_like(lag), after[chosen].astype(float), lag / scale, (lag / scale) ** 2,
                           odd[chosen]], axis=1)
        solution, *_ = np.linalg.lstsq(matrix, counts[chosen], rcond=None)
        jumps.append(solution[1])
        phases.append(np.mod(solution[0], 2 * np.pi))
    return np.array(jumps), np.array(phases)


def sensitivity_on(phases, jumps, charge, at):
    """Phase per unit charge (rad/C) at the cycle phases `at`, linear between kicks around the cycle."""
    phases = np.asarray(phases, dtype=float)
    jumps = np.asarray(jumps, dtype=float)
    if phases.shape != jumps.shape or phases.size < 8:
        raise MeasurementError("an ISF needs eight or more kicks")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(jumps))):
        raise MeasurementError("the kicks' phases or jumps are not numbers")
    if not charge != 0:
        raise MeasurementError("the kick charge must not be zero")
    order = np.argsort(np.mod(phases, 2 * np.pi))
    x = np.mod(phases, 2 * np.pi)[order]
    widest = np.max(np.diff(np.concatenate([x, [x[0] + 2 * np.pi]])))
    if widest > np.pi / 2:
        raise MeasurementError(f"the kicks leave {np.degrees(widest):.0f} deg of the cycle uncovered")
    y = jumps[order] / charge
    return np.interp(np.mod(at, 2 * np.pi), x, y, period=2 * np.pi)


def isf_summary(phases, jumps, charge, qmax, points=64):
    """Rms and mean of Gamma(x) = dphi qmax / dq over the cycle, qmax as charge_swing gives it."""
    grid = np.linspace(0, 2 * np.pi, points, endpoint=False)
    gamma = sensitivity_on(phases, jumps, charge, grid) * qmax
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def vco_phase_density(sensitivity, white, flicker, frequency):
    """Free VCO phase density (rad^2/Hz, one-sided) from the ISF and the held bias points' noise.

    sensitivity is dphi/dq (rad/C) at each held phase, white the current density
    (A^2/Hz) into the node there, and flicker[k] the density left above the white
    floor at frequency[k] for each phase (rows are phases). Each phase's noise
    scales the ISF (the effective ISF Gamma alpha): its rms over the cycle carries
    the white noise, its mean the flicker upconversion.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if sensitivity.ndim != 1 or white.shape != sensitivity.shape or flicker.shape != (sensitivity.size,
                                                                                       frequency.size):
        raise MeasurementError("the ISF and the noise at the held phases do not match in shape")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("a noise density is negative")
    omega = 2 * np.pi * frequency
    white_part = np.mean(sensitivity ** 2 * white) / omega ** 2
    flicker_part = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2 / omega ** 2
    return white_part + flicker_part, white_part, flicker_part


# EDGE CIRCUITS

def edge_phase_density(frequency, voltage_density, slew, reference_hz, grid):
    """Phase density (rad^2/Hz) at the detector of an edge that passes a noisy node once a reference cycle.

    The output noise at the held switching point over the edge's slew is taken
    as time jitter. Below half the reference the density passes as it is, and
    the part above folds into 0 to f_ref/2, where it spreads evenly.
    """
    frequency, voltage_density = checked_spectrum(frequency, voltage_density, "edge noise")
    if not slew > 0 or not reference_hz > 0:
        raise MeasurementError("the edge's slew and the reference frequency must be positive")
    time_density = voltage_density / slew ** 2
    nyquist = reference_hz / 2
    if frequency[-1] <= nyquist or frequency[0] >= np.min(grid):
        raise MeasurementError("the edge noise run must reach below the offsets and above half the reference")
    folded = band_power(frequency, np.maximum(time_density, 1e-300), nyquist, frequency[-1]) / nyquist
    inside = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(time_density, 1e-300))))
    return (2 * np.pi * reference_hz) ** 2 * (inside + folded)


def control_phase_density(voltage_density, gain_hz_per_v, frequency):
    """Free-running VCO phase density (rad^2/Hz) from noise on vctrl."""
    return np.asarray(voltage_density, dtype=float) * (gain_hz_per_v / np.asarray(frequency, dtype=float)) ** 2


# GATED SOURCES

FLICKER_FIT_RATIO = 1.5     # white plus 1/f must lie within this factor of every measured point


def white_and_flicker(frequency, density, low=OFFSET_LOW, high=OFFSET_HIGH):
    """White floor S_w (A^2/Hz) and flicker coefficient K (A^2) of S(f) = S_w + K / f, fitted from low to high.

    Each point is weighed by its own level, so the floor at the top of the span
    and the flicker at its foot count alike. Neither part may be negative: where
    the best fit makes one so, each is fitted alone and the closer taken. A
    density that the fit misses by more than FLICKER_FIT_RATIO at any point is
    not white plus flicker, and fails.
    """
    frequency, density = checked_spectrum(frequency, density, "gated noise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the gated noise does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, measured = frequency[inside], density[inside]
    if f.size < 4 or np.any(measured <= 0):
        raise MeasurementError("the gated noise needs four or more positive points to split white from flicker")
    # Relative residual: (S_w + K / f) / S - 1, linear in S_w and K.
    basis = np.stack([1 / measured, 1 / (f * measured)], axis=1)
    scale = np.linalg.norm(basis, axis=0)
    both, *_ = np.linalg.lstsq(basis / scale, np.ones(f.size), rcond=None)
    candidates = [both / scale] if np.all(both >= 0) else []
    for column in range(2):
        alone = np.zeros(2)
        alone[column] = np.sum(basis[:, column]) / np.sum(basis[:, column] ** 2)
        candidates.append(alone)
    white, coefficient = min(candidates, key=lambda pair: np.sum((basis @ pair - 1) ** 2))
    misfit = np.max(np.abs(np.log((white + coefficient / f) / measured)))
    if not misfit <= np.log(FLICKER_FIT_RATIO):
        raise MeasurementError(f"white plus 1/f misses the gated noise by a factor {np.exp(misfit):.3g}")
    return float(white), float(coefficient)


def gated_density(frequency, density, on_share, grid):
    """Time-averaged density on the grid of a noise current switched on for a share d of each cycle.

    A gate g(t) of mean d multiplies the noise. The white part is broad against
    the gate's harmonics, which fold all of it back: it is scaled by the mean of
    g^2, which is d. The flicker part is slow against the period and passes the
    gate's mean alone: it is scaled by d^2. With S_w the fitted white floor, the
    flicker is what the measured density S holds above it, and the result is
    d S_w + d^2 (S - S_w). The flicker's images at the reference harmonics lie
    far below the floor and are left out.
    """
    if not 0 < on_share <= 1:
        raise MeasurementError("the on share of a gated source must lie in (0, 1]")
    grid = np.asarray(grid, dtype=float)
    white, _ = white_and_flicker(frequency, density, grid.min(), grid.max())
    measured = spectrum_at(frequency, density, grid)
    return on_share * white + on_share ** 2 * (measured - white)


def pump_phase_density(frequency, current_density, on_share, pump_current, grid):
    """Phase density (rad^2/Hz) at the detector of the pump's output noise, on for on_share of each cycle."""
    if not pump_current > 0:
        raise MeasurementError("the pump current must be positive")
    return gated_density(frequency, current_density, on_share, grid) * (2 * np.pi / pump_current) ** 2


# NGSPICE OUTPUT

def read_noise(path, columns=1, minimum_points=2):
    """Frequency and density columns of a wrdata file of a noise run, with the density squared."""
    table = spice.read_waveforms(path, tuple(f"density{index}" for index in range(columns)),
                                 minimum_points=minimum_points)
    frequency = table["time"]
    densities = [table[f"density{index}"] for index in range(columns)]
    for density in densities:
        checked_spectrum(frequency, density, str(path))
    return frequency, [density ** 2 for density in densities]


def spectrum_at(frequency, density, grid):
    """A density interpolated on a power law between its points."""
    frequency, density = checked_spectrum(frequency, density)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequency[0] * (1 - 1e-9) or grid.max() > frequency[-1] * (1 + 1e-9):
        raise MeasurementError("the noise run does not cover the offsets asked for")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


# VCO KICKS

KICKS = 20
KICK_START = 2.5e-9
KICK_SPACING = 1.0e-9
KICK_SETTLE = 0.3e-9
KICK_WIDTH = 4e-12
KICK_SHARE = 0.02           # of one node's own charge swing (half of qmax), small enough to stay linear
NODE_SWING = 0.5            # V a side, to size the kick before the swing is measured
COIL_HENRY = 1.0e-9         # differential, circuit/coil.sp
ISF_STEP = 2e-12
HELD_PHASES = 12
HELD_NODES = ("tp", "tn", "xvco.tail", "xvco.varp", "xvco.varn")
PIN_HENRY = 1e3


def node_capacitance(frequency_hz):
    """Capacitance of one tank node to ground that resonates the coil at the frequency."""
    return 2 / ((2 * np.pi * frequency_hz) ** 2 * COIL_HENRY)


def charge_swing(frequency_hz, amplitude):
    """qmax of the ISF (C): the charge into tp that moves v(tp,tn) by its amplitude.

    Hajimiri and Lee normalise a kick's charge to the charge swing of the node
    that it goes into, so that Gamma is the phase step per voltage step taken
    as a share of the amplitude, and an ideal LC tank has a sinusoidal Gamma
    of rms 1/sqrt(2). The kick goes into tp alone and the phase is that of v(tp,tn),
    whose amplitude is A. Only half of a charge into one node is differential,
    so with C_d = 1/(w^2 L) the capacitance across the tank, a charge dq steps
    v(tp,tn) by dq / (2 C_d), and qmax = 2 C_d A, the node's capacitance to
    ground times the differential amplitude.
    """
    if not frequency_hz > 0 or not amplitude > 0:
        raise MeasurementError("the tank's frequency and differential amplitude must be positive")
    return node_capacitance(frequency_hz) * amplitude


def kick_schedule(frequency_hz, count=KICKS, start=KICK_START, spacing=KICK_SPACING):
    """Kick times near start + k spacing, each moved on so that kick k lands at k/count of a cycle."""
    period = 1 / frequency_hz
    times = []
    for index in range(count):
        nominal = start + index * spacing
        shift = np.mod(index / count - nominal / period, 1.0) * period
        times.append(nominal + shift)
    return np.array(times)


def kick_source(times, charge, width=KICK_WIDTH):
    """A current into tp of trapezoid pulses, each carrying the charge."""
    edge = width / 4
    height = charge / (width - edge)
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {height:.6e}", f"{time + width - edge:.6e} {height:.6e}",
                   f"{time + width:.6e} 0"]
    return "ikick 0 tp pwl(" + " ".join(points) + ")"


def isf_deck(env, band, control, frequency_hz, buffers=True):
    charge = KICK_SHARE * node_capacitance(frequency_hz) * NODE_SWING
    times = kick_schedule(frequency_hz)
    stop = times[-1] + KICK_SPACING
    saved = ("v(tp)", "v(tn)") + tuple(f"v({node})" for node in HELD_NODES[2:])
    deck = tuning.harness(env, control=f"dc {control}", saved=saved, buffers=buffers)
    deck += kick_source(times, charge) + "\n"
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += tuning.band_alters(band, env.vdd)
    lines += [f"tran 0.5p {stop:.5e} 0 {ISF_STEP:g}",
              "wrdata isf.txt v(tp,tn) " + " ".join(f"v({node})" for node in HELD_NODES),
              "quit", ".endc", ".end", ""]
    return deck + "\n".join(lines), times, charge


def isf_run(env, band, control, frequency_hz, buffers=True):
    """Kick phases and jumps, the charge of a kick, the unkicked cycle's node voltages and the CPU seconds."""
    deck, times, charge = isf_deck(env, band, control, frequency_hz, buffers)
    _, cpu, _ = spice.run(deck, env.folder, "noise_isf")
    columns = spice.read_waveforms(env.folder / "isf.txt", ("tank",) + HELD_NODES, minimum_points=1000)
    jumps, phases = phase_steps(columns["time"], columns["tank"], times, KICK_SETTLE)
    held, amplitude, period = held_points(columns, times[0])
    return {"phases": phases, "jumps": jumps, "charge": charge, "held": held, "amplitude": amplitude,
            "frequency": 1 / period}, cpu


def held_points(columns, first_kick, count=HELD_PHASES):
    """Node voltages at evenly spread phases of the last whole cycle before the first kick.

    Returns them with the amplitude of v(tp,tn) over the last three cycles and the period.
    """
    time = columns["time"]
    rises = crossings(time, columns["tank"], 0.0, "rise")
    rises = rises[rises < first_kick]
    if rises.size < 4:
        raise MeasurementError("too few whole cycles before the first kick")
    start, stop = rises[-2], rises[-1]
    period = stop - start
    at = start + period * np.arange(count) / count
    held = np.array([[np.interp(moment, time, columns[node]) for node in HELD_NODES] for moment in at])
    window = (time >= rises[-4]) & (time <= stop)
    amplitude = 0.5 * np.ptp(columns["tank"][window])
    return held, float(amplitude), float(period)


# VCO NOISE AT THE HELD PHASES

FLICKER_FLOOR = 1e8         # the referred density here counts as the white floor of the low-frequency run
COIL_OPEN = 1e3


def held_noise_deck(env, band, control, held, frequency_hz, buffers=True):
    """The VCO bench's circuit with its tank and varactor nodes pinned at each held phase in turn.

    Each node is pinned through 1 kH, so the bias is the cycle's while the node
    stays free at every noise frequency. A current source into tp refers all
    noise to one equivalent current into the node that was kicked.
    """
    circuit = tuning.harness(env, control=f"dc {control}", buffers=buffers, klu=False)
    lines = [line for line in circuit.splitlines() if not line.startswith(".save")]
    for index, node in enumerate(HELD_NODES):
        lines += [f"vpin{index} pin{index} 0 dc {held[0][index]:.6f}", f"lpin{index} pin{index} {node} {PIN_HENRY:g}"]
    lines += ["iin 0 tp dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += tuning.band_alters(band, env.vdd)
    for phase, values in enumerate(held):
        lines += [f"alter vpin{index} dc={value:.6f}" for index, value in enumerate(values)]
        lines += [f"alter l.xcoil.l1 {COIL_OPEN:g}",
                  f"noise v(tp,tn) iin dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {FLICKER_FLOOR:g}",
                  "setplot noise1", f"wrdata held_low_{phase}.txt inoise_spectrum", "destroy all",
                  f"alter l.xcoil.l1 {COIL_HENRY:g}",
                  f"noise v(tp,tn) iin lin 2 {frequency_hz:.6e} {frequency_hz * 1.001:.6e}",
                  "setplot noise1", f"wrdata held_carrier_{phase}.txt inoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def held_noise(env, band, control, held, frequency_hz, buffers=True):
    """White current density (A^2/Hz) into tp at each held phase, the low-frequency run and the CPU seconds."""
    deck = held_noise_deck(env, band, control, held, frequency_hz, buffers)
    _, cpu, _ = spice.run(deck, env.folder, "noise_held")
    white, low = [], []
    frequency = None
    for phase in range(len(held)):
        _, (carrier,) = read_noise(env.folder / f"held_carrier_{phase}.txt")
        white.append(float(carrier.mean()))
        frequency, (density,) = read_noise(env.folder / f"held_low_{phase}.txt", minimum_points=10)
        low.append(density)
    return np.array(white), frequency, np.array(low), cpu


def flicker_density(white, low):
    """Flicker density at each held phase (rows) and frequency of the low-frequency run.

    The low-frequency run gives each phase's flicker as a ratio to its own floor
    at the top of the run, and that ratio scales the white density referred at
    the carrier. The carrier's referral is the one that the kicks see, while at
    low frequency the conductances of the two sides refer a device's noise to tp
    quite differently.
    """
    white = np.asarray(white, dtype=float)
    low = np.asarray(low, dtype=float)
    if low.ndim != 2 or low.shape[0] != white.size or low.shape[1] < 2:
        raise MeasurementError("the low-frequency noise does not match the held phases")
    if np.any(low[:, -1] <= 0):
        raise MeasurementError("the low-frequency noise has no floor at the top of its run")
    return white[:, None] * np.maximum(low / low[:, -1:] - 1.0, 0.0)


# EDGE CIRCUITS OF THE LOOP

EDGE_PERIOD = 1 / 235e6
EDGE_SOURCE = 30e-12
EDGE_STOP = 13.5e-9
EDGE_FROM = 8e-9          # past the halving chain's first edges, with a whole reference period after it
EDGE_STEP = 2e-12
FEEDBACK_COMMON = 1.0       # the divider's output level and swing, as the tspc bench drives it
FEEDBACK_AMPLITUDE = 0.18
PIN_OFF = 1e15
PIN_ON = 1e-3


class Stage:
    """One switching node of an edge path: its output, the direction it moves and the gates that drive it."""

    def __init__(self, chain, path, output, edge, inputs, negative=None):
        self.chain = chain
        self.path = path
        self.output = output
        self.negative = negative
        self.edge = edge
        self.inputs = tuple(inputs)

    @property
    def name(self):
        return self.output if self.negative is None else f"{self.output},{self.negative}"

    @property
    def nodes(self):
        return (self.output,) + (() if self.negative is None else (self.negative,))


def edge_stages():
    stages = [
        Stage("reference", "reference buffer", "xrefbuf.mid", "fall", ["ref_in"]),
        Stage("reference", "reference buffer", "ref", "rise", ["xrefbuf.mid"]),
        Stage("reference", "pfd", "xpfd.up_latch", "fall", ["ref", "xpfd.up_charge", "xpfd.reset_bar"]),
        Stage("reference", "pfd", "xpfd.up_buf", "rise", ["xpfd.up_latch"]),
        Stage("reference", "pfd", "xpfd.up_pre", "fall", ["xpfd.up_buf"]),
        Stage("reference", "pfd", "up", "rise", ["xpfd.up_pre"]),
    ]
    stages += buffer_stages("feedback", "feedback buffer", "xbuffb", "fb_hi")
    clock = "fb_hi"
    for index, output in enumerate(("fb_2", "fb_4", "fb_8", "fb"), start=1):
        stage = f"xhalf{index}"
        stages += [Stage("feedback", "feedback divider", f"{stage}.outb", "fall", [clock, f"{stage}.hold"]),
                   Stage("feedback", "feedback divider", output, "rise", [f"{stage}.outb"])]
        clock = output
    stages += [
        Stage("feedback", "pfd", "xpfd.dn_latch", "fall", ["fb", "xpfd.dn_charge", "xpfd.reset_bar"]),
        Stage("feedback", "pfd", "xpfd.dn_buf", "rise", ["xpfd.dn_latch"]),
        Stage("feedback", "pfd", "xpfd.dn_pre", "fall", ["xpfd.dn_buf"]),
        Stage("feedback", "pfd", "dn", "rise", ["xpfd.dn_pre"]),
    ]
    return stages + buffer_stages("output", "output buffer", "xbuf0", "clk_0")


def buffer_stages(path, source, buffer, output):
    return [
        Stage(path, source, f"{buffer}.amp_p", "rise", ["fbin_p", "fbin_n"], negative=f"{buffer}.amp_n"),
        Stage(path, source, f"{buffer}.mid_p", "rise", [f"{buffer}.amp_p", f"{buffer}.amp_n"],
              negative=f"{buffer}.mid_n"),
        Stage(path, source, f"{buffer}.first_p", "fall", [f"{buffer}.gate_p"]),
        Stage(path, source, f"{buffer}.second_p", "rise", [f"{buffer}.first_p", f"{buffer}.second_n"]),
        Stage(path, source, f"{buffer}.drive", "fall", [f"{buffer}.second_p"]),
        Stage(path, source, output, "rise", [f"{buffer}.drive"]),
    ]


def edge_harness(env, frequency_hz):
    """Reference buffer, PFD, feedback buffer and halving chain as the loop joins them, with real sources."""
    vdd = env.vdd
    high = EDGE_PERIOD / 2 - EDGE_SOURCE
    return [
        env.preamble(), f"vsup vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {vdd} 1n {EDGE_SOURCE} {EDGE_SOURCE} {high:.6e} {EDGE_PERIOD:.6e})",
        "rref ref_source ref_in 50",
        "xrefbuf vdd 0 ref_in ref refbuf",
        "xrefdiv vdd 0 ref ref_2 tspc_div2",
        f"vfbp fb_source_p 0 sin({FEEDBACK_COMMON} {FEEDBACK_AMPLITUDE} {frequency_hz / 2:.6e} 0 0 0)",
        f"vfbn fb_source_n 0 sin({FEEDBACK_COMMON} {FEEDBACK_AMPLITUDE} {frequency_hz / 2:.6e} 0 0 180)",
        "xrfbp fb_source_p fbin_p 0 rppd w=2u l=1.6u", "xrfbn fb_source_n fbin_n 0 rppd w=2u l=1.6u",
        "xwfbp fbin_p 0 cparasitic c=10f", "xwfbn fbin_n 0 cparasitic c=10f",
        "xbuffb vdd 0 fbin_p fbin_n fb_hi cml2cmos",
        "xbuf0 vdd 0 fbin_p fbin_n clk_0 cml2cmos", "cload0 clk_0 0 100f",
        "xhalf1 vdd 0 fb_hi fb_2 tspc_div2", "xhalf2 vdd 0 fb_2 fb_4 tspc_div2",
        "xhalf3 vdd 0 fb_4 fb_8 tspc_div2", "xhalf4 vdd 0 fb_8 fb tspc_div2",
        "xfbdiv vdd 0 fb fb_clk tspc_div2",
        "xpfd vdd 0 ref fb up upb dn dnb pfd", "vnoise noise_input 0 dc 0 ac 1",
        "xloadup up 0 cparasitic c=5f", "xloadupb upb 0 cparasitic c=5f",
        "xloaddn dn 0 cparasitic c=5f", "xloaddnb dnb 0 cparasitic c=5f",
    ]


def edge_nodes(stages):
    nodes = []
    for stage in stages:
        for node in stage.nodes + stage.inputs:
            if node not in nodes:
                nodes.append(node)
    return nodes


def edge_transient_deck(env, frequency_hz, stages):
    nodes = edge_nodes(stages)
    lines = ["edge circuits switching"] + edge_harness(env, frequency_hz)
    lines += [".option method=trap", spice.KLU, ".save " + " ".join(f"v({node})" for node in nodes)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {EDGE_STOP:.4e} 0 {EDGE_STEP:g}",
              "wrdata edges.txt " + " ".join(f"v({node})" for node in nodes), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def switching_points(columns, stages, vdd, start=EDGE_FROM):
    """For each stage, its inputs' and outputs' voltages and the output's slew where it crosses mid-rail.

    The stages are followed back from the last one's first crossing after start,
    each at its own latest crossing before the crossing of the stage after it in
    the same path.
    """
    time = columns["time"]
    points = [None] * len(stages)
    later = {}
    for index in reversed(range(len(stages))):
        stage = stages[index]
        if stage.negative is None:
            signal, level = columns[stage.output], vdd / 2
        else:
            signal, level = columns[stage.output] - columns[stage.negative], 0.0
        moments = crossings(time, signal, level, stage.edge)
        limit = later.get(stage.chain)
        if limit is None:
            chosen = moments[moments > start]
            moment = chosen[0] if chosen.size else None
        else:
            chosen = moments[moments < limit]
            moment = chosen[-1] if chosen.size else None
        if moment is None:
            raise MeasurementError(f"{stage.name} never crosses mid-rail ({stage.edge}) in the edge run")
        later[stage.chain] = moment
        step = 2e-12
        slew = abs(np.interp(moment + step, time, signal) - np.interp(moment - step, time, signal)) / (2 * step)
        values = {node: float(np.interp(moment, time, columns[node])) for node in columns if node != "time"}
        points[index] = {"time": float(moment), "slew": float(slew), "values": values}
    return points


def edge_noise_deck(env, frequency_hz, stages, points):
    """The edge circuits with every stage's nodes on pins, which are switched in one stage at a time.

    The stage's output is pinned through 1 kH, so it sits at the switching point
    yet is free at every noise frequency. Every other node of the list is pinned
    directly at its value of that moment: the inputs, so that the noise of
    earlier stages is left to their own entries, and the rest, because the
    halving stages and latches downstream of a node held at mid-rail have no
    operating point that ngspice finds reliably.
    """
    nodes = edge_nodes(stages)
    lines = ["edge circuits held at their switching points"] + edge_harness(env, frequency_hz)
    # The halving stages' dynamic nodes float at DC and every operating point then needs source
    # stepping. A 1 G shunt on every node defines them; its noise and load are far below the devices'.
    lines.append(".option rshunt=1e9")
    for index, node in enumerate(nodes):
        lines += [f"vin{index} in_pin{index} 0 dc 0", f"rin{index} in_pin{index} {node} {PIN_OFF:g}",
                  f"vout{index} out_pin{index} 0 dc 0", f"rout{index} out_pin{index} out_mid{index} {PIN_OFF:g}",
                  f"lout{index} out_mid{index} {node} {PIN_HENRY:g}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, (stage, point) in enumerate(zip(stages, points)):
        engaged = []
        for node, value in point["values"].items():
            index = nodes.index(node)
            kind = "out" if node in stage.nodes else "in"
            lines += [f"alter v{kind}{index} dc={value:.6f}", f"alter r{kind}{index} {PIN_ON:g}"]
            engaged.append(f"r{kind}{index}")
        output = f"v({stage.output})" if stage.negative is None else f"v({stage.output},{stage.negative})"
        lines += [f"noise {output} vnoise dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot noise1", f"wrdata edge_noise_{number}.txt onoise_spectrum", "destroy all"]
        lines += [f"alter {name} {PIN_OFF:g}" for name in engaged]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_noise(env, frequency_hz, stages=None):
    """Voltage density at each stage's switching point, its slew, and the CPU seconds of both runs."""
    stages = edge_stages() if stages is None else stages
    _, cpu, _ = spice.run(edge_transient_deck(env, frequency_hz, stages), env.folder, "noise_edges")
    columns = spice.read_waveforms(env.folder / "edges.txt", tuple(edge_nodes(stages)))
    points = switching_points(columns, stages, env.vdd)
    _, noise_cpu, _ = spice.run(edge_noise_deck(env, frequency_hz, stages, points), env.folder, "noise_edge_held")
    results = []
    for number, (stage, point) in enumerate(zip(stages, points)):
        frequency, (density,) = read_noise(env.folder / f"edge_noise_{number}.txt", minimum_points=10)
        results.append({"stage": stage, "slew": point["slew"], "frequency": frequency, "density": density})
    return results, cpu + noise_cpu


# PUMP AND FILTER

def code_lines(code, vdd):
    return [f"vcode{bit} code{bit} 0 {vdd if (code >> bit) & 1 else 0.0}" for bit in range(5)]


def pump_noise_deck(env, codes, control):
    """Pump with both switches on into a held output, one copy a code; a noiseless sensor reads each current."""
    vdd = env.vdd
    lines = ["pump output noise with both switches on", env.preamble(), f"vsup vdd 0 {vdd}",
             f"vreference vdd_reference 0 {vdd}", f"ven en 0 {vdd}", f"von on 0 {vdd}", "voff off 0 0",
             "vnoise noise_input 0 dc 0 ac 1"]
    for code in codes:
        lines += [f"xref_{code} vdd_reference iref_{code} 0 rppd w=1u l=170u"]
        lines += [f"xpump_{code} vdd 0 on off on off en " + " ".join(
            f"{'on' if (code >> bit) & 1 else 'off'}" for bit in range(5)) + f" iref_{code} out_{code} cp",
                  f"vhold_{code} out_{code} 0 dc {control:.5f}", f"hsense_{code} sense_{code} 0 vhold_{code} 1"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"noise v(sense_{code}) vnoise dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                  "setplot noise1", f"wrdata pump_noise_{code}.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_noise(env, codes, control):
    """Output current density (A^2/Hz) of the pump at each code with up and down on, and the CPU seconds."""
    codes = sorted(set(int(code) for code in codes))
    _, cpu, _ = spice.run(pump_noise_deck(env, codes, control), env.folder, "noise_pump")
    result = {}
    for code in codes:
        frequency, (density,) = read_noise(env.folder / f"pump_noise_{code}.txt", minimum_points=10)
        result[code] = (frequency, density)
    return result, cpu


def filter_noise_deck(env, band, control, code):
    """Filter with its idle pump and released preset, loaded by the VCO's control input at rest.

    vctrl is biased through a noiseless 1 G resistor, so that only the
    circuit's own noise reaches it.
    """
    vdd = env.vdd
    lines = ["loop filter noise on vctrl", env.preamble(), f"vsup vdd 0 {vdd}",
             f"vreference vdd_reference 0 {vdd}", f"ven en 0 {vdd}", "vlow low 0 0", f"vhigh high 0 {vdd}",
             "xref vdd_reference iref 0 rppd w=1u l=170u",
             "xpump vdd 0 low high low high en code0 code1 code2 code3 code4 iref cp cp",
             "xlpf cp vctrl 0 lpf", "xpreset vdd 0 low low vctrl preset",
             f"vbias bias 0 dc {control:.5f} ac 1", "rbias bias cp 1g noisy=0",
             "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 vdd vco", "xcoil tp tn coil"]
    lines += code_lines(code, vdd)
    lines += [f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0.0}" for bit in range(4)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(vctrl) vbias dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
              "setplot noise1", "wrdata filter_noise.txt onoise_spectrum", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_noise(env, band, control, code):
    """Voltage density (V^2/Hz) on vctrl from the filter and what hangs on it, and the CPU seconds."""
    _, cpu, _ = spice.run(filter_noise_deck(env, band, control, code), env.folder, "noise_filter")
    frequency, (density,) = read_noise(env.folder / "filter_noise.txt", minimum_points=10)
    return frequency, density, cpu


# ESTIMATE OF THE LOCKED LOOP

SOURCES = ("vco", "control", "pump", "reference buffer", "pfd", "feedback buffer", "feedback divider",
           "output buffer")
REPORTED_OFFSETS = (1e4, 1e5, 1e6, 1e7, 1e8)


def vco_measurement(env, band, control, frequency_hz, buffers=True):
    """The ISF from one kicked transient and the noise at the held phases of its unkicked cycle.

    Without buffers the divider drives no phase buffer, which the tank does not see (model budget note).
    """
    kicked, kick_cpu = isf_run(env, band, control, frequency_hz, buffers)
    white, low_frequency, low, held_cpu = held_noise(env, band, control, kicked["held"], kicked["frequency"],
                                                     buffers)
    kicked.update(white=white, low_frequency=low_frequency, low=low)
    return kicked, kick_cpu + held_cpu


def held_phases(count=HELD_PHASES):
    return 2 * np.pi * np.arange(count) / count


def free_vco(measured, grid):
    """Free-running VCO phase density on the grid: total, white and flicker parts, rad^2/Hz."""
    white = np.asarray(measured["white"], dtype=float)
    sensitivity = sensitivity_on(measured["phases"], measured["jumps"], measured["charge"], held_phases(white.size))
    flicker = flicker_density(white, measured["low"])
    on_grid = np.array([spectrum_at(measured["low_frequency"], np.maximum(row, 1e-300), grid) for row in flicker])
    return vco_phase_density(sensitivity, white, on_grid, grid)


def isf_figures(measured):
    qmax = charge_swing(measured["frequency"], measured["amplitude"])
    rms, mean = isf_summary(measured["phases"], measured["jumps"], measured["charge"], qmax)
    return {"isf_rms": rms, "isf_mean": mean, "kick_charge_fc": measured["charge"] * 1e15,
            "kick_share_pct": 100 * measured["charge"] / qmax}


def edge_sources(edges, reference_hz, grid, chains=("reference", "feedback")):
    """Phase density of each edge block of the chains, its stages' time jitter added in power.

    The reference and feedback chains are taken at the detector, once a reference
    cycle; the output chain at the output, with an edge every output cycle.
    """
    total = {}
    for entry in edges:
        if entry["stage"].chain not in chains:
            continue
        density = edge_phase_density(entry["frequency"], entry["density"], entry["slew"], reference_hz, grid)
        total[entry["stage"].path] = total.get(entry["stage"].path, 0.0) + density
    return total


def output_phase_noise(grid, loop, division, vco_sources, detector_sources, output_sources=None):
    """Phase density at the output, half the VCO, of every source through the loop, rad^2/Hz.

    vco_sources act at the VCO and are high-passed, detector_sources act at the
    detector and are low-passed with the gain N, and output_sources lie outside
    the loop and pass as they are.
    """
    grid = np.asarray(grid, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != grid.shape:
        raise MeasurementError("the loop gain must be given on the offset grid")
    high_pass = vco_shaping(loop)
    low_pass = reference_shaping(loop, division)
    output = {}
    for name, density in vco_sources.items():
        output[name] = np.asarray(density, dtype=float) * high_pass / 4
    for name, density in detector_sources.items():
        output[name] = np.asarray(density, dtype=float) * low_pass / 4
    for name, density in (output_sources or {}).items():
        output[name] = np.asarray(density, dtype=float)
    output["total"] = sum(output[name] for name in list(output))
    return output


def worst(cases):
    """The case of largest total jitter."""
    if not cases:
        raise MeasurementError("no case to judge the jitter at")
    return max(cases, key=lambda case: case["jitter"]["total"])


def jitter_table(grid, output, carrier_hz):
    """Rms jitter in seconds of every entry of an output phase-noise table."""
    return {name: jitter_s(grid, np.maximum(density, 1e-300), carrier_hz) for name, density in output.items()}


def commit():
    """The checked-out commit, marked when the tree has changes, or 'unknown' outside git."""
    import subprocess

    root = spice.ROOT
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with changes" if changed else "")
