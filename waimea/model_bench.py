"""The model bench: every block measured at the signoff corner, and the sampled loop's figures on them."""
import json
import os
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, constants, spice, tuning
from .measure import MeasurementError
from .model import (CODES, DIVISION, FILTER_KEYS, LOCK_REFERENCES, ChargeCurve, Plant, Tuning, closed_loop_bandwidth,
                    crossover, curve_codes, lock_time, measured_transimpedance, open_loop, phase_margin,
                    relative_to_before, selectable_cases, step_error_pct)


# CHARACTERISATION AT THE CORNER

MIDDLE_CONTROL = 0.575
FILTER_CONTROLS = (0.40, 0.575, 0.75)
# The charge curve starts 0.2 ns after the operating point with one aligned cycle, since a second
# aligned cycle held the charge of a later one within 1e-4 fC at tt.
CURVE_WARM_CYCLES = 1
CURVE_START = 0.2e-9 + characterise.PERIOD / 2
WORKERS = 3

# STEPPED TUNING
# One table a corner, every band, serves the model and the range, overlap, gain flatness and varactor rows.
# The levels keep the 90 mV steps of 0.35 to 0.8 V, where those rows are read, and reach past the model's
# span of 0.32 to 0.87 V at both ends with the same step.
LEVELS = (0.26, 0.35, 0.44, 0.53, 0.62, 0.71, 0.80, 0.89)
TUNING_WORKERS = 8   # the sixteen bands two a deck


@dataclass
class Corner:
    """A plant with the measurements that the frequency-domain figures use beyond it."""
    plant: Plant
    pump_up: np.ndarray
    pump_down: np.ndarray
    filter_frequency: np.ndarray
    transimpedances: dict
    filter_misfit: float
    cpu: float
    noise: dict = None      # ISF, held-phase and edge noise runs of the jitter estimate
    parts: dict = None      # CPU seconds of each measurement, for the budget table
    stress: np.ndarray = None   # peak varactor gate-to-bulk voltage of each band

    def pump_current(self, code, vctrl):
        controls = characterise.CONTROLS
        mean = 0.5 * (self.pump_up[code] + self.pump_down[code])
        return float(np.interp(vctrl, controls, mean)) * self.plant.detector_gain(code)

    def transimpedance(self, vctrl):
        nearest = min(self.transimpedances, key=lambda control: abs(control - vctrl))
        return measured_transimpedance(self.filter_frequency, self.transimpedances[nearest])

    def loop_gain(self, band, vctrl, code, reference_hz):
        plant = self.plant
        delay = plant.divider_delay_s + 0.5 / reference_hz
        return open_loop(self.pump_current(code, vctrl), plant.gain_hz_per_v(band, vctrl),
                         self.transimpedance(vctrl), delay, plant.division, plant.control_path())


