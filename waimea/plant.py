"""The plant of the sampled loop: the blocks measured at a corner, as the model reads them."""
import bisect
import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear

from .measure import MeasurementError

BANDS = 16
CODES = 32
DIVISION = 32
FILTER_KEYS = ("r1", "c1", "r2", "c2", "c3")
TRANSFER_KEYS = ("frequency_hz", "gain_hz_per_v_re", "gain_hz_per_v_im")
OPTIONAL_KEYS = ("control_transfer", "charge_curve")
JSON_NAMES = {"tuning_hz": "vco_hz"}    # the method vco_hz interpolates the table
VIEW = re.compile(r"^(schematic|plan|extracted [a-z0-9_]+( and [a-z0-9_]+)*)$")


class PlantError(MeasurementError):
    pass


class UnmeasuredBand(PlantError):
    """A band whose tuning curve the plant does not hold was read."""

    def __init__(self, band):
        super().__init__(f"band {band} has no measured tuning curve in this plant")
        self.band = band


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
        self._curves = [None if row is None else [float(value) for value in row] for row in self.tuning_hz]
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

    def with_lock_point(self, code, lag):
        """The same plant with the charge curve moved in lag so that the code's curve crosses zero at lag.

        The detector's static offset depends on its inputs' edges, which differ
        between benches; comparing dynamics, the model takes the other's offset.
        """
        if self.charge_curve is None:
            raise PlantError("a plant without a charge curve locks at zero lag")
        shift = lag - self.curve.lock_offset(code)
        data = asdict(self)
        data["charge_curve"] = {"offset_s": [value + shift for value in self.charge_curve["offset_s"]],
                                "charge_c": dict(self.charge_curve["charge_c"])}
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

        if not VIEW.match(str(self.view)):
            raise PlantError(f"unknown view {self.view!r}")
        positive("vdd", self.vdd)
        if self.division != DIVISION:
            raise PlantError(f"division {self.division} is not {DIVISION}")
        try:
            controls = np.asarray(self.controls_v, dtype=float)
            pump = np.asarray(self.pump_a, dtype=float)
        except (TypeError, ValueError) as error:
            raise PlantError(f"a list of the plant is garbled: {error}") from error
        if controls.ndim != 1 or controls.size < 5 or np.any(np.diff(controls) <= 0):
            raise PlantError("controls_v must be at least five rising voltages")
        check_curves(self.tuning_hz, controls.size)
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
        return tuning_frequency(self._controls, self.band_curve(band), vctrl)

    def band_curve(self, band):
        curve = self._curves[band]
        if curve is None:
            raise UnmeasuredBand(band)
        return curve

    def measured_bands(self):
        return [band for band, curve in enumerate(self._curves) if curve is not None]

    def gain_hz_per_v(self, band, vctrl):
        """Slope of the tuning curve at vctrl, as the model reads the curve (tuning_frequency)."""
        return tuning_gain(self._controls, self.band_curve(band), vctrl)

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
    # The zero and pole are held at or above zero: at low control voltage at ff the oscillating VCO's
    # transfer lags with a magnitude that rises by 0.3 % to 30 MHz, which the free fit gave as a zero and
    # pole in the right half plane (note "The model's loop gain at low control voltage").
    sign = 1.0 if measured[0].real >= 0 else -1.0
    bounds = ([-np.inf, 0.0, 0.0], [np.inf, np.inf, np.inf]) if sign > 0 else \
        ([-np.inf, -np.inf, 0.0], [np.inf, 0.0, np.inf])
    solution = lsq_linear(matrix / scale, target, bounds=bounds).x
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


