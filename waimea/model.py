"""Sampled loop model: one sample per reference cycle, on the blocks measured at the corner.

The plant (plant.py) holds the measured blocks; the bench that measures them and prints the
figures is model_bench.py.
"""
import bisect
import math

import numpy as np

from . import constants
from .measure import MeasurementError
# The plant's names are the model's too, as its users have always read them.
from .plant import (BANDS, CODES, DIVISION, FILTER_KEYS, ChargeCurve, Plant, PlantError, Tuning,  # noqa: F401
                    UnmeasuredBand, fit_control_path)

SUBSTEPS = 8
PRESET_RELEASED, PRESET_LOW, PRESET_MIDDLE, PRESET_HIGH = range(4)
PRESET_NAMES = {PRESET_LOW: "low", PRESET_MIDDLE: "middle", PRESET_HIGH: "high"}


# SAMPLED LOOP

class LinearStage:
    """dx/dt = A x + u with constant u, propagated through the eigenvectors of A."""

    def __init__(self, matrix):
        values, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(values.imag)) > 1e-6 * max(1.0, np.max(np.abs(values))):
            raise PlantError("the filter has complex poles, which an RC network cannot")
        self.values = values.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.divisor = np.where(self.values == 0, 1, self.values)
        self.factors = {}   # by duration, since most pieces are a whole or half substep

    def step(self, state, drive, duration):
        return self.moved(self.inverse @ state, self.inverse @ drive, duration)

    def moved(self, modes, drive_modes, duration):
        """The state after duration, from the state and drive already projected on the eigenvectors."""
        factors = self.factors.get(duration)
        if factors is None:
            scaled = self.values * duration
            decay = np.exp(scaled)
            factors = decay, np.where(np.abs(scaled) > 1e-9, (decay - 1.0) / self.divisor, duration)
            if len(self.factors) > 4096:
                self.factors.clear()
            self.factors[duration] = factors
        decay, gathered = factors
        return self.vectors @ (decay * modes + gathered * drive_modes)