def nearest_band(table, controls, target, column):
    """Band whose curve passes nearest the target at one control, the lower band on a tie, and the control
    where its curve meets the target."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(controls) or not np.all(np.isfinite(table)):
        raise MeasurementError("the tuning table is not one full row of frequencies a band")
    band = int(np.argmin(np.abs(table[:, column] - target)))
    row = table[band]
    order = np.argsort(row)
    return band, float(np.interp(target, row[order], np.asarray(controls, dtype=float)[order]))


def curve_code(codes):
    """The code whose charge curve is measured: the middle one of those the trim gives, the lower of two.

    The plant takes every other code's curve from it, scaled by the ratio of their DC currents. Over the
    five codes 18 to 22 of tt the measured curves' slope gains differ by 0.6 % and their lock points by
    0.13 ps, so one curve serves all (model budget note, section "One charge curve a corner").
    """
    codes = sorted(int(code) for code in codes)
    if not codes:
        raise MeasurementError("the trim gives no code to measure the charge curve at")
    return codes[(len(codes) - 1) // 2]


def measure_corner(env, made_by, values):
    """Every block at the corner, the tuning table of every band included."""
    from concurrent.futures import ThreadPoolExecutor

    from . import noise

    target = DIVISION * 235e6
    middle = LEVELS.index(min(LEVELS, key=lambda level: abs(level - MIDDLE_CONTROL)))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # The blocks that need no band run beside the tuning table.
        futures = {"pump": pool.submit(characterise.pump_table, env),
                   "pfd": pool.submit(characterise.pfd_overlap, env),
                   "edge noise": pool.submit(noise.edge_noise, env, target)}
        table, stress, tuning_cpu = tuning.tuning(env, LEVELS, workers=TUNING_WORKERS, inputs_only=True)
        band, control = nearest_band(table, LEVELS, target, middle)
        print(f"characterised at band {band}, {control:.3f} V")
        # The phase buffers, the reference path and the pump are left out of these decks (model budget note).
        futures["path"] = pool.submit(characterise.control_path, env, band, control, buffers=False)
        futures["probe"] = pool.submit(characterise.divider_probe, env, band, control)
        futures["vco noise"] = pool.submit(noise.vco_measurement, env, band, control, target, buffers=False)
        for value in FILTER_CONTROLS:
            futures[f"filter {value}"] = pool.submit(characterise.filter_two_port, env, band, value,
                                                     name=f"model_filter_{value * 1000:.0f}")

        # The preset levels come first, since with the tuning table they fix the codes that the trim gives.
        preset_levels, preset_tau, preset_cpu = characterise.preset(env, band)
        codes = curve_codes(Tuning(LEVELS, table, preset_levels), values)
        print("the trim gives codes " + ", ".join(str(code) for code in codes) + f" with K = {values['K_DEFAULT']}")
        measured = curve_code(codes)
        # the curve's pump drives the VCO's control input as fitted from the oscillating VCO
        _, oscillating, _ = futures["path"].result()
        if oscillating is None:
            raise MeasurementError("the control path gave no control input of the oscillating VCO")
        curve_inputs, _, _ = characterise.control_input(None, None, oscillating)
        futures[f"curve {measured}"] = pool.submit(characterise.charge_curve, env, measured, MIDDLE_CONTROL,
                                                   curve_inputs, warm=CURVE_WARM_CYCLES, start=CURVE_START)
        results = {name: future.result() for name, future in futures.items()}

    transfer, oscillating, path_cpu = results["path"]
    up, down, pump_cpu = results["pump"]
    up, down, falling = characterise.pump_checked(up, down)
    for code in falling:
        print(f"pump current falls from code {code} to code {code + 1}")
    overlap, pfd_cpu = results["pfd"]
    edges, edge_cpu = results["edge noise"]
    probe, probe_cpu = results["probe"]
    vco_noise, vco_noise_cpu = results["vco noise"]
    cpu = tuning_cpu
    parts = {"tuning": tuning_cpu, "control_path": path_cpu, "pump_table": pump_cpu, "preset": preset_cpu,
             "pfd": pfd_cpu, "probe": probe_cpu, "vco_noise": vco_noise_cpu, "edge_noise": edge_cpu,
             "curves": 0.0, "filters": 0.0}
    cpu += path_cpu + pump_cpu + pfd_cpu + preset_cpu + probe_cpu
    offsets, charges, curve_cpu = results[f"curve {measured}"]
    charges = {measured: charges}
    cpu += curve_cpu
    parts["curves"] += curve_cpu

    # The oscillating VCO's control input is measured at one control voltage only, so
    # at the others it is scaled by the ratio of the input at rest there.
    frequency, _, rest_middle, _ = results[f"filter {MIDDLE_CONTROL}"]
    inputs, input_misfit, how = characterise.control_input(frequency, rest_middle, oscillating)
    fitted_input = characterise.input_admittance(inputs, frequency)
    print(f"control input of the VCO ({how}): " + ", ".join(f"{k} {v:.4g}" for k, v in inputs.items())
          + f" (misfit {input_misfit:.1%})")
    transimpedances, fitted, misfit = {}, None, 0.0
    for value in FILTER_CONTROLS:
        frequency, two_port, at_rest, filter_cpu = results[f"filter {value}"]
        cpu += filter_cpu
        parts["filters"] += filter_cpu
        impedance, transimpedance = characterise.loaded(two_port, fitted_input * at_rest / rest_middle)
        transimpedances[value] = transimpedance
        if value == MIDDLE_CONTROL:
            fitted, misfit = characterise.fit_filter(frequency, impedance, transimpedance)

    pump_a = [float(np.interp(MIDDLE_CONTROL, characterise.CONTROLS, 0.5 * (up[code] + down[code])))
              for code in range(CODES)]
    plant = Plant(made_by=made_by, view=spice.view(env.netlist), corner=env.corner, vdd=env.vdd, division=DIVISION,
                  controls_v=list(LEVELS), tuning_hz=[[float(value) for value in row] for row in table],
                  preset_v=preset_levels,
                  preset_tau_s=preset_tau, pump_a=pump_a, filter=fitted,
                  divider_delay_s=probe["divider_delay"], pfd_overlap_s=overlap, control_transfer=transfer,
                  charge_curve=ChargeCurve(offsets, charges, pump_a).to_dict())
    noise_runs = {"band": band, "control": control, "vco": vco_noise, "edges": edges,
                  "cpu": vco_noise_cpu + edge_cpu}
    return Corner(plant, up, down, frequency, transimpedances, misfit, cpu + noise_runs["cpu"], noise_runs, parts,
                  np.asarray(stress))


def report_cpu(corner):
    """CPU seconds of each measurement of the corner, and of this process itself."""
    for name, seconds in corner.parts.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_python_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")


def report_plant(corner):
    plant = corner.plant
    print("tuning levels " + " ".join(f"{level:.2f}" for level in plant.controls_v) + " V")
    tuning.report_table(plant.tuning_hz, corner.stress)
    print(f"plant view: {plant.view}")
    print("preset " + ", ".join(f"{name} {value:.4f} V" for name, value in plant.preset_v.items())
          + f", time constant {plant.preset_tau_s * 1e6:.3f} us")
    print(f"pump at code 20 and {MIDDLE_CONTROL} V: {plant.pump_a[20] * 1e6:.2f} uA")
    print("loaded filter fit: " + ", ".join(f"{name} {plant.filter[name]:.4g}" for name in FILTER_KEYS)
          + f" (largest misfit {corner.filter_misfit:.1%})")
    print(f"divider_delay_ps = {plant.divider_delay_s * 1e12:.1f}")
    print(f"pfd_overlap_ps = {plant.pfd_overlap_s * 1e12:.1f}")
    report_curve(plant)
    if plant.control_transfer is None:
        print("control path: no measured transfer, static tuning curve only")
    else:
        tz, tp = plant.control_path()
        print(f"control path: zero {tz * 1e9:.3f} ns, pole {tp * 1e9:.3f} ns")


CURVE_REPORTED = (-100e-12, -50e-12, -20e-12, -5e-12, 5e-12, 20e-12, 50e-12, 100e-12)


def report_curve(plant):
    """The detector's charge curve at each measured code: lock point, slope there and incremental slopes."""
    curve = plant.curve
    for code in sorted(curve.charges):
        current = curve.currents[code]
        at = curve.lock_offset(code)
        print(f"code {code}: Q(dt) = " + ", ".join(f"{curve.charge(code, lag) * 1e15:.3f}"
                                              for lag in CURVE_REPORTED)
              + " fC at " + ", ".join(f"{lag * 1e12:+.0f}" for lag in CURVE_REPORTED) + " ps")
        print(f"code {code}: slope over the DC current {current * 1e6:.2f} uA at "
              + ", ".join(f"{lag * 1e12:+.0f} ps {curve.slope(code, lag) / current:.3f}" for lag in CURVE_REPORTED))
        print(f"lock_offset_ps_code{code} = {at * 1e12:.2f}")
        print(f"slope_gain_code{code} = {curve.gain(code):.4f}")


