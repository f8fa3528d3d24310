"""Loop bench: the transistor loop from preset codes with a phase error.

Two forms. The whole form runs every block on transistors for 1.2 us. It
takes hours a corner, so the sign-off bench uses the two-run form: a settling
run with the oscillator and dividers behavioural, fitted at the corner, and
ten reference cycles of the whole transistor loop started in lock.
"""
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise as measure_blocks, constants, model, spice, tuning
from .characterise import (FIRST_EDGE, LOOP_PUMP_CODE as PUMP_CODE, REFERENCE, REFERENCE_EDGE, STEP_MAX, STOP,
                           controls, pfd_idle, probe_run, read_loop, reference, start_conditions, transient,
                           whole_loop)
from .measure import MeasurementError, average, crossings, edge_offsets, peak_to_peak
from .plant import tuning_frequency, tuning_points

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.0 / REFERENCE
DIVISION = 32
SETTLING_STOP = 1.95e-6   # the judged cycles end 96 cycles after the large step
# The settling run's step control, chosen by the convergence study at tt (note "Settling run step control"):
# the cheapest setting whose edges stay within 0.5 ps rms of the finest over the run and whose gain ratio is
# within 0.02 of the finest's. ngspice's default trtol of 7 left 1.6 ps rms at 20 ps, and 20 ps with
# trtol=1 read a gain ratio 0.028 from the finest's.
SETTLING_STEP_MAX = 10e-12
SETTLING_TRTOL = 1        # None keeps ngspice's default truncation-error tolerance
# The study's settings, from coarse to fine: label, largest step, trtol. The last is the reference.
STUDY_SETTINGS = (("20ps", 20e-12, None), ("20ps_trtol1", 20e-12, 1), ("10ps_trtol1", 10e-12, 1),
                  ("5ps", 5e-12, None), ("5ps_trtol1", 5e-12, 1))
PAIRING = 10e-12          # two runs' reference edges pair within this, far less than a period
STUDY_EARLY = 300e-9      # the edges are also compared over the first 300 ns, as the design review did
JUDGED_CYCLES = 16
START_LAG = 0.5e-9
LOCKED_LAG = 100e-12
LOCKED_CYCLES = 10
REFERENCE_RANGE = (230e6, 240e6)   # the specification's reference range
SETTLING_FIRST_EDGE = 1.0e-9
SMALL_STEP = 20e-12    # where the small-signal gain at the lock point sets the response
SMALL_STEP_CYCLE = 264  # the R1 C1 tail of the 0.5 ns start lag held the 64 cycles before cycle 232 within
                        # 8.5 ps at tt on the trimmed code (.ci/run on 98a9ca4), so 32 cycles more for margin
STEP = 100e-12
STEP_CYCLE = 360        # 96 cycles after the small step: its tail, a fifth of the large step's, holds the
                        # 64 cycles before within about 3 ps; the large step's own tail held 12 to 16 ps
STEPS = ((SMALL_STEP_CYCLE, SMALL_STEP), (STEP_CYCLE, STEP))
PRESET_SHARES = {"low": 0.292, "middle": 0.479, "high": 0.667}   # the preset ladder's levels over vdd
GAIN_RATIO_SPAN = (0.4, 2.5)
STEP_BEFORE = 32
STEP_AFTER = 64
STEP_LOCKED = 64
LOCK_PP = 10e-12
# The settling run sits at its numerical noise floor, so a change in the last digit of any value in
# its deck moves its figures. The fitted control input is written to four digits, far coarser than
# its fit moves from one processor to another.
INPUT_DIGITS = 4
WORKERS = 3
FULL_SCALE = model.CODES - 1
SETTLING_STAND_INS = {"bias", "refbuf", "cp", "lpf", "preset"}
BLOCKS = ("bias", "refbuf", "tspc_div2", "pfd", "cp", "lpf", "preset", "vco", "coil", "cml_div2", "cml2cmos")


# START POINT

def choose_band(low, high, target):
    """Band whose control range holds the target nearest its middle, and that position."""
    best = None
    for band, (f_low, f_high) in enumerate(zip(low, high)):
        position = (target - f_low) / (f_high - f_low)
        if 0.0 <= position <= 1.0 and (best is None or abs(position - 0.5) < abs(best[1] - 0.5)):
            best = (band, position)
    if best is None:
        raise MeasurementError(f"no band reaches {target / 1e9:.4f} GHz")
    return best


