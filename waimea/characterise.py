"""Block characterisation for the model, each block simulated at the signoff corner."""

import numpy as np
from scipy.optimize import least_squares

from . import spice, tuning
from .measure import MeasurementError, average, crossings

CONTROLS = (0.32, 0.43, 0.54, 0.65, 0.76, 0.87)
PUMP_CODES = 32
AC_START = 1e4
AC_STOP = 1e9
AC_POINTS_PER_DECADE = 20
NOMINAL_FILTER = {"r1": 18.5e3, "c1": 11.1e-12, "r2": 6.0e3, "c2": 0.5e-12, "c3": 0.3e-12}
PRESET_STEP_START = 10e-9
PRESET_STOP = 4e-6
PERIOD = 1 / 235e6
TRANSFER_FREQUENCIES = (1e6, 2e6, 3e6, 10e6, 30e6)
FIT_TOP = 1e8


def levels(name, value, width, vdd):
    lines = []
    for bit in range(width):
        lines.append(f"v{name}{bit} {name}{bit} 0 {vdd if (value >> bit) & 1 else 0.0}")
    return lines


def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


# VCO CONTROL PATH

def control_path(env, band, control, buffers=True):
    """Control-to-frequency transfer and control-input admittance of the oscillating VCO.

    Both come from one pair of stepped runs.
    """
    if buffers:
        stepped, held, cpu = tuning.control_step(env, band, control, "model_control")
    else:
        stepped, held, cpu = bare_control_step(env, band, control, "model_control")
    transfer, _, admittance = tuning.step_response(stepped, held, TRANSFER_FREQUENCIES)
    transfer = np.asarray(transfer, dtype=complex)
    return ({"frequency_hz": list(TRANSFER_FREQUENCIES), "gain_hz_per_v_re": [float(x) for x in transfer.real],
             "gain_hz_per_v_im": [float(x) for x in transfer.imag]},
            np.asarray(admittance, dtype=complex), cpu)


def bare_control_step(env, band, control, name):
    """The VCO bench's pair of control-step runs with the divider driving no phase buffer."""
    return tuning.control_step(env, band, control, name, buffers=False)


# PUMP