def bandwidth_figures(corner, values):
    rows = []
    for reference, band, vctrl, code in selectable_cases(corner.plant, values):
        gain = corner.loop_gain(band, vctrl, code, reference)
        crossing = crossover(gain)
        rows.append({"reference": reference, "band": band, "vctrl": vctrl, "code": code,
                     "bw": crossing, "pm": phase_margin(gain, crossing), "cl_bw": closed_loop_bandwidth(gain)})
    return rows


# JITTER ESTIMATE

JITTER_REFERENCE = 235e6


def jitter_estimate(env, corner, values):
    """Output phase noise and rms jitter of every source, at each band and code the trim gives at 235 MHz.

    An estimate: the VCO's ISF from charge kicks and .noise at held bias points,
    through the loop gain of this corner. Returns the worst case and the CPU seconds.
    """
    from . import noise

    plant = corner.plant
    runs = corner.noise
    cases = selectable_cases(plant, values, references=(JITTER_REFERENCE,))
    lock_control = float(np.mean([case[2] for case in cases]))
    codes = sorted({case[3] for case in cases})
    pump, pump_cpu = noise.pump_noise(env, codes, lock_control)
    filter_frequency, filter_density, filter_cpu = noise.filter_noise(env, runs["band"], lock_control, codes[0])

    grid = noise.offsets()
    vco_total, vco_white, vco_flicker = noise.free_vco(runs["vco"], grid)
    control_voltage = noise.spectrum_at(filter_frequency, filter_density, grid)
    judged = []
    for reference, band, vctrl, code in cases:
        loop = corner.loop_gain(band, vctrl, code, reference)(2j * np.pi * grid)
        current = corner.pump_current(code, vctrl)
        share = plant.pfd_overlap_s * reference
        pump_frequency, pump_density = pump[code]
        detector = noise.edge_sources(runs["edges"], reference, grid)
        detector["pump"] = noise.pump_phase_density(pump_frequency, pump_density, share, current, grid)
        at_vco = {"vco": vco_total,
                  "control": noise.control_phase_density(control_voltage, plant.gain_hz_per_v(band, vctrl), grid)}
        carrier = plant.division * reference / 2
        beyond = noise.edge_sources(runs["edges"], carrier, grid, chains=("output",))
        output = noise.output_phase_noise(grid, loop, plant.division, at_vco, detector, beyond)
        jitter = noise.jitter_table(grid, output, carrier)
        judged.append({"reference": reference, "band": band, "vctrl": vctrl, "code": code, "output": output,
                       "jitter": jitter, "carrier": carrier})
    worst = noise.worst(judged)
    worst.update(grid=grid, free_vco=vco_total, free_vco_white=vco_white, free_vco_flicker=vco_flicker)
    return worst, pump_cpu + filter_cpu, {"pump_noise": pump_cpu, "filter_noise": filter_cpu}


