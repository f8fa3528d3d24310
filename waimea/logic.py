"""Logic bench: the cocotb cases of waimea_ctrl around the sampled model, and the Icarus reset test."""
import argparse
import ast
import os
import resource
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TEST_MODULE = "test_waimea_ctrl"
TOP = "waimea_ctrl"
CORNERS = ("tt", "ss", "ff")
CPU_VARIABLE = "WAIMEA_CPU_FILE"     # where the harness writes its process's CPU as it ends
FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)
MISSES = TB / "misses"


class BenchError(RuntimeError):
    pass


def sources(rtl=RTL):
    package = Path(rtl) / "waimea_pkg.sv"
    if not package.is_file():
        raise BenchError(f"{package} is missing")
    return [package] + sorted(path for path in Path(rtl).glob("*.sv") if path != package)


def case_names(module=TB / f"{TEST_MODULE}.py"):
    """Names of the functions in the test module decorated with cocotb.test, in file order."""
    tree = ast.parse(Path(module).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"{module} holds no cocotb test")
    return names


def plant_files(folder):
    folder = Path(folder)
    missing = [str(folder / f"plant_{corner}.json") for corner in CORNERS
               if not (folder / f"plant_{corner}.json").is_file()]
    if missing:
        raise BenchError("plant data missing: " + ", ".join(missing))
    return folder


# LISTED MISSES
# A case that fails for a reason recorded in tb/misses keeps running and is printed as a miss, and does not
# count among the failures. A listed case that passes counts as a failure, so that the list cannot go stale.
def listed_misses(expected, path=MISSES):
    """The listed cases and the reason of each, from lines of a case name and its reason."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise BenchError(f"{path}:{number}: {name} is listed with no reason")
        if name in listed:
            raise BenchError(f"{path}:{number}: {name} is listed twice")
        listed[name] = reason.strip()
    unknown = sorted(set(listed) - set(expected))
    if unknown:
        raise BenchError(f"{path} lists cases the bench does not hold: {', '.join(unknown)}")
    return listed


def verdicts(expected, failed, skipped, listed):
    """One line a case, the number of failures and the number of listed misses."""
    lines, failures, misses = [], 0, 0
    for name in expected:
        if name in skipped:
            lines.append(f"case {name}: FAIL, not run since the bench stopped at its first failure")
            failures += 1
        elif name in failed and name in listed:
            lines.append(f"case {name}: FAIL, a listed miss: {listed[name]}")
            misses += 1
        elif name in failed:
            lines.append(f"case {name}: FAIL")
            failures += 1
        elif name in listed:
            lines.append(f"case {name}: pass, but it is listed as a miss in {MISSES.name}")
            failures += 1
        else:
            lines.append(f"case {name}: pass")
    return lines, failures, misses


# RESULTS
def read_results(path, expected):
    """Passed and failed case names from a cocotb results file. A case with no result counts as failed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} is not readable: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = outcome.get(name, True) and not failed
    failed = [name for name in expected if not outcome.get(name, False)]
    unknown = sorted(set(outcome) - set(expected))
    if unknown:
        raise BenchError(f"{path} names cases the bench does not hold: {', '.join(unknown)}")
    return failed


def read_reset(text):
    match = FIGURE.search(text)
    if not match:
        raise BenchError("the reset test printed no reset_unknowns")
    return int(match.group(1))