class SampledLoop:
    """The loop moved on one reference period a call, with the PFD handled edge by edge.

    The state is the filter (C1, C2 and C3 voltages), the lag of the control
    path, the VCO phase in VCO cycles and the PFD flip-flops. Within a period
    the filter is propagated exactly between events (edges, the PFD reset)
    with the pump's DC current held, and the VCO phase is integrated by
    Simpson's rule over at most SUBSTEPS pieces. At each PFD reset the
    detector's measured charge beyond I dt is put on the pump node at once, so
    that a cycle delivers Q(dt) as measured.
    """

    def __init__(self, plant, reference_hz, vctrl, band=8, phase_s=0.0, filter_v=None):
        self.plant = plant
        self.period = 1.0 / reference_hz
        self.time = 0.0
        self.phase_error_s = phase_s
        # The reference edge sits mid-period, so that a locked feedback edge
        # never lands on a period boundary and the edge counts stay steady.
        self.reference_delay_s = self.period / 2
        self.division = plant.division
        self.delay = plant.divider_delay_s
        self.overlap = plant.pfd_overlap_s

        # FILTER AND CONTROL PATH
        r1, c1, r2, c2, c3 = (plant.filter[name] for name in FILTER_KEYS)
        tz, tp = plant.control_path()
        self.lag_share = 1.0 - (tz / tp if tp > 0 else 1.0)
        tp = tp if tp > 0 else 1e-9
        closed = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0, 0.0],
            [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r2 * c2), 1 / (r2 * c2), 0.0],
            [0.0, 1 / (r2 * c3), -1 / (r2 * c3), 0.0],
            [0.0, 0.0, 1 / tp, -1 / tp],
        ])
        held = closed.copy()
        held[:3, :] = 0.0
        for node in range(3):
            held[node, node] = -1.0 / plant.preset_tau_s
        self.closed = LinearStage(closed)
        self.held = LinearStage(held)
        self.pump_node = np.array([0.0, 1.0 / c2, 0.0, 0.0])
        zero, pump_node = (vctrl, vctrl) if filter_v is None else filter_v[:2]
        self.state = np.array([zero, pump_node, vctrl, vctrl], dtype=float)

        # PHASE AND PFD
        self.up = False
        self.down = False
        self.reset_at = None
        self.last_reference = None
        self.last_feedback = None
        self.pending = []
        self.curve_code = None
        frequency = plant.vco_hz(band, self.control_input())
        first_edge = self.reference_delay_s + phase_s
        crossing = first_edge - self.delay
        self.phase = -frequency * crossing
        self.threshold = 0.0
        while self.threshold <= self.phase:
            edge = crossing + self.threshold / frequency
            edge_at_pfd = edge + self.delay
            if edge_at_pfd >= 0.0:
                self.pending.append(edge_at_pfd)
            else:
                self.down = True
                self.last_feedback = edge_at_pfd
            self.threshold += self.division

    @property
    def vctrl(self):
        return float(self.state[2])

    def control_input(self, state=None):
        state = self.state if state is None else state
        return (1.0 - self.lag_share) * float(state[2]) + self.lag_share * float(state[3])

    def slip(self, cycles):
        """Move the feedback by whole reference cycles, later for a positive count."""
        self.threshold += cycles * self.division
        shift = cycles * self.period
        self.pending = sorted(max(edge + shift, self.time) for edge in self.pending)

    def advance(self, band, code, preset, cp_en):
        if preset not in PRESET_NAMES and preset != PRESET_RELEASED:
            raise ValueError(f"preset {preset} is not 0 to 3")
        if not 0 <= band < BANDS or not 0 <= code < CODES:
            raise ValueError(f"band {band} or code {code} out of range")
        start = self.time
        stop = start + self.period
        reference_edge = start + self.reference_delay_s
        reference_done = False
        edges = []
        longest = self.period / SUBSTEPS
        if preset:
            stage = self.held
            level = self.plant.preset_v[PRESET_NAMES[preset]] / self.plant.preset_tau_s
            drive_held = np.array([level, level, level, 0.0])
        else:
            stage = self.closed
        pumping = bool(cp_en) and not preset
        current = self.plant.pump_a[code] if pumping else 0.0
        self.curve_code = code if pumping else None

        now = start
        while now < stop:
            # EVENTS DUE NOW
            if not reference_done and reference_edge <= now:
                reference_done = True
                self.pfd_edge("reference", reference_edge)
            while self.pending and self.pending[0] <= now:
                edge = self.pending.pop(0)
                edges.append(edge)
                self.pfd_edge("feedback", edge)
            if self.reset_at is not None and self.reset_at <= now:
                self.up = self.down = False
                self.reset_at = None

            # NEXT EVENT
            until = min(stop, now + longest)
            if not reference_done:
                until = min(until, reference_edge)
            if self.pending:
                until = min(until, self.pending[0])
            if self.reset_at is not None:
                until = min(until, self.reset_at)
            if until <= now:
                until = min(stop, now + 1e-15)

            # PROPAGATE
            net = (int(self.up) - int(self.down)) * current
            drive = drive_held if preset else self.pump_node * net
            end, gained, f0, f1 = self.propagate(stage, drive, band, until - now)
            while self.phase + gained >= self.threshold:
                crossing = now + crossing_time(self.threshold - self.phase, f0, f1, until - now)
                edge = crossing + self.delay
                if edge < until:
                    # The divider delay is shorter than this piece, so the piece
                    # ends at the new edge and is worked out again.
                    until = max(edge, now + 1e-15)
                    end, gained, f0, f1 = self.propagate(stage, drive, band, until - now)
                    bisect.insort(self.pending, until)
                    self.threshold += self.division
                    break
                bisect.insort(self.pending, edge)
                self.threshold += self.division
            self.state = end
            self.phase += gained
            now = until
            while self.phase >= self.threshold:
                bisect.insort(self.pending, now + self.delay)
                self.threshold += self.division

        self.time = stop
        return edges

    def propagate(self, stage, drive, band, duration):
        """Filter state after duration, and the VCO cycles gained by Simpson's rule."""
        if isinstance(stage, LinearStage):
            modes, drive_modes = stage.inverse @ self.state, stage.inverse @ drive
            middle = stage.moved(modes, drive_modes, duration / 2)
            end = stage.moved(modes, drive_modes, duration)
        else:
            # a wrapped stage, such as the logic harness's cache, offers step alone
            middle = stage.step(self.state, drive, duration / 2)
            end = stage.step(self.state, drive, duration)
        f0 = self.plant.vco_hz(band, self.control_input())
        f_mid = self.plant.vco_hz(band, self.control_input(middle))
        f1 = self.plant.vco_hz(band, self.control_input(end))
        return end, duration * (f0 + 4 * f_mid + f1) / 6, f0, f1

    def pfd_edge(self, which, time):
        if self.reset_at is not None:
            return
        if which == "reference":
            if not self.up:
                self.last_reference = time
            self.up = True
        else:
            if not self.down:
                self.last_feedback = time
            self.down = True
        if self.up and self.down:
            self.phase_error_s = self.last_feedback - self.last_reference
            self.reset_at = time + self.overlap
            # The pump has delivered I dt by now and delivers nothing net in the overlap;
            # the rest of the measured Q(dt) goes onto the pump node at the reset.
            if self.curve_code is not None:
                self.state = self.state + self.pump_node * self.plant.excess_charge(self.curve_code,
                                                                                    self.phase_error_s)