def check_curves(curves, size):
    """Every band's curve, or None for a band that was not measured, with two or more bands measured."""
    if not isinstance(curves, (list, tuple, np.ndarray)) or len(curves) != BANDS:
        raise PlantError(f"vco_hz must be {BANDS} lists of {size} positive frequencies")
    for band, curve in enumerate(curves):
        if curve is None:
            continue
        try:
            values = np.asarray(curve, dtype=float)
        except (TypeError, ValueError) as error:
            raise PlantError(f"the tuning curve of band {band} is garbled: {error}") from error
        if values.shape != (size,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise PlantError(f"vco_hz must be {BANDS} lists of {size} positive frequencies "
                             f"(band {band} is neither that nor null)")
    if sum(curve is not None for curve in curves) < 2:
        raise PlantError("vco_hz must hold at least two measured bands")


# THE TUNING CURVE BETWEEN ITS POINTS
# The varactors' C-V curves make the tuning curve bend: from one segment to the next (0.09 to 0.11 V
# apart) its slope changes by up to 15 % in some bands, so a straight line between measured points
# gives a slope at the lock point that is the chord's and not the curve's. The model reads the table through the cubic spline with
# not-a-knot ends (the third derivative continuous at the second and last-but-one points), which
# holds a cubic exactly, and straight on beyond the ends with the spline's end slopes. Three points
# give their parabola, two their line.

def tuning_slopes(controls, curve):
    """Slopes m_i of the spline at the measured points, from the tridiagonal system of a C2 cubic.

    Between points i and i+1, h_i = c_(i+1) - c_i and s_i = (f_(i+1) - f_i) / h_i. Each inner point
    holds h_i m_(i-1) + 2 (h_(i-1) + h_i) m_i + h_(i-1) m_(i+1) = 3 (h_i s_(i-1) + h_(i-1) s_i), and the
    first point (the last likewise) h_1 m_0 + (h_0 + h_1) m_1 = ((h_0 + 2 (h_0 + h_1)) h_1 s_0
    + h_0^2 s_1) / (h_0 + h_1).
    """
    return _spline(controls, curve)[0]


def _spline(controls, curve):
    """Slopes at the points, and each piece's cubic f0 + m0 u + b2 u^2 + b3 u^3 in u = vctrl - c_i."""
    # the model reads the same lists at every step: found by identity, kept only while their values hold
    known = _SPLINES.get((id(controls), id(curve)))
    if known is not None and known[0] is controls and known[1] is curve and known[2] == curve \
            and known[3] == controls:
        return known[4]
    c = np.asarray(controls, dtype=float)
    f = np.asarray(curve, dtype=float)
    n = len(c)
    if n < 2 or len(f) != n or not np.all(np.diff(c) > 0) or not np.all(np.isfinite(f)):
        raise PlantError("a tuning curve needs two or more finite points at rising controls")
    h = np.diff(c)
    s = np.diff(f) / h
    if n == 2:
        slopes = [float(s[0])] * 2
    elif n == 3:
        # the parabola through the three points
        middle = (h[1] * s[0] + h[0] * s[1]) / (h[0] + h[1])
        slopes = [float(2 * s[0] - middle), float(middle), float(2 * s[1] - middle)]
    else:
        matrix = np.zeros((n, n))
        right = np.zeros(n)
        for i in range(1, n - 1):
            matrix[i, i - 1:i + 2] = h[i], 2 * (h[i - 1] + h[i]), h[i - 1]
            right[i] = 3 * (h[i] * s[i - 1] + h[i - 1] * s[i])
        matrix[0, 0:2] = h[1], h[0] + h[1]
        right[0] = ((h[0] + 2 * (h[0] + h[1])) * h[1] * s[0] + h[0] ** 2 * s[1]) / (h[0] + h[1])
        matrix[-1, -2:] = h[-1] + h[-2], h[-2]
        right[-1] = (h[-1] ** 2 * s[-2] + (2 * (h[-2] + h[-1]) + h[-1]) * h[-2] * s[-1]) / (h[-2] + h[-1])
        slopes = [float(value) for value in np.linalg.solve(matrix, right)]
    # the cubic Hermite piece between points i and i+1, in powers of u
    pieces = [(float(f[i]), slopes[i], float((3 * s[i] - 2 * slopes[i] - slopes[i + 1]) / h[i]),
               float((slopes[i] + slopes[i + 1] - 2 * s[i]) / h[i] ** 2)) for i in range(n - 1)]
    if len(_SPLINES) > 4096:
        _SPLINES.clear()
    _SPLINES[(id(controls), id(curve))] = (controls, curve, list(curve), list(controls), (slopes, pieces))
    return slopes, pieces


_SPLINES = {}


def tuning_frequency(controls, curve, vctrl):
    """The tuning table read at vctrl: the spline between measured points, straight on beyond them."""
    slopes, pieces = _spline(controls, curve)
    if vctrl <= controls[0]:
        return curve[0] + slopes[0] * (vctrl - controls[0])
    if vctrl >= controls[-1]:
        return curve[-1] + slopes[-1] * (vctrl - controls[-1])
    index = bisect.bisect_right(controls, vctrl) - 1
    f0, m0, b2, b3 = pieces[index]
    u = vctrl - controls[index]
    return f0 + u * (m0 + u * (b2 + u * b3))


def tuning_gain(controls, curve, vctrl):
    """Slope of tuning_frequency at vctrl in Hz/V."""
    slopes, pieces = _spline(controls, curve)
    if vctrl <= controls[0]:
        return slopes[0]
    if vctrl >= controls[-1]:
        return slopes[-1]
    index = bisect.bisect_right(controls, vctrl) - 1
    _, m0, b2, b3 = pieces[index]
    u = vctrl - controls[index]
    return m0 + u * (2 * b2 + 3 * u * b3)


def tuning_points(controls, curve, step=0.005):
    """The curve as a dense table for a piecewise-linear source: every step volts between the ends,
    and one point a volt beyond each end on the end slope."""
    low, high = controls[0], controls[-1]
    count = max(int(round((high - low) / step)), 1)
    points = [low - 1.0] + [low + (high - low) * k / count for k in range(count + 1)] + [high + 1.0]
    return points, [tuning_frequency(controls, curve, point) for point in points]


class Tuning:
    """What the calibration sees of a corner: the tuning table and the preset levels."""

    def __init__(self, controls_v, tuning_hz, preset_v):
        self.controls_v = [float(value) for value in controls_v]
        self.tuning_hz = [None if row is None else [float(value) for value in row] for row in tuning_hz]
        self.preset_v = dict(preset_v)

    def vco_hz(self, band, vctrl):
        curve = self.tuning_hz[band]
        if curve is None:
            raise UnmeasuredBand(band)
        return tuning_frequency(self.controls_v, curve, vctrl)

    def measured_bands(self):
        return [band for band, curve in enumerate(self.tuning_hz) if curve is not None]