def pump_deck(env, controls, codes=range(PUMP_CODES)):
    """Up and down currents of each code, each a DC sweep of the output over the controls."""
    vdd = env.vdd
    step = controls[1] - controls[0]
    if not np.allclose(np.diff(controls), step):
        raise MeasurementError("the pump sweep needs evenly spaced control voltages")
    lines = ["pump currents per code", env.preamble(), f"vsup vdd 0 {vdd}", f"vreference vdd_reference 0 {vdd}",
             f"ven en 0 {vdd}", "xref vdd_reference iref 0 rppd w=1u l=170u",
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    lines += levels("code", 0, 5, vdd)
    lines += ["xpump vdd 0 up upb dn dnb en code0 code1 code2 code3 code4 iref out cp",
              f"vhold out 0 dc {controls[0]}"]
    lines += control_lines()
    sweep = f"dc vhold {controls[0]} {controls[-1] + step / 10:.6f} {step:.6f}"
    for code in codes:
        for bit in range(5):
            lines.append(f"alter vcode{bit} dc={vdd if (code >> bit) & 1 else 0.0}")
        for direction in ("up", "down"):
            high, low = ("vup", "vupb") if direction == "up" else ("vdn", "vdnb")
            lines += [f"alter {high} dc={vdd}", f"alter {low} dc=0", sweep,
                      f"wrdata pump_{direction}_{code}.txt i(vhold)",
                      f"alter {high} dc=0", f"alter {low} dc={vdd}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_table(env, controls=CONTROLS, codes=range(PUMP_CODES)):
    """Up and down currents, [code, control], with the other switch off; a code not measured holds NaN."""
    _, cpu, _ = spice.run(pump_deck(env, controls, codes), env.folder, "model_pump")
    up = np.full((PUMP_CODES, len(controls)), np.nan)
    down = np.full_like(up, np.nan)
    for code in codes:
        for direction, table, sign in (("up", up, 1.0), ("down", down, -1.0)):
            columns = spice.read_waveforms(env.folder / f"pump_{direction}_{code}.txt", ("current",),
                                           minimum_points=len(controls))
            if columns["time"].size != len(controls) or not np.allclose(columns["time"], controls, atol=1e-6):
                raise MeasurementError(f"the {direction} sweep of code {code} missed the control voltages")
            table[code] = sign * columns["current"]
    return up, down, cpu


def pump_checked(up, down):
    """Pump table with sane signs, and the codes after which a current falls.

    The full-scale code must source and sink at every control voltage, or the
    pump or its sign is wrong. A falling step, down to no current at all, is a
    DAC fault that the loop gain shows, so it is reported rather than refused.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 2 or up.shape != down.shape or up.shape[0] != PUMP_CODES:
        raise MeasurementError("the pump table must hold 32 codes of up and down currents")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise MeasurementError("the pump table holds a value that is not a number")
    if np.any(up[-1] <= 0) or np.any(down[-1] <= 0):
        raise MeasurementError("the full-scale pump current is not positive, so the pump or its sign is wrong")
    falling = sorted({int(code) + 1 for table in (up, down) for code in np.nonzero(np.diff(table[1:], axis=0)
                                                                                    <= 0)[0]})
    return up, down, falling


# PFD

def pfd_deck(env):
    vdd = env.vdd
    edge = 30e-12
    pulse = f"pulse(0 {vdd} 1n {edge} {edge} {PERIOD / 2 - edge:.6e} {PERIOD:.6e})"
    lines = ["pfd overlap with coincident edges", env.preamble(), f"vsup vdd 0 {vdd}",
             f"vref ref_source 0 {pulse}", f"vfb fb_source 0 {pulse}",
             "rref ref_source ref_in 50", "rfb fb_source fb_in 50",
             "xrefbuf vdd 0 ref_in ref refbuf", "xfbbuf vdd 0 fb_in fb refbuf",
             "xrefload ref 0 cparasitic c=3f", "xfbload fb 0 cparasitic c=3f",
             "xpfd vdd 0 ref fb up upb dn dnb pfd",
             "xload1 up 0 cparasitic c=5f", "xload2 upb 0 cparasitic c=5f",
             "xload3 dn 0 cparasitic c=5f", "xload4 dnb 0 cparasitic c=5f",
             ".option method=trap", spice.KLU, ".save v(up) v(dn)"]
    lines += control_lines()
    lines += [f"tran 1p {1e-9 + 4.5 * PERIOD:.6e} 0 2p", "wrdata model_pfd.txt v(up) v(dn)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_widths(time, signal, level, start):
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    rises = rises[rises > start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("no whole pulse after the start")
    return np.array(widths)


def pfd_overlap(env):
    _, cpu, _ = spice.run(pfd_deck(env), env.folder, "model_pfd")
    columns = spice.read_waveforms(env.folder / "model_pfd.txt", ("up", "dn"))
    start = 1e-9 + 1.5 * PERIOD
    up = pulse_widths(columns["time"], columns["up"], env.vdd / 2, start)
    down = pulse_widths(columns["time"], columns["dn"], env.vdd / 2, start)
    return float(max(up.mean(), down.mean())), cpu


# DETECTOR AND PUMP CHARGE CURVE
# The loop sees the charge per reference cycle Q(dt) as a function of the feedback's lag dt at the detector's
# inputs. One deck a code sweeps dt, one offset a reference cycle, after two aligned cycles that let the
# dynamic latches and the pump's servo start; an up and a down sweep at tt and code 11 agreed within
# 0.005 fC, and separate instances at 0 and +-5 ps within 0.001 fC, so no cycle remembers the one before.

CURVE_NEAR = tuple(float(step) for step in range(-20, 21, 2))          # ps, 2 ps steps within +-20 ps
CURVE_FAR = (-100.0, -80.0, -60.0, -50.0, -40.0, -30.0, 30.0, 40.0, 50.0, 60.0, 80.0, 100.0)
CURVE_OFFSETS = tuple(value * 1e-12 for value in sorted(CURVE_NEAR + CURVE_FAR))
CURVE_WARM_CYCLES = 2
CURVE_START = 1e-9 + PERIOD / 2
CURVE_EDGE = 30e-12
CURVE_STEP_MAX = "5p"     # 20 ps left 0.2 fC of step noise on the curve at tt


def pwl_clock(edges, vdd, edge=CURVE_EDGE):
    """A square wave of half a reference period high from each rising edge, as a PWL source."""
    points = ["0 0"]
    for rise in edges:
        fall = rise + PERIOD / 2 - edge
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def curve_sequence(offsets=CURVE_OFFSETS, warm=CURVE_WARM_CYCLES):
    """The feedback lag of each cycle: the aligned warm-up cycles, then the offsets in order."""
    return [0.0] * warm + list(offsets)


def control_input_lines(inputs, node="vctrl"):
    """The VCO's fitted control input as elements on node: a direct capacitance and leak, and the varactor
    in series with its gate node's coupling and bias."""
    missing = [key for key in INPUT_KEYS if key not in inputs]
    if missing:
        raise MeasurementError("the control input lacks " + ", ".join(missing))
    return [f"cdirect {node} 0 {inputs['c_direct']:.4e}", f"rdirect {node} 0 {inputs['r_direct']:.4e}",
            f"cvaractor {node} gate {inputs['c_varactor']:.4e}", f"ccouple gate 0 {inputs['c_couple']:.4e}",
            f"rbias gate 0 {inputs['r_bias']:.4e}"]


def curve_deck(env, code, control, inputs, offsets=CURVE_OFFSETS, warm=CURVE_WARM_CYCLES, start=CURVE_START):
    """Reference buffers, PFD and pump at one code into the loaded filter, the feedback lag stepped each cycle.

    The pump drives the filter, the idle preset and the VCO's fitted control input, as in the loop, and its
    charge is counted through vprobe. Into a held output the same pump gave 8 % more charge per unit of
    phase error at ff (note "The model's loop gain at low control voltage").
    """
    vdd = env.vdd
    sequence = curve_sequence(offsets, warm)
    reference = [start + k * PERIOD + max(-lag, 0.0) for k, lag in enumerate(sequence)]
    feedback = [start + k * PERIOD + max(lag, 0.0) for k, lag in enumerate(sequence)]
    lines = [f"detector and pump charge curve at code {code}", env.preamble(), f"vsup vdd 0 {vdd}",
             f"vreference vdd_reference 0 {vdd}", f"ven en 0 {vdd}", "vlow low 0 0"]
    lines += levels("code", code, 5, vdd)
    lines += [
        f"vref ref_source 0 {pwl_clock(reference, vdd)}",
        f"vfb fb_source 0 {pwl_clock(feedback, vdd)}",
        "rref ref_source ref_in 50",
        "rfb fb_source fb_in 50",
        "xrefbuf vdd 0 ref_in ref refbuf",
        "xfbbuf vdd 0 fb_in fb refbuf",
        "xrefload ref 0 cparasitic c=3f",
        "xfbload fb 0 cparasitic c=3f",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xiref vdd_reference iref 0 rppd w=1u l=170u",
        "xpump vdd 0 up upb dn dnb en code0 code1 code2 code3 code4 iref out cp",
        "vprobe out cp_out 0",
        "xlpf cp_out vctrl 0 lpf",
        "xpreset vdd 0 low low vctrl preset",
        *control_input_lines(inputs),
        f".ic v(vctrl)={control:.5f} v(cp_out)={control:.5f} v(xlpf.zero)={control:.5f}",
    ]
    stop = start + (len(sequence) - 0.5) * PERIOD
    lines += [".option method=trap", spice.KLU, ".save i(vprobe)"]
    lines += control_lines()
    lines += [f"tran 2p {stop:.6e} 0 {CURVE_STEP_MAX}", f"wrdata curve_{code}.txt i(vprobe)", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines)


def cycle_charges(time, current, offsets=CURVE_OFFSETS, warm=CURVE_WARM_CYCLES, start=CURVE_START):
    """Charge into the filter in each swept cycle, a window of one period centred on its edges.

    The current is i(vprobe), positive when the pump drives the filter up, so a late feedback gives a
    positive charge.
    """
    charges = []
    for k in range(warm, warm + len(offsets)):
        begin = start + (k - 0.5) * PERIOD
        charges.append(average(time, current, begin, begin + PERIOD) * PERIOD)
    return np.array(charges)


def charge_curve(env, code, control, inputs, warm=CURVE_WARM_CYCLES, start=CURVE_START):
    """Q(dt) at one code into the loaded filter: offsets in seconds, charges in coulombs, and the CPU seconds."""
    name = f"model_curve_{code}"
    _, cpu, _ = spice.run(curve_deck(env, code, control, inputs, warm=warm, start=start), env.folder, name)
    columns = spice.read_waveforms(env.folder / f"curve_{code}.txt", ("current",))
    charges = cycle_charges(columns["time"], columns["current"], warm=warm, start=start)
    offsets = np.asarray(CURVE_OFFSETS)
    if not charges[-1] > 0 > charges[0]:
        raise MeasurementError(f"at code {code} a late feedback does not pump up against an early one: "
                               f"{charges[0] * 1e15:.2f} fC at {offsets[0] * 1e12:.0f} ps, "
                               f"{charges[-1] * 1e15:.2f} fC at {offsets[-1] * 1e12:.0f} ps")
    return offsets, charges, cpu


# FILTER, PRESET AND CONTROL INPUT

def filter_deck(env, band, control, name):
    """Loaded filter as a two-port, and the VCO's control input, over frequency.

    The filter appears twice, driven at cp and at vctrl, each with its idle
    pump and preset, so that the VCO load can be joined in afterwards. The
    VCO runs with its tail off, so this is its small-signal load at rest.
    """
    vdd = env.vdd
    lines = [f"loaded filter at {control} V", env.preamble(), f"vsup vdd 0 {vdd}",
             f"vreference vdd_reference 0 {vdd}", f"ven en 0 {vdd}", "vlow low 0 0", f"vhigh high 0 {vdd}"]
    lines += levels("code", 20, 5, vdd) + levels("band", band, 4, vdd)
    for copy in ("a", "b"):
        lines += [
            f"xref_{copy} vdd_reference iref_{copy} 0 rppd w=1u l=170u",
            f"xpump_{copy} vdd 0 low high low high en code0 code1 code2 code3 code4 iref_{copy} cp_{copy} cp",
            f"xlpf_{copy} cp_{copy} vctrl_{copy} 0 lpf",
            f"xpreset_{copy} vdd 0 low low vctrl_{copy} preset",
            f"vbias_{copy} bias_{copy} 0 dc {control}",
            f"rbias_{copy} bias_{copy} cp_{copy} 1g",
        ]
    lines += ["iinject_a 0 cp_a dc 0 ac 1", "iinject_b 0 vctrl_b dc 0 ac 1",
              f"vtest vctrl_v 0 dc {control} ac 1",
              "xvco vdd 0 tp tn vctrl_v band0 band1 band2 band3 vdd vco", "xcoil tp tn coil"]
    lines += control_lines()
    lines += [f"ac dec {AC_POINTS_PER_DECADE} {AC_START} {AC_STOP}",
              "let vco_in = -i(vtest)",
              f"wrdata {name}.txt real(v(cp_a)) imag(v(cp_a)) real(v(vctrl_a)) imag(v(vctrl_a))"
              " real(v(cp_b)) imag(v(cp_b)) real(v(vctrl_b)) imag(v(vctrl_b)) real(vco_in) imag(vco_in)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_two_port(env, band, control, name="model_filter"):
    _, cpu, _ = spice.run(filter_deck(env, band, control, name), env.folder, name)
    names = ("z11_re", "z11_im", "z21_re", "z21_im", "z12_re", "z12_im", "z22_re", "z22_im", "y_re", "y_im")
    path = env.folder / f"{name}.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(names) or data.shape[0] < 10:
        raise MeasurementError(f"{path} does not hold the filter's two-port")
    frequency = data[:, 0]
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    two_port = {key: columns[f"{key}_re"] + 1j * columns[f"{key}_im"] for key in ("z11", "z21", "z12", "z22")}
    return frequency, two_port, columns["y_re"] + 1j * columns["y_im"], cpu


def loaded(two_port, admittance):
    """Pump-node impedance and transimpedance to vctrl with the VCO joined at vctrl."""
    divisor = 1 + two_port["z22"] * admittance
    transfer = two_port["z21"] / divisor
    impedance = two_port["z11"] - two_port["z12"] * two_port["z21"] * admittance / divisor
    return impedance, transfer


def filter_impedances(elements, frequency):
    r1, c1, r2, c2, c3 = (elements[name] for name in ("r1", "c1", "r2", "c2", "c3"))
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch_zero = 1 / (r1 + 1 / (s * c1))
    branch_third = 1 / (r2 + 1 / (s * c3))
    impedance = 1 / (s * c2 + branch_zero + branch_third)
    return impedance, impedance / (1 + s * r2 * c3)


def fit_filter(frequency, impedance, transfer):
    """Five RC elements that best give the measured impedance and transimpedance up to FIT_TOP.

    Above about 100 MHz the varactor's channel resistance shows in the VCO's
    input, which no element of the five stands for.
    """
    chosen = np.asarray(frequency) <= FIT_TOP
    frequency, impedance, transfer = (np.asarray(x)[chosen] for x in (frequency, impedance, transfer))
    names = ("r1", "c1", "r2", "c2", "c3")
    start = np.log([NOMINAL_FILTER[name] for name in names])
    measured = np.concatenate([impedance, transfer])

    def residual(logs):
        elements = dict(zip(names, np.exp(logs)))
        model_impedance, model_transfer = filter_impedances(elements, frequency)
        ratio = np.concatenate([model_impedance, model_transfer]) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    result = least_squares(residual, start, x_scale=1.0, max_nfev=2000)
    elements = dict(zip(names, (float(x) for x in np.exp(result.x))))
    model_impedance, model_transfer = filter_impedances(elements, frequency)
    misfit = float(np.max(np.abs(np.concatenate([model_impedance - impedance, model_transfer - transfer])
                                 / np.abs(np.concatenate([impedance, transfer])))))
    return elements, misfit


def preset_deck(env, band):
    """Preset from low to high into the filter, with the pump idle and the VCO as load.

    A second preset and filter sit at the middle code, so that one transient
    gives all three levels: low from its operating point, middle from the
    second copy and high at its end.
    """
    vdd = env.vdd
    step_end = PRESET_STEP_START + 100e-12
    lines = ["preset levels and settling", env.preamble(), f"vsup vdd 0 {vdd}",
             f"vreference vdd_reference 0 {vdd}", f"ven en 0 {vdd}", "vlow low 0 0", f"vhigh high 0 {vdd}",
             "xref vdd_reference iref 0 rppd w=1u l=170u",
             "xpump vdd 0 low high low high en code0 code1 code2 code3 code4 iref cp cp",
             "xlpf cp vctrl 0 lpf",
             f"vsel1 sel1_source 0 pwl(0 0 {PRESET_STEP_START:.4e} 0 {step_end:.4e} {vdd})",
             "rsel1 sel1_source sel1 1k",
             "xpreset vdd 0 high sel1 vctrl preset",
             "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 vdd vco", "xcoil tp tn coil",
             "xlpf_middle cp_middle vctrl_middle 0 lpf",
             "xpreset_middle vdd 0 low high vctrl_middle preset"]
    lines += levels("code", 20, 5, vdd) + levels("band", band, 4, vdd)
    lines += [spice.KLU, ".save v(vctrl) v(vctrl_middle)"]
    lines += control_lines()
    lines += [f"tran 1n {PRESET_STOP:.4e} 0 2n", "wrdata model_preset.txt v(vctrl) v(vctrl_middle)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def exponential_tau(time, value, start, initial, final):
    """Time constant of a single exponential fitted from half to a two-hundredth of the step."""
    time = np.asarray(time, dtype=float)
    remaining = (final - np.asarray(value, dtype=float)) / (final - initial)
    chosen = (time > start) & (remaining < 0.5) & (remaining > 0.005)
    if np.count_nonzero(chosen) < 5:
        raise MeasurementError("too few points on the preset's approach to fit its time constant")
    slope, _ = np.polyfit(time[chosen] - start, np.log(remaining[chosen]), 1)
    if slope >= 0:
        raise MeasurementError("vctrl moves away from the preset level")
    return float(-1.0 / slope)


def preset(env, band):
    _, cpu, _ = spice.run(preset_deck(env, band), env.folder, "model_preset")
    columns = spice.read_waveforms(env.folder / "model_preset.txt", ("vctrl", "middle"))
    time, vctrl = columns["time"], columns["vctrl"]
    low = float(vctrl[0])
    high = float(vctrl[-1])
    tail = vctrl[time > time[-1] - 200e-9]
    if np.ptp(tail) > 0.5e-3:
        raise MeasurementError(f"vctrl still moves {np.ptp(tail) * 1e3:.2f} mV at the end of the preset run")
    levels_v = {"low": low, "middle": float(columns["middle"][0]), "high": high}
    if not levels_v["low"] < levels_v["middle"] < levels_v["high"]:
        raise MeasurementError(f"preset levels out of order: {levels_v}")
    return levels_v, exponential_tau(time, vctrl, PRESET_STEP_START, low, high), cpu


# CONTROL INPUT OF THE VCO

INPUT_KEYS = ("c_direct", "r_direct", "c_varactor", "c_couple", "r_bias")
INPUT_NOMINAL = {"c_direct": 5e-15, "r_direct": 1e9, "c_varactor": 0.4e-12, "c_couple": 0.9e-12, "r_bias": 20e3}
INPUT_MISFIT = 0.05
# Where the gate node's corner lies above the measured frequencies (near 300 MHz for the oscillating
# VCO at ff), the direct capacitance, the varactor and the bias resistor trade against each other
# at the same misfit, and the leak is barely resolved. Where the fit stopped in that valley then
# followed the last bits of the arithmetic, which differ with the processor's BLAS kernels and
# vector units. A weak pull towards the nominal network picks one point, for about 5e-4 of misfit,
# and the tight tolerances let the fit reach it.
INPUT_PULL = 1e-3
INPUT_TOLERANCE = 1e-12


def input_admittance(elements, frequency):
    """A direct capacitance and leak beside the varactor in series with its gate node (coupling and bias)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gate = s * elements["c_couple"] + 1 / elements["r_bias"]
    direct = s * elements["c_direct"] + 1 / elements["r_direct"]
    return direct + 1 / (1 / (s * elements["c_varactor"]) + 1 / gate)


def fit_control_input(frequency, admittance):
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 4 or not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise MeasurementError("the control-input admittance is garbled or too short")
    start = np.log([INPUT_NOMINAL[name] for name in INPUT_KEYS])

    def residual(logs):
        ratio = input_admittance(dict(zip(INPUT_KEYS, np.exp(logs))), frequency) / admittance
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio), INPUT_PULL * (logs - start)])

    result = least_squares(residual, start, ftol=INPUT_TOLERANCE, xtol=INPUT_TOLERANCE, gtol=INPUT_TOLERANCE,
                           max_nfev=4000)
    elements = dict(zip(INPUT_KEYS, (float(x) for x in np.exp(result.x))))
    misfit = float(np.max(np.abs(input_admittance(elements, frequency) / admittance - 1)))
    if misfit > INPUT_MISFIT:
        raise MeasurementError(f"the control input fits no varactor and gate network (misfit {misfit:.1%})")
    return elements, misfit


def control_input(frequency, at_rest, oscillating=None):
    """Fitted control-input network of the VCO: from the oscillating VCO where measured, else at rest."""
    if oscillating is not None:
        elements, misfit = fit_control_input(TRANSFER_FREQUENCIES, oscillating)
        return elements, misfit, "oscillating"
    chosen = (frequency >= 1e5) & (frequency <= 3e7)
    elements, misfit = fit_control_input(frequency[chosen], at_rest[chosen])
    return elements, misfit, "at rest"

# THE WHOLE LOOP
# Deck pieces of the transistor loop, which the model's probe run and the loop bench share.

ROOT = spice.ROOT
TOP = (ROOT / "circuit" / "div4.sp", ROOT / "circuit" / "waimea_pll.sp")
REFERENCE = 235e6
LOOP_PUMP_CODE = 20   # the run started in lock and the whole loop; the settling run takes the trimmed code
STOP = 1.2e-6
STEP_MAX = 2.5e-12
REFERENCE_EDGE = 50e-12
FIRST_EDGE = 0.5e-9
PROBE_STOP = 10.5e-9   # the third feedback edge: about 9.6 ns at tt, where the first period is 4.92 ns
START_COUNT = 0
PFD_IDLE_HIGH = ("up_charge", "dn_charge", "up_latch", "dn_latch", "reset_nand", "reset_bar")
CHAIN = ("ip", "fb_hi", "fb_2", "fb_4", "fb_8", "fb")
XSPICE_BLOCKS = {"cml_div2", "tspc_div2", "pfd"}


def bits(name, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"v{name}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"r{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return lines


def controls(band, vdd, code=LOOP_PUMP_CODE, pump=True):
    """Band, pump code, preset code 0 and the enables; with pump False the pump's cp_en is held low."""
    lines = bits("band", band, 4, vdd) + bits("icp", code, 5, vdd) + bits("sel", 0, 2, vdd)
    lines += [f"ven en_src 0 {vdd}", "ren en_src en 1k", f"vcpen cp_en_src 0 {vdd if pump else 0.0}",
              "rcpen cp_en_src cp_en 1k"]
    return lines


def reference(vdd, first_edge, steps=None, stop=STOP, period=PERIOD):
    """Reference source behind 50 ohm; from each step's cycle on every edge comes its step later."""
    high = period / 2 - REFERENCE_EDGE
    if not steps:
        return [f"vref ref_src 0 pulse(0 {vdd} {first_edge:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} {high:.6e} "
                f"{period:.6e})", "rref ref_src ref_in 50"]
    points = ["0 0"]
    cycle = 0
    while True:
        start = first_edge + cycle * period + sum(step for at, step in steps if cycle >= at)
        if start > stop:
            break
        for time, level in ((start, 0.0), (start + REFERENCE_EDGE, vdd), (start + REFERENCE_EDGE + high, vdd),
                            (start + 2 * REFERENCE_EDGE + high, 0.0)):
            points.append(f"{time:.9e} {level}")
        cycle += 1
    lines = ["vref ref_src 0 pwl("]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    lines += ["+ )", "rref ref_src ref_in 50"]
    return lines


def whole_loop(env, band, behavioural=(), pump=True):
    lines = [env.preamble(*TOP, behavioural=behavioural), ".option method=trap", spice.KLU, f"vsup vdd 0 {env.vdd}"]
    lines += controls(band, env.vdd, pump=pump)
    lines += [
        "xpll vdd 0 ref_in en band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 cp_en sel0 sel1",
        "+ clk_0 clk_90 clk_180 clk_270 clk fb_clk waimea_pll",
        "cload0 clk_0 0 100f",
        "cload90 clk_90 0 100f",
        "cload180 clk_180 0 100f",
        "cload270 clk_270 0 100f",
        "cloadclk clk 0 5f",
        "cloadfb fb_clk 0 5f",
    ]
    return lines


def start_conditions(control, vdd, behavioural):
    """Filter at the start voltage, a kick to the tank and the dividers' count.

    ngspice 45 crashes on an .ic beside XSPICE stand-ins, so with those the
    behavioural filter clamps itself at the operating point instead.
    """
    if set(behavioural) & XSPICE_BLOCKS:
        if "lpf" not in behavioural:
            raise SystemExit("with XSPICE stand-ins the filter must be behavioural too")
        return ""
    lines = [f".ic v(xpll.vctrl)={control:.5f} v(xpll.cp_out)={control:.5f} v(xpll.xlpf.zero)={control:.5f}",
             tuning.kick("xpll.", vdd, behavioural)]
    if "tspc_div2" not in behavioural:
        lines.append(divider_state("xpll.", vdd))
    if "pfd" not in behavioural:
        lines.append(pfd_idle("xpll.", vdd))
    return "\n".join(lines)


def divider_state(prefix, vdd):
    """Preset the feedback halving stages to count START_COUNT.

    The rising-edge stages form a ripple down-counter, so fb rises when the
    count wraps to 15, on the (START_COUNT + 1)th edge of the feedback buffer.
    Count 0 keeps every stage's clock low at the start, where a TSPC stage
    holds its preset; a stage whose clock starts high overrides it and gave a
    stray early edge. fb must start low as well: the PFD's idle preset assumes
    that no input is high. outb is the inverse of a stage's output. The
    dividers by four of the logic clocks start with their outputs low.
    """
    presets = []
    for stage in range(4):
        high = (START_COUNT >> stage) & 1
        presets.append(f"v({prefix}xhalf{stage + 1}.outb)={0.0 if high else vdd}")
    for divider in ("xrefdiv", "xfbdiv"):
        for stage in ("x1", "x2"):
            presets.append(f"v({prefix}{divider}.{stage}.outb)={vdd}")
    return ".ic " + " ".join(presets)


def pfd_idle(prefix, vdd):
    idle = " ".join(f"v({prefix}xpfd.{node})={vdd}" for node in PFD_IDLE_HIGH)
    return f".ic {idle} v({prefix}xpfd.reset)=0"


def transient(stop, step_max, vectors, name):
    listed = " ".join(vectors)
    return [f".save {listed}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:.6e} 0 {step_max:.6e}", f"wrdata {name}.txt {listed}", "quit", ".endc", ".end", ""]


def read_loop(path, extra=()):
    return spice.read_waveforms(path, ("ref", "fb", "vctrl", "supply") + tuple(extra))


def probe_run(env, band, control):
    """A few nanoseconds of the transistor loop: the first feedback edges, divider and reference delays.

    The pump is disabled, so that vctrl holds its start voltage and the third
    feedback edge comes one free-running period after the second. The divider
    chain's first edge comes early from its start state, so the first period
    is longer than the later ones.
    """
    vdd = env.vdd
    lines = ["waimea-clock loop probe"] + whole_loop(env, band, pump=False) + reference(vdd, FIRST_EDGE)
    lines.append(start_conditions(control, vdd, ()))
    vectors = ["v(xpll.tp,xpll.tn)", "v(xpll.ip)", "v(xpll.in)"] + [f"v(xpll.{name})" for name in CHAIN[1:]]
    vectors += ["v(ref_in)", "v(xpll.ref)"]
    lines += transient(PROBE_STOP, STEP_MAX, vectors, "probe")
    _, cpu, _ = spice.run("\n".join(lines), env.folder, "probe")
    names = ("tank", "ip", "in") + CHAIN[1:] + ("ref_in", "ref")
    columns = spice.read_waveforms(env.folder / "probe.txt", names)
    time = columns["time"]
    return probe_figures(columns, vdd), cpu


def probe_figures(columns, vdd):
    """First and second feedback edges, the free-running feedback period after them, and the delays."""
    time = columns["time"]
    feedback = crossings(time, columns["fb"], vdd / 2, "rise")
    if feedback.size < 3:
        raise MeasurementError(f"the feedback divider gave {feedback.size} edges in the probe run, not three")
    source = crossings(time, columns["ref_in"], vdd / 2, "rise")
    buffered = crossings(time, columns["ref"], vdd / 2, "rise")
    if source.size == 0 or buffered.size == 0:
        raise MeasurementError("no reference edge in the probe run")
    return {"first_feedback": float(feedback[0]), "second_feedback": float(feedback[1]),
            "feedback_period": float(feedback[2] - feedback[1]), "divider_delay": chain_delay(columns, vdd),
            "reference_delay": float(buffered[0] - source[0])}


# The divider delay needs the tank, the divider with its six buffers, the halving chain and what fb
# drives. The probe is the loop's own subcircuit without the reference path, pump and preset: the
# PFD's reference input is held low, and the bias's pump output gets the diode load of the vco bench.
PROBE_LEFT_OUT = ("xrefbuf", "xrefdiv", "xcp", "xpreset")
PROBE_ADDED = ("vrefoff ref vss 0", "xcpload ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u")


def divider_probe_circuit():
    """The loop's subcircuit as divider_probe, with PROBE_LEFT_OUT dropped and PROBE_ADDED joined."""
    lines, inside, found = [], False, False
    for line in TOP[1].read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "waimea_pll":
            inside = found = True
            line = line.replace(words[1], "divider_probe", 1)
        if not inside:
            continue
        if head == ".ends":
            lines += list(PROBE_ADDED) + [".ends divider_probe"]
            inside = False
        elif head not in PROBE_LEFT_OUT:
            lines.append(line)
    if not found or inside or not all(any(line.split()[:1] == [name] for line in lines) for name in
                                       ("xvco", "xdiv", "xbuffb", "xhalf4", "xfbdiv", "xpfd")):
        raise MeasurementError(f"{TOP[1]} holds no whole waimea_pll subcircuit with the divider path")
    return "\n".join(lines)


DIVIDER_PROBE_STOP = 6.5e-9   # the second feedback edge came at 5.31 ns at tt, and the chain is slower at ss


def divider_probe(env, band, control, stop=DIVIDER_PROBE_STOP):
    """The probe run's divider delay from the divider path alone, and the CPU seconds."""
    vdd = env.vdd
    lines = ["waimea-clock divider probe", env.preamble(TOP[0]), ".option method=trap", spice.KLU, f"vsup vdd 0 {vdd}",
             divider_probe_circuit()]
    lines += bits("band", band, 4, vdd) + [f"ven en_src 0 {vdd}", "ren en_src en 1k"]
    # The ports of the parts left out are grounded.
    lines += ["xpll vdd 0 0 en band0 band1 band2 band3 0 0 0 0 0 0 0 0",
              "+ clk_0 clk_90 clk_180 clk_270 0 fb_clk divider_probe",
              "cload0 clk_0 0 100f", "cload90 clk_90 0 100f", "cload180 clk_180 0 100f", "cload270 clk_270 0 100f",
              "cloadfb fb_clk 0 5f"]
    presets = [item for item in divider_state("xpll.", vdd).split() if "xrefdiv" not in item]
    lines += [f".ic v(xpll.vctrl)={control:.5f} v(xpll.cp_out)={control:.5f} v(xpll.xlpf.zero)={control:.5f}",
              tuning.kick("xpll.", vdd, ()), " ".join(presets), pfd_idle("xpll.", vdd)]
    vectors = ["v(xpll.tp,xpll.tn)", "v(xpll.ip)", "v(xpll.in)"] + [f"v(xpll.{name})" for name in CHAIN[1:]]
    lines += transient(stop, STEP_MAX, vectors, "divider_probe")
    _, cpu, _ = spice.run("\n".join(lines), env.folder, "divider_probe")
    columns = spice.read_waveforms(env.folder / "divider_probe.txt", ("tank", "ip", "in") + CHAIN[1:])
    # The first feedback edge comes from the preset count, before the oscillation has settled.
    feedback = crossings(columns["time"], columns["fb"], vdd / 2, "rise")
    if feedback.size < 2:
        raise MeasurementError(f"the feedback divider gave {feedback.size} edges by {stop * 1e9:.1f} ns, not two")
    return {"first_feedback": float(feedback[0]), "divider_delay": chain_delay(columns, vdd)}, cpu


def chain_delay(columns, vdd):
    """Tank to feedback delay, summed stage by stage.

    Each stage's rising edge is paired with the latest rising edge of its input
    before it; every stage is faster than its input's period, so the pairing
    is unambiguous.
    """
    time = columns["time"]
    previous = crossings(time, columns["tank"], 0.0, "rise")
    total = 0.0
    edge = None
    for name in CHAIN:
        level = None if name == "ip" else vdd / 2
        signal = columns[name]
        if level is None:
            signal = columns["ip"] - columns["in"]
            level = 0.0
        edges = crossings(time, signal, level, "rise")
        if edges.size == 0:
            raise MeasurementError(f"{name} never rises")
        edge = edges[-1]
        earlier = previous[previous < edge]
        if earlier.size == 0:
            raise MeasurementError(f"no input edge before the last edge of {name}")
        total += edge - earlier[-1]
        previous = edges
    return total
