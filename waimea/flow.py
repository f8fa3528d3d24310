"""Flow bench: the control logic through the kit's stock OpenROAD flow, with its routing and slack figures."""
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
LOG_DIR = WORK / "logs" / "ihp-sg13g2" / "waimea_ctrl" / "base"
ROUTE_LOG = LOG_DIR / "5_2_route.log"
CORNERS = ("slow", "fast")

# Each log of the stock flow goes to the first stage whose prefix it starts with.
STAGES = (
    ("synth", "1_"),
    ("floorplan", "2_"),
    ("place", "3_"),
    ("cts", "4_"),
    ("global_route", "5_1_"),
    ("detailed_route", "5_2_"),
    ("fillcell", "5_3_"),
    ("density_fill", "6_1_fill"),
    ("gds", "6_1_merge"),
    ("final_report", "6_report"),
)

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.MULTILINE)
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
CORNER = re.compile(r"^corner (\S+)$", re.MULTILINE)
CPU_TIME = re.compile(r"^(?:Elapsed time: .*)?CPU time: user (\S+) sys (\S+) \(", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text(errors="replace")


def number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {what} reads {text!r}, not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{path}: {what} reads {text!r}, not a finite number")
    return value


# DETAILED ROUTING
def read_violations(path):
    """Violations left by the detailed router: its last count, from a log that reports the routing complete."""
    text = read_text(path)
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError(f"{path} holds no violation count of the detailed router")
    if not ROUTED.search(text):
        raise FlowError(f"{path} does not report detailed routing complete")
    value = number(counts[-1], "the violation count", path)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: the violation count reads {counts[-1]!r}")
    return int(value)


# SLACK
def read_slack(path, corner):
    """Setup and hold slack in ns from one corner's OpenSTA report."""
    text = read_text(path)
    named = CORNER.findall(text)
    if named != [corner]:
        raise FlowError(f"{path} should time the {corner} corner alone, and names {named or 'none'}")
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FlowError(f"{path} holds more than one worst {side} slack")
        found[side] = number(value, f"the worst {side} slack", path)
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowError(f"{path} holds no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def worst_slack(reports):
    """Worst setup and hold slack over the corners, from a mapping of corner name to report path."""
    if not reports:
        raise FlowError("no corner was timed")
    slacks = [read_slack(path, corner) for corner, path in reports.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# CPU OF EACH STAGE
def read_cpu(path):
    """User and system CPU in s from the one time line of a stage's log."""
    text = read_text(path)
    found = CPU_TIME.findall(text)
    if len(found) != 1:
        raise FlowError(f"{path} holds {len(found)} CPU time lines, not one")
    user, system = found[0]
    return number(user, "the user CPU", path) + number(system, "the system CPU", path)


def stage_cpu(log_dir, slack_times):
    """CPU in s of each stage of the stock flow from its logs, and of the slack runs from their time files."""
    log_dir = Path(log_dir)
    logs = sorted(log_dir.glob("*.log"))
    if not logs:
        raise FlowError(f"{log_dir} holds no stage log")
    cpu = {name: 0.0 for name, _ in STAGES}
    counted = {name: 0 for name, _ in STAGES}
    for path in logs:
        stage = next((name for name, prefix in STAGES if path.name.startswith(prefix)), None)
        if stage is None:
            raise FlowError(f"{path} belongs to no stage")
        cpu[stage] += read_cpu(path)
        counted[stage] += 1
    missing = [name for name, count in counted.items() if count == 0]
    if missing:
        raise FlowError(f"{log_dir} holds no log of {', '.join(missing)}")
    if not slack_times:
        raise FlowError("no slack run was timed")
    cpu["slack"] = sum(read_cpu(path) for path in slack_times)
    return cpu


def main():
    started = time.monotonic()
    run = subprocess.run([str(SCRIPT)], cwd=ROOT)
    wall = time.monotonic() - started
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = 0
    if run.returncode != 0:
        print(f"{SCRIPT} exited with {run.returncode}", file=sys.stderr)
        status = 1

    # The slack comes from OpenSTA on the final database and its extracted parasitics, one corner a session.
    figures = {}
    try:
        figures["route_violations"] = read_violations(ROUTE_LOG)
    except FlowError as error:
        print(error, file=sys.stderr)
        status = 1
    try:
        setup, hold = worst_slack({corner: WORK / f"slack_{corner}.rpt" for corner in CORNERS})
        figures["setup_slack_ns"] = f"{setup:.4f}"
        figures["hold_slack_ns"] = f"{hold:.4f}"
    except FlowError as error:
        print(error, file=sys.stderr)
        status = 1

    try:
        cpu = stage_cpu(LOG_DIR, [WORK / f"slack_{corner}.time" for corner in CORNERS])
        for name, value in cpu.items():
            figures[f"cpu_{name}_s"] = f"{value:.1f}"
    except FlowError as error:
        print(error, file=sys.stderr)
        status = 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
