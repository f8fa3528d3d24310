import os
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import constants as package
from . import spice, tuning
from .characterise import bits, pfd_idle
from .measure import MeasurementError, average, crossings, edge_offsets, frequency

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "waimea_pkg.sv"
DIV4 = ROOT / "circuit" / "div4.sp"
REFERENCE = 235e6
PERIOD = 1.0 / REFERENCE
DIVISION = 32
CLK_DIVISION = 4           # clk of the logic is the reference over four
FB_CLK_DIVISION = 128      # fb_clk is the VCO over 32 and then over four
CONTROLS = (0.35, 0.575, 0.8)
PRESET_CODES = {"low": 1, "middle": 2, "high": 3}
REFERENCE_EDGE = 50e-12
FIRST_EDGE = 0.4e-9
FEEDBACK_PATH_GUESS = 89e-12
CYCLES = 3                 # the offset settles after the first cycle
JUDGED_CYCLES = 2          # one period of the dividers' alternate-edge load
STEP_MAX = 10e-12
FIRST_OFFSET = 0.0         # coincident edges, where the overlap is read
SLOPE_SHARE = 0.95         # charge slope over the pump's DC current, 0.89 to 1.00 at tt
OFFSET_TOLERANCE = 0.5e-12
SEARCH_LIMIT = 6
WORKERS = int(os.environ.get("WAIMEA_WORKERS", "2"))  # ngspice runs side by side


# PACKAGE CONSTANTS

def package_constants(path=PACKAGE):
    """The integer localparams of the logic's package, by name."""
    try:
        constants = package.load(path)
    except package.ConstantsError as error:
        raise MeasurementError(str(error)) from error
    for name in ("K_DEFAULT", "ICP_MIN", "ICP_MAX", "SEARCH_WINDOW", "SEARCH_STEPS", "GAIN_WINDOW",
                 "PLACE_LOW_PERMILLE", "PLACE_HIGH_PERMILLE"):
        if name not in constants:
            raise MeasurementError(f"{name} is not defined in {path}")
    return constants


# COUNTS AND TRIM

def window_count(vco_hz, window, reference=REFERENCE):
    """fb_clk edges counted over a window of clk cycles, as the logic's counter reads them."""
    duration = window * CLK_DIVISION / reference
    return int(np.floor(duration * vco_hz / FB_CLK_DIVISION))


def trim_code(count_low, count_high, constants):
    """The logic's trim, refused where the counts show no gain to trim."""
    if count_high - count_low <= 0:
        raise MeasurementError(f"gain counts {count_low} and {count_high} do not rise with the control")
    return package.trim_code(constants["K_DEFAULT"], count_low, count_high, constants)


def lock_point(count_low, count_high, target):
    """Share of the preset span at which the target count lies, as an exact fraction."""
    if count_high <= count_low:
        raise MeasurementError(f"gain counts {count_low} and {count_high} do not rise with the control")
    return Fraction(target - count_low, count_high - count_low)


def choose_band(measure, constants, reference=REFERENCE):
    """Band, gain counts and pump code that the search, place and trim steps arrive at.

    measure(points) gives the VCO frequency at each (band, preset level name).
    The bank lowers the frequency as the band code rises, so a count above the
    target keeps a bit of the binary search.
    """
    last_band = (1 << constants["SEARCH_STEPS"]) - 1
    half = Fraction(1, 2)

    # BINARY SEARCH AT THE MIDDLE LEVEL
    band = 0
    for bit in reversed(range(constants["SEARCH_STEPS"])):
        trial = band | (1 << bit)
        middle = measure([(trial, "middle")])[0]
        if window_count(middle, constants["SEARCH_WINDOW"], reference) > constants["SEARCH_WINDOW"]:
            band = trial

    # GAIN AND PLACE
    def gain(code):
        low, high = measure([(code, "low"), (code, "high")])
        counts = (window_count(low, constants["GAIN_WINDOW"], reference),
                  window_count(high, constants["GAIN_WINDOW"], reference))
        return {"band": code, "vco_low": low, "vco_high": high, "counts": counts,
                "position": lock_point(*counts, constants["GAIN_WINDOW"])}

    chosen = gain(band)
    inside = Fraction(constants["PLACE_LOW_PERMILLE"], 1000) <= chosen["position"] \
        <= Fraction(constants["PLACE_HIGH_PERMILLE"], 1000)
    if not inside:
        # A lock point low in the span means the band runs fast, so the slower neighbour is tried.
        neighbour = band + 1 if chosen["position"] < half else band - 1
        if 0 <= neighbour <= last_band:
            other = gain(neighbour)
            if abs(other["position"] - half) < abs(chosen["position"] - half):
                chosen = other
    if not 0 <= chosen["position"] <= 1:
        raise MeasurementError(f"no band brackets {DIVISION} x {reference / 1e6:.1f} MHz")
    chosen["code"] = trim_code(*chosen["counts"], constants)
    return chosen


