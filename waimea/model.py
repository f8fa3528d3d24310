"""Sampled loop model: one sample per reference cycle, on the blocks measured at the corner."""
import bisect
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .measure import MeasurementError

BANDS = 16
CODES = 32
DIVISION = 32
SUBSTEPS = 8
PRESET_RELEASED, PRESET_LOW, PRESET_MIDDLE, PRESET_HIGH = range(4)
PRESET_NAMES = {PRESET_LOW: "low", PRESET_MIDDLE: "middle", PRESET_HIGH: "high"}
FILTER_KEYS = ("r1", "c1", "r2", "c2", "c3")
TRANSFER_KEYS = ("frequency_hz", "gain_hz_per_v_re", "gain_hz_per_v_im")


class PlantError(MeasurementError):
    pass


# PLANT DATA

@dataclass
class Plant:
    made_by: str
    view: str
    corner: str
    vdd: float
    division: int
    controls_v: list
    vco_hz: list
    preset_v: dict
    preset_tau_s: float
    pump_a: list
    filter: dict
    divider_delay_s: float
    pfd_overlap_s: float
    control_transfer: dict = field(default=None)

    def __post_init__(self):
        self.check()
        self._controls = [float(value) for value in self.controls_v]
        self._curves = [[float(value) for value in row] for row in self.vco_hz]

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise PlantError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PlantError(f"{path} is not JSON: {error}") from error
        if not isinstance(data, dict):
            raise PlantError(f"{path} does not hold an object")
        required = [name for name in cls.__dataclass_fields__ if name != "control_transfer"]
        missing = [name for name in required if name not in data]
        if missing:
            raise PlantError(f"{path} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - set(cls.__dataclass_fields__))
        if unknown:
            raise PlantError(f"{path} holds unknown keys {', '.join(unknown)}")
        return cls(**data)

    def save(self, path):
        data = asdict(self)
        if data["control_transfer"] is None:
            del data["control_transfer"]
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
            curves = np.asarray(self.vco_hz, dtype=float)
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

    def vco_hz_at(self, band, vctrl):
        controls = self._controls
        curve = self._curves[band]
        index = min(max(bisect.bisect_right(controls, vctrl), 1), len(controls) - 1)
        c0, c1 = controls[index - 1], controls[index]
        f0, f1 = curve[index - 1], curve[index]
        return f0 + (f1 - f0) * (vctrl - c0) / (c1 - c0)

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
    with the pump current held, and the VCO phase is integrated by Simpson's
    rule over at most SUBSTEPS pieces.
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
        levels = filter_v if filter_v is not None else (vctrl, vctrl, vctrl)
        self.state = np.array([*levels, vctrl], dtype=float)
        if filter_v is not None:
            self.state[2] = vctrl
            self.state[3] = vctrl

        # PHASE AND PFD
        self.up = False
        self.down = False
        self.reset_at = None
        self.last_reference = None
        self.last_feedback = None
        self.pending = []
        frequency = plant.vco_hz_at(band, self.control_input())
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
        current = self.plant.pump_a[code] if (cp_en and not preset) else 0.0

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
            duration = until - now
            middle = stage.step(self.state, drive, duration / 2)
            end = stage.step(self.state, drive, duration)
            f0 = self.plant.vco_hz_at(band, self.control_input())
            f_mid = self.plant.vco_hz_at(band, self.control_input(middle))
            f1 = self.plant.vco_hz_at(band, self.control_input(end))
            gained = duration * (f0 + 4 * f_mid + f1) / 6
            while self.phase + gained >= self.threshold:
                crossing = now + crossing_time(self.threshold - self.phase, f0, f1, duration)
                edge = crossing + self.delay
                if edge < until:
                    until = max(edge, now + 1e-15)
                    break
                bisect.insort(self.pending, edge)
                self.threshold += self.division
            else:
                self.state = end
                self.phase += gained
                now = until
                continue
            # A feedback edge falls inside this piece because the divider delay
            # is shorter than the piece, so the piece is cut at that edge.
            duration = until - now
            middle = stage.step(self.state, drive, duration / 2)
            end = stage.step(self.state, drive, duration)
            f_mid = self.plant.vco_hz_at(band, self.control_input(middle))
            f1 = self.plant.vco_hz_at(band, self.control_input(end))
            self.phase += duration * (f0 + 4 * f_mid + f1) / 6
            self.state = end
            now = until
            while self.phase >= self.threshold:
                bisect.insort(self.pending, now)
                self.threshold += self.division

        self.time = stop
        return edges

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


def crossing_time(needed, f0, f1, duration):
    """Time to gain `needed` cycles when the frequency runs linearly from f0 to f1."""
    slope = (f1 - f0) / duration
    if abs(slope * needed) < 1e-9 * f0 * f0:
        return needed / f0
    return (-f0 + math.sqrt(max(f0 * f0 + 2 * slope * needed, 0.0))) / slope
