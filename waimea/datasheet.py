import argparse
import csv
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import loop, spice
from .measure import MeasurementError, crossings, edge_offsets

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/waimea.toml")
RUN = Path("build/signoff/waimea")
DRAWN_RUNS = {"cml_div2": Path("build/signoff/cml_div2"), "vco": Path("build/signoff/vco")}
RECORD = "run_record.json"
OUTPUT = Path("doc/datasheet.md")
TUNING_PLOT = Path("doc/tuning_curves.png")
LOCK_PLOT = Path("doc/lock_transient.png")
PHASE_NOISE_PLOT = Path("doc/phase_noise.png")
LAYOUT_PLOTS = {"cml_div2": Path("doc/cml_div2_layout.png"), "vco": Path("doc/vco_layout.png")}
PINS = Path("doc/pins.csv")
CHANGES = Path("doc/changes.csv")
PENDING = Path("signoff/pending")
LOGIC_NOTE = Path("doc/logic.rst")
TOP = Path("circuit/waimea_pll.sp")
CORNERS = ("tt", "ss", "ff")
PLOT_BYTES = 100_000
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PINS_HEADER = ["pin", "direction", "meaning"]
CHANGES_HEADER = ["section", "original", "here", "reason"]
PLAN = "waimea-clock architecture"


class DatasheetError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def number(text, source):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{source}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise DatasheetError(f"{source}: {text!r} is not a finite number")
    return value


# SIGN-OFF TABLES

def table_cells(line, source):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{source}: {line[:60]!r} is not a table line")
    return [cell.strip() for cell in line[1:-1].split("|")]


def parse_table(text, source="table.md"):
    """Rows of signoff's spec/table.md, in the order printed."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or table_cells(lines[0], source) != TABLE_HEADER:
        raise DatasheetError(f"{source} does not start with the header {' | '.join(TABLE_HEADER)}")
    if not all(set(cell) <= set("-:") and cell for cell in table_cells(lines[1], source)):
        raise DatasheetError(f"{source}: the second line is not a header rule")
    rows = []
    for line_number, line in enumerate(lines[2:], 3):
        where = f"{source} line {line_number}"
        cells = table_cells(line, where)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} cells, {len(TABLE_HEADER)} expected")
        about, limit, worst, unit, corner, least, greatest, status = cells
        if not about or not limit or not status:
            raise DatasheetError(f"{where}: a row needs its text, limit and status")
        row = {"about": about, "limit": limit, "worst": number(worst, where), "unit": unit, "where": corner,
               "least": number(least, where), "greatest": number(greatest, where), "status": status}
        row["outcome"] = outcome(status, where)
        row["stretch"] = "(stretch)" in status
        if (row["worst"] is None) != (row["outcome"] == "not measured"):
            raise DatasheetError(f"{where}: status {status!r} does not fit worst {worst!r}")
        rows.append(row)
    return rows


def outcome(status, source):
    for word in ("not measured", "missed", "met"):
        if status.startswith(word):
            return word
    raise DatasheetError(f"{source}: unknown status {status!r}")


def parse_values(text, source="values.csv"):
    """Every value of values.csv, grouped by row in the order first printed."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{source} does not start with the header {','.join(VALUES_HEADER)}")
    rows = {}
    for line_number, cells in enumerate(reader, 2):
        if not cells:
            continue
        where = f"{source} line {line_number}"
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} fields, {len(VALUES_HEADER)} expected")
        name, corner, value, unit, netlist = cells
        value = number(value, where)
        if not name or not corner or value is None:
            raise DatasheetError(f"{where}: a value needs its row, corner and number")
        rows.setdefault(name, []).append({"where": corner, "value": value, "unit": unit, "netlist": netlist})
    if not rows:
        raise DatasheetError(f"{source} holds no value")
    return rows


def margins(values, low, high):
    if low is None and high is None:
        raise DatasheetError("a row needs a min or a max")
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DatasheetError("no value to judge")
    margin = np.full(values.size, np.inf)
    if low is not None:
        margin = np.minimum(margin, values - low)
    if high is not None:
        margin = np.minimum(margin, high - values)
    return margin


def worst_index(values, low, high):
    """Index of the value nearest to or furthest past its limit (the first on a tie)."""
    return int(np.argmin(margins(values, low, high)))


def best_index(values, low, high):
    return int(np.argmax(margins(values, low, high)))


