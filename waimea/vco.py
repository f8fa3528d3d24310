"""VCO bench: tuning of every band, gain flatness and varactor stress.

The control step below is run by the model bench and the loop bench, which measure the control path at
their own lock points; this bench prints no figure of it.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .measure import (MeasurementError, average, band_overlap, cycle_series, frequency, gain_flatness, peak_magnitude,
                      secant_gain, step_spectrum)

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16
CONTROL_LOW = 0.35
CONTROL_HIGH = 0.8
SETTLE = 1.5e-9
STOP = 3.5e-9
# The kit notes ask for 50 steps a cycle for frequency. The highest frequency the bench meets is 8.20 GHz
# (band 0 at 0.8 V at ss, CI run of 475c329), which 2.5 ps held to 48.8 steps; 2.4 ps holds 50 steps up to
# 8.33 GHz, and a frequency measured above that fails.
STEPS_A_CYCLE = 50
STEP_MAX = 2.4e-12
HIGHEST_FREQUENCY = 1.0 / (STEPS_A_CYCLE * STEP_MAX)
TARGET = 32 * 235e6
WORKERS = 4
CONTROL_RESISTANCE = 1e3

# STEPPED TUNING
# Every level, the first included, is reached by a step of the same size, so the
# little that is left of the coupling network's settling is the same at every level
# and cancels in the gains. The lead-in is long because the bank's switch plates,
# held through 31 k, drift the frequency for several nanoseconds after the start.
LEVELS = (0.35, 0.44, 0.53, 0.62, 0.71, 0.80)
LOCK_WINDOW = (0.44, 0.71)
START_SETTLE = 5.6e-9
LEVEL_SETTLE = 1.8e-9
COUNT = 0.6e-9
COUNTED_CYCLES = 3
EDGE = 50e-12

# CONTROL STEP
TRANSFER_FREQUENCIES = (1e6, 3e6, 30e6)
STEP_HEIGHT = 0.02
STEP_TIME = 3.5e-9
STEP_SPAN = 9e-9
BASELINE = 1.5e-9
GUARD = 0.2e-9


BUFFERS = """xbuf0 vdd 0 ip in clk_0 cml2cmos
xbuf90 vdd 0 qp qn clk_90 cml2cmos
xbuf180 vdd 0 in ip clk_180 cml2cmos
xbuf270 vdd 0 qn qp clk_270 cml2cmos
xbuffb vdd 0 ip in fb_hi cml2cmos
xbufdummy vdd 0 qp qn dummy cml2cmos
cload0 clk_0 0 100f
cload90 clk_90 0 100f
cload180 clk_180 0 100f
cload270 clk_270 0 100f
{feedback_load}
cloaddummy dummy 0 3f
"""


def input_stages():
    """The six buffers cut to the input pair and second gain stage, sized by the buffer's own subcircuit."""
    from .pump import BUFFERS as INPUTS, buffer_input   # pump imports this module

    lines = [buffer_input(), *(f"{name} vdd 0 {inputs} cml2cmos_input" for name, inputs in INPUTS)]
    return "\n".join(lines) + "\n"


def harness(env, behavioural=(), control="dc 0.575", saved=("v(tp)", "v(tn)"), feedback_load="cloadfb fb_hi 0 3f",
            buffers=True, inputs_only=False):
    """VCO, coil, bias and the quadrature divider with its six buffers, their input stages only, or none."""
    vdd = env.vdd
    load = ""
    if buffers:
        load = input_stages() if inputs_only else BUFFERS.format(feedback_load=feedback_load)
    return f"""vco characterisation
{env.preamble(behavioural=behavioural)}
.option method=trap
vsup vdd 0 {vdd}
ven en 0 {vdd}
vctrl control 0 {control}
rctrl control vctrl {CONTROL_RESISTANCE:g}
vb0 band0_src 0 0
vb1 band1_src 0 0
vb2 band2_src 0 0
vb3 band3_src 0 0
rb0 band0_src band0 1k
rb1 band1_src band1 1k
rb2 band2_src band2 1k
rb3 band3_src band3 1k
xbias vdd 0 en ib_vco ib_cml ib_cp bias
xcpload ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xvco vdd 0 tp tn vctrl band0 band1 band2 band3 ib_vco vco
xcoil tp tn coil
xdiv vdd 0 tp tn ip in qp qn ib_cml cml_div2
{load}{kick("", vdd, behavioural)}
.save {" ".join(saved)}
"""