def report_jitter(env, corner, worst, cpu):
    from . import noise

    runs = corner.noise
    grid = worst["grid"]
    for name, value in noise.isf_figures(runs["vco"]).items():
        print(f"{name} = {value:.4f}")
    free = noise.single_sideband_dbc(worst["free_vco"])
    print(f"vco_free_dbc_1mhz = {np.interp(np.log(1e6), np.log(grid), free):.2f}")
    print(f"estimate at band {worst['band']} code {worst['code']}, {worst['vctrl']:.3f} V, "
          f"{worst['reference'] / 1e6:.0f} MHz (model, from .noise and the VCO's ISF)")
    total = noise.single_sideband_dbc(worst["output"]["total"])
    for offset in noise.REPORTED_OFFSETS:
        label = f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"
        print(f"phase_noise_{label}_dbc = {np.interp(np.log(offset), np.log(grid), total):.2f}")
    for name in noise.SOURCES:
        print(f"jitter_{name.replace(' ', '_')}_ps = {worst['jitter'][name] * 1e12:.4f}")
    print(f"jitter_ps = {worst['jitter']['total'] * 1e12:.4f}")
    print(f"noise_cpu_s = {cpu:.1f}")
    path = env.folder / f"phase_noise_{env.corner}.json"
    path.write_text(json.dumps({
        "corner": env.corner, "run": f"signoff sim signoff/waimea.toml model --corner {env.corner}",
        "commit": noise.commit(), "band": worst["band"], "code": worst["code"], "reference_hz": worst["reference"],
        "offset_hz": [float(x) for x in grid],
        "output_dbc": {name: [float(x) for x in noise.single_sideband_dbc(density)]
                       for name, density in worst["output"].items()},
        "jitter_ps": {name: value * 1e12 for name, value in worst["jitter"].items()}}) + "\n")
    print(f"phase noise written to {path}")


LOOP_RUNS = Path(__file__).resolve().parent.parent / "build" / "signoff" / "waimea.sim.loop" / "spec" / "loop"
PLOTS = Path(__file__).resolve().parent.parent / "doc"