# PRESET LEVELS AND VCO POINTS

def preset_levels(env):
    """The preset ladder's low, middle and high levels at this corner, unloaded."""
    vdd = env.vdd
    lines = ["waimea-clock preset levels", env.preamble(), f"vsup vdd 0 {vdd}",
             "vsel0 sel0_src 0 0", "vsel1 sel1_src 0 0", "rsel0 sel0_src sel0 1k", "rsel1 sel1_src sel1 1k",
             "xpreset vdd 0 sel0 sel1 vctrl preset", "xw vctrl 0 cparasitic c=5f",
             ".control", "set num_threads=1"]
    for name, code in PRESET_CODES.items():
        lines += [f"alter vsel0 dc={vdd if code & 1 else 0.0}", f"alter vsel1 dc={vdd if code & 2 else 0.0}",
                  "op", "let level = v(vctrl)", f'echo "preset_{name} = $&level"']
    lines += ["quit", ".endc", ".end", ""]
    figures, cpu, _ = spice.run("\n".join(lines), env.folder, "preset_levels")
    levels = {}
    for name in PRESET_CODES:
        value = figures.get(f"preset_{name}")
        if value is None or not 0.1 * vdd < value < 0.9 * vdd:
            raise MeasurementError(f"preset level {name} was not measured or is implausible ({value})")
        levels[name] = value
    if not levels["low"] < levels["middle"] < levels["high"]:
        raise MeasurementError("the preset levels are out of order")
    return levels, cpu


# Mismatch is drawn device by device in the order of the deck, so the cut parts stay after the pump. The
# reference path, dividers, bias, PFD, pump and filter of a sample then draw what they draw in the whole deck.

# The lock runs hold the stopped VCO only for the capacitance it puts on vctrl, so it is cut to the
# devices on the tank, the varactors and their wells. The tail mirror, the PMOS pair, the band decode
# and the bank, which hang off nodes that stay still, are left out.
VCO = ROOT / "circuit" / "vco.sp"
VCO_CONTROL_NODES = {"vdd", "vss", "tp", "tn", "vctrl", "varp", "varn"}

# The preset is held at code 0 in the lock runs, where the decode turns every transmission gate off and
# the ladder, with its foot open, floats to vdd. Only the six gates are kept, at those levels.
PRESET = ROOT / "circuit" / "preset.sp"
PRESET_CODE_ZERO = {"tap_low": "vdd", "tap_middle": "vdd", "tap_high": "vdd", "low": "vss", "middle": "vss",
                    "high": "vss", "low_n": "vdd", "middle_n": "vdd", "high_n": "vdd"}


def vco_control(path=VCO):
    """The stopped VCO as vctrl and the tank see it."""
    return spice.subcircuit_part(path, "vco_control", ("vdd", "vss", "tp", "tn", "vctrl"), VCO_CONTROL_NODES,
                           required=("xvhp", "xvhn", "xvlp", "xvln", "xcvp", "xcvn"))


def preset_gates(path=PRESET):
    """The preset's transmission gates at code 0."""
    nodes = {"vdd", "vss", "vctrl"}
    return spice.subcircuit_part(path, "preset_gates", ("vdd", "vss", "vctrl"), nodes, PRESET_CODE_ZERO,
                           required=("xmtln", "xmtlp", "xmtmn", "xmtmp", "xmthn", "xmthp"))


def vco_harness(env):
    """VCO, coil, bias and the quadrature divider, loaded by the input stages of its six buffers."""
    vdd = env.vdd
    lines = ["waimea-clock pump vco gain", env.preamble(), tuning.buffer_input(), ".option method=trap", spice.KLU,
             f"vsup vdd 0 {vdd}", f"ven en 0 {vdd}", "vctrl control 0 dc 0.575",
             f"rctrl control vctrl {tuning.CONTROL_RESISTANCE:g}"]
    for bit in range(4):
        lines += [f"vb{bit} band{bit}_src 0 0", f"rb{bit} band{bit}_src band{bit} 1k"]
    lines += ["xbias vdd 0 en ib_vco ib_cml ib_cp bias",
              "xcpload ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u",
              "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 ib_vco vco",
              "xcoil tp tn coil",
              "xdiv vdd 0 tp tn ip in qp qn ib_cml cml_div2"]
    lines += [f"{name} vdd 0 {inputs} cml2cmos_input" for name, inputs in tuning.BUFFER_INPUTS]
    lines += [tuning.kick("", vdd, ()), ".save v(tp) v(tn)", ""]
    return "\n".join(lines)


