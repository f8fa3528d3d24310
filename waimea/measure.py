import numpy as np


class MeasurementError(RuntimeError):
    pass


def _columns(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times where the signal crosses level, linearly interpolated."""
    time, signal = _columns(time, signal)
    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, level, start=0.0, minimum_cycles=4, stop=None):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(time, signal, level, "rise")
    edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, signal, level, start=0.0, cycles=None):
    """Mean high time over whole periods after start, as a share of the period.

    With cycles given, exactly that many periods from the first rising edge
    after start are used, and fewer is an error.
    """
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    rises = rises[rises >= start]
    if cycles is not None:
        if rises.size < cycles + 1:
            raise MeasurementError(f"{max(rises.size - 1, 0)} whole periods after {start:g} s, {cycles} needed")
        rises = rises[:cycles + 1]
    if rises.size < 3:
        raise MeasurementError("fewer than three rising edges for a duty cycle")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasurementError("rising and falling edges do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def quadrature_error(time, phases, level, start, cycles):
    """Largest departure from 90 deg of the gaps between the rising edges of four phases.

    phases holds the 0, 90, 180 and 270 deg waveforms in that order. Each phase's
    first rising edge in every period of the first is taken relative to that
    period's start and averaged over cycles periods, so a phase out of order
    gives a negative gap.
    """
    if len(phases) != 4:
        raise MeasurementError(f"{len(phases)} phases given, four needed")
    rises = crossings(time, phases[0], level, "rise")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole periods after {start:g} s, {cycles} needed")
    rises = rises[:cycles + 1]
    periods = np.diff(rises)
    positions = [0.0]
    for number, phase in enumerate(phases[1:], start=1):
        edges = crossings(time, phase, level, "rise")
        index = np.searchsorted(edges, rises[:-1])
        if np.any(index >= edges.size) or np.any(edges[np.minimum(index, edges.size - 1)] >= rises[1:]):
            raise MeasurementError(f"phase {number} does not rise once in every period")
        positions.append(float(np.mean((edges[index] - rises[:-1]) / periods)) * 360.0)
    positions.append(360.0)
    return float(np.max(np.abs(np.diff(positions) - 90.0)))


def differential_swing(time, positive, negative, start, stop):
    """Peak-to-peak value of positive - negative between start and stop."""
    time, positive = _columns(time, positive)
    _, negative = _columns(time, negative)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no waveform between {start:g} and {stop:g} s")
    difference = positive[inside] - negative[inside]
    return float(difference.max() - difference.min())


def edge_offsets(reference_edges, feedback_edges):
    """For each reference edge, feedback edge time minus reference edge time.

    Each reference edge is paired with the nearest feedback edge; a reference edge
    with no feedback edge within half a reference period is an error, because the
    loop is then not locked in frequency.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size < 2 or feedback_edges.size < 1:
        raise MeasurementError("too few edges to pair")
    half_period = 0.5 * float(np.median(np.diff(reference_edges)))
    position = np.searchsorted(feedback_edges, reference_edges)
    offsets = []
    for edge, index in zip(reference_edges, position):
        candidates = feedback_edges[max(index - 1, 0):index + 1]
        nearest = candidates[np.argmin(np.abs(candidates - edge))]
        if abs(nearest - edge) > half_period:
            raise MeasurementError(f"no feedback edge within half a period of {edge:.4g} s")
        offsets.append(nearest - edge)
    return np.array(offsets)


def peak_to_peak(values, last):
    values = np.asarray(values, dtype=float)
    if values.size < last:
        raise MeasurementError(f"{values.size} values, {last} needed")
    tail = values[-last:]
    return float(tail.max() - tail.min())


def average(time, signal, start, stop):
    """Time average of a waveform between start and stop (trapezoidal)."""
    time, signal = _columns(time, signal)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("averaging window lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def band_overlap(low, high):
    """Least overlap of adjacent bands, in band steps.

    low[k] and high[k] are the frequencies of band k at the two ends of the
    control range. The step between neighbours is taken between band centres;
    the overlap is the shared part of their ranges divided by that step.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasurementError("band edges must be two equal lists of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasurementError("a band frequency is missing")
    bottom = np.minimum(low, high)
    top = np.maximum(low, high)
    centre = 0.5 * (bottom + top)
    order = np.argsort(centre)
    bottom, top, centre = bottom[order], top[order], centre[order]
    step = np.diff(centre)
    if np.any(step <= 0):
        raise MeasurementError("two bands share a centre frequency")
    shared = top[:-1] - bottom[1:]
    return float(np.min(shared / step))


def secant_gain(frequency_low, frequency_high, control_low, control_high):
    if control_high == control_low:
        raise MeasurementError("the two control voltages are equal")
    return (frequency_high - frequency_low) / (control_high - control_low)


def peak_magnitude(time, signal, windows):
    """Largest magnitude of a waveform inside any of the (start, stop) windows."""
    time, signal = _columns(time, signal)
    peak = None
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasurementError(f"no point between {start:g} and {stop:g} s")
        value = float(np.max(np.abs(signal[inside])))
        peak = value if peak is None else max(peak, value)
    if peak is None:
        raise MeasurementError("no window to search")
    return peak


# TUNING CURVES

def gain_flatness(controls, frequencies, span, window):
    """Worst departure of the local gain from the secant, in percent, over every band.

    frequencies has one row a band and one column a control voltage. The secant
    runs between the two ends of span, and the local gain is the central
    difference at every control inside window, which must lie strictly inside
    the measured controls.
    """
    controls = np.asarray(controls, dtype=float)
    table = np.atleast_2d(np.asarray(frequencies, dtype=float))
    if controls.ndim != 1 or controls.size < 5 or table.shape[1] != controls.size:
        raise MeasurementError("need at least five controls and one frequency for each")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(table))):
        raise MeasurementError("a control or frequency is missing")
    if np.any(np.diff(controls) <= 0):
        raise MeasurementError("controls must rise")
    ends = [np.flatnonzero(np.isclose(controls, value)) for value in span]
    if any(found.size != 1 for found in ends):
        raise MeasurementError("the ends of the span are not among the controls")
    low, high = ends[0][0], ends[1][0]
    inside = (controls >= window[0] - 1e-9) & (controls <= window[1] + 1e-9)
    if not np.any(inside) or inside[0] or inside[-1]:
        raise MeasurementError("the lock window must lie strictly inside the controls")
    secant = (table[:, high] - table[:, low]) / (controls[high] - controls[low])
    if np.any(secant == 0):
        raise MeasurementError("a band does not tune")
    local = np.gradient(table, controls, axis=1)[:, inside]
    return float(np.max(np.abs(local / secant[:, None] - 1.0))) * 100.0


# STEP RESPONSES

def cycle_series(time, tank, signals):
    """Per cycle of the tank: centre time, frequency and each signal's mean over the cycle."""
    time, tank = _columns(time, tank)
    edges = crossings(time, tank, 0.0, "rise")
    if edges.size < 3:
        raise MeasurementError("fewer than three tank cycles")
    means = []
    for signal in signals:
        _, signal = _columns(time, signal)
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
        means.append(np.diff(np.interp(edges, time, integral)) / np.diff(edges))
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges), means


def step_spectrum(time, values, start, frequencies, tail=0.25):
    """Fourier transform of the derivative of a signal that steps at start and settles.

    The mean before start is the zero level. The signal is held after its last
    sample at the mean of the last share tail of the samples after start.
    """
    time, values = _columns(time, values)
    before = time < start
    after = ~before
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 8:
        raise MeasurementError("too few samples either side of the step")
    baseline = float(np.mean(values[before]))
    grid = np.concatenate(([start], time[after]))
    change = np.concatenate(([0.0], values[after] - baseline))
    final = float(np.mean(change[-max(int(tail * change.size), 2):]))
    span = grid[-1] - start
    result = []
    for frequency_hz in np.atleast_1d(frequencies):
        omega = 2.0 * np.pi * frequency_hz
        kernel = change * np.exp(-1j * omega * (grid - start))
        integral = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * np.diff(grid))
        result.append(final * np.exp(-1j * omega * span) + 1j * omega * integral)
    return np.array(result), final

