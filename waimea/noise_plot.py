import argparse
import json
import sys
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "waimea.sim.model" / "spec" / "model" / "tt" / "phase_noise_tt.json"
OUTPUT = ROOT / "doc" / "phase_noise.png"
ORDER = ("vco", "control", "pump", "reference buffer", "pfd", "feedback buffer", "feedback divider",
         "output buffer")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: run the model bench at tt first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from error
    needed = ("corner", "run", "commit", "offset_hz", "output_dbc", "jitter_ps")
    missing = [key for key in needed if key not in data]
    if missing or "total" not in data.get("output_dbc", {}):
        raise MeasurementError(f"{path} lacks {', '.join(missing) or 'the total'}")
    for name, curve in data["output_dbc"].items():
        if len(curve) != len(data["offset_hz"]):
            raise MeasurementError(f"{path}: the curve of {name} does not match the offsets")
    return data


def plot(data, output=OUTPUT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.8), dpi=90)
    offsets = data["offset_hz"]
    for name in ORDER:
        if name in data["output_dbc"]:
            axes.semilogx(offsets, data["output_dbc"][name], linewidth=1.0,
                          label=f"{name}, {data['jitter_ps'][name] * 1e3:.0f} fs")
    axes.semilogx(offsets, data["output_dbc"]["total"], "k", linewidth=1.8,
                  label=f"total, {data['jitter_ps']['total'] * 1e3:.0f} fs")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset from the output carrier (Hz)")
    axes.set_ylabel("L(df) at the output (dBc/Hz)")
    axes.set_title(f"Estimate from the model (.noise and the VCO's ISF), {data['corner']}\n"
                   f"{data['run']}, commit {data['commit']}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waimea.noise_plot")
    parser.add_argument("path", nargs="?", type=Path, default=RUN, help="phase_noise_<corner>.json of a model run")
    # The bench records the signoff sim command; a plot from a whole sign-off run names that run instead.
    parser.add_argument("--run", help="the run to name in the title")
    args = parser.parse_args(argv)
    try:
        data = load(args.path)
        if args.run:
            data["run"] = args.run
        output = plot(data)
    except MeasurementError as error:
        print(f"phase-noise plot failed: {error}", file=sys.stderr)
        return 1
    print(f"plot written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