def measure_vco(env, points, name, workers=WORKERS):
    """Oscillation frequency at each (band, control) point, in Hz at the VCO, over a few ngspice runs."""
    shares = [list(range(start, len(points), workers)) for start in range(min(workers, len(points)))]
    jobs = []
    for number, share in enumerate(shares):
        deck = vco_harness(env) + tuning.point_script([(index, points[index]) for index in share], env.vdd)
        jobs.append((deck, env.folder, f"{name}_{number}"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: spice.run(*job), jobs))
    values = []
    for index in range(len(points)):
        columns = tuning.read_point(env.folder / f"point_{index}.txt")
        values.append(frequency(columns["time"], columns["signal"], 0.0, start=tuning.SETTLE))
    return np.array(values), sum(run[1] for run in runs)


class VcoPoints:
    """VCO frequencies at (band, preset level) points, each simulated once."""

    def __init__(self, env, levels):
        self.env = env
        self.levels = levels
        self.known = {}
        self.cpu = 0.0
        self.runs = 0
        self.points = 0

    def __call__(self, points):
        missing = [point for point in dict.fromkeys(points) if point not in self.known]
        if missing:
            self.runs += 1
            targets = [(band, self.levels[level]) for band, level in missing]
            values, cpu = measure_vco(self.env, targets, f"vco_{self.runs}")
            self.cpu += cpu
            self.points += len(missing)
            self.known.update(zip(missing, values))
        return [self.known[point] for point in points]


# MEASUREMENTS

def pulse_widths(time, signal, level, start, stop):
    """Width of every high pulse that rises within [start, stop)."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise MeasurementError("no pulse rises in the window")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise MeasurementError(f"the pulse rising at {rise:.4g} s never falls")
        widths.append(after[0] - rise)
    return np.array(widths)


def charge_per_cycle(time, current, start, cycles, period=PERIOD):
    """Mean charge of the current over whole periods from start."""
    if cycles < 1:
        raise MeasurementError("the charge needs at least one whole period")
    stop = start + cycles * period
    return average(time, current, start, stop) * period


def fundamental(time, signal, frequency, start, stop):
    """Amplitude of the signal's component at frequency over [start, stop], fitted with a straight trend.

    The window must hold whole periods of frequency. The trend and the component are fitted together,
    because over two periods a trend removed first takes a few percent of the component with it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError("the window does not hold whole periods")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if grid.size < 16 * round(periods) or not (time[0] <= start and stop <= time[-1]):
        raise MeasurementError("too few points in the window for a Fourier component")
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    steps = np.diff(grid)
    weights = np.sqrt(0.5 * (np.concatenate(([0.0], steps)) + np.concatenate((steps, [0.0]))))
    basis = np.column_stack((np.ones(grid.size), (grid - start) / (stop - start), np.cos(phase), np.sin(phase)))
    fit, *_ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def spur_dbc(ripple_v, gain_out_hz_per_v, reference=REFERENCE):
    """Narrow-band FM sideband of a control ripple, in dB against the carrier.

    The gain is that of the output (half the VCO's), because the spur row is
    judged at the output: a sideband is Kout A / (2 f_ref) of the carrier.
    """
    if ripple_v < 0 or reference <= 0:
        raise MeasurementError("ripple and reference must be positive")
    deviation = abs(gain_out_hz_per_v) * ripple_v
    if deviation == 0:
        raise MeasurementError("no ripple at the reference frequency")
    return 20 * np.log10(deviation / (2 * reference))


def worst_magnitude(values):
    """The value of largest magnitude, its sign kept."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst of")
    return max(values, key=abs)


def worst_spur(values):
    """The highest spur, in dBc."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite spur levels to pick the worst of")
    return max(values)