def parse_report(text, source="report.json"):
    """Verdict, figures and the items of every check of a signoff report.json."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{source} cannot be read: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{source} is not a report")
    for key in ("verdict", "checks", "figures", "inputs"):
        if key not in report:
            raise DatasheetError(f"{source} has no {key}")
    if report["verdict"] not in ("PASS", "OPEN", "PARTIAL", "FAIL"):
        raise DatasheetError(f"{source}: unknown verdict {report['verdict']!r}")
    checks = {}
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise DatasheetError(f"{source}: check {name} has no status or items")
        items = {}
        for item in check["items"]:
            if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
                raise DatasheetError(f"{source}: an item of check {name} lacks its name, status or text")
            items[item["name"]] = item
        checks[name] = {"status": check["status"], "items": items, "notes": check.get("notes", [])}
    return {"verdict": report["verdict"], "figures": report["figures"], "inputs": report["inputs"], "checks": checks,
            "release": bool(report.get("release", False))}


# RUN RECORD
# signoff's report holds hashes of its inputs but no commit and no date, so the make target
# records both beside the report once the run ends.

def write_record(folder, commit, dirty, started, finished=None):
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing; the sign-off run wrote no report")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise DatasheetError(f"{commit!r} is not a full commit hash")
    record = {"commit": commit, "dirty": bool(dirty), "started": started,
              "finished": finished or datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
              "report_sha256": hashlib.sha256(report.read_bytes()).hexdigest()}
    for key in ("started", "finished"):
        moment(record[key], key)
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return record


def moment(text, source):
    try:
        return datetime.strptime(text, "%Y-%m-%dT%H:%M:%SZ")
    except (TypeError, ValueError):
        raise DatasheetError(f"{source}: {text!r} is not a UTC time like 2026-12-21T05:27:12Z") from None


def parse_record(text, report_bytes, source=RECORD):
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{source} cannot be read: {error}") from None
    for key in ("commit", "dirty", "started", "finished", "report_sha256"):
        if key not in record:
            raise DatasheetError(f"{source} has no {key}")
    if not re.fullmatch(r"[0-9a-f]{40}", str(record["commit"])):
        raise DatasheetError(f"{source}: {record['commit']!r} is not a full commit hash")
    moment(record["started"], source)
    moment(record["finished"], source)
    if hashlib.sha256(report_bytes).hexdigest() != record["report_sha256"]:
        raise DatasheetError(f"{source} was written for another report.json; the run was replaced after it")
    return record


def git_blob(commit, path):
    result = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True)
    if result.returncode != 0:
        return None
    return result.stdout


def check_inputs(inputs, commit, show=git_blob):
    """Paths whose hash in the report differs from the file at the recorded commit.

    Built files (the layout) are not in git and are left out.
    """
    differing = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        content = show(commit, path)
        if content is None or hashlib.sha256(content).hexdigest() != digest:
            differing.append(path)
    return differing


def run_label(record):
    label = f"{record['commit'][:7]} of {record['started'][:10]}"
    if record["dirty"]:
        label += " with uncommitted changes"
    return label


# CONFIGURATION

def load_config(path=CONFIG, root=ROOT):
    """Corners, specification rows (in signoff's order) and benches of a configuration and its includes."""
    def load(relative):
        text = read_text(root / relative)
        try:
            return tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{relative} cannot be read: {error}") from None

    top = load(path)
    includes = top.get("include", [])
    parts = [load(name) for name in ([includes] if isinstance(includes, str) else includes)] + [top]
    config = {"corner": [], "spec": [], "bench": [], "cell": []}
    for part in parts:
        for key in config:
            config[key] += part.get(key, [])
    config["drawn"] = tuple(cell["name"] for cell in config.pop("cell") if cell.get("layout"))
    for spec in config["spec"]:
        if not {"name", "figure", "about"} <= spec.keys():
            raise DatasheetError(f"a [[spec]] of {path} lacks its name, figure or about")
    config["bench"] = {bench["name"]: dict(bench, root=root) for bench in config["bench"]}
    config["corner"] = {corner["name"]: corner for corner in config["corner"]}
    return config


# The loop bench's settling run holds no divider: its oscillator and dividers are behavioural stand-ins.
SETTLING_FIGURES = {"loop.phase_pp_ps", "loop.step_error_pct", "loop.gain_ratio"}
SETTLING_VIEW = "fitted stand-ins"
# The model bench's tuning table is measured on transistors, so its rows take the bench's own view.
TABLE_FIGURES = {"model.fout_min_ghz", "model.fout_max_ghz", "model.overlap_steps", "model.kvco_flatness_pct",
                 "model.varactor_vgb_peak_v"}


# The drawn blocks and their names in the views, in the order the views name them.
DRAWN_NAMES = {"cml_div2": "divider", "vco": "VCO core"}


def extracted_view(cells, drawn):
    """The view of a bench that instances cells, where the blocks in drawn are taken from their layouts."""
    names = [DRAWN_NAMES.get(cell, cell) for cell in DRAWN_NAMES if cell in drawn and cell in cells]
    names += [cell for cell in drawn if cell not in DRAWN_NAMES and cell in cells]
    return "extracted " + " and ".join(names) if names else "schematic"


def view_of(figure, benches, drawn):
    bench = figure.split(".")[0]
    if bench == "model" and figure not in TABLE_FIGURES:
        return "model"
    if figure in SETTLING_FIGURES:
        return SETTLING_VIEW
    if bench == "flow":
        return "flow"
    if bench not in benches:
        raise DatasheetError(f"figure {figure} names no bench of the configuration")
    if bench == "logic":
        return "RTL"
    if "deck" in benches[bench]:
        deck = Path(benches[bench].get("root", ROOT)) / benches[bench]["deck"]
        return extracted_view(deck_cells(deck), drawn)
    cells = benches[bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    return extracted_view(cells, drawn)


def deck_cells(path):
    """Subcircuits that a deck instances, the last name of each x line before its parameters."""
    try:
        lines = path.read_text().splitlines()[1:]
    except OSError as error:
        raise DatasheetError(f"bench deck {path} cannot be read: {error}") from error
    cells = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            cells.add(words[-1].lower())
    return cells


# SPECIFICATION ROWS

def same_figure(printed, value):
    return abs(printed - float(f"{value:.5g}")) <= 1e-9 * max(1.0, abs(printed))


def specification_rows(config, table, values, report):
    """One entry a row: the table's figures checked against values.csv and the report."""
    specs = config["spec"]
    if len(table) != len(specs):
        raise DatasheetError(f"table.md has {len(table)} rows and the configuration {len(specs)}; "
                             "the run is not of this configuration")
    items = report["checks"].get("spec", {"items": {}})["items"]
    rows = []
    for spec, line in zip(specs, table):
        name = spec["name"]
        if spec["about"] != line["about"]:
            raise DatasheetError(f"table.md row {line['about'][:50]!r} is not row {name} of the configuration; "
                                 "the run is not of this configuration")
        low, high = spec.get("min"), spec.get("max")
        row = dict(line, name=name, figure=spec["figure"], view=view_of(spec["figure"], config["bench"], config["drawn"]),
                   bench=spec["figure"].split(".")[0], low=low, high=high, best=None, best_where=None,
                   stretch=bool(spec.get("stretch", False)), pending=None)
        if row["stretch"] != line["stretch"]:
            raise DatasheetError(f"row {name}: the configuration and table.md disagree on stretch")
        printed = values.get(name, [])
        if line["worst"] is None:
            if printed:
                raise DatasheetError(f"row {name} has values in values.csv but no worst in table.md")
        else:
            if not printed:
                raise DatasheetError(f"row {name} has a worst in table.md but no value in values.csv")
            numbers = [entry["value"] for entry in printed]
            worst = numbers[worst_index(numbers, low, high)]
            if not same_figure(line["worst"], worst):
                raise DatasheetError(f"row {name}: table.md gives worst {line['worst']:g}, values.csv {worst:g}")
            if line["where"] not in [entry["where"] for entry in printed if same_figure(line["worst"], entry["value"])]:
                raise DatasheetError(f"row {name}: table.md places its worst at {line['where']}, values.csv does not")
            best = best_index(numbers, low, high)
            row["best"], row["best_where"] = numbers[best], printed[best]["where"]
        item = items.get(name)
        if item is not None:
            row["pending"] = item.get("pending")
            if (item["status"] == "pass") != (line["outcome"] == "met"):
                raise DatasheetError(f"row {name}: report.json says {item['status']}, table.md {line['status']!r}")
        elif not row["stretch"]:
            raise DatasheetError(f"row {name} has no item in report.json")
        rows.append(row)
    return rows


def other_failures(report, names):
    """Failed items of the report that are not specification rows."""
    failures = []
    for check, entry in report["checks"].items():
        failed = [(name, item) for name, item in entry["items"].items()
                  if item["status"] == "fail" and not (check == "spec" and name in names)]
        for name, item in failed:
            failures.append(f"Check {check}, item {name} failed: {item['text']}.")
        if entry["status"] == "fail" and not any(item["status"] == "fail" for item in entry["items"].values()):
            failures.append(f"Check {check} failed with no failed item.")
    return failures


# VCO TUNING

BAND_LINE = re.compile(r"^band\s+(\d+):\s+((?:[0-9.]+\s+)+)GHz at the VCO")
PWL_SOURCE = re.compile(r"^vctrl\s+control\s+0\s+pwl\(([^)]*)\)", re.MULTILINE)


def parse_tuning_log(text, source="command.log"):
    """VCO frequency in GHz for every band (rows) and control level (columns)."""
    bands = {}
    for line in text.splitlines():
        match = BAND_LINE.match(line.strip())
        if match:
            band = int(match.group(1))
            if band in bands:
                raise DatasheetError(f"{source}: band {band} is printed twice")
            bands[band] = [number(value, source) for value in match.group(2).split()]
    if not bands:
        raise DatasheetError(f"{source} holds no band line")
    if sorted(bands) != list(range(len(bands))):
        raise DatasheetError(f"{source}: bands {sorted(bands)} are not 0 to {len(bands) - 1}")
    counts = {len(levels) for levels in bands.values()}
    if len(counts) != 1:
        raise DatasheetError(f"{source}: bands have unequal numbers of levels")
    return np.array([bands[band] for band in range(len(bands))])


def parse_control_levels(deck, source="tuning deck"):
    """Control levels of the stepped vctrl source, without the lead-in below the first."""
    match = PWL_SOURCE.search(deck)
    if match is None:
        raise DatasheetError(f"{source} has no stepped vctrl source")
    fields = match.group(1).split()
    if len(fields) < 4 or len(fields) % 2:
        raise DatasheetError(f"{source}: the vctrl source has an odd number of fields")
    voltages = [number(text, source) for text in fields[1::2]]
    levels = [voltages[0]]
    for value in voltages[1:]:
        if value != levels[-1]:
            levels.append(value)
    return levels[1:]


def tuning_curves(folder):
    """Control levels (V) and output frequencies (GHz, half the VCO) of one corner of the model bench."""
    folder = Path(folder)
    table = parse_tuning_log(read_text(folder / "command.log"), str(folder / "command.log"))
    decks = sorted(folder.glob("tuning_*.sp"))
    if not decks:
        raise DatasheetError(f"{folder} holds no tuning deck")
    levels = [parse_control_levels(read_text(deck), str(deck)) for deck in decks]
    if any(other != levels[0] for other in levels[1:]):
        raise DatasheetError(f"the tuning decks in {folder} step vctrl through different levels")
    if len(levels[0]) != table.shape[1]:
        raise DatasheetError(f"{folder}: {len(levels[0])} control levels but {table.shape[1]} frequencies a band")
    return np.array(levels[0]), table / 2


# LOCK TRANSIENT

SETTLING_NAMES = ("ref", "fb", "vctrl", "supply", "cp", "zero")


def read_settling(path):
    try:
        return spice.read_waveforms(path, SETTLING_NAMES)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def lock_trace(columns, vdd):
    """Reference edge times and the feedback lag at each, from the settling run's waveforms."""
    time = columns["time"]
    try:
        reference_edges = crossings(time, columns["ref"], vdd / 2, "rise")
        feedback_edges = crossings(time, columns["fb"], vdd / 2, "rise")
        if reference_edges.size < 3:
            raise MeasurementError(f"only {reference_edges.size} reference edges")
        return reference_edges, edge_offsets(reference_edges, feedback_edges)
    except MeasurementError as error:
        raise DatasheetError(f"settling run: {error}") from None


# PINS, PORTS AND CHANGES

def subcircuit_ports(text, name, source="netlist"):
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines.append(line[1:])
        elif lines:
            break
        elif re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE):
            lines.append(line)
    if not lines:
        raise DatasheetError(f"{source} holds no subcircuit {name}")
    return " ".join(lines).split()[2:]


def read_csv(text, header, source):
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0] != header:
        raise DatasheetError(f"{source} does not start with the header {','.join(header)}")
    body = [row for row in rows[1:] if row]
    for line_number, row in enumerate(body, 2):
        if len(row) != len(header) or not all(cell.strip() for cell in row[:-1]):
            raise DatasheetError(f"{source} line {line_number}: {len(row)} fields, {len(header)} expected")
    return body


