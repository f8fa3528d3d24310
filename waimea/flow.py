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
ROUTE_LOG = WORK / "logs" / "ihp-sg13g2" / "waimea_ctrl" / "base" / "5_2_route.log"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.MULTILINE)
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
CORNER = re.compile(r"^corner (\S+)$", re.MULTILINE)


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

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