def find_zero(evaluate, first, second=None, tolerance=OFFSET_TOLERANCE, limit=SEARCH_LIMIT, slope=None):
    """Offset at which the charge per cycle is zero, by secant steps on measured points.

    evaluate(offset) runs one point and returns a dict with the offset it
    really gave and the charge per cycle. The charge must rise with the offset,
    since a lagging feedback edge lengthens the up pulse. The search ends when
    the last point lies within tolerance of the root its secant predicts.
    Without a second offset, the second point is placed at the root that the
    first point and the expected slope predict.
    """
    if second is None and (slope is None or not np.isfinite(slope) or slope <= 0):
        raise MeasurementError("a search from one point needs a rising expected slope")
    points = [evaluate(first)]
    if second is None:
        second = points[0]["offset"] - points[0]["charge"] / slope
    points.append(evaluate(second))
    while True:
        before, last = points[-2], points[-1]
        span = last["offset"] - before["offset"]
        if span == 0:
            raise MeasurementError("two search points fell on the same offset")
        slope = (last["charge"] - before["charge"]) / span
        if not np.isfinite(slope) or slope <= 0:
            raise MeasurementError("the charge per cycle does not rise with the feedback lag")
        root = last["offset"] - last["charge"] / slope
        if abs(root - last["offset"]) <= tolerance:
            return root, points
        if len(points) >= limit:
            raise MeasurementError(f"no zero of the charge within {limit} points")
        points.append(evaluate(root))


# DECKS

def deck_controls(band, code, vdd):
    lines = bits("band", band, 4, vdd) + bits("icp", code, 5, vdd) + bits("sel", 0, 2, vdd)
    lines += [f"ven en_src 0 {vdd}", "ren en_src en 1k", f"vcpen cp_en_src 0 {vdd}", "rcpen cp_en_src cp_en 1k"]
    return lines


def bias_loads():
    return ["xbias vdd 0 en ib_vco ib_cml ib_cp bias",
            "xvcoload ib_vco ib_vco vdd vdd sg13_lv_pmos w=20u l=0.3u ng=1 ; the VCO's mirror diode",
            "xcmlload ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u ng=5 ; the divider's tail diodes"]


