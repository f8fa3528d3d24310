"""Sampled loop model: one sample per reference cycle, on the blocks measured at the corner."""
import bisect
import json
import math
import resource
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, constants
from .measure import MeasurementError

BANDS = 16
CODES = 32
DIVISION = 32
SUBSTEPS = 8
PRESET_RELEASED, PRESET_LOW, PRESET_MIDDLE, PRESET_HIGH = range(4)
PRESET_NAMES = {PRESET_LOW: "low", PRESET_MIDDLE: "middle", PRESET_HIGH: "high"}
FILTER_KEYS = ("r1", "c1", "r2", "c2", "c3")
TRANSFER_KEYS = ("frequency_hz", "gain_hz_per_v_re", "gain_hz_per_v_im")
OPTIONAL_KEYS = ("control_transfer", "charge_curve")
JSON_NAMES = {"tuning_hz": "vco_hz"}    # the method vco_hz interpolates the table


class PlantError(MeasurementError):
    pass


# DETECTOR AND PUMP

class ChargeCurve:
    """Charge a reference cycle from the detector and pump, Q(dt), measured at some codes.

    dt is the feedback's lag behind the reference at the detector's inputs, so a
    late feedback pumps up and Q rises with dt. The loop locks where Q = 0, and
    its small-signal gain there is the slope dQ/d(dt), a current. A code that was
    not measured takes the nearest measured code's curve scaled by the ratio of
    their DC currents. Beyond the measured span each further second of lag adds
    the DC current's charge.
    """

    SLOPE_SPAN = 4e-12   # half-width of the line fitted for the slope: four or five points 2 ps apart

    def __init__(self, offsets, charges, currents):
        self.offsets = np.asarray(offsets, dtype=float)
        self.currents = np.asarray(currents, dtype=float)
        if self.offsets.ndim != 1 or self.offsets.size < 5 or np.any(np.diff(self.offsets) <= 0):
            raise PlantError("the charge curve needs at least five rising offsets")
        if not charges:
            raise PlantError("the charge curve holds no code")
        self.charges = {}
        for code, values in charges.items():
            values = np.asarray(values, dtype=float)
            if values.shape != self.offsets.shape or not np.all(np.isfinite(values)):
                raise PlantError(f"the charge curve of code {code} is not {self.offsets.size} finite charges")
            if not int(code) in range(CODES) or not self.currents[int(code)] > 0:
                raise PlantError(f"code {code} of the charge curve has no pump current")
            self.charges[int(code)] = values

    @classmethod
    def from_dict(cls, data, currents):
        if not isinstance(data, dict) or set(data) != {"offset_s", "charge_c"} or not isinstance(data["charge_c"], dict):
            raise PlantError("charge_curve must give offset_s and charge_c by code")
        try:
            return cls(data["offset_s"], {int(code): values for code, values in data["charge_c"].items()}, currents)
        except (TypeError, ValueError) as error:
            raise PlantError(f"the charge curve is garbled: {error}") from error

    def to_dict(self):
        return {"offset_s": [float(x) for x in self.offsets],
                "charge_c": {str(code): [float(x) for x in values] for code, values in sorted(self.charges.items())}}

    def measured(self, code):
        """The charges of a code, scaled from the nearest measured code when it has none of its own."""
        if code in self.charges:
            return self.charges[code]
        nearest = min(self.charges, key=lambda measured: (abs(measured - code), measured))
        return self.charges[nearest] * (self.currents[code] / self.currents[nearest])

    def charge(self, code, lag):
        values = self.measured(code)
        first, last = self.offsets[0], self.offsets[-1]
        current = self.currents[code]
        if lag < first:
            return float(values[0] + current * (lag - first))
        if lag > last:
            return float(values[-1] + current * (lag - last))
        return float(np.interp(lag, self.offsets, values))

    def excess(self, code, lag):
        """Charge beyond the DC current's share, Q(dt) - I dt, which the sampled loop adds at each reset."""
        return self.charge(code, lag) - self.currents[code] * lag

    def lock_offset(self, code):
        """The lag where Q = 0, between the two measured points that bracket it."""
        values = self.measured(code)
        rising = values >= 0
        changes = np.nonzero(rising[:-1] != rising[1:])[0]
        if changes.size != 1:
            raise MeasurementError(f"the charge curve of code {code} crosses zero {changes.size} times, not once")
        k = int(changes[0])
        if values[k + 1] == values[k]:
            return float(self.offsets[k])
        return float(self.offsets[k] - values[k] * (self.offsets[k + 1] - self.offsets[k]) / (values[k + 1] - values[k]))

    def slope(self, code, at=None):
        """dQ/d(dt) in amperes at a lag (the lock point by default).

        A line is fitted over the points within SLOPE_SPAN of the lag, or over
        the three nearest where the points lie further apart.
        """
        at = self.lock_offset(code) if at is None else at
        distance = np.abs(self.offsets - at)
        order = np.argsort(distance, kind="stable")
        near = order[:max(3, int(np.count_nonzero(distance <= self.SLOPE_SPAN + 1e-15)))]
        return float(np.polyfit(self.offsets[near], self.measured(code)[near], 1)[0])

    def gain(self, code):
        """Slope at the lock point over the DC current: the detector's gain where the loop runs."""
        return self.slope(code) / self.currents[code]