def pins(netlist, table, source="pins.csv"):
    ports = subcircuit_ports(netlist, "waimea_pll", "circuit/waimea_pll.sp")
    rows = read_csv(table, PINS_HEADER, source)
    listed = [row[0] for row in rows]
    if listed != ports:
        missing = [port for port in ports if port not in listed]
        extra = [pin for pin in listed if pin not in ports]
        raise DatasheetError(f"{source} does not list the ports of waimea_pll in order "
                             f"(missing {missing or 'none'}, not ports {extra or 'none'})")
    return rows


def logic_ports(text, source="doc/logic.rst"):
    """Rows of the first list-table under the Ports heading, header first."""
    lines = text.splitlines()
    try:
        start = next(index for index in range(len(lines) - 1)
                     if lines[index].strip() == "Ports" and set(lines[index + 1].strip()) == {"-"})
        table = next(index for index in range(start, len(lines)) if lines[index].strip() == ".. list-table::")
    except StopIteration:
        raise DatasheetError(f"{source} has no list-table under a Ports heading") from None
    rows = []
    for line in lines[table + 1:]:
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:])
        elif stripped.startswith(":") or not stripped:
            continue
        elif line.startswith(" ") and rows:
            rows[-1][-1] += " " + stripped
        else:
            break
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise DatasheetError(f"{source}: the Ports table has rows of unequal length")
    return rows