def pump_deck(env, band, code, control, clock_edge, stop, name):
    """Reference and feedback edges into the PFD, the pump into the filter loaded by the VCO."""
    vdd = env.vdd
    high = PERIOD / 2 - REFERENCE_EDGE
    lines = [f"waimea-clock pump {name}", env.preamble(DIV4), vco_control(), preset_gates(),
             ".option method=trap", spice.KLU, f"vsup vdd 0 {vdd}"]
    lines += deck_controls(band, code, vdd)
    lines += [
        "* REFERENCE PATH",
        f"vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} {high:.6e} {PERIOD:.6e})",
        "rref ref_src ref_in 50",
        "xrefbuf vdd 0 ref_in ref refbuf",
        "xrefdiv vdd 0 ref clk div4",
        "cloadclk clk 0 5f",
        "* FEEDBACK PATH",
        "* The last halving stage drives fb, clocked at twice the reference through a buffer like the reference's.",
        f"vfbclk fb_src 0 pulse(0 {vdd} {clock_edge:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{PERIOD / 4 - REFERENCE_EDGE:.6e} {PERIOD / 2:.6e})",
        "rfbclk fb_src fb_in 50",
        "xfbbuf vdd 0 fb_in fb_8 refbuf",
        "xhalf4 vdd 0 fb_8 fb tspc_div2",
        "xfbdiv vdd 0 fb fb_clk div4",
        "cloadfb fb_clk 0 5f",
        "* DETECTOR, PUMP AND FILTER",
        *bias_loads(),
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 ib_cp cp_out cp",
        "vsense cp_out filter 0",
        "xlpf filter vctrl 0 lpf",
        "xpreset vdd 0 vctrl preset_gates",
        "* The VCO is stopped, so the step follows the pump edges. vctrl still sees the varactors through",
        "* their gate networks, as in the lpf bench.",
        "xvco vdd 0 tp tn vctrl vco_control",
        "xcoil tp tn coil",
        f".ic v(filter)={control:.5f} v(vctrl)={control:.5f} v(xlpf.zero)={control:.5f}",
        pfd_idle("", vdd),
        ".ic v(xhalf4.outb)={0} v(xrefdiv.x1.outb)={0} v(xrefdiv.x2.outb)={0} v(xfbdiv.x1.outb)={0} "
        "v(xfbdiv.x2.outb)={0}".format(vdd),
    ]
    vectors = "v(ref) v(fb) v(up) v(dn) v(vctrl) i(vsense) v(xcp.dump) v(xcp.up_bias) v(filter)"
    lines += [f".save {vectors}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {STEP_MAX:.6e}", f"wrdata {name}.txt {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def currents_deck(env, band, code):
    """Up and down currents of the pump held on, at each control voltage."""
    vdd = env.vdd
    lines = ["waimea-clock pump currents", env.preamble(), f"vsup vdd 0 {vdd}"]
    lines += deck_controls(band, code, vdd) + bias_loads()
    lines += ["vup up_src 0 0", "vupb upb_src 0 0", "vdn dn_src 0 0", "vdnb dnb_src 0 0",
              "rup up_src up 1k", "rupb upb_src upb 1k", "rdn dn_src dn 1k", "rdnb dnb_src dnb 1k",
              "xcp vdd 0 up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 ib_cp out cp",
              f"vhold out 0 {CONTROLS[0]}",
              ".control", "set num_threads=1"]
    for control in CONTROLS:
        label = control_label(control)
        lines += [f"alter vhold dc={control}",
                  f"alter vup dc={vdd}", "alter vupb dc=0", "alter vdn dc=0", f"alter vdnb dc={vdd}", "op",
                  "let current = i(vhold)", f'echo "i_up_{label}_ua_raw = $&current"',
                  "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0", "op",
                  "let current = -i(vhold)", f'echo "i_dn_{label}_ua_raw = $&current"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def control_label(control):
    return f"{control:.3f}".replace(".", "v")


def read_run(path):
    return spice.read_waveforms(path, ("ref", "fb", "up", "dn", "vctrl", "current", "dump", "up_bias", "filter"))


# ONE POINT

def judge_run(columns, vdd, cycles=CYCLES, judged=JUDGED_CYCLES):
    """Phase offset, charge per cycle, pulse widths and ripple over the last judged cycles."""
    time = columns["time"]
    level = vdd / 2
    reference_edges = crossings(time, columns["ref"], level, "rise")
    feedback_edges = crossings(time, columns["fb"], level, "rise")
    if reference_edges.size < cycles:
        raise MeasurementError(f"only {reference_edges.size} reference edges of {cycles}")
    edges = reference_edges[cycles - judged:cycles]
    offsets = edge_offsets(edges, feedback_edges)
    # The dividers by four load ref and fb differently on alternate edges, which moves the offset by 1 to
    # 3 ps every other cycle, so only a larger spread counts as a lost or wandering edge.
    if np.ptp(offsets) > 10e-12:
        raise MeasurementError(f"the feedback offset wanders by {np.ptp(offsets) * 1e12:.1f} ps")
    start = edges[0] - PERIOD / 2
    stop = start + judged * PERIOD
    up = pulse_widths(time, columns["up"], level, start, stop)
    down = pulse_widths(time, columns["dn"], level, start, stop)
    return {
        "offset": float(np.mean(offsets)),
        "charge": charge_per_cycle(time, columns["current"], start, judged),
        "width_up": float(np.mean(up)),
        "width_down": float(np.mean(down)),
        "ripple": fundamental(time, columns["vctrl"], REFERENCE, start, stop),
        "dump_error": average(time, columns["dump"] - columns["filter"], start, stop),
        "bias_start": float(columns["up_bias"][0]),
    }


class Point:
    """Runs of the detector and pump at one control voltage, with the feedback edge placed by offset."""

    def __init__(self, env, band, code, control):
        self.env = env
        self.band = band
        self.code = code
        self.control = control
        self.path = FEEDBACK_PATH_GUESS
        self.cpu = 0.0
        self.runs = []

    def __call__(self, offset):
        clock_edge = FIRST_EDGE + offset - self.path
        stop = FIRST_EDGE + (CYCLES - 0.5) * PERIOD + 0.3e-9
        name = f"pump_{control_label(self.control)}_{len(self.runs)}"
        deck = pump_deck(self.env, self.band, self.code, self.control, clock_edge, stop, name)
        _, cpu, _ = spice.run(deck, self.env.folder, name)
        self.cpu += cpu
        result = judge_run(read_run(self.env.folder / f"{name}.txt"), self.env.vdd)
        # Every run of a sample must draw the same mismatch, or the search would chase a moving zero.
        if self.runs and abs(result["bias_start"] - self.runs[0]["bias_start"]) > 1e-6:
            raise MeasurementError("the operating point moved between runs of one search")
        self.path = result["offset"] - (clock_edge - FIRST_EDGE)
        result["cpu"] = cpu
        self.runs.append(result)
        return result


def search(env, band, code, control, current):
    """Zero of the charge from coincident edges, the second point placed by the DC current."""
    point = Point(env, band, code, control)
    root, points = find_zero(point, FIRST_OFFSET, slope=SLOPE_SHARE * current)
    coincident = min(points, key=lambda item: abs(item["offset"]))
    return {"control": control, "offset": root, "final": points[-1], "points": len(points), "runs": points,
            "overlap": max(coincident["width_up"], coincident["width_down"]), "cpu": point.cpu}


# BENCH

def pump_currents(env, band, code):
    # In a mismatch sample this deck draws its own devices, not those of the transient runs.
    figures, cpu, _ = spice.run(currents_deck(env, band, code), env.folder, "pump_currents")
    currents = {}
    for control in CONTROLS:
        for side in ("up", "dn"):
            name = f"i_{side}_{control_label(control)}_ua_raw"
            if name not in figures:
                raise MeasurementError(f"{name} was not printed")
            currents[f"i_{side}_{control_label(control)}_ua"] = figures[name] * 1e6
    if min(currents.values()) <= 0:
        raise MeasurementError("a pump current flows the wrong way")
    return currents, cpu


def dc_current(currents, control):
    """Mean of the held up and down currents at a control voltage, in A."""
    label = control_label(control)
    names = (f"i_up_{label}_ua", f"i_dn_{label}_ua")
    if not all(name in currents for name in names):
        raise MeasurementError(f"no pump current was measured at {control} V")
    return 0.5 * sum(currents[name] for name in names) * 1e-6


def main(argv=None):
    env = spice.Environment()
    constants = package_constants()

    # TRIM AT THIS CORNER
    levels, cpu = preset_levels(env)
    measure = VcoPoints(env, levels)
    chosen = choose_band(measure, constants)
    cpu_parts = {"preset": cpu, "vco_gain": measure.cpu}
    cpu += measure.cpu
    gain_vco = (chosen["vco_high"] - chosen["vco_low"]) / (levels["high"] - levels["low"])
    band, code = chosen["band"], chosen["code"]
    for name, value in levels.items():
        print(f"preset_{name}_v = {value:.4f}")
    print(f"band = {band}")
    print(f"count_low = {chosen['counts'][0]}")
    print(f"count_high = {chosen['counts'][1]}")
    print(f"icp_code = {code}")
    print(f"kvco_mhz_v = {gain_vco / 1e6:.2f}")
    for (point_band, level), value in measure.known.items():
        print(f"vco_{point_band}_{level}_ghz = {value / 1e9:.5f}")
    sys.stdout.flush()

    currents, currents_cpu = pump_currents(env, band, code)
    cpu += currents_cpu
    cpu_parts["currents"] = currents_cpu
    for name, value in currents.items():
        print(f"{name} = {value:.3f}")
    sys.stdout.flush()

    # OFFSET SEARCH AT EACH CONTROL VOLTAGE
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda control: search(env, band, code, control, dc_current(currents, control)),
                                CONTROLS))
    spurs = []
    for result in results:
        label = control_label(result["control"])
        final = result["final"]
        # The spur is judged at the output, which runs at half the VCO.
        spur = spur_dbc(final["ripple"], gain_vco / 2)
        spurs.append(spur)
        cpu += result["cpu"]
        cpu_parts[f"lock_{label}"] = result["cpu"]
        for number, run in enumerate(result["runs"]):
            cpu_parts[f"lock_{label}_run_{number}"] = run["cpu"]
        print(f"at {result['control']:.3f} V, {result['points']} runs:")
        print(f"offset_ps = {abs(result['offset']) * 1e12:.3f}")
        print(f"offset_signed_{label}_ps = {result['offset'] * 1e12:.3f}")
        print(f"overlap_ps = {result['overlap'] * 1e12:.2f}")
        print(f"residual_charge_{label}_fc = {final['charge'] * 1e15:.4f}")
        print(f"ripple_{label}_uv = {final['ripple'] * 1e6:.3f}")
        print(f"spur_{label}_dbc = {spur:.2f}")
        print(f"dump_hold_mv = {abs(final['dump_error']) * 1e3:.3f}")
        print(f"dump_error_{label}_mv = {final['dump_error'] * 1e3:.3f}")
    print(f"offset_worst_signed_ps = {worst_magnitude([r['offset'] for r in results]) * 1e12:.3f}")
    print(f"spur_dbc = {worst_spur(spurs):.2f}")
    print(f"vco_points = {measure.points}")
    for name, value in cpu_parts.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "pump"))
