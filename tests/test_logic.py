import os
import re
import shutil
import subprocess
import sys
import textwrap

import pytest

from waimea import logic
from waimea.logic import BenchError

EXPECTED = ["lock_a", "lock_b", "error_c"]


def results(tmp_path, body):
    path = tmp_path / "results.xml"
    path.write_text(textwrap.dedent(body))
    return path


# CASE RESULTS
def test_failed_and_missing_cases_count(tmp_path):
    path = results(tmp_path, """\
        <testsuites><testsuite>
          <testcase classname="test_waimea_ctrl" name="lock_a"/>
          <testcase classname="test_waimea_ctrl" name="lock_b"><failure message="no lock"/></testcase>
        </testsuite></testsuites>""")
    assert logic.read_results(path, EXPECTED) == ["lock_b", "error_c"]


def test_error_counts_as_failure_in_either_order(tmp_path):
    path = results(tmp_path, """\
        <testsuites><testsuite>
          <testcase name="error_c"><error message="crash"/></testcase>
          <testcase name="lock_b"/>
          <testcase name="lock_a"/>
        </testsuite></testsuites>""")
    assert logic.read_results(path, EXPECTED) == ["error_c"]
    assert logic.read_results(path, list(reversed(EXPECTED))) == ["error_c"]


def test_all_passing(tmp_path):
    path = results(tmp_path, "<testsuites>" + "".join(f'<testcase name="{name}"/>' for name in EXPECTED)
                   + "</testsuites>")
    assert logic.read_results(path, EXPECTED) == []


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError, match="was not written"):
        logic.read_results(tmp_path / "results.xml", EXPECTED)


def test_garbled_results_fail(tmp_path):
    with pytest.raises(BenchError, match="not readable"):
        logic.read_results(results(tmp_path, "<testsuites><testcase name="), EXPECTED)


def test_unknown_case_fails(tmp_path):
    path = results(tmp_path, '<testsuites><testcase name="lock_z"/></testsuites>')
    with pytest.raises(BenchError, match="lock_z"):
        logic.read_results(path, EXPECTED)


