"""The VCO's tuning runs: the harness, fixed points, stepped tuning and the control step.

The vco, model, pump, loop, divider and noise benches all run the oscillating VCO through this module, so
every tuning run has one harness, one kick and one solver.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .measure import (MeasurementError, band_overlap, cycle_series, frequency, gain_flatness, peak_magnitude,
                      secant_gain, step_spectrum)

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16
CONTROL_LOW = 0.35
CONTROL_HIGH = 0.8
LOCK_WINDOW = (0.44, 0.71)
TARGET = 32 * 235e6
SETTLE = 1.5e-9
STOP = 3.5e-9
# The kit notes ask for 50 steps a cycle for frequency. The highest frequency the bench meets is 8.20 GHz
# (band 0 at 0.8 V at ss, CI run of 475c329), which 2.5 ps held to 48.8 steps; 2.4 ps holds 50 steps up to
# 8.33 GHz, and a frequency measured above that fails.
STEPS_A_CYCLE = 50
STEP_MAX = 2.4e-12
HIGHEST_FREQUENCY = 1.0 / (STEPS_A_CYCLE * STEP_MAX)
WORKERS = 4
CONTROL_RESISTANCE = 1e3

# STEPPED TUNING
# Every level, the first included, is reached by a step of the same size, so the
# little that is left of the coupling network's settling is the same at every level
# and cancels in the gains. The lead-in is long because the bank's switch plates,
# held through 32.5 k, drift the frequency for several nanoseconds after the start.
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

# The frequency sees the buffers only through the input pairs that load the divider, so each buffer is
# cut to its input pair and second gain stage; the inverters, their coupling capacitors and the 100 fF
# loads are left out. The devices are read from the buffer's own subcircuit, so their sizes follow it.
BUFFER = ROOT / "circuit" / "cml2cmos.sp"
BUFFER_INPUT_NODES = {"vdd", "vss", "inp", "inn", "amp_n", "amp_p", "tail", "mid_n", "mid_p", "tail2"}


def buffer_input(path=BUFFER):
    """The buffer's devices whose nodes all lie in its input pair and second stage, as a subcircuit."""
    return spice.subcircuit_part(path, "cml2cmos_input", ("vdd", "vss", "inp", "inn"), BUFFER_INPUT_NODES,
                                 required=("xmin",))


BUFFER_INPUTS = (("xbuf0", "ip in"), ("xbuf90", "qp qn"), ("xbuf180", "in ip"), ("xbuf270", "qn qp"),
                 ("xbuffb", "ip in"), ("xbufdummy", "qp qn"))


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
    lines = [buffer_input(), *(f"{name} vdd 0 {inputs} cml2cmos_input" for name, inputs in BUFFER_INPUTS)]
    return "\n".join(lines) + "\n"


def harness(env, behavioural=(), control="dc 0.575", saved=("v(tp)", "v(tn)"), feedback_load="cloadfb fb_hi 0 3f",
            buffers=True, inputs_only=False, klu=True):
    """VCO, coil, bias and the quadrature divider with its six buffers, their input stages only, or none.

    The harness solves with KLU for its transients; a noise deck asks for klu=False (Sparse 1.3).
    """
    vdd = env.vdd
    load = ""
    if buffers:
        load = input_stages() if inputs_only else BUFFERS.format(feedback_load=feedback_load)
    return f"""vco characterisation
{env.preamble(behavioural=behavioural)}
.option method=trap
{spice.KLU if klu else "* solver: Sparse 1.3, since KLU breaks .noise"}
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


def in_range(controls):
    """Which controls lie within CONTROL_LOW to CONTROL_HIGH."""
    controls = np.asarray(controls, dtype=float)
    return (controls >= CONTROL_LOW - 1e-9) & (controls <= CONTROL_HIGH + 1e-9)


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



# FIGURES OF THE TABLE

def figures_of(low, high):
    """Output-frequency figures of the bands' two ends (the output runs at half the VCO)."""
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


def report_table(table, stress):
    """One line a band: the VCO's frequency at every level and the varactor's peak."""
    for band, row in enumerate(table):
        levels = " ".join(f"{value / 1e9:.4f}" for value in row)
        print(f"band {band:2d}: {levels} GHz at the VCO, {stress[band]:.3f} V peak on the varactor")


def table_figures(controls, table, stress):
    """Range, overlap and gain flatness of a full table, read over CONTROL_LOW to CONTROL_HIGH, and the
    varactor's peak over every level.

    A wider control span would flatter the range and the overlap, so the levels
    outside it, which the model reads, are left out of those. The varactor is
    stressed most at the lowest control, and the preset's low level lies below
    CONTROL_LOW at ss, so its peak is read at every level measured.
    """
    controls = np.asarray(controls, dtype=float)
    table = np.atleast_2d(np.asarray(table, dtype=float))
    if table.shape != (BANDS, controls.size) or np.size(stress) != BANDS:
        raise MeasurementError(f"the tuning table must hold {BANDS} bands at {controls.size} controls")
    ends = [np.flatnonzero(np.isclose(controls, value)) for value in (CONTROL_LOW, CONTROL_HIGH)]
    if any(found.size != 1 for found in ends):
        raise MeasurementError(f"the controls do not hold {CONTROL_LOW} and {CONTROL_HIGH} V")
    inside = in_range(controls)
    figures = figures_of(table[:, ends[0][0]], table[:, ends[1][0]])
    figures["kvco_flatness_pct"] = gain_flatness(controls[inside], table[:, inside], (CONTROL_LOW, CONTROL_HIGH),
                                                 LOCK_WINDOW)
    figures["varactor_vgb_peak_v"] = float(np.max(stress))
    return figures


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
