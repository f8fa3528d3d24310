"""VCO bench: tuning of every band, gain flatness and varactor stress.

The runs themselves are in the tuning module, which the model, pump, loop and divider benches share; the
control step there is run by the model bench and the loop bench, which measure the control path at their own
lock points; this bench prints no figure of it.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import spice
from .measure import MeasurementError, average, frequency
from .tuning import CONTROL_RESISTANCE, band_script, harness, report_table, table_figures, tuning

# STEPPED TUNING: this bench's levels
LEVELS = (0.35, 0.44, 0.53, 0.62, 0.71, 0.80)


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
    report_table(table, stress)
    for name, value in table_figures(LEVELS, table, stress).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_tuning_s = {tuning_cpu:.1f}")
    print(f"cpu_s = {tuning_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main(main, "vco"))
