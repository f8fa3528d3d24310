"""Loop bench: the whole transistor loop from preset codes with a phase error."""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import spice, vco
from .measure import MeasurementError, average, crossings, edge_offsets, peak_to_peak

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "circuit" / "div4.sp", ROOT / "circuit" / "waimea_pll.sp")
REFERENCE = 235e6
DIVISION = 32
PUMP_CODE = 20
STOP = 1.2e-6
STEP_MAX = 2.5e-12
JUDGED_CYCLES = 16
REFERENCE_EDGE = 50e-12
FIRST_EDGE = 2.0e-9
XSPICE_BLOCKS = {"cml_div2", "tspc_div2", "pfd"}
BLOCKS = ("bias", "refbuf", "tspc_div2", "pfd", "cp", "lpf", "preset", "vco", "coil", "cml_div2", "cml2cmos")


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
    """Control voltage for the target, interpolated between measured points."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(frequencies)
    if not (frequencies.min() <= target <= frequencies.max()):
        raise MeasurementError("target lies outside the measured points")
    return float(np.interp(target, frequencies[order], controls[order]))


def bits(name, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"v{name}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"r{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return lines


def loop_deck(env, band, control, behavioural, stop):
    vdd = env.vdd
    period = 1.0 / REFERENCE
    high = period / 2 - REFERENCE_EDGE
    lines = [
        "waimea-clock loop",
        env.preamble(*TOP, behavioural=behavioural),
        ".option method=trap",
        f"vsup vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE} {REFERENCE_EDGE} {REFERENCE_EDGE} {high} {period})",
        "rref ref_src ref_in 50",
    ]
    lines += bits("band", band, 4, vdd)
    lines += bits("icp", PUMP_CODE, 5, vdd)
    lines += bits("sel", 0, 2, vdd)
    lines += [
        f"ven en_src 0 {vdd}",
        "ren en_src en 1k",
        f"vcpen cp_en_src 0 {vdd}",
        "rcpen cp_en_src cp_en 1k",
        "xpll vdd 0 ref_in en band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 cp_en sel0 sel1",
        "+ clk_0 clk_90 clk_180 clk_270 clk fb_clk waimea_pll",
        "cload0 clk_0 0 100f",
        "cload90 clk_90 0 100f",
        "cload180 clk_180 0 100f",
        "cload270 clk_270 0 100f",
        "cloadclk clk 0 5f",
        "cloadfb fb_clk 0 5f",
        f".param v_start={control:.5f}",
        start_conditions(control, vdd, behavioural),
        ".save v(xpll.ref) v(xpll.fb) v(xpll.vctrl) i(vsup)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop} 0 {STEP_MAX}",
        "wrdata loop.txt v(xpll.ref) v(xpll.fb) v(xpll.vctrl) i(vsup)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def start_conditions(control, vdd, behavioural):
    """Filter at the start voltage and a kick to the tank.

    ngspice 45 crashes on an .ic beside XSPICE stand-ins, so with those the
    behavioural filter clamps itself at the operating point instead.
    """
    if set(behavioural) & XSPICE_BLOCKS:
        if "lpf" not in behavioural:
            raise SystemExit("with XSPICE stand-ins the filter must be behavioural too")
        return ""
    lines = [f".ic v(xpll.vctrl)={control:.5f} v(xpll.cp_out)={control:.5f} v(xpll.xlpf.zero)={control:.5f}",
             vco.kick("xpll.", vdd, behavioural)]
    return "\n".join(lines)


def read_loop(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    if data.shape[1] != 5 or data.shape[0] < 100:
        raise MeasurementError(f"{path} does not hold the loop's four waveforms")
    return {"time": data[:, 0], "ref": data[:, 1], "fb": data[:, 2], "vctrl": data[:, 3],
            "supply": data[:, 4]}


def judge(columns, vdd):
    """Lock, start offset and power from the loop's waveforms."""
    time = columns["time"]
    reference_edges = crossings(time, columns["ref"], vdd / 2, "rise")
    feedback_edges = crossings(time, columns["fb"], vdd / 2, "rise")
    if reference_edges.size < JUDGED_CYCLES + 2:
        raise MeasurementError(f"only {reference_edges.size} reference edges")
    offsets = edge_offsets(reference_edges[1:], feedback_edges)
    start = reference_edges[-JUDGED_CYCLES - 1]
    stop = reference_edges[-1]
    return {
        "phase_pp_ps": peak_to_peak(offsets, JUDGED_CYCLES) * 1e12,
        "phase_mean_ps": float(np.mean(offsets[-JUDGED_CYCLES:])) * 1e12,
        "start_offset_ps": float(offsets[0]) * 1e12,
        "power_mw": -average(time, columns["supply"], start, stop) * vdd * 1e3,
        "vctrl_end_v": average(time, columns["vctrl"], start, stop),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m waimea.loop")
    parser.add_argument("--behavioural", default="", help="blocks taken as behavioural stand-ins, by name")
    parser.add_argument("--stop", type=float, default=STOP, help="transient length in seconds")
    args = parser.parse_args(argv)
    behavioural = tuple(name for name in args.behavioural.split(",") if name)
    unknown = sorted(set(behavioural) - set(BLOCKS))
    if unknown:
        raise SystemExit(f"unknown blocks: {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")

    env = spice.Environment()
    target = REFERENCE * DIVISION
    low, high, sweep_cpu = vco.sweep(env, behavioural)
    band, position = choose_band(low, high, target)
    controls = [vco.CONTROL_LOW + (vco.CONTROL_HIGH - vco.CONTROL_LOW) * share for share in (0.25, 0.5, 0.75)]
    inner, inner_cpu = vco.measure_points(env, [(band, value) for value in controls], "vco_band", behavioural)
    control = control_for([vco.CONTROL_LOW, *controls, vco.CONTROL_HIGH],
                          [low[band], *inner, high[band]], target)
    print(f"band = {band}")
    print(f"vctrl_start_v = {control:.4f}")

    deck = loop_deck(env, band, control, behavioural, args.stop)
    _, cpu, _ = spice.run(deck, env.folder, "loop")
    figures = judge(read_loop(env.folder / "loop.txt"), env.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"characterisation_cpu_s = {sweep_cpu + inner_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