# RESET FIGURE
def test_reset_figure_read():
    assert logic.read_reset("samples = 409\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("text", ["samples = 409\n", "reset_unknowns = x\n", ""])
def test_reset_figure_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic.read_reset(text)


# CASES AND DATA
def test_bench_holds_the_required_cases():
    names = logic.case_names()
    for name in ("lock_tt_230", "lock_ff_240", "no_band_reaches", "end_inner_neighbour_rising", "slip_relock",
                 "stuck_at_rail", "asynchronous_fast", "same_frequency_random_phase", "trim_weakest_gain",
                 "registers"):
        assert name in names
    assert len(names) == len(set(names))


def test_module_without_cases_fails(tmp_path):
    module = tmp_path / "test_empty.py"
    module.write_text("import cocotb\n\n\nasync def helper(dut):\n    pass\n")
    with pytest.raises(BenchError, match="no cocotb test"):
        logic.case_names(module)


def test_missing_plant_data_is_listed(tmp_path):
    (tmp_path / "plant_tt.json").write_text("{}")
    with pytest.raises(BenchError) as error:
        logic.plant_files(tmp_path)
    assert "plant_ss.json" in str(error.value) and "plant_ff.json" in str(error.value)
    assert "plant_tt.json" not in str(error.value)


def test_missing_plant_data_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert logic.main(["--plant", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"failures = {len(logic.case_names())}" in captured.out
    assert "plant_tt.json" in captured.err


# RESET TEST
def test_reset_test_counts_an_unreset_output(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.RTL, rtl)
    top = rtl / "waimea_ctrl.sv"
    text = top.read_text()
    assert "      error <= 1'b0;\n" in text
    top.write_text(text.replace("      error <= 1'b0;\n", "", 1))
    assert logic.run_reset(tmp_path) == 0
    assert logic.run_reset(tmp_path, rtl) == 1


def test_one_case_runs_on_the_committed_plant_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--case", "registers"]) == 0
    output = capsys.readouterr().out
    assert "case registers: pass" in output
    assert "failures = 0" in output and "reset_unknowns = 0" in output
    case_cpu = float(re.search(r"^cpu_registers_s = ([0-9.]+)$", output, re.MULTILINE).group(1))
    total = float(re.search(r"^cpu_s = ([0-9.]+)$", output, re.MULTILINE).group(1))
    assert 0 < case_cpu < total


# CASE CPU
def test_case_cpu_read(tmp_path):
    (tmp_path / "cpu.txt").write_text("12.345\n")
    assert logic.read_cpu(tmp_path / "cpu.txt") == 12.345


@pytest.mark.parametrize("text", ["", "twelve\n", "nan\n", "-1.0\n"])
def test_case_cpu_garbled_fails(tmp_path, text):
    (tmp_path / "cpu.txt").write_text(text)
    with pytest.raises(BenchError, match="no CPU time"):
        logic.read_cpu(tmp_path / "cpu.txt")


def test_case_cpu_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="was not written"):
        logic.read_cpu(tmp_path / "cpu.txt")


def test_harness_writes_its_process_cpu(tmp_path):
    script = textwrap.dedent(f"""\
        import resource, sys, time
        sys.path.insert(0, {str(logic.TB)!r})
        sys.path.insert(0, {str(logic.ROOT)!r})
        import harness
        start = time.process_time()
        while time.process_time() - start < 0.5:
            pass
        usage = resource.getrusage(resource.RUSAGE_SELF)
        print(usage.ru_utime + usage.ru_stime)
        """)
    path = tmp_path / "cpu.txt"
    run = subprocess.run([sys.executable, "-c", script], env={**os.environ, logic.CPU_VARIABLE: str(path)},
                         capture_output=True, text=True, check=True)
    before_exit = float(run.stdout)
    assert before_exit >= 0.5
    assert before_exit <= logic.read_cpu(path) < before_exit + 0.1


# CASE QUEUE
QUEUED = ["first", "second", "third", "fourth"]


def test_queue_runs_every_case_without_first_failure():
    ran = []

    def run(name):
        ran.append(name)
        return [name] if name in ("second", "fourth") else []

    failed, skipped = logic.run_queue(QUEUED, 1, run)
    assert ran == QUEUED
    assert failed == ["second", "fourth"]
    assert skipped == []


def test_queue_stops_at_first_failure():
    ran = []

    def run(name):
        ran.append(name)
        return [name] if name == "second" else []

    failed, skipped = logic.run_queue(QUEUED, 1, run, first_failure=True)
    assert ran == ["first", "second"]
    assert failed == ["second"]
    assert skipped == ["third", "fourth"]


def test_queue_keeps_case_order_over_jobs():
    failed, skipped = logic.run_queue(list(reversed(QUEUED)), 3, lambda name: [name] if name != "third" else [])
    assert failed == ["fourth", "second", "first"]
    assert skipped == []


def test_queue_fails_on_an_unread_case():
    def run(name):
        if name == "third":
            raise BenchError("results.xml was not written")
        return []

    with pytest.raises(BenchError, match="third"):
        logic.run_queue(QUEUED, 2, run)


# LISTED MISSES
def test_queue_runs_on_past_a_listed_miss_and_stops_at_the_next_failure():
    ran = []

    def run(name):
        ran.append(name)
        return [name] if name in ("second", "third") else []

    failed, skipped = logic.run_queue(QUEUED, 1, run, first_failure=True, listed={"second": "known"})
    assert ran == ["first", "second", "third"] and failed == ["second", "third"] and skipped == ["fourth"]
    ran.clear()
    failed, skipped = logic.run_queue(QUEUED, 1, run, first_failure=True, listed={"third": "known"})
    assert ran == ["first", "second"] and failed == ["second"] and skipped == ["third", "fourth"]


def test_verdicts_count_a_listed_miss_apart():
    lines, failures, misses = logic.verdicts(QUEUED, ["second", "third"], ["fourth"], {"third": "counts"})
    assert lines == ["case first: pass", "case second: FAIL", "case third: FAIL, a listed miss: counts",
                     "case fourth: FAIL, not run since the bench stopped at its first failure"]
    assert (failures, misses) == (2, 1)


def test_listed_case_that_passes_counts_as_a_failure():
    lines, failures, misses = logic.verdicts(QUEUED, [], [], {"first": "counts"})
    assert lines[0] == "case first: pass, but it is listed as a miss in misses"
    assert (failures, misses) == (1, 0)


def test_committed_list_names_cases_of_the_bench():
    listed = logic.listed_misses(logic.case_names())
    assert set(listed) <= set(logic.case_names())
    assert all(reason for reason in listed.values())


@pytest.mark.parametrize("text, message", [("first\n", "no reason"), ("first a\nfirst b\n", "twice"),
                                           ("fifth gone\n", "does not hold")])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "misses"
    path.write_text("# case  reason\n" + text)
    with pytest.raises(BenchError, match=message):
        logic.listed_misses(QUEUED, path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.listed_misses(QUEUED, tmp_path / "misses")
