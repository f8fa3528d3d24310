"""The pump DAC's term of the loop-bandwidth stack: the crossover that the pump's real code transfer leaves."""
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import characterise, constants, spice
from .measure import MeasurementError
from .model import crossover, measured_transimpedance, open_loop

CONTROLS = (0.35, 0.575, 0.8)
MIDDLE_CONTROL = 0.575
BAND = 8                  # the logic's first band trial
FIRST_CODE = 12           # trimmed codes stay here or above, where one code step is at most 8 %
BANDWIDTH = 3e6
REFERENCE = 235e6
DELAY = 0.5 / REFERENCE
DIVISION = 32
CONTROL_PATH = (0.0, 0.0)   # the static tuning gain alone


# DEPARTURE FROM A PROPORTIONAL DAC

def bandwidth_departure(codes, currents, transimpedance, top, first=FIRST_CODE):
    """Crossover at each code from first to top with the measured current, against the proportional loop.

    The unit current is the least-squares slope through the origin of the current against the code over
    those codes. At each code the VCO gain puts the loop with the code times the unit current at
    BANDWIDTH, and the same loop with the measured current crosses over where the departure is read.
    Returns the unit current, the departure in percent by code, the worst code and its magnitude.
    """
    try:
        codes = np.asarray(codes, dtype=float)
        currents = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the pump codes and currents are not two lists of numbers: {error}") from error
    if codes.ndim != 1 or currents.shape != codes.shape:
        raise MeasurementError("the pump currents must be one a code, in a list as long as the codes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise MeasurementError("the pump codes must be whole numbers")
    codes = codes.astype(int)
    if np.unique(codes).size != codes.size:
        raise MeasurementError("a pump code is given twice")
    judged = np.arange(first, top + 1)
    if judged.size < 2:
        raise MeasurementError(f"codes {first} to {top} leave nothing to fit a unit current to")
    missing = sorted(set(judged.tolist()) - set(codes.tolist()))
    if missing:
        raise MeasurementError("no pump current at code " + ", ".join(str(code) for code in missing))
    by_code = dict(zip(codes.tolist(), currents))
    measured = np.array([by_code[code] for code in judged])
    if not np.all(np.isfinite(measured)):
        raise MeasurementError("a pump current is not a number")
    if np.any(measured <= 0):
        raise MeasurementError("a pump current is not positive")

    def loop(current, gain_hz_per_v):
        return open_loop(current, gain_hz_per_v, transimpedance, DELAY, DIVISION, CONTROL_PATH)

    unit = float(np.dot(judged, measured) / np.dot(judged, judged))
    departures = {}
    for code, current in zip(judged.tolist(), measured):
        ideal_current = code * unit
        gain = 1 / abs(loop(ideal_current, 1.0)(2j * np.pi * BANDWIDTH))
        ideal = crossover(loop(ideal_current, gain))
        real = crossover(loop(float(current), gain))
        departures[code] = (real / ideal - 1) * 100
    worst = max(departures, key=lambda code: abs(departures[code]))
    return {"unit": unit, "departures": departures, "worst_code": worst, "figure": abs(departures[worst])}


# BENCH

def main():
    env = spice.Environment()
    try:
        values = constants.load()
    except constants.ConstantsError as error:
        raise MeasurementError(str(error)) from error
    if "ICP_MAX" not in values:
        raise MeasurementError(f"{constants.PACKAGE} declares no ICP_MAX")

    # The VCO loads the filter with its control input at rest, not the oscillating input of the model bench.
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump = pool.submit(characterise.pump_table, env, CONTROLS)
        loop_filter = pool.submit(characterise.filter_two_port, env, BAND, MIDDLE_CONTROL, name="dac_filter")
        up, down, pump_cpu = pump.result()
        frequency, two_port, at_rest, filter_cpu = loop_filter.result()

    up, down, falling = characterise.pump_checked(up, down)
    for code in falling:
        print(f"pump current falls from code {code} to code {code + 1}")
    currents = [float(np.interp(MIDDLE_CONTROL, CONTROLS, 0.5 * (up[code] + down[code])))
                for code in range(characterise.PUMP_CODES)]
    _, transimpedance = characterise.loaded(two_port, at_rest)
    result = bandwidth_departure(range(characterise.PUMP_CODES), currents,
                                 measured_transimpedance(frequency, transimpedance), values["ICP_MAX"])

    unit = result["unit"]
    print(f"unit_current_ua = {unit * 1e6:.4f}")
    for code, departure in result["departures"].items():
        print(f"code {code:2d}: {currents[code] * 1e6:8.3f} uA, {currents[code] / (code * unit):.4f} of "
              f"{code} units, crossover {departure:+.3f} %")
    print(f"worst_code = {result['worst_code']}")
    print(f"bw_departure_pct = {result['figure']:.4f}")
    print(f"cpu_pump_table_s = {pump_cpu:.1f}")
    print(f"cpu_filter_s = {filter_cpu:.1f}")
    print(f"cpu_s = {pump_cpu + filter_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "dac"))
