"""Core bench: the drawn VCO core's range with the coil model and the divider's clock-input load.

The core's capacitance is least in band 0 at the top of the control range and most in band 15 at the
bottom, since every bank bit and the varactor only add capacitance as they close or as vctrl falls. So
the lowest frequency of every band over 0.35 to 0.8 V is band 15's at 0.35 V, the highest is band 0's at
0.8 V, and the bench measures those two points. The vco bench measures all sixteen bands with the
divider and buffers as load.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

from . import spice
from .measure import MeasurementError, frequency
from .tuning import CONTROL_HIGH, CONTROL_LOW, STEP_MAX, band_alters, kick, within_step_rule

# The range that the core must reach beyond at the VCO: twice 3.68 and 3.84 GHz.
LOW_EDGE = 7.36e9
HIGH_EDGE = 7.68e9
# The divider's clock input, measured on the extracted divider (cml_div2 bench): 22.6 fF a side.
DIVIDER_LOAD = 23e-15
POINTS = {"low": (15, CONTROL_LOW), "high": (0, CONTROL_HIGH)}
# Counted after the swing and the bank's switch plates have settled: at ss, counting from 5 to 12 ns gave
# the same highest frequency as counting from 1.5 to 3.5 ns, within 0.01 % (doc/notes/vco_core_layout.rst).
SETTLE = 5.0e-9
STOP = 7.0e-9


def range_margin_pct(lowest, highest, low_edge=LOW_EDGE, high_edge=HIGH_EDGE):
    """Least margin in percent by which the range reaches below low_edge and above high_edge."""
    try:
        lowest, highest = float(lowest), float(highest)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"a frequency is not a number: {lowest!r}, {highest!r}") from error
    if not (lowest > 0 and highest > 0):
        raise MeasurementError(f"frequencies must be positive: {lowest!r}, {highest!r}")
    if highest < lowest:
        raise MeasurementError(f"the highest frequency {highest:g} lies below the lowest {lowest:g}")
    return 100.0 * min((low_edge - lowest) / low_edge, (highest - high_edge) / high_edge)


def deck(env, band, control):
    """Bias, drawn core, coil and the divider's load, one transient at one band and control."""
    load = f"{DIVIDER_LOAD:.3e}"
    lines = [
        "vco core range",
        env.preamble(spice.ROOT / "circuit" / "bias.sp", spice.ROOT / "circuit" / "coil.sp"),
        ".option method=trap",
        spice.KLU,
        f"vsup vdd 0 {env.vdd}",
        f"ven en 0 {env.vdd}",
        f"vctrl vctrl 0 {control}",
        *(f"vb{bit} band{bit} 0 0" for bit in range(4)),
        "xbias vdd 0 en ib_vco ib_cml ib_cp bias",
        "xcpload ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u",
        "xcmlload ib_cml ib_cml 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=2 ; the divider's bias mirror",
        "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 ib_vco vco",
        "xcoil tp tn coil",
        f"cdivp tp 0 {load}",
        f"cdivn tn 0 {load}",
        kick("", env.vdd, ()),
        ".save v(tp) v(tn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *band_alters(band, env.vdd),
        f"tran 1p {STOP} 0 {STEP_MAX}",
        f"wrdata core_{band}.txt v(tp,tn)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(env):
    jobs = [(deck(env, band, control), env.folder, f"core_{name}") for name, (band, control) in POINTS.items()]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: spice.run(*job), jobs))
    result = {}
    for name, (band, _) in POINTS.items():
        columns = spice.read_waveforms(env.folder / f"core_{band}.txt", ("signal",), minimum_points=10)
        result[name] = frequency(columns["time"], columns["signal"], 0.0, start=SETTLE)
    within_step_rule(list(result.values()))
    return result["low"], result["high"], sum(run[1] for run in runs)


def main():
    env = spice.Environment()
    lowest, highest, cpu = measure(env)
    print(f"fmin_ghz = {lowest / 1e9:.4f}")
    print(f"fmax_ghz = {highest / 1e9:.4f}")
    print(f"range_margin_pct = {range_margin_pct(lowest, highest):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "core"))