def crossing_time(needed, f0, f1, duration):
    """Time to gain `needed` cycles when the frequency runs linearly from f0 to f1."""
    slope = (f1 - f0) / duration
    if abs(slope * needed) < 1e-9 * f0 * f0:
        return needed / f0
    return (-f0 + math.sqrt(max(f0 * f0 + 2 * slope * needed, 0.0))) / slope


# LOOP GAIN

def element_transimpedance(elements):
    r1, c1, r2, c2, c3 = (elements[name] for name in FILTER_KEYS)

    def transimpedance(s):
        impedance = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r2 + 1 / (s * c3)))
        return impedance / (1 + s * r2 * c3)
    return transimpedance


def measured_transimpedance(frequency, values):
    """Interpolates a measured transimpedance in log frequency, magnitude and phase apart."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 10:
        raise MeasurementError("a measured transimpedance needs ten or more points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasurementError("the measured transimpedance is garbled")
    log_frequency = np.log(frequency)
    log_magnitude = np.log(np.abs(values))
    phase = np.unwrap(np.angle(values))

    def transimpedance(s):
        at = np.log(np.abs(np.asarray(s)) / (2 * np.pi))
        if np.any(at < log_frequency[0] - 1e-9) or np.any(at > log_frequency[-1] + 1e-9):
            raise MeasurementError("loop gain asked for outside the measured filter span")
        return np.exp(np.interp(at, log_frequency, log_magnitude) + 1j * np.interp(at, log_frequency, phase))
    return transimpedance


def open_loop(current, gain_hz_per_v, transimpedance, delay, division=DIVISION, control_path=(0.0, 0.0)):
    """Open-loop gain L(s) of the pump, filter, control path, VCO, divider and loop delay.

    delay holds the divider delay and the sampling delay, half a reference period.
    """
    tz, tp = control_path

    def gain(s):
        s = np.asarray(s, dtype=complex)
        shape = (1 + s * tz) / (1 + s * tp)
        return (current / (2 * np.pi) * transimpedance(s) * 2 * np.pi * gain_hz_per_v * shape
                / (s * division) * np.exp(-s * delay))
    return gain


def frequency_grid(low, high, points=600):
    return np.geomspace(low, high, points)


def crossover(loop_gain, low=1e4, high=5e8):
    """Lowest frequency where the open-loop gain falls through one."""
    grid = frequency_grid(low, high)
    magnitude = np.abs(loop_gain(2j * np.pi * grid))
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is below one already at {low:g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"the loop gain stays above one up to {high:g} Hz")
    upper, lower = grid[below[0]], grid[below[0] - 1]
    for _ in range(60):
        middle = np.sqrt(upper * lower)
        if abs(loop_gain(2j * np.pi * middle)) >= 1:
            lower = middle
        else:
            upper = middle
    return float(np.sqrt(upper * lower))


def phase_margin(loop_gain, frequency, low=1e4):
    """180 deg plus the open-loop phase at the crossover, unwrapped from low frequency.

    A type-2 loop starts near -180 deg; one that starts elsewhere has the
    wrong sign or a lost integrator, and fails.
    """
    grid = np.append(frequency_grid(low, frequency), frequency)
    phase = np.unwrap(np.angle(loop_gain(2j * np.pi * grid)))
    start = np.degrees(phase[0])
    if start > 0:
        phase -= 2 * np.pi
        start -= 360
    if abs(start + 180) > 45:
        raise MeasurementError(f"the loop gain starts at {start:.0f} deg, not near -180 deg: a sign or an "
                               "integrator is wrong")
    return float(180 + np.degrees(phase[-1]))


def closed_loop_bandwidth(loop_gain, low=1e4, high=5e8):
    """-3 dB frequency of L / (1 + L), the first fall below 1/sqrt 2 from low frequency."""
    grid = frequency_grid(low, high, 2000)
    loop = loop_gain(2j * np.pi * grid)
    magnitude = np.abs(loop / (1 + loop))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the closed loop has no -3 dB point in the searched span")
    upper, lower = grid[below[0]], grid[below[0] - 1]
    for _ in range(60):
        middle = np.sqrt(upper * lower)
        value = loop_gain(2j * np.pi * middle)
        if abs(value / (1 + value)) >= 1 / np.sqrt(2):
            lower = middle
        else:
            upper = middle
    return float(np.sqrt(upper * lower))


def relative_to_before(trajectory, before=32, after=64):
    """Trajectory over the cycles from the step on, less its own mean over the cycles before."""
    trajectory = np.asarray(trajectory, dtype=float)
    needed = before + after
    if trajectory.ndim != 1 or trajectory.size < needed or not np.all(np.isfinite(trajectory)):
        raise MeasurementError(f"a step trajectory needs {needed} finite cycles")
    return trajectory[before:needed] - trajectory[:before].mean()


def step_error_pct(model_phase, run_phase, step, before=32, after=64):
    """Largest difference of the two step responses after the step, as a share of the step.

    Each trajectory holds `before` cycles ahead of the step, so that a static
    offset of either one does not count as model error.
    """
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be a non-zero number")
    difference = relative_to_before(model_phase, before, after) - relative_to_before(run_phase, before, after)
    return float(np.max(np.abs(difference)) / abs(step) * 100)


# CALIBRATION

PHASE_SETTLED = 50e-12
CLOCK_DIVISION = 4      # clk is the reference divided by four
FEEDBACK_DIVISION = 4   # fb_clk is the feedback divided by four
CLOSED_CYCLES_MAX = 40000


def falls_with_code(plant):
    """Whether the frequency falls as the band code rises, from the outermost bands the plant holds."""
    middle = plant.controls_v[len(plant.controls_v) // 2]
    bands = plant.measured_bands()
    if len(bands) < 2:
        raise PlantError("the direction of the band code needs two measured bands")
    return plant.vco_hz(bands[-1], middle) < plant.vco_hz(bands[0], middle)


def search_keeps_bit(count, target, falling):
    """Whether the trial band is kept: its count is at or beyond the target on the slow side."""
    return count >= target if falling else count < target


def lock_point(count_low, count_high, target):
    """Position of the target between the counts at the low and high presets, or None without gain."""
    if count_high == count_low:
        return None
    return (target - count_low) / (count_high - count_low)


def placed(point, values):
    low = values["PLACE_LOW_PERMILLE"] / 1000
    high = values["PLACE_HIGH_PERMILLE"] / 1000
    return point is not None and low <= point <= high


def bracketed(point):
    return point is not None and 0.0 <= point <= 1.0


def move_toward(band, point, falling):
    """One band toward the target: a faster band when the target lies high in this one."""
    faster = point is None or point > 0.5
    step = -1 if faster == falling else 1
    return band + step


class Sequencer:
    """The logic's start-up and calibration sequence, from reset, around a SampledLoop."""

    def __init__(self, plant, reference_hz, values=None, start_band=8):
        self.values = constants.load() if values is None else values
        self.plant = plant
        self.falling = falls_with_code(plant)
        self.loop = SampledLoop(plant, reference_hz, 0.0, band=start_band)
        self.band = start_band
        self.code = 0
        self.preset = PRESET_RELEASED
        self.cp_en = 0
        self.feedback_edges = 0
        self.band_moves = 0

    def clocks(self, count):
        """Run count cycles of clk and return the fb_clk edges seen."""
        start = self.feedback_edges // FEEDBACK_DIVISION
        for _ in range(count * CLOCK_DIVISION):
            self.feedback_edges += len(self.loop.advance(self.band, self.code, self.preset, self.cp_en))
        return self.feedback_edges // FEEDBACK_DIVISION - start

    def gain_counts(self):
        v = self.values
        self.preset = PRESET_LOW
        self.clocks(v["GAIN_SETTLE"])
        low = self.clocks(v["GAIN_WINDOW"])
        self.preset = PRESET_HIGH
        self.clocks(v["GAIN_SETTLE"])
        high = self.clocks(v["GAIN_WINDOW"])
        return low, high

    def calibrate(self):
        v = self.values
        self.clocks(v["BIAS_CYCLES"])

        # BAND SEARCH
        self.preset = PRESET_MIDDLE
        self.band = 0
        self.clocks(v["SEARCH_FIRST_SETTLE"])
        code = 0
        for bit in reversed(range(v["SEARCH_STEPS"])):
            self.band = code | (1 << bit)
            self.clocks(v["SEARCH_SETTLE"])
            if search_keeps_bit(self.clocks(v["SEARCH_WINDOW"]), v["SEARCH_WINDOW"], self.falling):
                code = self.band
        self.band = code

        # GAIN AND PLACE
        target = v["GAIN_WINDOW"]
        low, high = self.gain_counts()
        point = lock_point(low, high, target)
        chosen = (self.band, low, high, point)
        if not placed(point, v):
            neighbour = move_toward(self.band, point, self.falling)
            if 0 <= neighbour < BANDS:
                self.band = neighbour
                self.band_moves += 1
                low, high = self.gain_counts()
                other = lock_point(low, high, target)
                if other is not None and (point is None or abs(other - 0.5) < abs(point - 0.5)):
                    chosen = (self.band, low, high, other)
        self.band, low, high, point = chosen
        if not bracketed(point):
            return {"error": True, "band": self.band}

        # TRIM AND CLOSE
        self.code = constants.trim_code(v["K_DEFAULT"], low, high, v)
        self.clocks(v["TRIM_CYCLES"])
        self.preset = PRESET_MIDDLE
        self.clocks(v["CLOSE_CYCLES"])
        return {"error": False, "band": self.band, "code": self.code, "count_low": low, "count_high": high,
                "point": point}

    def close(self):
        """Release the loop and run it until the lock flag is up and the phase has settled."""
        v = self.values
        self.preset = PRESET_RELEASED
        self.cp_en = 1
        release = self.loop.time
        errors = []
        total, good, flag = 0, 0, None
        window_start = self.feedback_edges // FEEDBACK_DIVISION
        while len(errors) < CLOSED_CYCLES_MAX:
            self.feedback_edges += len(self.loop.advance(self.band, self.code, self.preset, self.cp_en))
            errors.append(self.loop.phase_error_s)
            if len(errors) % (v["LOCK_WINDOW"] * CLOCK_DIVISION) == 0:
                count = self.feedback_edges // FEEDBACK_DIVISION - window_start
                window_start += count
                total += count - v["LOCK_WINDOW"]
                if abs(total) >= v["LOCK_LOSS_SUM"]:
                    total, good = 0, 0
                else:
                    good += 1
                if good >= v["LOCK_WINDOWS"] and flag is None:
                    flag = self.loop.time
            if flag is not None and len(errors) >= 2 * v["LOCK_WINDOW"] * CLOCK_DIVISION:
                outside = np.nonzero(np.abs(errors) > PHASE_SETTLED)[0]
                last = outside[-1] + 1 if outside.size else 0
                if len(errors) - last >= v["LOCK_WINDOW"] * CLOCK_DIVISION * 4:
                    return release + last * self.loop.period, flag
        raise MeasurementError(f"no lock within {CLOSED_CYCLES_MAX} cycles after release")