# SIMULATIONS
def run_cases(work, plant_folder, cases, jobs, first_failure=False, listed=()):
    """Runs each case in its own simulator process, up to `jobs` at once.

    Returns the failed case names, the cases not started when the run stops at its first failure, and the
    CPU of each case run.
    """
    from cocotb_tools.runner import get_runner

    build = work / "sim_build"
    get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1fs"),
                               always=True, log_file=work / "build.log")
    # The runner hands this process's sys.path to the simulator as PYTHONPATH, over any given one.
    for folder in (str(ROOT), str(TB)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    cpu = {}

    # One process a case: a simulator process that runs many cases slows down case after case (a case
    # took 30 s alone and 112 s as the eleventh of its process).
    def run(name):
        folder = work / "cases" / name
        folder.mkdir(parents=True, exist_ok=True)
        results = folder / "results.xml"
        used = folder / "cpu.txt"
        for path in (results, used):
            if path.exists():
                path.unlink()
        environment = {"WAIMEA_PLANT_DIR": str(Path(plant_folder).resolve()), CPU_VARIABLE: str(used)}
        try:
            get_runner("icarus").test(
                test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build, test_dir=folder,
                results_xml=str(results), seed=20261220, log_file=folder / "cases.log", extra_env=environment,
                test_filter=r"\.(" + name + ")$")
        except (RuntimeError, SystemExit) as error:
            print(f"simulator process of {name} stopped: {error}", file=sys.stderr)
        failed = read_results(results, [name])
        cpu[name] = read_cpu(used)
        return failed

    failed, skipped = run_queue(cases, jobs, run, first_failure, listed)
    return failed, skipped, cpu


def read_cpu(path):
    """CPU seconds that a case's simulator process wrote as it ended."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        seconds = float(path.read_text())
    except ValueError as error:
        raise BenchError(f"{path} holds no CPU time: {error}") from error
    if not seconds >= 0:
        raise BenchError(f"{path} holds no CPU time")
    return seconds


def run_queue(cases, jobs, run, first_failure=False, listed=()):
    """Runs `run(name)` for the cases in order, `jobs` at a time; each call returns its failed names.

    With first_failure no case starts after a failure of a case that is not listed as a miss. Returns the
    failed names in case order and the cases never started.
    """
    import threading

    queue = list(cases)
    failed = []
    errors = []
    guard = threading.Lock()

    def worker():
        while True:
            with guard:
                if not queue or (first_failure and any(name not in listed for name in failed)):
                    return
                name = queue.pop(0)
            try:
                outcome = run(name)
            except Exception as error:    # an unread case fails the bench, never passes
                outcome = [name]
                errors.append(f"{name}: {error}")
            with guard:
                failed.extend(outcome)

    threads = [threading.Thread(target=worker) for _ in range(max(1, min(jobs, len(cases))))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise BenchError("; ".join(errors))
    return [name for name in cases if name in failed], queue


def run_reset(work, rtl=RTL):
    binary = Path(work) / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources(rtl)] + [
        str(TB / "reset_test.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed on the reset test:\n" + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (Path(work) / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test exited with {run.returncode}")
    return read_reset(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", default=str(ROOT / "tests" / "cases"),
                        help="folder of plant_tt.json, plant_ss.json and plant_ff.json")
    parser.add_argument("--provisional", action="store_true",
                        help="write the provisional plant data of the plan into the work folder and use it")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, help="simulator processes at once")
    parser.add_argument("--first-failure", action="store_true",
                        help="start no case after the first failure; the cases left count as failed")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    expected = case_names()
    if args.case:
        unknown = sorted(set(args.case) - set(expected))
        if unknown:
            print(f"no such case: {', '.join(unknown)}", file=sys.stderr)
            return 2
        expected = [name for name in expected if name in args.case]

    status = 0
    skipped = []
    case_cpu = {}
    listed = {}
    try:
        listed = listed_misses(case_names())
        if args.provisional:
            sys.path.insert(0, str(TB))
            import provisional_plant
            folder = provisional_plant.write(work / "plant")
        else:
            folder = plant_files(args.plant)
        failed, skipped, case_cpu = run_cases(work, folder, expected, max(args.jobs, 1), args.first_failure,
                                              listed)
    except BenchError as error:
        print(error, file=sys.stderr)
        failed, skipped, listed = expected, [], {}
        status = 1
    lines, failures, misses = verdicts(expected, failed, skipped, listed)
    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")

    try:
        print(f"reset_unknowns = {run_reset(work)}")
    except BenchError as error:
        print(error, file=sys.stderr)
        status = 1
    for name in expected:
        if name in case_cpu:
            print(f"cpu_{name}_s = {case_cpu[name]:.1f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