# PLANT DATA

@dataclass
class Plant:
    made_by: str
    view: str
    corner: str
    vdd: float
    division: int
    controls_v: list
    tuning_hz: list
    preset_v: dict
    preset_tau_s: float
    pump_a: list
    filter: dict
    divider_delay_s: float
    pfd_overlap_s: float
    control_transfer: dict = field(default=None)
    charge_curve: dict = field(default=None)   # Q(dt) by code; without it the detector delivers I dt

    def __post_init__(self):
        self.check()
        self._controls = [float(value) for value in self.controls_v]
        self._curves = [[float(value) for value in row] for row in self.tuning_hz]
        self.curve = (None if self.charge_curve is None
                      else ChargeCurve.from_dict(self.charge_curve, self.pump_a))

    def with_detector_scaled(self, factor):
        """The same plant with every pump current and measured charge times factor."""
        data = asdict(self)
        data["pump_a"] = [factor * value for value in self.pump_a]
        if self.charge_curve is not None:
            data["charge_curve"] = {"offset_s": list(self.charge_curve["offset_s"]),
                                    "charge_c": {code: [factor * value for value in values]
                                                 for code, values in self.charge_curve["charge_c"].items()}}
        return Plant(**data)

    def detector_gain(self, code):
        """Charge slope at the lock point over the DC current, 1 for a detector with no measured curve."""
        return 1.0 if self.curve is None else self.curve.gain(code)

    def excess_charge(self, code, lag):
        return 0.0 if self.curve is None else self.curve.excess(code, lag)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise PlantError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PlantError(f"{path} is not JSON: {error}") from error
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="plant"):
        """A plant from the keys of its JSON file, where the tuning table is vco_hz."""
        if not isinstance(data, dict):
            raise PlantError(f"{source} does not hold an object")
        keys = [JSON_NAMES.get(name, name) for name in cls.__dataclass_fields__]
        missing = [key for key in keys if key not in OPTIONAL_KEYS and key not in data]
        if missing:
            raise PlantError(f"{source} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - set(keys))
        if unknown:
            raise PlantError(f"{source} holds unknown keys {', '.join(unknown)}")
        return cls(**{name: data[JSON_NAMES.get(name, name)] for name in cls.__dataclass_fields__
                      if JSON_NAMES.get(name, name) in data})

    def save(self, path):
        data = {JSON_NAMES.get(name, name): value for name, value in asdict(self).items()}
        for name in OPTIONAL_KEYS:
            if data[name] is None:
                del data[name]
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def check(self):
        def positive(name, value):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise PlantError(f"{name} must be a positive number, not {value!r}")

        if self.view not in ("schematic", "extracted", "plan"):
            raise PlantError(f"unknown view {self.view!r}")
        positive("vdd", self.vdd)
        if self.division != DIVISION:
            raise PlantError(f"division {self.division} is not {DIVISION}")
        try:
            controls = np.asarray(self.controls_v, dtype=float)
            curves = np.asarray(self.tuning_hz, dtype=float)
            pump = np.asarray(self.pump_a, dtype=float)
        except (TypeError, ValueError) as error:
            raise PlantError(f"a list of the plant is garbled: {error}") from error
        if controls.ndim != 1 or controls.size < 5 or np.any(np.diff(controls) <= 0):
            raise PlantError("controls_v must be at least five rising voltages")
        if curves.shape != (BANDS, controls.size) or not np.all(np.isfinite(curves)) or np.any(curves <= 0):
            raise PlantError(f"vco_hz must be {BANDS} lists of {controls.size} positive frequencies")
        if set(self.preset_v) != {"low", "middle", "high"}:
            raise PlantError("preset_v must give low, middle and high")
        for name, value in self.preset_v.items():
            positive(f"preset_v {name}", value)
        if not self.preset_v["low"] < self.preset_v["middle"] < self.preset_v["high"]:
            raise PlantError("preset levels must rise from low to high")
        positive("preset_tau_s", self.preset_tau_s)
        if pump.shape != (CODES,) or not np.all(np.isfinite(pump)) or np.any(pump < 0):
            raise PlantError(f"pump_a must be {CODES} currents of zero or more")
        if set(self.filter) != set(FILTER_KEYS):
            raise PlantError("filter must give " + ", ".join(FILTER_KEYS))
        for name in FILTER_KEYS:
            positive(f"filter {name}", self.filter[name])
        positive("divider_delay_s", self.divider_delay_s)
        positive("pfd_overlap_s", self.pfd_overlap_s)
        if self.control_transfer is not None:
            transfer = self.control_transfer
            if not isinstance(transfer, dict) or any(key not in transfer for key in TRANSFER_KEYS):
                raise PlantError("control_transfer must give " + ", ".join(TRANSFER_KEYS))
            lengths = {len(transfer[key]) for key in TRANSFER_KEYS}
            if len(lengths) != 1 or lengths.pop() < 3:
                raise PlantError("control_transfer needs at least three points of equal length")

    def vco_hz(self, band, vctrl):
        return tuning_frequency(self._controls, self._curves[band], vctrl)

    def gain_hz_per_v(self, band, vctrl):
        """Slope of the tuning curve, the mean of both segments at a measured point."""
        controls = self._controls
        curve = self._curves[band]
        slopes = [(curve[i + 1] - curve[i]) / (controls[i + 1] - controls[i]) for i in range(len(controls) - 1)]
        index = bisect.bisect_left(controls, vctrl)
        if index < len(controls) and abs(controls[index] - vctrl) < 1e-9:
            around = slopes[max(index - 1, 0):index + 1]
            return sum(around) / len(around)
        return slopes[min(max(index - 1, 0), len(slopes) - 1)]

    def control_path(self):
        """Zero and pole time constants of the control-to-frequency path, (0, 0) when static.

        A measured transfer K (1 + s tz) / (1 + s tp) is fitted by the linear form
        H = K + K tz s - tp s H over every point, real and imaginary parts alike.
        """
        if self.control_transfer is None:
            return 0.0, 0.0
        return fit_control_path(self.control_transfer)[1:]


def fit_control_path(transfer):
    frequencies = np.asarray(transfer["frequency_hz"], dtype=float)
    measured = np.asarray(transfer["gain_hz_per_v_re"], dtype=float) + 1j * np.asarray(
        transfer["gain_hz_per_v_im"], dtype=float)
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(measured))) or np.any(frequencies <= 0):
        raise PlantError("control_transfer holds a value that is not a positive number")
    s = 2j * np.pi * frequencies
    columns = np.stack([np.ones_like(s), s, -s * measured], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([measured.real, measured.imag])
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    gain, gain_tz, tp = solution / scale
    if gain == 0:
        raise PlantError("the control transfer has no static gain")
    tz = gain_tz / gain
    fitted = gain * (1 + s * tz) / (1 + s * tp)
    worst = float(np.max(np.abs(fitted - measured) / np.abs(measured)))
    if tz < -1e-12 or tp < -1e-12 or worst > 0.05:
        raise PlantError(f"the control transfer is no single pole and zero (tz {tz:.3g} s, tp {tp:.3g} s, "
                         f"misfit {worst:.1%})")
    return float(gain), max(float(tz), 0.0), max(float(tp), 0.0)


# SAMPLED LOOP

def tuning_frequency(controls, curve, vctrl):
    """The tuning table read at vctrl, linear between measured points and beyond the ends."""
    index = min(max(bisect.bisect_right(controls, vctrl), 1), len(controls) - 1)
    c0, c1 = controls[index - 1], controls[index]
    f0, f1 = curve[index - 1], curve[index]
    return f0 + (f1 - f0) * (vctrl - c0) / (c1 - c0)


class Tuning:
    """What the calibration sees of a corner: the tuning table and the preset levels."""

    def __init__(self, controls_v, tuning_hz, preset_v):
        self.controls_v = [float(value) for value in controls_v]
        self.tuning_hz = [[float(value) for value in row] for row in tuning_hz]
        self.preset_v = dict(preset_v)

    def vco_hz(self, band, vctrl):
        return tuning_frequency(self.controls_v, self.tuning_hz[band], vctrl)


class LinearStage:
    """dx/dt = A x + u with constant u, propagated through the eigenvectors of A."""

    def __init__(self, matrix):
        values, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(values.imag)) > 1e-6 * max(1.0, np.max(np.abs(values))):
            raise PlantError("the filter has complex poles, which an RC network cannot")
        self.values = values.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)

    def step(self, state, drive, duration):
        decay = np.exp(self.values * duration)
        scaled = self.values * duration
        with np.errstate(divide="ignore", invalid="ignore"):
            gathered = np.where(np.abs(scaled) > 1e-9, (decay - 1.0) / np.where(self.values == 0, 1, self.values),
                                duration)
        return self.vectors @ (decay * (self.inverse @ state) + gathered * (self.inverse @ drive))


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
        return float((1.0 - self.lag_share) * state[2] + self.lag_share * state[3])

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
    middle = plant.controls_v[len(plant.controls_v) // 2]
    return plant.vco_hz(BANDS - 1, middle) < plant.vco_hz(0, middle)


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


# CHARACTERISATION AT THE CORNER

MIDDLE_CONTROL = 0.575
FILTER_CONTROLS = (0.40, 0.575, 0.75)
WORKERS = 3
TUNING_WORKERS = 8   # the sixteen bands in two rounds, since a planted fault runs this bench nearly alone


@dataclass
class Corner:
    """A plant with the measurements that the frequency-domain figures use beyond it."""
    plant: Plant
    pump_up: np.ndarray
    pump_down: np.ndarray
    filter_frequency: np.ndarray
    transimpedances: dict
    filter_misfit: float
    cpu: float
    noise: dict = None      # ISF, held-phase and edge noise runs of the jitter estimate

    def pump_current(self, code, vctrl):
        controls = characterise.CONTROLS
        mean = 0.5 * (self.pump_up[code] + self.pump_down[code])
        return float(np.interp(vctrl, controls, mean)) * self.plant.detector_gain(code)

    def transimpedance(self, vctrl):
        nearest = min(self.transimpedances, key=lambda control: abs(control - vctrl))
        return measured_transimpedance(self.filter_frequency, self.transimpedances[nearest])

    def loop_gain(self, band, vctrl, code, reference_hz):
        plant = self.plant
        delay = plant.divider_delay_s + 0.5 / reference_hz
        return open_loop(self.pump_current(code, vctrl), plant.gain_hz_per_v(band, vctrl),
                         self.transimpedance(vctrl), delay, plant.division, plant.control_path())


def curve_codes(tuning, values):
    """Every code that the trim can give at this corner, at any reference, band and lock point."""
    return sorted({case[3] for case in selectable_cases(tuning, values)})


def measure_corner(env, made_by, values):
    from concurrent.futures import ThreadPoolExecutor

    controls = characterise.CONTROLS
    table, cpu = characterise.tuning_table(env, controls, workers=TUNING_WORKERS)
    target = DIVISION * 235e6
    middle = controls.index(min(controls, key=lambda c: abs(c - MIDDLE_CONTROL)))
    band = int(np.argmin(np.abs(table[:, middle] - target)))
    order = np.argsort(table[band])
    control = float(np.interp(target, table[band][order], np.asarray(controls)[order]))
    print(f"characterised at band {band}, {control:.3f} V")

    from . import loop, noise
    # The preset levels come first, since with the tuning table they fix the codes that the trim gives.
    with ThreadPoolExecutor(max_workers=3) as pool:
        path_job = pool.submit(characterise.control_path, env, band, control)
        pump_job = pool.submit(characterise.pump_table, env, controls)
        preset_job = pool.submit(characterise.preset, env, band)
        transfer, oscillating, path_cpu = path_job.result()
        up, down, pump_cpu = pump_job.result()
        preset_levels, preset_tau, preset_cpu = preset_job.result()
    up, down, falling = characterise.pump_checked(up, down)
    for code in falling:
        print(f"pump current falls from code {code} to code {code + 1}")
    codes = curve_codes(Tuning(controls, table, preset_levels), values)
    print("the trim gives codes " + ", ".join(str(code) for code in codes) + f" with K = {values['K_DEFAULT']}")

    jobs = {
        "pfd": lambda: characterise.pfd_overlap(env),
        "probe": lambda: loop.probe_run(env, band, control),
        "vco noise": lambda: noise.vco_measurement(env, band, control, target),
        "edge noise": lambda: noise.edge_noise(env, target),
    }
    for code in codes:
        jobs[f"curve {code}"] = (lambda code=code: characterise.charge_curve(env, code, MIDDLE_CONTROL))
    for value in FILTER_CONTROLS:
        jobs[f"filter {value}"] = (lambda value=value: characterise.filter_two_port(
            env, band, value, name=f"model_filter_{value * 1000:.0f}"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    overlap, pfd_cpu = results["pfd"]
    probe, probe_cpu = results["probe"]
    vco_noise, vco_noise_cpu = results["vco noise"]
    edges, edge_cpu = results["edge noise"]
    cpu += path_cpu + pump_cpu + pfd_cpu + preset_cpu + probe_cpu
    offsets, charges = None, {}
    for code in codes:
        offsets, charges[code], curve_cpu = results[f"curve {code}"]
        cpu += curve_cpu

    # The oscillating VCO's control input is measured at one control voltage only, so
    # at the others it is scaled by the ratio of the input at rest there.
    frequency, _, rest_middle, _ = results[f"filter {MIDDLE_CONTROL}"]
    inputs, input_misfit, how = characterise.control_input(frequency, rest_middle, oscillating)
    fitted_input = characterise.input_admittance(inputs, frequency)
    print(f"control input of the VCO ({how}): " + ", ".join(f"{k} {v:.4g}" for k, v in inputs.items())
          + f" (misfit {input_misfit:.1%})")
    transimpedances, fitted, misfit = {}, None, 0.0
    for value in FILTER_CONTROLS:
        frequency, two_port, at_rest, filter_cpu = results[f"filter {value}"]
        cpu += filter_cpu
        impedance, transimpedance = characterise.loaded(two_port, fitted_input * at_rest / rest_middle)
        transimpedances[value] = transimpedance
        if value == MIDDLE_CONTROL:
            fitted, misfit = characterise.fit_filter(frequency, impedance, transimpedance)

    pump_a = [float(np.interp(MIDDLE_CONTROL, controls, 0.5 * (up[code] + down[code]))) for code in range(CODES)]
    plant = Plant(made_by=made_by, view="schematic", corner=env.corner, vdd=env.vdd, division=DIVISION,
                  controls_v=list(controls), tuning_hz=table.tolist(), preset_v=preset_levels,
                  preset_tau_s=preset_tau, pump_a=pump_a, filter=fitted,
                  divider_delay_s=probe["divider_delay"], pfd_overlap_s=overlap, control_transfer=transfer,
                  charge_curve=ChargeCurve(offsets, charges, pump_a).to_dict())
    noise_runs = {"band": band, "control": control, "vco": vco_noise, "edges": edges,
                  "cpu": vco_noise_cpu + edge_cpu}
    return Corner(plant, up, down, frequency, transimpedances, misfit, cpu + noise_runs["cpu"], noise_runs)


def report_plant(corner):
    plant = corner.plant
    for band in range(BANDS):
        print(f"band {band:2d}: {plant.tuning_hz[band][0] / 1e9:.4f} to {plant.tuning_hz[band][-1] / 1e9:.4f} GHz "
              f"at {plant.controls_v[0]} to {plant.controls_v[-1]} V")
    print("preset " + ", ".join(f"{name} {value:.4f} V" for name, value in plant.preset_v.items())
          + f", time constant {plant.preset_tau_s * 1e6:.3f} us")
    print(f"pump at code 20 and {MIDDLE_CONTROL} V: {plant.pump_a[20] * 1e6:.2f} uA")
    print("loaded filter fit: " + ", ".join(f"{name} {plant.filter[name]:.4g}" for name in FILTER_KEYS)
          + f" (largest misfit {corner.filter_misfit:.1%})")
    print(f"divider_delay_ps = {plant.divider_delay_s * 1e12:.1f}")
    print(f"pfd_overlap_ps = {plant.pfd_overlap_s * 1e12:.1f}")
    report_curve(plant)
    if plant.control_transfer is None:
        print("control path: no measured transfer, static tuning curve only")
    else:
        tz, tp = plant.control_path()
        print(f"control path: zero {tz * 1e9:.3f} ns, pole {tp * 1e9:.3f} ns")


CURVE_REPORTED = (-100e-12, -50e-12, -20e-12, -5e-12, 5e-12, 20e-12, 50e-12, 100e-12)


def report_curve(plant):
    """The detector's charge curve at each measured code: lock point, slope there and incremental slopes."""
    curve = plant.curve
    for code in sorted(curve.charges):
        current = curve.currents[code]
        at = curve.lock_offset(code)
        print(f"code {code}: Q(dt) = " + ", ".join(f"{curve.charge(code, lag) * 1e15:.3f}"
                                              for lag in CURVE_REPORTED)
              + " fC at " + ", ".join(f"{lag * 1e12:+.0f}" for lag in CURVE_REPORTED) + " ps")
        print(f"code {code}: slope over the DC current {current * 1e6:.2f} uA at "
              + ", ".join(f"{lag * 1e12:+.0f} ps {curve.slope(code, lag) / current:.3f}" for lag in CURVE_REPORTED))
        print(f"lock_offset_ps_code{code} = {at * 1e12:.2f}")
        print(f"slope_gain_code{code} = {curve.gain(code):.4f}")


def bandwidth_figures(corner, values):
    rows = []
    for reference, band, vctrl, code in selectable_cases(corner.plant, values):
        gain = corner.loop_gain(band, vctrl, code, reference)
        crossing = crossover(gain)
        rows.append({"reference": reference, "band": band, "vctrl": vctrl, "code": code,
                     "bw": crossing, "pm": phase_margin(gain, crossing), "cl_bw": closed_loop_bandwidth(gain)})
    return rows


# JITTER ESTIMATE

JITTER_REFERENCE = 235e6


def jitter_estimate(env, corner, values):
    """Output phase noise and rms jitter of every source, at each band and code the trim gives at 235 MHz.

    An estimate: the VCO's ISF from charge kicks and .noise at held bias points,
    through the loop gain of this corner. Returns the worst case and the CPU seconds.
    """
    from . import noise

    plant = corner.plant
    runs = corner.noise
    cases = selectable_cases(plant, values, references=(JITTER_REFERENCE,))
    lock_control = float(np.mean([case[2] for case in cases]))
    codes = sorted({case[3] for case in cases})
    pump, pump_cpu = noise.pump_noise(env, codes, lock_control)
    filter_frequency, filter_density, filter_cpu = noise.filter_noise(env, runs["band"], lock_control, codes[0])

    grid = noise.offsets()
    vco_total, vco_white, vco_flicker = noise.free_vco(runs["vco"], grid)
    control_voltage = noise.spectrum_at(filter_frequency, filter_density, grid)
    judged = []
    for reference, band, vctrl, code in cases:
        loop = corner.loop_gain(band, vctrl, code, reference)(2j * np.pi * grid)
        current = corner.pump_current(code, vctrl)
        share = plant.pfd_overlap_s * reference
        pump_frequency, pump_density = pump[code]
        detector = noise.edge_sources(runs["edges"], reference, grid)
        detector["pump"] = noise.pump_phase_density(pump_frequency, pump_density, share, current, grid)
        at_vco = {"vco": vco_total,
                  "control": noise.control_phase_density(control_voltage, plant.gain_hz_per_v(band, vctrl), grid)}
        carrier = plant.division * reference / 2
        beyond = noise.edge_sources(runs["edges"], carrier, grid, chains=("output",))
        output = noise.output_phase_noise(grid, loop, plant.division, at_vco, detector, beyond)
        jitter = noise.jitter_table(grid, output, carrier)
        judged.append({"reference": reference, "band": band, "vctrl": vctrl, "code": code, "output": output,
                       "jitter": jitter, "carrier": carrier})
    worst = noise.worst(judged)
    worst.update(grid=grid, free_vco=vco_total, free_vco_white=vco_white, free_vco_flicker=vco_flicker)
    return worst, pump_cpu + filter_cpu


def report_jitter(env, corner, worst, cpu):
    from . import noise

    runs = corner.noise
    grid = worst["grid"]
    for name, value in noise.isf_figures(runs["vco"]).items():
        print(f"{name} = {value:.4f}")
    free = noise.single_sideband_dbc(worst["free_vco"])
    print(f"vco_free_dbc_1mhz = {np.interp(np.log(1e6), np.log(grid), free):.2f}")
    print(f"estimate at band {worst['band']} code {worst['code']}, {worst['vctrl']:.3f} V, "
          f"{worst['reference'] / 1e6:.0f} MHz (model, from .noise and the VCO's ISF)")
    total = noise.single_sideband_dbc(worst["output"]["total"])
    for offset in noise.REPORTED_OFFSETS:
        label = f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"
        print(f"phase_noise_{label}_dbc = {np.interp(np.log(offset), np.log(grid), total):.2f}")
    for name in noise.SOURCES:
        print(f"jitter_{name.replace(' ', '_')}_ps = {worst['jitter'][name] * 1e12:.4f}")
    print(f"jitter_ps = {worst['jitter']['total'] * 1e12:.4f}")
    print(f"noise_cpu_s = {cpu:.1f}")
    path = env.folder / f"phase_noise_{env.corner}.json"
    path.write_text(json.dumps({
        "corner": env.corner, "run": f"signoff sim signoff/waimea.toml model --corner {env.corner}",
        "commit": noise.commit(), "band": worst["band"], "code": worst["code"], "reference_hz": worst["reference"],
        "offset_hz": [float(x) for x in grid],
        "output_dbc": {name: [float(x) for x in noise.single_sideband_dbc(density)]
                       for name, density in worst["output"].items()},
        "jitter_ps": {name: value * 1e12 for name, value in worst["jitter"].items()}}) + "\n")
    print(f"phase noise written to {path}")


LOOP_RUNS = Path(__file__).resolve().parent.parent / "build" / "signoff" / "waimea.sim.loop" / "spec" / "loop"
PLOTS = Path(__file__).resolve().parent.parent / "doc"


def step_plot(corner, phase_step, folder=None):
    """Runs the loop bench at the corner and plots the model's and the settling run's step responses."""
    import subprocess

    from . import corners
    if not phase_step:
        raise SystemExit("only the phase step is built: give --phase-step")
    if corner not in corners.known():
        raise SystemExit(f"unknown corner {corner}; the corners are {', '.join(corners.known())}")
    if folder is None:
        command = ["signoff", "sim", "signoff/waimea.toml", "loop", "--corner", corner]
        if subprocess.run(command, cwd=PLOTS.parent).returncode != 0:
            raise MeasurementError("the loop bench failed, so there is no step to plot")
        folder = LOOP_RUNS / corner
    path = Path(folder) / "step_trajectories.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    data = json.loads(path.read_text())
    before = data["before"]
    run = relative_to_before(data["run_s"], before, len(data["run_s"]) - before) * 1e12
    loop_model = relative_to_before(data["model_s"], before, len(data["model_s"]) - before) * 1e12
    error = step_error_pct(data["model_s"], data["run_s"], data["step_s"], before, len(data["run_s"]) - before)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    cycles = np.arange(run.size)
    axes.plot(cycles, run, label="settling run (schematic)")
    axes.plot(cycles, loop_model, "--", label="sampled model")
    axes.set_xlabel("reference cycles after the step")
    axes.set_ylabel("feedback minus reference (ps)")
    axes.set_title(f"{data['step_s'] * 1e12:.0f} ps reference step at {data['corner']}, "
                   f"largest difference {error:.1f}%", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    output = PLOTS / f"step_response_{data['corner']}.png"
    figure.savefig(output)
    print(f"step_error_pct = {error:.2f}")
    print(f"plot written to {output}")
    return 0


def bench(argv):
    import argparse
    import sys

    from . import spice

    parser = argparse.ArgumentParser(prog="python3 -m waimea.model")
    parser.add_argument("command", nargs="?", default="bench", choices=("bench", "plant", "step"))
    parser.add_argument("--corner", default="tt", help="step: the corner of the settling run")
    parser.add_argument("--phase-step", action="store_true", help="step: a phase step on the reference")
    parser.add_argument("--from", dest="folder", help="step: plot an earlier loop run's folder, run nothing")
    args = parser.parse_args(argv)
    if args.command == "step":
        return step_plot(args.corner, args.phase_step, args.folder)
    env = spice.Environment()
    values = constants.load()
    made_by = f"make plant-cases (signoff sim signoff/waimea.toml model --corner {env.corner})"
    corner = measure_corner(env, made_by, values)
    path = env.folder / f"plant_{env.corner}.json"
    corner.plant.save(path)
    print(f"plant written to {path}")
    report_plant(corner)
    if args.command == "plant":
        print(f"cpu_s = {corner.cpu + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
        return 0

    rows = bandwidth_figures(corner, values)
    seen = set()
    for row in rows:
        key = (row["band"], row["code"])
        if key not in seen:
            seen.add(key)
            span = [r["vctrl"] for r in rows if (r["band"], r["code"]) == key]
            group = [r for r in rows if (r["band"], r["code"]) == key]
            print(f"band {row['band']:2d} code {row['code']:2d} at {min(span):.3f} to {max(span):.3f} V: "
                  f"bw {min(r['bw'] for r in group) / 1e6:.3f} to {max(r['bw'] for r in group) / 1e6:.3f} MHz, "
                  f"pm {min(r['pm'] for r in group):.1f} deg")
    lowest = min(rows, key=lambda row: row["bw"])
    highest = max(rows, key=lambda row: row["bw"])
    margin = min(rows, key=lambda row: row["pm"])
    print(f"bw_min_mhz = {lowest['bw'] / 1e6:.4f}")
    print(f"bw_max_mhz = {highest['bw'] / 1e6:.4f}")
    print(f"bw_mhz = {lowest['bw'] / 1e6:.4f}")
    print(f"cl_bw_mhz = {lowest['cl_bw'] / 1e6:.4f}")
    print(f"bw_mhz = {highest['bw'] / 1e6:.4f}")
    print(f"cl_bw_mhz = {highest['cl_bw'] / 1e6:.4f}")
    print(f"worst margin at band {margin['band']} code {margin['code']}, {margin['vctrl']:.3f} V, "
          f"{margin['reference'] / 1e6:.1f} MHz")
    print(f"pm_deg = {margin['pm']:.2f}")
    sys.stdout.flush()

    worst, noise_cpu = jitter_estimate(env, corner, values)
    corner.cpu += noise_cpu
    report_jitter(env, corner, worst, corner.noise["cpu"] + noise_cpu)
    sys.stdout.flush()

    for reference in LOCK_REFERENCES:
        result = lock_time(corner.plant, reference, values)
        moved = f", {result['band_moves']} band move" if result["band_moves"] else ""
        print(f"at {reference / 1e6:.0f} MHz: band {result['band']} code {result['code']}{moved}")
        print(f"lock_us = {result['lock_s'] * 1e6:.2f}")
        print(f"lock_flag_us = {result['lock_flag_s'] * 1e6:.2f}")
    print(f"cpu_s = {corner.cpu + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    return 0


def main(argv=None):
    import sys

    from . import spice
    return spice.bench_main(lambda: bench(sys.argv[1:] if argv is None else argv), "model")


if __name__ == "__main__":
    import sys
    sys.exit(main())