def lock_time(plant, reference_hz, values=None):
    """Reset to settled phase, and reset to the lock flag, in seconds, with the calibration result."""
    sequencer = Sequencer(plant, reference_hz, values)
    result = sequencer.calibrate()
    if result["error"]:
        raise MeasurementError(f"calibration raised the error flag at {reference_hz / 1e6:.1f} MHz "
                               f"(band {result['band']})")
    settled, flag = sequencer.close()
    result.update(lock_s=settled, lock_flag_s=flag, band_moves=sequencer.band_moves)
    return result


# SELECTABLE BANDS AND LOCK POINTS

BANDWIDTH_REFERENCES = tuple(230e6 + 0.5e6 * step for step in range(21))
LOCK_REFERENCES = (230e6, 235e6, 240e6)


def window_count(plant, band, vctrl, reference_hz, window, rounding):
    return rounding(window * plant.vco_hz(band, vctrl) / (DIVISION * reference_hz))


def settled_calibration(plant, reference_hz, values, rounding):
    """The band the sequence keeps when every preset settles fully and every count rounds one way."""
    falling = falls_with_code(plant)
    levels = plant.preset_v

    def gain_counts(band):
        window = values["GAIN_WINDOW"]
        return (window_count(plant, band, levels["low"], reference_hz, window, rounding),
                window_count(plant, band, levels["high"], reference_hz, window, rounding))

    code = 0
    for bit in reversed(range(values["SEARCH_STEPS"])):
        trial = code | (1 << bit)
        count = window_count(plant, trial, levels["middle"], reference_hz, values["SEARCH_WINDOW"], rounding)
        if search_keeps_bit(count, values["SEARCH_WINDOW"], falling):
            code = trial
    target = values["GAIN_WINDOW"]
    point = lock_point(*gain_counts(code), target)
    band = code
    if not placed(point, values):
        neighbour = move_toward(code, point, falling)
        if 0 <= neighbour < BANDS:
            other = lock_point(*gain_counts(neighbour), target)
            if other is not None and (point is None or abs(other - 0.5) < abs(point - 0.5)):
                band, point = neighbour, other
    return band if bracketed(point) else None


