"""VCO bench: every band at both ends of the control range, with the divider as load."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .measure import MeasurementError, band_overlap, frequency, secant_gain

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16
CONTROL_LOW = 0.35
CONTROL_HIGH = 0.8
SETTLE = 1.5e-9
STOP = 3.5e-9
STEP_MAX = 2.5e-12
TARGET = 32 * 235e6
WORKERS = 4


def harness(env, behavioural=()):
    """VCO, coil, bias and the quadrature divider with its six buffers."""
    vdd = env.vdd
    return f"""vco characterisation
{env.preamble(behavioural=behavioural)}
.option method=trap
vsup vdd 0 {vdd}
ven en 0 {vdd}
vctrl control 0 0.575
rctrl control vctrl 1k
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
xbuf0 vdd 0 ip in clk_0 cml2cmos
xbuf90 vdd 0 qp qn clk_90 cml2cmos
xbuf180 vdd 0 in ip clk_180 cml2cmos
xbuf270 vdd 0 qn qp clk_270 cml2cmos
xbuffb vdd 0 ip in fb_hi cml2cmos
xbufdummy vdd 0 qp qn dummy cml2cmos
cload0 clk_0 0 100f
cload90 clk_90 0 100f
cload180 clk_180 0 100f
cload270 clk_270 0 100f
cloadfb fb_hi 0 3f
cloaddummy dummy 0 3f
{kick("", vdd, behavioural)}
.save v(tp) v(tn)
"""


def kick(prefix, vdd, behavioural):
    """Unbalance the tank so that the oscillation starts at once.

    The varactor gates start near the level they drift to while oscillating,
    which saves tens of nanoseconds of settling. A behavioural VCO drives its
    tank nodes from sources, and an initial condition there crashes ngspice,
    so it gets none.
    """
    if "vco" in behavioural:
        return ""
    gate = vdd - 0.02
    return (f".ic v({prefix}tp)={vdd / 2 + 0.05:.4f} v({prefix}tn)={vdd / 2 - 0.05:.4f}"
            f" v({prefix}xvco.vgp)={gate:.4f} v({prefix}xvco.vgn)={gate:.4f}")


def point_script(points, vdd):
    """One transient a (band, control) point, each written to its own file."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, control) in points:
        for bit in range(4):
            level = vdd if (band >> bit) & 1 else 0.0
            lines.append(f"alter vb{bit} dc={level}")
        lines.append(f"alter vctrl dc={control}")
        lines.append(f"tran 1p {STOP} 0 {STEP_MAX}")
        lines.append(f"wrdata point_{index}.txt v(tp,tn)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_points(env, points, name, behavioural=(), workers=WORKERS):
    """Oscillation frequency at each (band, control) point, in Hz at the VCO.

    The points are shared out over a few ngspice runs, one thread each.
    """
    shares = [list(range(start, len(points), workers)) for start in range(min(workers, len(points)))]
    jobs = []
    for number, share in enumerate(shares):
        deck = harness(env, behavioural) + point_script([(index, points[index]) for index in share], env.vdd)
        jobs.append((deck, env.folder, f"{name}_{number}"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: spice.run(*job), jobs))
    cpu = sum(run[1] for run in runs)
    result = []
    for index in range(len(points)):
        columns = read_point(env.folder / f"point_{index}.txt")
        result.append(frequency(columns["time"], columns["signal"], 0.0, start=SETTLE))
    return np.array(result), cpu


def read_point(path):
    return spice.read_waveforms(path, ("signal",), minimum_points=10)


def sweep(env, behavioural=()):
    points = [(band, control) for band in range(BANDS) for control in (CONTROL_LOW, CONTROL_HIGH)]
    values, cpu = measure_points(env, points, "vco_sweep", behavioural)
    low = values[0::2]
    high = values[1::2]
    return low, high, cpu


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
    env = spice.Environment()
    low, high, cpu = sweep(env)
    for band in range(BANDS):
        print(f"band {band:2d}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz at the VCO")
    for name, value in figures_of(low, high).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "vco"))


def control_capacitance(env, band, control):
    """Small-signal capacitance of the control input with the tail off, at 1 MHz."""
    vdd = env.vdd
    lines = ["vco control input", env.preamble(), f"vsup vdd 0 {vdd}",
             f"vctrl vctrl 0 dc {control} ac 1"]
    for bit in range(4):
        lines.append(f"vb{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0.0}")
    lines += [
        "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 vdd vco",
        "xcoil tp tn coil",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e6 1e6",
        "let capacitance = -imag(i(vctrl)) / (2 * pi * 1e6)",
        "echo \"control_capacitance = $&capacitance\"",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    figures, _, _ = spice.run("\n".join(lines), env.folder, "control_capacitance")
    if "control_capacitance" not in figures:
        raise MeasurementError("the control-input capacitance was not printed")
    value = figures["control_capacitance"]
    if not 1e-15 < value < 5e-12:
        raise MeasurementError(f"control-input capacitance {value:g} F is implausible")
    return value