def kick(prefix, vdd, behavioural):
    """Unbalance the tank so that the oscillation starts at once.

    The varactor wells start at vdd, where their bias resistors hold the
    average. A behavioural VCO drives its tank nodes from sources, and an
    initial condition there crashes ngspice, so it gets none.
    """
    if "vco" in behavioural:
        return ""
    gate = vdd
    return (f".ic v({prefix}tp)={vdd / 2 + 0.05:.4f} v({prefix}tn)={vdd / 2 - 0.05:.4f}"
            f" v({prefix}xvco.varp)={gate:.4f} v({prefix}xvco.varn)={gate:.4f}")


def band_alters(band, vdd):
    return [f"alter vb{bit} dc={vdd if (band >> bit) & 1 else 0.0}" for bit in range(4)]


def point_script(points, vdd):
    """One transient a (band, control) point, each written to its own file."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, control) in points:
        lines += band_alters(band, vdd)
        lines.append(f"alter vctrl dc={control}")
        lines.append(f"tran 1p {STOP} 0 {STEP_MAX}")
        lines.append(f"wrdata point_{index}.txt v(tp,tn)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_points(env, points, name, behavioural=(), workers=WORKERS, buffers=True):
    """Oscillation frequency at each (band, control) point, in Hz at the VCO.

    The points are shared out over a few ngspice runs, one thread each.
    """
    shares = [list(range(start, len(points), workers)) for start in range(min(workers, len(points)))]
    jobs = []
    for number, share in enumerate(shares):
        deck = harness(env, behavioural, buffers=buffers)
        deck += point_script([(index, points[index]) for index in share], env.vdd)
        jobs.append((deck, env.folder, f"{name}_{number}"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: spice.run(*job), jobs))
    cpu = sum(run[1] for run in runs)
    result = []
    for index in range(len(points)):
        columns = read_point(env.folder / f"point_{index}.txt")
        result.append(frequency(columns["time"], columns["signal"], 0.0, start=SETTLE))
    return within_step_rule(result), cpu


def within_step_rule(frequencies):
    """The frequencies as an array, failing if one is too high for STEPS_A_CYCLE steps of STEP_MAX a cycle."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size and frequencies.max() > HIGHEST_FREQUENCY:
        raise MeasurementError(f"{frequencies.max() / 1e9:.3f} GHz gets fewer than {STEPS_A_CYCLE} steps of "
                               f"{STEP_MAX * 1e12:.2f} ps a cycle")
    return frequencies


def read_point(path):
    return spice.read_waveforms(path, ("signal",), minimum_points=10)


def sweep(env, behavioural=()):
    points = [(band, control) for band in range(BANDS) for control in (CONTROL_LOW, CONTROL_HIGH)]
    values, cpu = measure_points(env, points, "vco_sweep", behavioural)
    low = values[0::2]
    high = values[1::2]
    return low, high, cpu


# STEPPED TUNING

def schedule(controls):
    """Levels with the lead-in below the first, step times, counting windows and stop time."""
    first = max(0.0, 2 * controls[0] - controls[1]) if len(controls) > 1 else controls[0]
    levels = [first, *controls]
    steps, windows, time = [0.0], [], START_SETTLE
    for _ in controls:
        steps.append(time)
        windows.append((time + LEVEL_SETTLE, time + LEVEL_SETTLE + COUNT))
        time += LEVEL_SETTLE + COUNT
    return levels, steps, windows, time


def stepped_source(levels, steps):
    points = [(0.0, levels[0])]
    for time, previous, level in zip(steps[1:], levels, levels[1:]):
        points += [(time, previous), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.5e} {value:.5f}" for time, value in points) + ")"