def step_plot(corner, phase_step, folder=None):
    """Runs the loop bench at the corner and plots the model's and the settling run's step responses."""
    import subprocess

    from . import corners
    if not phase_step:
        raise SystemExit("only the phase step is built: give --phase-step")
    if corner not in corners.known():
        raise SystemExit(f"unknown corner {corner}; the corners are {', '.join(corners.known())}")
    if folder is None:
        command = ["signoff", "sim", "signoff/waimea.toml", "loop", "--corner", corner]
        if subprocess.run(command, cwd=PLOTS.parent).returncode != 0:
            raise MeasurementError("the loop bench failed, so there is no step to plot")
        folder = LOOP_RUNS / corner
    path = Path(folder) / "step_trajectories.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    data = json.loads(path.read_text())
    before = data["before"]
    run = relative_to_before(data["run_s"], before, len(data["run_s"]) - before) * 1e12
    loop_model = relative_to_before(data["model_s"], before, len(data["model_s"]) - before) * 1e12
    error = step_error_pct(data["model_s"], data["run_s"], data["step_s"], before, len(data["run_s"]) - before)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.0), dpi=100)
    cycles = np.arange(run.size)
    axes.plot(cycles, run, label="settling run (fitted stand-ins)")
    axes.plot(cycles, loop_model, "--", label="sampled model")
    axes.set_xlabel("reference cycles after the step")
    axes.set_ylabel("feedback minus reference (ps)")
    axes.set_title(f"{data['step_s'] * 1e12:.0f} ps reference step at {data['corner']}, "
                   f"largest difference {error:.1f}%", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    output = PLOTS / f"step_response_{data['corner']}.png"
    figure.savefig(output)
    print(f"step_error_pct = {error:.2f}")
    print(f"plot written to {output}")
    return 0


def bench(argv):
    import argparse
    import sys

    from . import spice

    parser = argparse.ArgumentParser(prog="python3 -m waimea.model")
    # make plant-cases passes its command through the environment, because signoff sim runs the bench's fixed command.
    parser.add_argument("command", nargs="?", default=os.environ.get("WAIMEA_MODEL_COMMAND", "bench"),
                        choices=("bench", "plant", "step"))
    parser.add_argument("--corner", default="tt", help="step: the corner of the settling run")
    parser.add_argument("--phase-step", action="store_true", help="step: a phase step on the reference")
    parser.add_argument("--from", dest="folder", help="step: plot an earlier loop run's folder, run nothing")
    args = parser.parse_args(argv)
    if args.command == "step":
        return step_plot(args.corner, args.phase_step, args.folder)
    env = spice.Environment()
    values = constants.load()
    from .noise import commit

    run = "make plant-cases" if args.command == "plant" else "the model bench"
    made_by = f"{run}, signoff sim signoff/waimea.toml model --corner {env.corner} on commit {commit()}"
    corner = measure_corner(env, made_by, values)
    path = env.folder / f"plant_{env.corner}.json"
    corner.plant.save(path)
    print(f"plant written to {path}")
    report_plant(corner)
    for name, value in tuning.table_figures(LEVELS, corner.plant.tuning_hz, corner.stress).items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()
    if args.command == "plant":
        print(f"cpu_s = {corner.cpu + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
        return 0

    rows = bandwidth_figures(corner, values)
    seen = set()
    for row in rows:
        key = (row["band"], row["code"])
        if key not in seen:
            seen.add(key)
            span = [r["vctrl"] for r in rows if (r["band"], r["code"]) == key]
            group = [r for r in rows if (r["band"], r["code"]) == key]
            print(f"band {row['band']:2d} code {row['code']:2d} at {min(span):.3f} to {max(span):.3f} V: "
                  f"bw {min(r['bw'] for r in group) / 1e6:.3f} to {max(r['bw'] for r in group) / 1e6:.3f} MHz, "
                  f"pm {min(r['pm'] for r in group):.1f} deg")
    lowest = min(rows, key=lambda row: row["bw"])
    highest = max(rows, key=lambda row: row["bw"])
    margin = min(rows, key=lambda row: row["pm"])
    print(f"bw_min_mhz = {lowest['bw'] / 1e6:.4f}")
    print(f"bw_max_mhz = {highest['bw'] / 1e6:.4f}")
    print(f"bw_mhz = {lowest['bw'] / 1e6:.4f}")
    print(f"cl_bw_mhz = {lowest['cl_bw'] / 1e6:.4f}")
    print(f"bw_mhz = {highest['bw'] / 1e6:.4f}")
    print(f"cl_bw_mhz = {highest['cl_bw'] / 1e6:.4f}")
    print(f"worst margin at band {margin['band']} code {margin['code']}, {margin['vctrl']:.3f} V, "
          f"{margin['reference'] / 1e6:.1f} MHz")
    print(f"pm_deg = {margin['pm']:.2f}")
    sys.stdout.flush()

    worst, noise_cpu, noise_parts = jitter_estimate(env, corner, values)
    corner.cpu += noise_cpu
    corner.parts.update(noise_parts)
    report_jitter(env, corner, worst, corner.noise["cpu"] + noise_cpu)
    sys.stdout.flush()

    for reference in LOCK_REFERENCES:
        result = lock_time(corner.plant, reference, values)
        moved = f", {result['band_moves']} band move" if result["band_moves"] else ""
        print(f"at {reference / 1e6:.0f} MHz: band {result['band']} code {result['code']}{moved}")
        print(f"lock_us = {result['lock_s'] * 1e6:.2f}")
        print(f"lock_flag_us = {result['lock_flag_s'] * 1e6:.2f}")
    report_cpu(corner)
    print(f"cpu_s = {corner.cpu + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    return 0


def main(argv=None):
    import sys

    from . import spice
    return spice.bench_main(lambda: bench(sys.argv[1:] if argv is None else argv), "model")


if __name__ == "__main__":
    import sys
    sys.exit(main())