# PLOTS

def save_plot(figure, path, title, source):
    figure.savefig(path, dpi=80, metadata={"Title": title, "Source": source,
                                           "Comment": "generated by make datasheet (waimea/datasheet.py)"})
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_BYTES}")


def plot_tuning(curves, target, view, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(3.2 * len(curves) + 0.6, 4.2), sharey=True,
                                squeeze=False)
    for axis, (corner, (levels, table)) in zip(axes[0], curves.items()):
        axis.axhspan(*target, color="0.88", zorder=0)
        colours = plt.cm.viridis(np.linspace(0.0, 0.9, len(table)))
        for band, (row, colour) in enumerate(zip(table, colours)):
            axis.plot(levels, row, color=colour, marker=".", markersize=2, linewidth=0.8,
                      label=str(band) if band % 5 == 0 else None)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("output frequency (GHz)")
    axes[0][0].legend(title="band", fontsize=7, title_fontsize=7, loc="upper right")
    title = f"VCO tuning at the output (VCO / 2), {view}, model bench, run {label}"
    figure.suptitle(f"{title}\nshaded: the required {target[0]:g} to {target[1]:g} GHz", fontsize=9)
    figure.tight_layout()
    save_plot(figure, path, title, "build/signoff/waimea/spec/model/<corner>/command.log and tuning decks")
    plt.close(figure)