def control_for(controls, frequencies, target):
    """Control voltage where the band's curve, read as the model reads it, meets the target."""
    controls = [float(value) for value in controls]
    frequencies = [float(value) for value in frequencies]
    if not (min(frequencies) <= target <= max(frequencies)):
        raise MeasurementError("target lies outside the measured points")
    low, high = controls[0], controls[-1]
    rising = frequencies[-1] > frequencies[0]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (tuning_frequency(controls, frequencies, middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def search_band(measure, target, bands=tuning.BANDS):
    """The band that choose_band picks from every band, with band ends measured only as they are needed.

    measure takes a list of (band, end) points, end 0 at the low control
    voltage and 1 at the high one, and returns their frequencies. Both ends
    fall with the band number and every band rises with its control, so the
    bands that hold the target form one run, found by bisection and widened
    until a band on each side misses it. The next band out holds the target
    only if its nearer end does, so that end is measured first. Ends out of
    that order, or a band measured at both ends that falls with its control,
    send the search to every band. Returns the band and the ends of the bands
    measured at both.
    """
    ends = {band: [None, None] for band in range(bands)}

    def take(points):
        points = [point for point in points if ends[point[0]][point[1]] is None]
        if not points:
            return
        values = [float(value) for value in measure(points)]
        if len(values) != len(points) or not all(np.isfinite(value) and value > 0 for value in values):
            raise MeasurementError(f"the band ends {points} did not each give a positive frequency")
        for (band, end), value in zip(points, values):
            ends[band][end] = value

    def whole(band):
        return None not in ends[band]

    def holds(band):
        return min(ends[band]) <= target <= max(ends[band])

    def in_order():
        for end in (0, 1):
            known = [ends[band][end] for band in range(bands) if ends[band][end] is not None]
            if any(a <= b for a, b in zip(known, known[1:])):
                return False
        return all(ends[band][1] > ends[band][0] for band in range(bands) if whole(band))

    first, last = 0, bands - 1
    found = None
    while first <= last and in_order():
        middle = (first + last) // 2
        take([(middle, 0), (middle, 1)])
        if holds(middle):
            found = middle
            break
        if target > max(ends[middle]):
            last = middle - 1
        else:
            first = middle + 1

    # widen: the low end decides the band below, the high end the band above
    outer = {-1: found, 1: found}
    done = {-1: found is None, 1: found is None}
    while not all(done.values()) and in_order():
        wanted = []
        for step, near in ((-1, 0), (1, 1)):
            while not done[step]:
                band = outer[step] + step
                if not 0 <= band < bands:
                    done[step] = True
                elif ends[band][near] is None:
                    wanted.append((band, near))
                    break
                elif (ends[band][near] > target) if near == 0 else (ends[band][near] < target):
                    done[step] = True
                elif not whole(band):
                    wanted.append((band, 1 - near))
                    break
                elif holds(band):
                    outer[step] = band
                else:
                    done[step] = True
        take(wanted)
    if not in_order():
        print("the measured band ends are out of order, so every band is measured")
        take([(band, end) for band in range(bands) for end in (0, 1)])
    measured = [band for band in range(bands) if whole(band)]
    band, _ = choose_band([ends[b][0] for b in measured], [ends[b][1] for b in measured], target)
    return measured[band], {b: tuple(ends[b]) for b in measured}


def characterise(env, behavioural=()):
    """Band, start voltage and the band's tuning curve at this corner."""
    target = REFERENCE * DIVISION
    rounds = []

    def measure(points):
        points = [(band, (tuning.CONTROL_LOW, tuning.CONTROL_HIGH)[end]) for band, end in points]
        values, cpu = tuning.measure_points(env, points, f"vco_sweep_{len(rounds)}", behavioural, workers=WORKERS)
        rounds.append(cpu)
        for (band, control), value in zip(points, values):
            print(f"band {band} at {control:.2f} V: {value / 1e9:.4f} GHz")
        return values

    band, ends = search_band(measure, target)
    sweep_cpu = sum(rounds)
    inner = [tuning.CONTROL_LOW + (tuning.CONTROL_HIGH - tuning.CONTROL_LOW) * share for share in (0.25, 0.5, 0.75)]
    measured, band_cpu = tuning.measure_points(env, [(band, value) for value in inner], "vco_band", behavioural,
                                            workers=WORKERS)
    controls = [tuning.CONTROL_LOW, *inner, tuning.CONTROL_HIGH]
    low, high = ends[band]
    frequencies = [low, *measured, high]
    print(f"cpu_sweep_s = {sweep_cpu:.1f}")
    print(f"cpu_band_s = {band_cpu:.1f}")
    return (band, control_for(controls, frequencies, target), (controls, frequencies), ends,
            sweep_cpu + band_cpu)


# JUDGING

def judge(columns, vdd):
    """Lock, start offset and power from the loop's waveforms."""
    time = columns["time"]
    reference_edges = crossings(time, columns["ref"], vdd / 2, "rise")
    feedback_edges = crossings(time, columns["fb"], vdd / 2, "rise")
    if reference_edges.size < JUDGED_CYCLES + 2:
        raise MeasurementError(f"only {reference_edges.size} reference edges")
    # The loop may slip cycles while it acquires, so only the first edge and
    # the judged cycles are paired.
    judged = edge_offsets(reference_edges[-JUDGED_CYCLES:], feedback_edges)
    first = edge_offsets(reference_edges[:2], feedback_edges)[0]
    start = reference_edges[-JUDGED_CYCLES - 1]
    stop = reference_edges[-1]
    return {
        "phase_pp_ps": peak_to_peak(judged, JUDGED_CYCLES) * 1e12,
        "phase_mean_ps": float(np.mean(judged)) * 1e12,
        "start_offset_ps": float(first) * 1e12,
        "power_mw": -average(time, columns["supply"], start, stop) * vdd * 1e3,
        "vctrl_end_v": average(time, columns["vctrl"], start, stop),
    }


def locked_check(columns, vdd):
    """Count and correction sign of the transistor run started in lock."""
    time = columns["time"]
    reference_edges = crossings(time, columns["ref"], vdd / 2, "rise")
    feedback_edges = crossings(time, columns["fb"], vdd / 2, "rise")
    if reference_edges.size < 3:
        raise MeasurementError("fewer than three reference edges in the run started in lock")
    half = 0.5 * float(np.median(np.diff(reference_edges)))
    window = (reference_edges[0] - half, reference_edges[-1] + half)
    inside = feedback_edges[(feedback_edges > window[0]) & (feedback_edges < window[1])]
    offsets = edge_offsets(reference_edges, feedback_edges)
    # The error is judged from the second edge on, after the oscillator's start-up: it must shrink, and
    # vctrl must move the way that shrinks it. vctrl carries over 100 mV of ripple at twice the VCO's
    # frequency, so its move is taken between its means over the second and the last reference cycle.
    rise = (average(time, columns["vctrl"], reference_edges[-2], reference_edges[-1])
            - average(time, columns["vctrl"], reference_edges[1], reference_edges[2]))
    shrinks = abs(offsets[-1]) < abs(offsets[1])
    right_way = np.sign(rise) == np.sign(offsets[1])
    start = reference_edges[len(reference_edges) // 2]
    figures = {
        "count_error": int(inside.size - reference_edges.size),
        "correction_sign": 1 if shrinks and right_way else -1,
        "locked_offset_second_ps": float(offsets[1]) * 1e12,
        "locked_offset_start_ps": float(offsets[0]) * 1e12,
        "locked_offset_end_ps": float(offsets[-1]) * 1e12,
        "power_mw": -average(time, columns["supply"], start, reference_edges[-1]) * vdd * 1e3,
    }
    for cycle, offset in enumerate(offsets, 1):
        figures[f"locked_offset_{cycle}_ps"] = float(offset) * 1e12
    return figures


# RUNS

def oscillator_divider(curve, delay, phase, vdd, control_input, control_path=(0.0, 0.0)):
    """Behavioural oscillator and feedback divider fitted at the corner.

    The control input is the VCO's fitted varactor and gate network, and the
    frequency follows vctrl through the measured control path's zero and pole
    (tz, tp), held in a lag node of one farad.
    """
    # the curve as the model reads it (plant.tuning_frequency), dense enough for the source's straight pieces
    controls, frequencies = tuning_points(list(curve[0]), list(curve[1]))
    table = ", ".join(f"{c:.5f}, {f / DIVISION:.6e}" for c, f in zip(controls, frequencies))
    tz, tp = control_path
    inputs = control_input
    control = "v(vctrl,vss)"
    lag = ""
    if tp > 0:
        share = 1.0 - tz / tp
        control = f"{1 - share:.6f}*v(vctrl,vss) + {share:.6f}*v(lagged,vss)"
        lag = f"blag lagged vss i=(v(lagged,vss) - v(vctrl,vss)) / {tp:.5e}\nclag lagged vss 1\n"
    return f"""* behavioural oscillator and feedback divider, fitted at this corner
.subckt oscillator_divider vdd vss vctrl fb
cdirect vctrl vss {inputs['c_direct']:.{INPUT_DIGITS - 1}e}
rdirect vctrl vss {inputs['r_direct']:.{INPUT_DIGITS - 1}e}
cvaractor vctrl gate {inputs['c_varactor']:.{INPUT_DIGITS - 1}e}
ccouple gate vss {inputs['c_couple']:.{INPUT_DIGITS - 1}e}
rbias gate vss {inputs['r_bias']:.{INPUT_DIGITS - 1}e}
{lag}bfreq vss phase i=(time>0)*pwl({control}, {table})
cphase phase vss 1
rphase phase vss 1e15
bedge early vss v=2*{vdd}*(0.5 + 0.5*tanh(25*sin(6.283185307*(v(phase,vss) + {phase:.6f}))))
rsource early line 1k
tdelay line vss late vss z0=1k td={max(delay, 1e-12):.6e}
rload late vss 1k
bout fb vss v=v(late,vss)
.ends oscillator_divider
"""


# The first halving stage of a divider by four, its output loaded by the second stage's clock gates (5 um of
# gate). A matched settling run at tt without the second stages took 629 s of CPU against 680 s and moved the
# held offset by 0.001 ps and the gain ratio by 0.0003 (note "Settling run step control").
DIVIDER_INPUT_STAGE = """* the logic's divider by four as its first stage, the second's clock gates as load
.subckt div4_input vdd vss clk out
x1 vdd vss clk out tspc_div2
xload out vss cparasitic c=5f
.ends div4_input
"""


def trimmed_code(curve, vdd, values):
    """The code that the trim gives on this band: K over the counts at the low and high presets.

    The presets follow vdd, so at 1.26 V the high one (0.84 V) lies beyond the curve's last point; the
    curve is read as the model reads it, straight on beyond its ends.
    """
    controls_v, frequencies = curve
    window = values["GAIN_WINDOW"]
    counts = [round(window * tuning_frequency(list(controls_v), list(frequencies), PRESET_SHARES[level] * vdd)
                    / (DIVISION * REFERENCE)) for level in ("low", "high")]
    return constants.trim_code(values["K_DEFAULT"], *counts, values)


def settling_run(env, curve, control, delay, load, code, behavioural=(), step_max=SETTLING_STEP_MAX,
                 trtol=SETTLING_TRTOL, name="settling"):
    """The transistor reference path, PFD, pump, filter, preset and bias around the fitted oscillator.

    The pump runs at the trimmed code. At each of STEPS every later reference
    edge comes that step later, for the model's agreement. The whole preset at
    code 0 and the first halving stage of each of the logic's dividers by four
    stay: a matched run without the dividers moved the held offset by 2.6 ps,
    since the reference divider loads the buffered reference (note "Settling run
    step control"). Nothing reads the dividers' outputs, so the second stage is
    left out and its clock gates stand as a load.
    """
    vdd = env.vdd
    f_feedback = np.interp(control, curve[0], curve[1]) / DIVISION
    reference_at_detector = SETTLING_FIRST_EDGE + REFERENCE_EDGE / 2 + load["reference_delay"]
    first_feedback = reference_at_detector + START_LAG
    phase = -((first_feedback - delay) * f_feedback) % 1.0
    if np.sin(2 * np.pi * phase) >= 0 or first_feedback > PERIOD / 2:
        raise MeasurementError("the fitted divider would start with its output high")
    stand_in = env.folder / f"oscillator_divider_{name}.sp"
    stand_in.write_text(oscillator_divider(curve, delay, phase, vdd, load["control_input"], load["control_path"])
                        + DIVIDER_INPUT_STAGE)
    options = "method=trap klu" + (f" trtol={trtol:g}" if trtol is not None else "")
    lines = ["waimea-clock settling run", env.preamble(stand_in, behavioural=behavioural),
             f".option {options}", f"vsup vdd 0 {vdd}", f".param v_start={control:.5f}"]
    lines += controls(0, vdd, code) + reference(vdd, SETTLING_FIRST_EDGE, STEPS, SETTLING_STOP)
    lines += [
        "xbias vdd 0 en ib_vco ib_cml ib_cp bias",
        "xvcoload ib_vco ib_vco vdd vdd sg13_lv_pmos w=20u l=0.3u ng=1",
        "xcmlload ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u ng=5",
        "xrefbuf vdd 0 ref_in ref refbuf",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 ib_cp cp_out cp",
        "xlpf cp_out vctrl 0 lpf",
        "xrefdiv vdd 0 ref clk div4_input",
        "xpreset vdd 0 sel0 sel1 vctrl preset",
        "xosc vdd 0 vctrl fb_osc oscillator_divider",
        "rfb fb_osc fb 100",
        "xfbdiv vdd 0 fb fb_clk div4_input",
        "cloadclk clk 0 5f",
        "cloadfb fb_clk 0 5f",
        f".ic v(vctrl)={control:.5f} v(cp_out)={control:.5f} v(xlpf.zero)={control:.5f}",
        pfd_idle("", vdd),
    ]
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "i(vsup)", "v(cp_out)", "v(xlpf.zero)"]
    lines += transient(SETTLING_STOP, step_max, vectors, name)
    _, cpu, _ = spice.run("\n".join(lines), env.folder, name)
    columns = read_loop(env.folder / f"{name}.txt", ("cp", "zero"))
    return judge(columns, vdd), columns, cpu


def step_trajectories(columns, vdd, step_cycle=STEP_CYCLE, step=STEP):
    """Phase offsets around a step, and the run's state one half period before the first of them."""
    time = columns["time"]
    reference_edges = crossings(time, columns["ref"], vdd / 2, "rise")
    feedback_edges = crossings(time, columns["fb"], vdd / 2, "rise")
    step_time = SETTLING_FIRST_EDGE + (step_cycle - 0.5) * PERIOD
    first = int(np.searchsorted(reference_edges, step_time))
    start = first - STEP_BEFORE
    if start - STEP_LOCKED + STEP_BEFORE < 0 or first + STEP_AFTER > reference_edges.size:
        raise MeasurementError("the settling run is too short for the step")
    gap = reference_edges[first] - reference_edges[first - 1]
    if abs(gap - PERIOD - step) > 0.05 * step:
        raise MeasurementError(f"the reference step reads {(gap - PERIOD) * 1e12:.1f} ps, not {step * 1e12:.0f} ps")
    offsets = edge_offsets(reference_edges[first - STEP_LOCKED:first + STEP_AFTER], feedback_edges)
    before = offsets[:STEP_LOCKED]
    if np.ptp(before) > LOCK_PP:
        raise MeasurementError(f"the loop was not locked before the step ({np.ptp(before) * 1e12:.1f} ps peak "
                               "to peak)")
    at = reference_edges[start] - PERIOD / 2
    state = {name: float(np.interp(at, time, columns[name])) for name in ("vctrl", "cp", "zero")}
    return offsets[STEP_LOCKED - STEP_BEFORE:], state


def model_trajectory(plant, band, state, phase, step=STEP, code=PUMP_CODE):
    """The sampled model from the run's own state, with the same step on its reference."""
    loop = model.SampledLoop(plant, REFERENCE, state["vctrl"], band=band, phase_s=phase,
                             filter_v=(state["zero"], state["cp"], state["vctrl"]))
    errors = []
    for cycle in range(STEP_BEFORE + STEP_AFTER):
        if cycle == STEP_BEFORE:
            loop.reference_delay_s += step
        loop.advance(band, code, model.PRESET_RELEASED, 1)
        errors.append(loop.phase_error_s)
    return np.array(errors)


def fitted_gain(plant, band, state, run_phase, step, code):
    """The factor on the model's detector gain that best fits the run's step response.

    The fit is least squares over the cycles after the step, each trajectory
    relative to its own mean before it; a factor at either end of
    GAIN_RATIO_SPAN means the fit found no minimum inside it, and fails.
    """
    from scipy.optimize import minimize_scalar

    run = model.relative_to_before(run_phase, STEP_BEFORE, STEP_AFTER)

    def misfit(factor):
        trajectory = model_trajectory(plant.with_detector_scaled(factor), band, state, run_phase[0], step, code)
        return float(np.sum((model.relative_to_before(trajectory, STEP_BEFORE, STEP_AFTER) - run) ** 2))

    low, high = GAIN_RATIO_SPAN
    result = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    if not result.success or min(result.x - low, high - result.x) < 1e-3:
        raise MeasurementError(f"the gain fit of the {step * 1e12:.0f} ps step found no minimum within "
                               f"{low} to {high}")
    return float(result.x)


def agreement_plant(env, band, curve, ends, probe, control, code):
    """A plant for the agreement: the band's own curve, the pump, PFD and loaded filter at this corner.

    Only the chosen band is used. The other measured bands are lines between
    their two ends, and a band that the search left out takes the chosen
    band's curve, because the plant needs every band. The preset entries are
    unused here.
    """
    with ThreadPoolExecutor(max_workers=5) as pool:
        pump_job = pool.submit(measure_blocks.pump_table, env, codes=sorted({code, FULL_SCALE}))
        pfd_job = pool.submit(measure_blocks.pfd_overlap, env)
        filter_job = pool.submit(measure_blocks.filter_two_port, env, band, control)
        path_job = pool.submit(measure_blocks.control_path, env, band, control)
        transfer, oscillating, path_cpu = path_job.result()
        frequency, two_port, at_rest, filter_cpu = filter_job.result()
        inputs, input_misfit, how = measure_blocks.control_input(frequency, at_rest, oscillating)
        # the curve's pump drives the filter and this control input, as in the settling run
        curve_job = pool.submit(measure_blocks.charge_curve, env, code, control, inputs)
        up, down, pump_cpu = pump_job.result()
        offsets, charges, curve_cpu = curve_job.result()
        overlap, pfd_cpu = pfd_job.result()
    impedance, transimpedance = measure_blocks.loaded(two_port, measure_blocks.input_admittance(inputs, frequency))
    elements, filter_misfit = measure_blocks.fit_filter(frequency, impedance, transimpedance)
    controls_v, frequencies = curve
    table = [list(np.interp(controls_v, (tuning.CONTROL_LOW, tuning.CONTROL_HIGH), ends[b])) if b in ends
             else list(frequencies) for b in range(tuning.BANDS)]
    table[band] = list(frequencies)
    pump = [0.0] * model.CODES
    pump[code] = pump_current(up, down, code, control)
    detector = model.ChargeCurve(offsets, {code: charges}, pump)
    print(f"lock_offset_ps = {detector.lock_offset(code) * 1e12:.2f}")
    print(f"slope_gain = {detector.gain(code):.4f}")
    plant = model.Plant(made_by="python3 -m waimea.loop", view=spice.view(env.netlist), corner=env.corner, vdd=env.vdd,
                        division=DIVISION, controls_v=list(controls_v), tuning_hz=table,
                        preset_v={level: share * env.vdd for level, share in PRESET_SHARES.items()},
                        preset_tau_s=1e-6, pump_a=pump, filter=elements,
                        divider_delay_s=probe["divider_delay"], pfd_overlap_s=overlap, control_transfer=transfer,
                        charge_curve=detector.to_dict())
    print(f"control input of the VCO ({how}): " + ", ".join(f"{k} {v:.4g}" for k, v in inputs.items())
          + f" (misfit {input_misfit:.1%})")
    print("loaded filter fit: " + ", ".join(f"{k} {v:.4g}" for k, v in elements.items())
          + f" (misfit {filter_misfit:.1%})")
    if transfer is None:
        print("control path: no measured transfer, static tuning curve in the model and the fitted oscillator")
    for part, part_cpu in (("pump", pump_cpu), ("curve", curve_cpu), ("pfd", pfd_cpu), ("filter", filter_cpu),
                           ("path", path_cpu)):
        print(f"cpu_plant_{part}_s = {part_cpu:.1f}")
    cpu = pump_cpu + curve_cpu + pfd_cpu + filter_cpu + path_cpu
    return plant, inputs, cpu


def pump_current(up, down, code, control):
    """Mean of the up and down currents of the code at the control voltage.

    Only the code and full scale are measured. Full scale must source and sink
    at every control voltage, or the pump or its sign is wrong.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    controls = measure_blocks.CONTROLS
    if up.shape != (model.CODES, len(controls)) or down.shape != up.shape:
        raise MeasurementError(f"the pump table must hold {model.CODES} codes at {len(controls)} control voltages")
    rows = [code, FULL_SCALE]
    if not (np.all(np.isfinite(up[rows])) and np.all(np.isfinite(down[rows]))):
        raise MeasurementError(f"the pump table lacks code {code} or full scale")
    if np.any(up[FULL_SCALE] <= 0) or np.any(down[FULL_SCALE] <= 0):
        raise MeasurementError("the full-scale pump current is not positive, so the pump or its sign is wrong")
    return float(np.interp(control, controls, 0.5 * (up[code] + down[code])))


def static_gain_error_pct(plant, band, control):
    """Departure of the oscillating VCO's fitted static gain from the tuning table's local slope, in %."""
    if plant.control_transfer is None:
        raise MeasurementError("the control path was not measured, so its static gain cannot be compared")
    fitted = model.fit_control_path(plant.control_transfer)[0]
    table = plant.gain_hz_per_v(band, control)
    print(f"static gain of the oscillating VCO {fitted / 1e6:.1f} MHz/V, tuning table's local slope "
          f"{table / 1e6:.1f} MHz/V")
    return abs(fitted / table - 1) * 100


def locked_edges(probe):
    """First reference edge at the source, the stretch of the reference's first period, and its period.

    The divider chain's first feedback edge comes early from its start state,
    so its first period is longer than the steady one. Each reference edge is
    placed LOCKED_LAG before its feedback edge: the first against the first,
    the second against the second, and the later ones at the feedback's steady
    period, which the probe measured with the pump off, so that the loop starts
    in lock in frequency as well as in phase. That period must give a reference
    within the specification's range.
    """
    first_edge = probe["first_feedback"] - LOCKED_LAG - probe["reference_delay"] - REFERENCE_EDGE / 2
    if first_edge < 0.0:
        raise MeasurementError("the first feedback edge comes too early to place a reference edge before it")
    period = probe["feedback_period"]
    if not REFERENCE_RANGE[0] <= 1.0 / period <= REFERENCE_RANGE[1]:
        raise MeasurementError(f"the feedback's steady period {period * 1e9:.4f} ns gives a reference outside "
                               f"{REFERENCE_RANGE[0] / 1e6:.0f} to {REFERENCE_RANGE[1] / 1e6:.0f} MHz")
    stretch = probe["second_feedback"] - probe["first_feedback"] - period
    if abs(stretch) >= period / 2:
        raise MeasurementError(f"the feedback's first period is {(stretch + period) * 1e9:.3f} ns against its "
                               f"steady {period * 1e9:.3f} ns")
    return first_edge, stretch, period


def locked_run(env, band, control, probe):
    """Ten reference cycles of the whole transistor loop, started in lock with a small lag."""
    vdd = env.vdd
    first_edge, stretch, period = locked_edges(probe)
    print(f"locked_reference_mhz = {1e-6 / period:.4f}")
    stop = first_edge + stretch + (LOCKED_CYCLES + 0.5) * period
    lines = ["waimea-clock loop started in lock"] + whole_loop(env, band)
    lines += reference(vdd, first_edge, ((1, stretch),), stop, period)
    lines.append(start_conditions(control, vdd, ()))
    lines += transient(stop, STEP_MAX, ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", "i(vsup)"], "locked")
    _, cpu, _ = spice.run("\n".join(lines), env.folder, "locked")
    return locked_check(read_loop(env.folder / "locked.txt"), vdd), cpu


def whole_run(env, band, control, behavioural, stop):
    vdd = env.vdd
    lines = ["waimea-clock loop"] + whole_loop(env, band, behavioural) + reference(vdd, FIRST_EDGE)
    lines += [f".param v_start={control:.5f}", start_conditions(control, vdd, behavioural)]
    lines += transient(stop, STEP_MAX, ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", "i(vsup)"], "loop")
    _, cpu, _ = spice.run("\n".join(lines), env.folder, "loop")
    return judge(read_loop(env.folder / "loop.txt"), vdd), cpu


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def agreement(env, plant, band, columns, code, write=True):
    """The model against the settling run after each of STEPS, from the run's own held offset.

    The detector's static offset follows its inputs' edges, which here are the
    fitted divider's and not the curve deck's, so the model takes the run's own
    offset, the mean of the JUDGED_CYCLES before the first step, and compares
    the dynamics alone. Returns the held offset, each step's error in %, the
    gain ratio from the 20 ps step and the lock point the model moved from.
    """
    trajectories = [step_trajectories(columns, env.vdd, step_cycle, step) for step_cycle, step in STEPS]
    held = float(np.mean(trajectories[0][0][STEP_BEFORE - JUDGED_CYCLES:STEP_BEFORE]))
    result = {"held_ps": held * 1e12, "moved_ps": plant.curve.lock_offset(code) * 1e12}
    plant = plant.with_lock_point(code, held)
    for (step_cycle, step), (run_phase, state) in zip(STEPS, trajectories):
        model_phase = model_trajectory(plant, band, state, run_phase[0], step, code)
        suffix = "" if step == STEP else f"_{step * 1e12:.0f}ps"
        if write:
            (env.folder / f"step_trajectories{suffix}.json").write_text(json.dumps({
                "corner": env.corner, "period_s": PERIOD, "step_s": step, "before": STEP_BEFORE, "code": code,
                "run_s": list(run_phase), "model_s": list(model_phase)}) + "\n")
        result[f"step_error_{step * 1e12:.0f}ps_pct"] = model.step_error_pct(model_phase, run_phase, step,
                                                                              STEP_BEFORE, STEP_AFTER)
        if step == SMALL_STEP:
            result["gain_ratio"] = 1 / fitted_gain(plant, band, state, run_phase, step, code)
    return result


def cycle_offsets(columns, vdd):
    """Reference edge times and the feedback's offset from each, over the whole run."""
    reference_edges = crossings(columns["time"], columns["ref"], vdd / 2, "rise")
    feedback_edges = crossings(columns["time"], columns["fb"], vdd / 2, "rise")
    return reference_edges, edge_offsets(reference_edges, feedback_edges)


def edge_difference(run, finest, early=STUDY_EARLY):
    """Rms and largest difference of two runs' offsets, over the first `early` seconds and over the whole run.

    Each run is (reference edges, offsets); the runs must hold the same
    number of reference edges, each within PAIRING of the other's, so that they
    pair cycle by cycle. The buffered reference edge itself moves with the step
    control (1.4 ps at 20 ps against 5 ps at tt), and that is part of the offsets.
    """
    (times, offsets), (finest_times, finest_offsets) = run, finest
    if times.size != finest_times.size or times.size == 0 or np.max(np.abs(times - finest_times)) > PAIRING:
        raise MeasurementError("the two settling runs do not hold the same reference edges")
    difference = np.asarray(offsets) - np.asarray(finest_offsets)
    first = difference[times - times[0] < early]
    return {"edge_rms_early_ps": float(np.sqrt(np.mean(first ** 2))) * 1e12,
            "edge_worst_early_ps": float(np.max(np.abs(first))) * 1e12,
            "edge_rms_ps": float(np.sqrt(np.mean(difference ** 2))) * 1e12}


def study(env, curve, control, probe, plant, band, code, settings):
    """The settling run at each step control, judged as the bench judges it, against the last (finest).

    The runs share the characterisation, probe and plant, and run at once,
    one ngspice thread each. Prints a row a setting and writes
    settling_study_<corner>.json.
    """
    def one(setting):
        label, step_max, trtol = setting
        settled, columns, cpu = settling_run(env, curve, control, probe["divider_delay"], probe, code,
                                             step_max=step_max, trtol=trtol, name=f"settling_{label}")
        row = {"label": label, "step_max_ps": step_max * 1e12, "trtol": trtol, "cpu_s": cpu,
               "phase_pp_ps": settled["phase_pp_ps"], "phase_mean_ps": settled["phase_mean_ps"]}
        row.update(agreement(env, plant, band, columns, code, write=False))
        return row, cycle_offsets(columns, env.vdd)

    with ThreadPoolExecutor(max_workers=len(settings)) as pool:
        results = list(pool.map(one, settings))
    finest = results[-1][1]
    rows = []
    for row, offsets in results:
        row.update(edge_difference(offsets, finest))
        rows.append(row)
        print(f"{row['label']}: " + ", ".join(f"{key} {value:.4g}" for key, value in row.items()
                                            if isinstance(value, float)))
    record = [dict(row, reference_edges_s=list(offsets[0]), offsets_s=list(offsets[1]))
              for row, (_, offsets) in zip(rows, results)]
    (env.folder / f"settling_study_{env.corner}.json").write_text(json.dumps(record) + "\n")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m waimea.loop")
    parser.add_argument("--whole", action="store_true", help="run every block on transistors for the whole time")
    parser.add_argument("--behavioural", default="", help="blocks taken as behavioural stand-ins (bring-up only)")
    # The make target passes its STOP through the environment, because signoff sim runs the bench's fixed command.
    parser.add_argument("--stop", type=float, default=float(os.environ.get("WAIMEA_LOOP_STOP", STOP)),
                        help="with --whole: transient length in seconds")
    parser.add_argument("--study", action="store_true",
                        help="the settling run at every step control of STUDY_SETTINGS, in place of the bench")
    args = parser.parse_args(argv)
    behavioural = tuple(name for name in args.behavioural.split(",") if name)
    unknown = sorted(set(behavioural) - set(BLOCKS))
    if unknown:
        raise SystemExit(f"unknown blocks: {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
    if not args.whole and not set(behavioural) <= SETTLING_STAND_INS:
        raise SystemExit("in the two-run form only " + ", ".join(sorted(SETTLING_STAND_INS))
                         + " can be behavioural")

    env = spice.Environment()
    band, control, curve, ends, characterisation_cpu = characterise(env, behavioural if args.whole else ())
    print(f"band = {band}")
    print(f"vctrl_start_v = {control:.4f}")
    print(f"characterisation_cpu_s = {characterisation_cpu:.1f}")
    print(f"cpu_characterisation_s = {characterisation_cpu:.1f}")

    if args.whole:
        figures, cpu = whole_run(env, band, control, behavioural, args.stop)
        print("whole run, every block on transistors:")
        report(figures)
        print(f"cpu_s = {characterisation_cpu + cpu:.1f}")
        return 0

    probe, probe_cpu = probe_run(env, band, control)
    print(f"divider_delay_ps = {probe['divider_delay'] * 1e12:.1f}")
    print(f"first_feedback_period_ns = {(probe['second_feedback'] - probe['first_feedback']) * 1e9:.4f}")
    print(f"steady_feedback_period_ns = {probe['feedback_period'] * 1e9:.4f}")
    print(f"cpu_probe_s = {probe_cpu:.1f}")
    code = trimmed_code(curve, env.vdd, constants.load())
    print(f"trimmed_code = {code}")
    plant, inputs, plant_cpu = agreement_plant(env, band, curve, ends, probe, control, code)
    probe["control_input"] = inputs
    probe["control_path"] = plant.control_path()
    plant.save(env.folder / f"agreement_plant_{env.corner}.json")
    print(f"cpu_plant_s = {plant_cpu:.1f}")
    static = static_gain_error_pct(plant, band, control)
    print(f"static_gain_error_pct = {static:.2f}")

    if args.study:
        rows = study(env, curve, control, probe, plant, band, code, STUDY_SETTINGS)
        print(f"cpu_study_s = {sum(row['cpu_s'] for row in rows):.1f}")
        return 0

    settled, columns, settling_cpu = settling_run(env, curve, control, probe["divider_delay"], probe, code,
                                                  behavioural)
    print(f"cpu_settling_s = {settling_cpu:.1f}")
    if behavioural:
        print("settling run with behavioural " + ", ".join(behavioural) + ":")
        report(settled)
        return 0
    settled.pop("power_mw")
    print("settling run, oscillator and dividers behavioural and fitted at this corner:")
    report(settled)
    agreed = agreement(env, plant, band, columns, code)
    print(f"the model's lock point moves from {agreed['moved_ps']:.2f} ps to the run's {agreed['held_ps']:.2f} ps")
    print(f"held_offset_ps = {agreed['held_ps']:.2f}")
    for _, step in STEPS:
        error = agreed[f"step_error_{step * 1e12:.0f}ps_pct"]
        print(f"{step * 1e12:.0f} ps step: step_error_pct = {error:.2f}")
        print(f"step_error_pct = {error:.2f}")
    print(f"the model fits the settling run best with its detector gain times {1 / agreed['gain_ratio']:.4f}")
    print(f"gain_ratio = {agreed['gain_ratio']:.4f}")
    sys.stdout.flush()
    locked, locked_cpu = locked_run(env, band, settled["vctrl_end_v"], probe)
    power = locked.pop("power_mw")
    print("run started in lock, every block on transistors:")
    report(locked)
    print(f"power_mw = {power:.3f}")
    print(f"cpu_locked_s = {locked_cpu:.1f}")
    print(f"cpu_s = {characterisation_cpu + probe_cpu + plant_cpu + settling_cpu + locked_cpu:.1f}")
    if locked["count_error"] != 0:
        raise MeasurementError(f"the transistor loop counted {locked['count_error']:+d} feedback edges "
                               "against the reference, so the settling run does not stand for it")
    if locked["correction_sign"] <= 0:
        raise MeasurementError("the transistor loop corrected a lag the wrong way")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "loop"))
