"""Divider bench: duty cycle, quadrature and swing of the four phases, driven by the oscillating VCO."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial

import numpy as np

from . import spice, tuning
from .measure import MeasurementError, crossings, differential_swing, duty_cycle, frequency, quadrature_error

END_BANDS = (0, 15)
CONTROLS = (tuning.CONTROL_LOW, tuning.CONTROL_HIGH)
MIDDLE_TARGET = 7.52e9
BAND_TRIES = 3
WORKERS = int(os.environ.get("WAIMEA_WORKERS", "3"))  # ngspice runs side by side

# JUDGED WINDOW
# The window waits out the VCO's start-up drift. From 6 ns the duty read within 0.04 % of the 10 ns
# window at tt, but at ss it still drifted by 0.09 to 0.14 % across the window, more than a tenth of
# the row's margin there, so the window stays at 10 ns. duty_drift_pct shows what is left.
START = 10e-9
CYCLES = 16
STOP = 15.5e-9
STEP_MAX = 1e-12     # duty at ss within 0.04 % of a 0.5 ps run, at 60 % of its CPU
SAVED_FROM = 9e-9

PHASES = ("clk_0", "clk_90", "clk_180", "clk_270")
CML = ("ip", "in", "qp", "qn")

# The halving stages behind the feedback buffer are left out, because they load the phases only
# through that buffer; the comparison with them in is in the divider budget note.
FEEDBACK_LOAD = "cloadfb fb_hi 0 3f"


# POINTS

def survey(env, measure=partial(tuning.measure_points, buffers=False), report=None):
    """Lowest and highest (band, control) of the range and a band that brackets MIDDLE_TARGET.

    The two end bands are measured at both ends of the control range, so that
    neither the bank's direction nor the varactor's is assumed. The VCO is loaded
    by the divider alone, because the buffers move its frequency by far less than
    the middle point needs.
    """
    report = report if report is not None else []
    ends = [(band, control) for band in END_BANDS for control in CONTROLS]
    values, cpu = measure(env, ends, "survey_ends", workers=WORKERS)
    report += zip(ends, values)
    lowest = ends[int(np.argmin(values))]
    highest = ends[int(np.argmax(values))]

    centres = [0.5 * (values[0] + values[1]), 0.5 * (values[2] + values[3])]
    step = (centres[1] - centres[0]) / (END_BANDS[1] - END_BANDS[0])
    band = int(np.clip(round(END_BANDS[0] + (MIDDLE_TARGET - centres[0]) / step), *END_BANDS))
    for attempt in range(BAND_TRIES):
        pair, pair_cpu = measure(env, [(band, control) for control in CONTROLS], f"survey_middle_{attempt}",
                                 workers=2)
        cpu += pair_cpu
        report += zip([(band, control) for control in CONTROLS], pair)
        if min(pair) <= MIDDLE_TARGET <= max(pair):
            order = np.argsort(pair)
            control = float(np.interp(MIDDLE_TARGET, np.asarray(pair)[order], np.asarray(CONTROLS)[order]))
            return {"lowest": lowest, "middle": (band, control), "highest": highest}, cpu
        # Move one band toward the target, in the direction the two end bands showed.
        move = 1 if (MIDDLE_TARGET - np.mean(pair)) * step > 0 else -1
        band = int(np.clip(band + move, *END_BANDS))
    raise MeasurementError(f"no band within {BAND_TRIES} tries brackets {MIDDLE_TARGET / 1e9:.3f} GHz")


# DECK

def deck(env, band, control, name):
    saved = tuple(f"v({net})" for net in PHASES + CML)
    lines = [tuning.harness(env, control=f"dc {control:.5f}", saved=saved, feedback_load=FEEDBACK_LOAD),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += tuning.band_alters(band, env.vdd)
    lines.append(f"tran 0.5p {STOP:.4e} {SAVED_FROM:.4e} {STEP_MAX:.4e}")
    lines.append(f"wrdata {name}.txt {' '.join(saved)}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_point(path):
    return spice.read_waveforms(path, PHASES + CML)


# FIGURES

def point_figures(columns, vdd):
    """Duty of each phase, quadrature error, smallest CML swing and output frequency.

    duty_drift_pct is the largest change of a phase's duty between the two
    halves of the window, which shows whether the buffers had settled.
    """
    time = columns["time"]
    level = 0.5 * vdd
    duties = [100.0 * duty_cycle(time, columns[name], level, START, CYCLES) for name in PHASES]
    quadrature = quadrature_error(time, [columns[name] for name in PHASES], level, START, CYCLES)
    output = frequency(time, columns[PHASES[0]], level, start=START, minimum_cycles=CYCLES)
    stop = START + (CYCLES + 1) / output
    if stop > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1]:g} s, before {CYCLES} cycles after {START:g} s")
    drift = max(half_drift(time, columns[name], level) for name in PHASES)
    swing = min(differential_swing(time, columns["ip"], columns["in"], START, stop),
                differential_swing(time, columns["qp"], columns["qn"], START, stop))
    return {"duty": duties, "duty_drift_pct": 100.0 * drift, "quad_error_deg": quadrature,
            "swing_mv": swing * 1e3, "fout_ghz": output / 1e9}


def half_drift(time, signal, level):
    rises = crossings(time, signal, level, "rise")
    rises = rises[rises >= START]
    if rises.size < CYCLES + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole periods after {START:g} s, {CYCLES} needed")
    first = duty_cycle(time, signal, level, rises[0], CYCLES // 2)
    second = duty_cycle(time, signal, level, rises[CYCLES // 2], CYCLES // 2)
    return abs(second - first)


def run_point(env, label, band, control):
    name = f"divider_{label}"
    _, cpu, _ = spice.run(deck(env, band, control, name), env.folder, name)
    return point_figures(read_point(env.folder / f"{name}.txt"), env.vdd), cpu


def judged_points(points, seed):
    """Every point for the nominal devices, the middle alone for a mismatch sample.

    The samples are judged at the operating point only, because the three points of ten
    samples cost over three hours of CPU; the ends are judged at every corner.
    """
    return {"middle": points["middle"]} if seed else points


def main(argv=None):
    env = spice.Environment()
    surveyed = []
    points, cpu = survey(env, report=surveyed)
    parts = {"survey": cpu}
    for (band, control), value in surveyed:
        print(f"survey: band {band} at {control:.3f} V, {value / 1e9:.4f} GHz at the VCO")
    points = judged_points(points, env.seed)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: run_point(env, item[0], *item[1]), points.items()))

    for (label, (band, control)), (figures, point_cpu) in zip(points.items(), results):
        cpu += point_cpu
        parts[label] = point_cpu
        print(f"{label} point, band {band} at {control:.3f} V, duty of {', '.join(PHASES)}:")
        for duty in figures["duty"]:
            print(f"duty_pct = {duty:.3f}")
        print(f"duty_drift_pct = {figures['duty_drift_pct']:.3f}")
        print(f"quad_error_deg = {figures['quad_error_deg']:.3f}")
        print(f"swing_mv = {figures['swing_mv']:.1f}")
        print(f"fout_ghz = {figures['fout_ghz']:.4f}")
    for part, part_cpu in parts.items():
        print(f"cpu_{part}_s = {part_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "divider"))