def plot_lock(traces, view, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 5.4), sharex=True)
    for corner, (time, vctrl, edges, lag) in traces.items():
        keep = slice(None, None, max(1, time.size // 4000))
        top.plot(time[keep] * 1e6, vctrl[keep], linewidth=0.8, label=corner)
        bottom.plot(edges * 1e6, lag * 1e12, linewidth=0.8, marker=".", markersize=2, label=corner)
    top.set_ylabel("vctrl (V)")
    bottom.set_ylabel("feedback lag (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    title = f"Lock transient, {view}, loop bench settling run, run {label}"
    figure.suptitle(title + "\nPFD, pump, filter and reference path on transistors; oscillator and dividers "
                    "fitted to the VCO bench", fontsize=9)
    figure.tight_layout()
    save_plot(figure, path, title, "build/signoff/waimea/spec/loop/<corner>/settling.txt")
    plt.close(figure)


# MARKDOWN

DESCRIPTION = """\
waimea-clock is an integer-N LC charge-pump PLL for IHP SG13G2, the general clock generator of a system
on chip. An LC VCO at 7.36 to 7.68 GHz is halved by a CML master-slave divider into four phases at 3.68
to 3.84 GHz, and four TSPC halving stages close the loop to a 230 to 240 MHz reference with N = 32. The
IP runs from 1.2 V ±5 % over -40 to 125 °C.

The loop keeps the phase-margin-optimised third-order passive filter of the 434 MHz quadrature
synthesizer that it ports (capacitor ratio b = C1/(C2 + C3) = 14). The VCO has a 4-bit capacitor bank
beside its varactor. At start-up the control logic searches for the band that holds the reference, counts
the VCO's gain at two preset control voltages and trims the pump current, so that the 3 MHz crossover
stays at the filter's phase-margin peak in every band and corner. It then closes the loop and watches
lock.
"""

DIAGRAM = """\
ref_in -- refbuf --+-------------------------------> PFD -- CP --+-- LPF --+-- VCO ==> CML /2 ==> 4 x CML2CMOS --> clk_0/90/180/270
                   |                                  ^  (5-bit) |         | (4-bit    ||
                   +-- /4 -- clk --> logic            |          |  preset-+  bank)    ++==> fb buffer (+ dummy) -- TSPC /2 x4 --+
                                      ^  |            +----------|------------------------------------------------- fb --------+
                           fb /4 -----+  +-- band, icp, cp_en, preset, lock, error
bias: beta multiplier with start-up --> V/R reference (0.4 vdd over rppd) --> every tail and the pump DAC
"""

VIEWS = """\
The view says what each figure was simulated on:

- model: the sampled z-domain loop model, fed by block simulations at the same corner.
- extracted divider and VCO core: the divide-by-two and the VCO core from their extracted layouts
  (capacitance only), the coil as its pi model, the other blocks from their schematics with estimated
  wire loads.
- extracted divider: the divide-by-two from its extracted layout, the other blocks from their schematics.
- schematic: every block from its hand-written subcircuit with estimated wire loads.
- fitted stand-ins: the loop bench's settling run, with the reference buffer, PFD, pump, filter, preset
  and bias from their schematics around a behavioural oscillator and dividers fitted at the corner to the
  VCO's tuning curve, control path and control input (measured on the extracted VCO core with the
  extracted divider as load) and
  to the divider delay. No divider netlist is in that run.
- RTL: the control logic's SystemVerilog around the sampled model.
- flow: the logic through the kit's stock OpenROAD flow.
"""


def escape(text):
    return str(text).replace("|", "\\|")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escape(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def figure_text(value, unit):
    return f"{value:.5g} {unit}".strip()


def row_status(row):
    if row["outcome"] == "met":
        return "met, stretch" if row["stretch"] else "met"
    if row["stretch"]:
        return "not met, stretch"
    return f"not met, pending: {row['pending']}" if row["pending"] else "not met"


def specification_table(rows, label):
    body = []
    for row in rows:
        if row["worst"] is None:
            worst = "not measured"
        elif row["outcome"] == "met":
            worst = figure_text(row["worst"], row["unit"])
        else:
            worst = f"{figure_text(row['worst'], row['unit'])} (best {figure_text(row['best'], row['unit'])} " \
                    f"at {row['best_where']})"
        body.append([f"`{row['name']}`: {row['about']}", f"{row['limit']} {row['unit']}".strip(), worst,
                     row["where"] or "", row["view"], f"{row['bench']} bench, {label}", row_status(row)])
    return markdown_table(["Row", "Limit", "Worst", "Corner", "View", "Run", "Status"], body)


def not_met_lines(rows, failures):
    lines = []
    for row in rows:
        if row["outcome"] == "met":
            continue
        if row["worst"] is None:
            figure = "It was not measured"
        else:
            figure = (f"Its worst figure is {figure_text(row['worst'], row['unit'])} at {row['where']} and its "
                      f"best {figure_text(row['best'], row['unit'])} at {row['best_where']}, against "
                      f"{row['limit']} {row['unit']}".rstrip())
        if row["stretch"]:
            reason = "It is a stretch row and gates nothing."
        elif row["pending"]:
            reason = f"It stands in the pending list: {row['pending']}."
        else:
            reason = "It is not in the pending list, so the run fails on it."
        lines.append(f"- `{row['name']}`, {row['about']}. {figure}. {reason}")
    for failure in failures:
        lines.append(f"- {failure}")
    return lines


def project_items(text, source):
    """Rows of the pending list under the project's own keys, those without a colon, as (key, reason)."""
    items = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{source}:{number}: a pending row needs a key and a reason")
        if ":" not in parts[0]:
            items.append((parts[0], parts[1].strip()))
    return items


def drawn_section(name, report, label):
    title = DRAWN_NAMES[name]
    if report is None:
        return [f"No run of signoff/{name}.toml was found in build/signoff/{name}/, so the drawn "
                f"{title}'s DRC and LVS verdicts are not given here.", ""]
    checks = report["checks"]
    rows = []
    for check in ("drc", "lvs", "pex", "spec", "faults"):
        for item_name, item in checks.get(check, {"items": {}})["items"].items():
            rows.append([check, item_name, item["status"], item["text"]])
    figures = report["figures"]
    lines = [f"The drawn {title}'s own sign-off (signoff/{name}.toml, run {label}) ended {report['verdict']}.", "",
             markdown_table(["Check", "Item", "Status", "Result"], rows), ""]
    if f"{name}.area_um2" in figures and f"{name}.wiring_fF" in figures:
        lines += [f"The drawn {title} covers {figures[f'{name}.area_um2']:.1f} um², and its extracted wiring "
                  f"adds {figures[f'{name}.wiring_fF']:.1f} fF.", ""]
    return lines


def clock(text):
    return moment(text, "run record").strftime("%H:%M UTC on %Y-%m-%d")


def render(context):
    label = context["label"]
    lines = [
        "# waimea-clock datasheet", "",
        f"This file is generated by `make datasheet` (waimea/datasheet.py) from the "
        f"{'release run (signoff run --release)' if context['report']['release'] else 'sign-off run'} of "
        f"signoff/waimea.toml at commit {label}, and must not be edited by hand.", "",
        "## Design", "",
        DESCRIPTION.rstrip(), "",
        "```", DIAGRAM.rstrip(), "```", "",
        "## Pins", "",
        "The top level is the subcircuit waimea_pll in circuit/waimea_pll.sp. The control logic (rtl/, top "
        "waimea_ctrl) drives its band, pump code, pump enable and preset inputs, and is clocked by its clk and "
        "fb_clk outputs.", "",
        markdown_table(["Pin", "Direction", "Meaning"], context["pins"]), "",
        "The control logic has the following ports.", "",
        markdown_table(context["logic_ports"][0], context["logic_ports"][1:]), "",
        "## Specification", "",
        f"Every row below comes from the run's own tables (spec/table.md, spec/values.csv and report.json in "
        f"build/signoff/waimea/). The run started at {clock(context['record']['started'])} and ended at "
        f"{clock(context['record']['finished'])} with the verdict {context['report']['verdict']}. The worst "
        f"figure is taken over every corner and, where the row has them, every mismatch sample.", "",
        VIEWS.rstrip(), "",
        specification_table(context["rows"], label), "",
        "## Changes from the original design", "",
        f"The table follows the plan ({PLAN}, sections \"Changes from the original design\" and \"Revisions "
        f"after the first loop\"). The original is the published 434 MHz design (\"A 434-MHz low-power, fully "
        f"integrated, type-2 4th-order quadrature PLL in 0.35 um SOI CMOS\"), and the revisions are those made "
        f"after the first closed loop of this design.", "",
        markdown_table(["Plan section", "Before", "Now", "Why"], context["changes"]), "",
        "## Plots", "",
        "### Tuning curves", "",
        f"The model bench steps vctrl through its levels in every band with the divider and its buffers' input "
        f"stages as load, and reads the range rows over 0.35 to 0.8 V. "
        f"The plot holds the corners {', '.join(context['tuning_corners'])}.", "",
        f"![VCO tuning curves]({TUNING_PLOT.name})", "",
        "### Lock transient", "",
        f"The loop bench's settling run starts with the feedback {loop.START_LAG * 1e9:g} ns behind the "
        f"reference. After the loop has held lock, a {loop.SMALL_STEP * 1e12:g} ps step on the reference is applied, "
        f"and {loop.STEP_CYCLE - loop.SMALL_STEP_CYCLE} cycles later a {loop.STEP * 1e12:g} ps step, against "
        f"which the model is compared. Its oscillator and dividers are behavioural stand-ins fitted at the corner. The plot holds the corners {', '.join(context['lock_corners'])}.",
        "",
        f"![Lock transient]({LOCK_PLOT.name})", "",
        "### Phase noise", "",
    ]
    if context["phase_noise"]:
        lines += ["The phase noise by source comes from the model's noise estimate.", "",
                  f"![Phase noise by source]({PHASE_NOISE_PLOT.name})", ""]
    else:
        lines += [f"{PHASE_NOISE_PLOT}, which is drawn from the model's noise estimate, was missing when this "
                  "file was generated, so `make datasheet` failed.", ""]
    lines += ["### Layout", "",
              "Two blocks are drawn: the CML divide-by-two (layout/cml_div2.py) and the VCO core (layout/vco.py), "
              "whose coil stays outside the cell as its pi model. The pictures are drawn by `make layout-plot` "
              "from build/layout/ and are not tied to a sign-off run.", "",
              f"![Layout of the CML divide-by-two]({LAYOUT_PLOTS['cml_div2'].name})", "",
              f"![Layout of the VCO core]({LAYOUT_PLOTS['vco'].name})", ""]
    for name in DRAWN_RUNS:
        lines += drawn_section(name, *context["drawn"][name])
    lines += ["## Not met", ""]
    missed = not_met_lines(context["rows"], context["failures"])
    verdict = context["report"]["verdict"]
    if missed:
        lines += [f"The run ended {verdict}. The following rows and checks were not met.", ""] + missed
    else:
        lines += [f"The run ended {verdict}, and every row was met."]
    if context["open_items"]:
        lines += ["", "The project's pending list also holds the following items under its own keys, as it stood "
                  "when this file was generated:", ""]
        lines += [f"- `{key}`: {reason}" for key, reason in context["open_items"]]
    return "\n".join(lines).rstrip() + "\n"


# BUILD

def load_run(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    report = parse_report(read_text(report_path), str(report_path))
    record_path = folder / RECORD
    if not record_path.is_file():
        raise DatasheetError(f"{record_path} is missing; a run made outside make datasheet is recorded with "
                             f"python3 -m waimea.datasheet record {folder} --commit HASH --started TIME")
    record = parse_record(record_path.read_text(), report_path.read_bytes(), str(record_path))
    if not record["dirty"]:
        differing = check_inputs(report["inputs"], record["commit"])
        if differing:
            raise DatasheetError(f"{', '.join(differing)} of {report_path} differ from commit "
                                 f"{record['commit'][:7]}; the run record names the wrong commit")
    return report, record


def required_range(rows):
    by_name = {row["name"]: row for row in rows}
    if "range_low" not in by_name or "range_high" not in by_name:
        raise DatasheetError("the configuration has no range_low and range_high rows to shade")
    return by_name["range_low"]["high"], by_name["range_high"]["low"]


def build(root=None):
    root = Path(root or ROOT)
    config = load_config(CONFIG, root)
    report, record = load_run(root / RUN)
    label = run_label(record)
    spec = root / RUN / "spec"
    table = parse_table(read_text(spec / "table.md"), str(spec / "table.md"))
    values = parse_values(read_text(spec / "values.csv"), str(spec / "values.csv"))
    rows = specification_rows(config, table, values, report)
    failures = other_failures(report, {row["name"] for row in rows})

    drawn = {}
    for name, folder in DRAWN_RUNS.items():
        drawn[name] = (None, None)
        if (root / folder / "report.json").is_file():
            drawn_report, drawn_record = load_run(root / folder)
            drawn[name] = (drawn_report, run_label(drawn_record))

    curves = {corner: tuning_curves(spec / "model" / corner) for corner in CORNERS
              if (spec / "model" / corner).is_dir() or corner == "tt"}
    target = required_range(rows)
    plot_tuning(curves, target, view_of("model.fout_min_ghz", config["bench"], config["drawn"]), label,
                root / TUNING_PLOT)

    traces = {}
    for corner in CORNERS:
        folder = spec / "loop" / corner
        if not folder.is_dir() and corner != "tt":
            continue
        columns = read_settling(folder / "settling.txt")
        edges, lag = lock_trace(columns, config["corner"][corner]["vdd"])
        traces[corner] = (columns["time"], columns["vctrl"], edges, lag)
    plot_lock(traces, view_of("loop.phase_pp_ps", config["bench"], config["drawn"]), label, root / LOCK_PLOT)

    for plot in LAYOUT_PLOTS.values():
        if not (root / plot).is_file():
            raise DatasheetError(f"{plot} is missing; make layout-plot draws it")
    missing = [] if (root / PHASE_NOISE_PLOT).is_file() else [PHASE_NOISE_PLOT]

    context = {
        "label": label, "record": record, "report": report, "rows": rows, "failures": failures,
        "pins": pins(read_text(root / TOP), read_text(root / PINS), str(PINS)),
        "logic_ports": logic_ports(read_text(root / LOGIC_NOTE), str(LOGIC_NOTE)),
        "changes": read_csv(read_text(root / CHANGES), CHANGES_HEADER, str(CHANGES)),
        "tuning_corners": list(curves), "lock_corners": list(traces),
        "phase_noise": PHASE_NOISE_PLOT not in missing,
        "drawn": drawn,
        "open_items": project_items(read_text(root / PENDING), str(PENDING)),
    }
    (root / OUTPUT).write_text(render(context))
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waimea.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("build", help="write doc/datasheet.md and its plots from the recorded sign-off runs")
    record = commands.add_parser("record", help="record the commit and times of a finished sign-off run")
    record.add_argument("folder")
    record.add_argument("--commit", required=True)
    record.add_argument("--dirty", type=int, default=0, help="number of files changed against the commit")
    record.add_argument("--started", required=True, help="UTC start, 2026-12-21T05:27:12Z")
    record.add_argument("--finished", help="UTC end; now when left out")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "record":
            write_record(arguments.folder, arguments.commit, arguments.dirty, arguments.started, arguments.finished)
            return 0
        missing = build()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"datasheet: {', '.join(str(path) for path in missing)} is missing; {OUTPUT} says so, "
              "and the target fails until it is there", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