def control_for(plant, band, frequency):
    """Control voltage where the band's curve meets the frequency, by bisection."""
    low, high = plant.controls_v[0] - 0.3, plant.controls_v[-1] + 0.3
    rising = plant.vco_hz(band, high) > plant.vco_hz(band, low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (plant.vco_hz(band, middle) < frequency) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trim_codes(plant, band, reference_hz, values):
    """Every code the trim can give for this band, counts one either way."""
    window = values["GAIN_WINDOW"]
    codes = set()
    for low_rounding in (math.floor, math.ceil):
        for high_rounding in (math.floor, math.ceil):
            low = window_count(plant, band, plant.preset_v["low"], reference_hz, window, low_rounding)
            high = window_count(plant, band, plant.preset_v["high"], reference_hz, window, high_rounding)
            codes.add(constants.trim_code(values["K_DEFAULT"], low, high, values))
    return sorted(codes)


def selectable_cases(plant, values, references=BANDWIDTH_REFERENCES):
    """(reference, band, lock vctrl, code) for every band the sequence can keep and every trim code."""
    cases = []
    for reference in references:
        bands = {settled_calibration(plant, reference, values, rounding) for rounding in (math.floor, math.ceil)}
        if None in bands:
            raise MeasurementError(f"calibration finds no band at {reference / 1e6:.1f} MHz")
        for band in sorted(bands):
            vctrl = control_for(plant, band, DIVISION * reference)
            for code in trim_codes(plant, band, reference, values):
                cases.append((reference, band, vctrl, code))
    return cases


def curve_codes(tuning, values):
    """Every code that the trim can give at this corner, at any reference, band and lock point."""
    return sorted({case[3] for case in selectable_cases(tuning, values)})


def main(argv=None):
    """python3 -m waimea.model runs the model bench."""
    from . import model_bench
    return model_bench.main(argv)


if __name__ == "__main__":
    import sys
    sys.exit(main())
