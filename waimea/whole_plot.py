"""The whole transistor loop's lock transient: vctrl and the edge offset a cycle, with the control ripple.

python3 -m waimea.whole_plot RUN [RUN ...] --label "commit, command" reads each run's loop.txt (the
folder that `make loop CORNER=<corner> EXTRACTED=1` leaves, build/signoff/waimea.sim.loop_whole/spec/
loop_whole/<corner>), prints each corner's figures and draws doc/whole_loop_lock.png, a generated file.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import corners, spice
from .measure import MeasurementError, average, crossings, edge_offsets

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "whole_loop_lock.png"
PLOT_BYTES = 100_000
JUDGED_CYCLES = 16
GRID = 1e-12          # vctrl is put on an even grid of this step for its spectrum
SMOOTH = 0.5e-9       # the mean that the ripple is taken about, far longer than a VCO period


def corner_vdd(name, limits=corners.LIMITS):
    """Supply of a corner of the locked limits; an unknown corner fails."""
    import tomllib
    with open(limits, "rb") as handle:
        for corner in tomllib.load(handle).get("corner", []):
            if corner["name"] == name:
                return float(corner["vdd"])
    raise MeasurementError(f"unknown corner {name}")


def read_run(folder):
    """Time, reference, feedback and vctrl of a whole-loop run's loop.txt."""
    return spice.read_waveforms(Path(folder) / "loop.txt", ("ref", "fb", "vctrl", "supply"))


def cycle_offsets(columns, vdd):
    """Reference edge times and the feedback's offset from each (feedback late is positive)."""
    reference_edges = crossings(columns["time"], columns["ref"], vdd / 2, "rise")
    feedback_edges = crossings(columns["time"], columns["fb"], vdd / 2, "rise")
    return reference_edges, edge_offsets(reference_edges, feedback_edges)


def ripple(time, vctrl, start, stop):
    """Mean, peak-to-peak, and the strongest frequency of vctrl between start and stop.

    vctrl is put on an even grid of GRID, its mean over each SMOOTH is taken
    out, and the strongest line of what is left is its ripple's frequency.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.size != vctrl.size or time.size < 2:
        raise MeasurementError("vctrl and its time do not match")
    if not (time[0] <= start and stop <= time[-1]) or stop - start < 4 * SMOOTH:
        raise MeasurementError("the ripple window lies outside the run or is too short")
    grid = np.arange(start, stop, GRID)
    values = np.interp(grid, time, vctrl)
    width = int(round(SMOOTH / GRID))
    slow = np.convolve(values, np.ones(width) / width, mode="same")
    fast = (values - slow)[width:-width]
    spectrum = np.abs(np.fft.rfft(fast * np.hanning(fast.size)))
    frequencies = np.fft.rfftfreq(fast.size, GRID)
    spectrum[frequencies < 1.0 / SMOOTH] = 0.0
    return {"vctrl_mean_v": average(time, vctrl, start, stop),
            "vctrl_pp_mv": float(values.max() - values.min()) * 1e3,
            "ripple_ghz": float(frequencies[int(np.argmax(spectrum))]) / 1e9}


def figures(columns, vdd):
    """Lock over the last JUDGED_CYCLES reference cycles, the start offset and vctrl's ripple there."""
    edges, offsets = cycle_offsets(columns, vdd)
    if edges.size < JUDGED_CYCLES + 2:
        raise MeasurementError(f"only {edges.size} reference edges")
    judged = offsets[-JUDGED_CYCLES:]
    start, stop = edges[-JUDGED_CYCLES - 1], edges[-1]
    result = {"phase_pp_ps": float(np.ptp(judged)) * 1e12, "phase_mean_ps": float(np.mean(judged)) * 1e12,
              "start_offset_ps": float(offsets[0]) * 1e12,
              "power_mw": -average(columns["time"], columns["supply"], start, stop) * vdd * 1e3}
    result.update(ripple(columns["time"], columns["vctrl"], start, stop))
    return result, edges, offsets


def cycle_span(time, vctrl, edges):
    """Centre, mean, least and greatest vctrl of each reference cycle between successive edges."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    rows = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = vctrl[(time >= start) & (time < stop)]
        if inside.size == 0:
            raise MeasurementError("a reference cycle holds no vctrl sample")
        rows.append((0.5 * (start + stop), average(time, vctrl, start, stop), inside.min(), inside.max()))
    if not rows:
        raise MeasurementError("fewer than two reference edges")
    return tuple(np.array(column) for column in zip(*rows))


def plot(traces, label, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 5.2), sharex=True)
    for corner, (time, vctrl, edges, offsets) in traces.items():
        centre, mean, low, high = cycle_span(time, vctrl, edges)
        line, = top.plot(centre * 1e6, mean, linewidth=0.9, label=f"{corner}, cycle mean")
        top.fill_between(centre * 1e6, low, high, color=line.get_color(), alpha=0.2, linewidth=0)
        bottom.plot(edges * 1e6, offsets * 1e12, linewidth=0.8, marker=".", markersize=2, label=corner)
    top.set_ylabel("vctrl (V), mean and span a cycle")
    bottom.set_ylabel("feedback minus reference (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    title = f"Whole transistor loop from the preset start, extracted divider\n{label}"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Title": title, "Source": "loop.txt of each make loop run",
                                           "Comment": "generated by python3 -m waimea.whole_plot"})
    plt.close(figure)
    if Path(path).stat().st_size > PLOT_BYTES:
        raise MeasurementError(f"{path} is over {PLOT_BYTES} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waimea.whole_plot")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, each holding a whole-loop run's loop.txt")
    parser.add_argument("--label", required=True, help="the runs' commit and command, for the title")
    parser.add_argument("--output", default=str(PLOT))
    arguments = parser.parse_args(argv)
    traces = {}
    try:
        for item in arguments.runs:
            corner, separator, folder = item.partition("=")
            if not separator or not corner or not folder:
                raise MeasurementError(f"{item!r} is not CORNER=FOLDER")
            columns = read_run(folder)
            result, edges, offsets = figures(columns, corner_vdd(corner))
            for name, value in result.items():
                print(f"{corner} {name} = {value:.4f}")
            traces[corner] = (columns["time"], columns["vctrl"], edges, offsets)
        plot(traces, arguments.label, arguments.output)
    except (MeasurementError, spice.SimulationError) as error:
        print(f"whole_plot: {error}", file=sys.stderr)
        return 1
    print(f"plot written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