def band_script(bands, vdd, stop, vectors, name):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band in bands:
        lines += band_alters(band, vdd)
        lines.append(f"tran 1p {stop:.5e} 0 {STEP_MAX}")
        lines.append(f"wrdata {name}_band_{band}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_band(path):
    return spice.read_waveforms(path, ("tank", "vctrl", "varp", "varn"))


def band_levels(columns, windows):
    """Frequency in each counting window and the varactor's peak gate-to-bulk voltage."""
    time = columns["time"]
    frequencies = within_step_rule([frequency(time, columns["tank"], 0.0, start=start, stop=stop,
                                              minimum_cycles=COUNTED_CYCLES) for start, stop in windows])
    stress = max(peak_magnitude(time, columns["vctrl"] - columns[well], windows) for well in ("varp", "varn"))
    return frequencies, stress


def tuning(env, controls, bands=range(BANDS), name="tuning", workers=WORKERS, inputs_only=False):
    """Frequency table, peak varactor gate-to-bulk voltage and CPU seconds of a stepped control.

    One transient a band steps vctrl through the controls; the bands are shared
    out over a few ngspice runs, one thread each. With inputs_only the divider
    is loaded by the buffers' input stages alone.
    """
    controls = [float(value) for value in controls]
    bands = list(bands)
    if not controls or not bands:
        raise MeasurementError("no control or no band to measure")
    levels, steps, windows, stop = schedule(controls)
    saved = ("v(tp)", "v(tn)", "v(vctrl)", "v(xvco.varp)", "v(xvco.varn)")
    vectors = ("v(tp,tn)", "v(vctrl)", "v(xvco.varp)", "v(xvco.varn)")
    shares = [bands[start::workers] for start in range(min(workers, len(bands)))]
    jobs = []
    for number, share in enumerate(shares):
        deck = harness(env, control=stepped_source(levels, steps), saved=saved, inputs_only=inputs_only)
        deck += band_script(share, env.vdd, stop, vectors, name)
        jobs.append((deck, env.folder, f"{name}_{number}"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: spice.run(*job), jobs))
    cpu = sum(run[1] for run in runs)
    table, stress = [], []
    for band in bands:
        frequencies, peak = band_levels(read_band(env.folder / f"{name}_band_{band}.txt"), windows)
        table.append(frequencies)
        stress.append(peak)
    return np.array(table), np.array(stress), cpu


def tuning_table(env, controls, bands=range(BANDS), name="tuning"):
    """VCO frequency in Hz for every band (rows) and control (columns), and CPU seconds."""
    table, _, cpu = tuning(env, controls, bands, name)
    return table, cpu


# CONTROL STEP

def control_step(env, band, control, name="control_step", inputs_only=False, buffers=True):
    """Waveforms of the oscillating VCO with vctrl stepped by STEP_HEIGHT about control, and without.

    The bank's switch plates settle over several nanoseconds after the start, which
    moves the frequency as much as the step does. The unstepped run has the same
    start and the same breakpoint, so the difference of the two holds the step alone.
    """
    low = control - STEP_HEIGHT / 2
    jobs = []
    for label, level in (("stepped", control + STEP_HEIGHT / 2), ("held", low)):
        source = f"pwl(0 {low:.5f} {STEP_TIME:.5e} {low:.5f} {STEP_TIME + EDGE:.5e} {level:.5f})"
        deck = harness(env, control=source, saved=("v(tp)", "v(tn)", "v(vctrl)", "v(control)"),
                       buffers=buffers, inputs_only=inputs_only)
        deck += band_script([band], env.vdd, STEP_TIME + STEP_SPAN, ("v(tp,tn)", "v(vctrl)", "v(control)"),
                            f"{name}_{label}")
        jobs.append((deck, env.folder, f"{name}_{label}"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: spice.run(*job), jobs))
    columns = [spice.read_waveforms(env.folder / f"{job[2]}_band_{band}.txt", ("tank", "vctrl", "control"))
               for job in jobs]
    return columns[0], columns[1], sum(run[1] for run in runs)


def cycles(columns):
    """Per-cycle centre, frequency, vctrl and charge delivered into vctrl."""
    time = columns["time"]
    current = (columns["control"] - columns["vctrl"]) / CONTROL_RESISTANCE
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    centre, tank_frequency, (vctrl, charge) = cycle_series(time, columns["tank"], (columns["vctrl"], charge))
    return centre, np.vstack((tank_frequency, vctrl, charge))


def step_response(stepped, held, frequencies):
    """Control-to-frequency transfer (Hz/V), its low-frequency value and the vctrl input admittance (S).

    The current into vctrl is integrated to a charge before it is averaged over
    each cycle, so the step's short charging pulse is kept whole. The baseline
    ends GUARD before the step, so that no cycle that holds part of the step
    counts in it.
    """
    centre, values = cycles(stepped)
    reference_centre, reference = cycles(held)
    if reference_centre[0] > centre[0] or reference_centre[-1] < STEP_TIME + 0.5 * STEP_SPAN:
        raise MeasurementError("the unstepped run does not cover the stepped one")
    keep = (centre >= STEP_TIME - BASELINE) & (centre <= reference_centre[-1])
    centre = centre[keep]
    change = values[:, keep] - np.array([np.interp(centre, reference_centre, row) for row in reference])
    start = STEP_TIME - GUARD
    voltage, voltage_final = step_spectrum(centre, change[1], start, frequencies)
    if abs(voltage_final) < 0.5 * STEP_HEIGHT:
        raise MeasurementError(f"vctrl moved {voltage_final * 1e3:.2f} mV for a {STEP_HEIGHT * 1e3:.0f} mV step")
    response, response_final = step_spectrum(centre, change[0], start, frequencies)
    flow, _ = step_spectrum(centre, change[2], start, frequencies)
    omega = 2j * np.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
    return response / voltage, response_final / voltage_final, omega * flow / voltage


def control_transfer(env, band, control, frequencies=TRANSFER_FREQUENCIES):
    """Control-to-frequency gain in Hz/V at each frequency, from a small vctrl step, and CPU seconds."""
    stepped, held, cpu = control_step(env, band, control, "control_transfer")
    transfer, _, _ = step_response(stepped, held, frequencies)
    return transfer, cpu


def control_admittance(env, band, control, frequencies=TRANSFER_FREQUENCIES):
    """Admittance of the vctrl input in S at each frequency, and CPU seconds.

    The tail stays on and the VCO oscillates: the tank swing averages the
    varactor's capacitance over each cycle, which an AC run at the DC bias
    would miss.
    """
    stepped, held, cpu = control_step(env, band, control, "control_admittance")
    _, _, admittance = step_response(stepped, held, frequencies)
    return admittance, cpu


def control_capacitance(env, band, control):
    """Capacitance of the control input at 1 MHz while the VCO oscillates."""
    admittance, _ = control_admittance(env, band, control, (1e6,))
    value = float(admittance[0].imag) / (2 * np.pi * 1e6)
    if not 1e-15 < value < 5e-12:
        raise MeasurementError(f"control-input capacitance {value:g} F is implausible")
    return value


# CONTROL SOURCE
# The tuning runs drive vctrl through CONTROL_RESISTANCE from an ideal source. In the loop the filter drives
# it: its pump node through R2 of the loop filter, with the VCO's own control input as the third pole's
# capacitor. The comparison holds the filter's pump node at the control voltage from an ideal source, which
# at the ripple's frequencies is what the filter's C2 does, and compares frequency against the mean vctrl.
SOURCE_STOP = 12e-9
SOURCE_WINDOW = (6e-9, 12e-9)


def control_source_decks(env, band, control):
    """The tuning harness at one point with vctrl driven through the resistor, and through the loop filter."""
    decks = {}
    for label in ("resistor", "filter"):
        deck = harness(env, control=f"dc {control:.5f}", saved=("v(tp)", "v(tn)", "v(vctrl)"), inputs_only=True)
        if label == "filter":
            old = f"rctrl control vctrl {CONTROL_RESISTANCE:g}"
            if old not in deck:
                raise MeasurementError("the harness holds no control resistor to replace")
            deck = deck.replace(old, "xlpf control vctrl 0 lpf")
        deck += band_script([band], env.vdd, SOURCE_STOP, ("v(tp,tn)", "v(vctrl)"), f"source_{label}_{control:.3f}")
        decks[label] = deck
    return decks


def source_figures(columns, window=SOURCE_WINDOW):
    """Frequency, mean vctrl and vctrl's peak-to-peak in the window."""
    time = columns["time"]
    keep = (time >= window[0]) & (time <= window[1])
    if keep.sum() < 10:
        raise MeasurementError("the control source run does not cover its window")
    return {"frequency_hz": frequency(time, columns["tank"], 0.0, start=window[0], stop=window[1]),
            "vctrl_mean_v": average(time, columns["vctrl"], *window),
            "vctrl_pp_mv": float(np.ptp(columns["vctrl"][keep])) * 1e3}


def control_source(env, band, controls):
    """Each control voltage through the resistor and through the filter; prints and returns the figures."""
    jobs = []
    for control in controls:
        for label, deck in control_source_decks(env, band, control).items():
            jobs.append((deck, env.folder, f"source_{label}_{control:.3f}", label, control))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: spice.run(*job[:3]), jobs))
    rows = []
    for job in jobs:
        columns = spice.read_waveforms(env.folder / f"{job[2]}_band_{band}.txt", ("tank", "vctrl"))
        row = {"source": job[3], "control_v": job[4], **source_figures(columns)}
        rows.append(row)
        print(f"band {band}, {row['source']} at {row['control_v']:.3f} V: {row['frequency_hz'] / 1e9:.5f} GHz, "
              f"mean vctrl {row['vctrl_mean_v']:.5f} V, vctrl {row['vctrl_pp_mv']:.1f} mV peak to peak")
    print(f"cpu_source_s = {sum(run[1] for run in runs):.1f}")
    return rows


# FIGURES

def figures_of(low, high):
    """Output-frequency figures of a sweep (the output runs at half the VCO)."""
    every = np.concatenate((low, high))
    step = np.abs(np.diff(0.5 * (low + high)))
    middle = int(np.argmin(np.abs(0.5 * (low + high) - TARGET)))
    return {
        "fout_min_ghz": every.min() / 2e9,
        "fout_max_ghz": every.max() / 2e9,
        "overlap_steps": band_overlap(low, high),
        "kvco_mhz_v": secant_gain(low[middle], high[middle], CONTROL_LOW, CONTROL_HIGH) / 1e6,
        "band_step_mhz": float(np.mean(step)) / 1e6,
    }


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m waimea.vco")
    parser.add_argument("--control-source", metavar="BAND:V,V",
                        help="in place of the bench: the control source comparison at a band and control voltages")
    arguments = parser.parse_args(argv)
    env = spice.Environment()
    if arguments.control_source:
        band, _, levels = arguments.control_source.partition(":")
        try:
            band, levels = int(band), [float(level) for level in levels.split(",")]
        except ValueError as error:
            raise MeasurementError(f"--control-source takes BAND:V,V, not {arguments.control_source}") from error
        control_source(env, band, levels)
        return 0
    # The oscillator sees the buffers only through their input pairs, so the tuning runs carry the
    # input stages alone.
    table, stress, tuning_cpu = tuning(env, LEVELS, inputs_only=True)
    low, high = table[:, 0], table[:, -1]
    for band in range(BANDS):
        levels = " ".join(f"{value / 1e9:.4f}" for value in table[band])
        print(f"band {band:2d}: {levels} GHz at the VCO, {stress[band]:.3f} V peak on the varactor")
    figures = figures_of(low, high)
    figures["kvco_flatness_pct"] = gain_flatness(LEVELS, table, (CONTROL_LOW, CONTROL_HIGH), LOCK_WINDOW)
    figures["varactor_vgb_peak_v"] = float(stress.max())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_tuning_s = {tuning_cpu:.1f}")
    print(f"cpu_s = {tuning_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "vco"))
