import hashlib
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from waimea import datasheet
from waimea.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = Path("tests/cases/datasheet/config.toml")
COMMIT = "7331e2bc6ee3973805507b3517e23f355569256a"


def case(name):
    return (CASES / name).read_text()


def case_rows():
    config = datasheet.load_config(CONFIG)
    table = datasheet.parse_table(case("table.md"))
    values = datasheet.parse_values(case("values.csv"))
    report = datasheet.parse_report(case("report.json"))
    return config, table, values, report


# TABLE.MD

def test_table_rows_in_order():
    rows = datasheet.parse_table(case("table.md"))
    assert [row["worst"] for row in rows] == [3.438, 3.9961, 52.089, None, 132.9, 154.56]
    assert [row["where"] for row in rows] == ["ff", "ff", "ss", "", "ff", "ss"]
    assert [row["outcome"] for row in rows] == ["met", "met", "met", "not measured", "missed", "met"]
    assert [row["stretch"] for row in rows] == [False, False, False, False, True, False]
    assert rows[2]["limit"] == "at least 47, at most 53" and rows[2]["unit"] == "%"


@pytest.mark.parametrize("old, new", [
    ("| Row | Limit |", "| Name | Limit |"),
    ("| ff | 3.3899 | 3.438 |", "| ff | 3.3899 |"),
    ("| 3.438 | GHz |", "| 3.43x | GHz |"),
    ("met on the schematic |\n| duty", "passed |\n| duty"),
    ("|  | ps |  |", "| 1.2 | ps |  |"),
    ("|---|---|", "| x |---|"),
])
def test_garbled_table_fails(old, new):
    text = case("table.md")
    assert old in text
    with pytest.raises(DatasheetError):
        datasheet.parse_table(text.replace(old, new, 1))


def test_empty_table_fails():
    with pytest.raises(DatasheetError):
        datasheet.parse_table("")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_text(tmp_path / "table.md")


# VALUES.CSV

def test_values_grouped_by_row():
    values = datasheet.parse_values(case("values.csv"))
    assert list(values) == ["range_low", "range_high", "duty_cycle", "lock_time", "pfd_overlap"]
    assert [entry["value"] for entry in values["range_low"]] == [3.4287, 3.3899, 3.438]
    assert values["pfd_overlap"][1] == {"where": "ss", "value": 154.561, "unit": "ps", "netlist": "schematic"}


@pytest.mark.parametrize("text", [
    "row,where,value\nrange_low,tt,3.4\n",
    "row,where,value,unit,netlist\nrange_low,tt,abc,GHz,schematic\n",
    "row,where,value,unit,netlist\nrange_low,tt,3.4,GHz\n",
    "row,where,value,unit,netlist\nrange_low,tt,nan,GHz,schematic\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_values_fail(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_values(text)


# WORST AND BEST

@pytest.mark.parametrize("values, worst, best", [([1.0, 3.0], 1, 0), ([3.0, 1.0], 0, 1)])
def test_worst_of_a_max_row(values, worst, best):
    assert datasheet.worst_index(values, None, 5.0) == worst
    assert datasheet.best_index(values, None, 5.0) == best


@pytest.mark.parametrize("values, worst", [([1.0, 3.0], 0), ([3.0, 1.0], 1)])
def test_worst_of_a_min_row(values, worst):
    assert datasheet.worst_index(values, 0.5, None) == worst


@pytest.mark.parametrize("values, worst", [([52.0, 48.5], 0), ([48.5, 52.0], 1), ([47.5, 52.0], 0)])
def test_worst_of_a_window_is_nearest_either_end(values, worst):
    assert datasheet.worst_index(values, 47.0, 53.0) == worst


def test_worst_of_a_negative_max_row():
    assert datasheet.worst_index([-94.2, -92.2], None, -42.0) == 1


def test_row_without_limits_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst_index([1.0], None, None)


# REPORT.JSON

def test_report_items_and_pending():
    report = datasheet.parse_report(case("report.json"))
    assert report["verdict"] == "OPEN"
    items = report["checks"]["spec"]["items"]
    assert items["jitter"]["pending"] == "the noise estimate is not built yet"
    assert items["range_low"]["status"] == "pass"


@pytest.mark.parametrize("change", [
    lambda report: report.pop("verdict"),
    lambda report: report.update(verdict="MAYBE"),
    lambda report: report["checks"]["spec"].pop("items"),
    lambda report: report["checks"]["spec"]["items"][0].pop("status"),
    lambda report: report.pop("inputs"),
])
def test_report_lacking_a_part_fails(change):
    report = json.loads(case("report.json"))
    change(report)
    with pytest.raises(DatasheetError):
        datasheet.parse_report(json.dumps(report))


def test_truncated_report_fails():
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.parse_report(case("report.json")[:200])


# RUN RECORD

def test_record_round_trip(tmp_path):
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    datasheet.write_record(tmp_path, COMMIT, 0, "2026-12-21T05:27:12Z", "2026-12-21T07:12:19Z")
    record = datasheet.parse_record((tmp_path / datasheet.RECORD).read_text(), (tmp_path / "report.json").read_bytes())
    assert datasheet.run_label(record) == "7331e2b of 2026-12-21"
    record["dirty"] = True
    assert datasheet.run_label(record) == "7331e2b of 2026-12-21 with uncommitted changes"


def test_record_of_another_report_fails(tmp_path):
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    datasheet.write_record(tmp_path, COMMIT, 0, "2026-12-21T05:27:12Z")
    with pytest.raises(DatasheetError, match="another report"):
        datasheet.parse_record((tmp_path / datasheet.RECORD).read_text(), b"{}")


@pytest.mark.parametrize("commit, started", [("7331e2b", "2026-12-21T05:27:12Z"), (COMMIT, "05:27 on 21 Dec")])
def test_bad_record_fails(tmp_path, commit, started):
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    with pytest.raises(DatasheetError):
        datasheet.write_record(tmp_path, commit, 0, started)


def test_record_without_report_fails(tmp_path):
    assert datasheet.main(["record", str(tmp_path), "--commit", COMMIT, "--started", "2026-12-21T05:27:12Z"]) == 1


def test_inputs_are_checked_against_the_commit():
    files = {"circuit/a.sp": b"a", "circuit/b.sp": b"b"}
    inputs = {path: hashlib.sha256(content).hexdigest() for path, content in files.items()}
    inputs["build/layout/x.gds"] = "not in git"
    show = lambda commit, path: files.get(path)
    assert datasheet.check_inputs(inputs, COMMIT, show) == []
    files["circuit/b.sp"] = b"changed"
    assert datasheet.check_inputs(inputs, COMMIT, show) == ["circuit/b.sp"]
    del files["circuit/a.sp"]
    assert datasheet.check_inputs(inputs, COMMIT, show) == ["circuit/a.sp", "circuit/b.sp"]


# VIEWS AND ROWS

def test_views_follow_the_benches():
    config = datasheet.load_config(CONFIG)
    benches, drawn = config["bench"], config["drawn"]
    assert datasheet.view_of("model.bw_mhz", benches, drawn) == "model"
    assert datasheet.view_of("flow.hold_slack_ns", benches, drawn) == "flow"
    assert datasheet.view_of("logic.failures", benches, drawn) == "RTL"
    assert datasheet.view_of("vco.fout_min_ghz", benches, drawn) == "extracted divider"
    for figure in ("model.fout_min_ghz", "model.overlap_steps", "model.kvco_flatness_pct"):
        assert datasheet.view_of(figure, benches, drawn) == "extracted divider"
    assert datasheet.view_of("pump.offset_ps", benches, drawn) == "schematic"
    assert datasheet.view_of("pfd.overlap_ps", benches, drawn) == "schematic"
    for figure in ("loop.phase_pp_ps", "loop.step_error_pct", "loop.gain_ratio"):
        assert datasheet.view_of(figure, benches, drawn) == "fitted stand-ins"
    assert datasheet.view_of("loop.power_mw", benches, drawn) == "extracted divider"
    assert datasheet.view_of("loop.static_gain_error_pct", benches, drawn) == "extracted divider"
    assert datasheet.view_of("tspc.ratio_4g10", {"tspc": {"name": "tspc", "deck": "bench/tspc_div2.sp"}}, drawn) \
        == "extracted divider"
    with pytest.raises(DatasheetError):
        datasheet.view_of("nobench.figure", benches, drawn)


def test_extracted_view_names_each_drawn_block_a_bench_instances():
    cells = ["bias", "vco", "coil", "cml_div2"]
    assert datasheet.extracted_view(cells, ("cml_div2", "vco")) == "extracted divider and VCO core"
    assert datasheet.extracted_view(list(reversed(cells)), ("vco", "cml_div2")) == "extracted divider and VCO core"
    assert datasheet.extracted_view(cells, ("vco",)) == "extracted VCO core"
    assert datasheet.extracted_view(["bias", "pfd"], ("cml_div2", "vco")) == "schematic"
    assert datasheet.extracted_view(cells, ()) == "schematic"


def test_only_cells_with_a_layout_are_drawn():
    assert datasheet.load_config(CONFIG)["drawn"] == ("cml_div2",)
    assert datasheet.load_config(Path("signoff/waimea.toml"))["drawn"] == ("cml_div2", "vco")


def test_deck_cells(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title xdummy cml_div2\nxdivider vdd 0 a b c cml_div2\nxbuffer vdd 0 a b y cml2cmos w=2u\n"
                    "* xcomment cml_div2\n")
    assert datasheet.deck_cells(deck) == {"cml_div2", "cml2cmos"}
    with pytest.raises(DatasheetError):
        datasheet.deck_cells(tmp_path / "missing.sp")


def test_rows_joined_and_judged():
    rows = datasheet.specification_rows(*case_rows())
    by_name = {row["name"]: row for row in rows}
    assert [row["name"] for row in rows] == ["range_low", "range_high", "duty_cycle", "jitter", "lock_time",
                                             "pfd_overlap"]
    assert by_name["range_low"]["view"] == "extracted divider"
    assert (by_name["range_low"]["best"], by_name["range_low"]["best_where"]) == (3.3899, "ss")
    assert (by_name["range_high"]["best"], by_name["range_high"]["best_where"]) == (4.1002, "ss")
    assert (by_name["duty_cycle"]["best"], by_name["duty_cycle"]["best_where"]) == (50.325, "ff")
    assert by_name["jitter"]["pending"] == "the noise estimate is not built yet"
    assert datasheet.row_status(by_name["jitter"]) == "not met, pending: the noise estimate is not built yet"
    assert datasheet.row_status(by_name["lock_time"]) == "not met, stretch"
    assert datasheet.row_status(by_name["pfd_overlap"]) == "met"


def test_worst_that_values_do_not_give_fails():
    config, table, values, report = case_rows()
    values["pfd_overlap"][1]["value"] = 150.0
    with pytest.raises(DatasheetError, match="pfd_overlap"):
        datasheet.specification_rows(config, table, values, report)


def test_row_of_another_configuration_fails():
    config, table, values, report = case_rows()
    table[0]["about"] = "highest output frequency"
    with pytest.raises(DatasheetError, match="not row range_low"):
        datasheet.specification_rows(config, table, values, report)


def test_report_against_table_fails():
    config, table, values, report = case_rows()
    report["checks"]["spec"]["items"]["pfd_overlap"]["status"] = "fail"
    with pytest.raises(DatasheetError, match="pfd_overlap"):
        datasheet.specification_rows(config, table, values, report)


def test_failures_outside_the_rows_are_listed():
    report = datasheet.parse_report(case("report.json"))
    report["checks"]["spec"]["items"]["pending/x"] = {"name": "pending/x", "status": "fail", "text": "remove the row"}
    failures = datasheet.other_failures(report, {"range_low", "duty_cycle", "jitter", "pfd_overlap"})
    assert failures == ["Check spec, item pending/x failed: remove the row."]


# VCO TUNING

def vco_folder(tmp_path):
    """The vco case as a bench folder, whose log signoff names command.log."""
    folder = tmp_path / "vco"
    shutil.copytree(CASES / "vco", folder)
    shutil.copy(CASES / "vco_bench_output.txt", folder / "command.log")
    return folder


def test_tuning_curves_at_the_output(tmp_path):
    levels, table = datasheet.tuning_curves(vco_folder(tmp_path))
    assert list(levels) == [0.35, 0.575, 0.8]
    assert table.shape == (3, 3)
    assert table[0, 2] == pytest.approx(4.005)
    assert table[2, 0] == pytest.approx(3.85)


@pytest.mark.parametrize("old, new", [
    ("band  1:", "band  3:"),
    ("7.8600 7.9000 GHz", "7.9000 GHz"),
    ("band  0: 7.9000", "band  0: 7.9x00"),
    ("band  2: 7.7000 7.7400 7.8200 GHz at the VCO, 1.186 V peak on the varactor\n",
     "band  1: 7.7000 7.7400 7.8200 GHz at the VCO, 1.186 V peak on the varactor\n"),
])
def test_garbled_tuning_log_fails(old, new):
    text = case("vco_bench_output.txt")
    assert old in text
    with pytest.raises(DatasheetError):
        datasheet.parse_tuning_log(text.replace(old, new))


def test_tuning_log_without_bands_fails():
    with pytest.raises(DatasheetError):
        datasheet.parse_tuning_log("fout_min_ghz = 3.85\n")


def test_levels_that_do_not_fit_the_log_fail(tmp_path):
    shutil.copy(CASES / "vco_bench_output.txt", tmp_path / "command.log")
    deck = case("vco/tuning_0.sp").replace(" 8.05000e-09 0.57500 1.04000e-08 0.57500", "")
    (tmp_path / "tuning_0.sp").write_text(deck)
    with pytest.raises(DatasheetError, match="control levels"):
        datasheet.tuning_curves(tmp_path)


def test_missing_tuning_deck_fails(tmp_path):
    shutil.copy(CASES / "vco_bench_output.txt", tmp_path / "command.log")
    with pytest.raises(DatasheetError, match="no tuning deck"):
        datasheet.tuning_curves(tmp_path)


# LOCK TRANSIENT

def clock(time, period, delay, vdd, edge=20e-12):
    phase = (time - delay + edge / 2) % period
    return vdd * (np.clip(phase / edge, 0.0, 1.0) - np.clip((phase - period / 2) / edge, 0.0, 1.0))


def settling_file(path, lag, vdd=1.2, cycles=12):
    period = 1 / 235e6
    time = np.arange(0.0, cycles * period, 2e-12)
    columns = [time, clock(time, period, 1e-9, vdd), clock(time, period, 1e-9 + lag, vdd),
               np.full(time.size, 0.56), np.full(time.size, -2e-2), np.full(time.size, 0.56),
               np.full(time.size, 0.56)]
    header = "time v(ref) v(fb) v(vctrl) i(vsup) v(cp_out) v(xlpf.zero)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


@pytest.mark.parametrize("lag", [40e-12, -40e-12])
def test_lock_trace_gives_the_feedback_lag(tmp_path, lag):
    settling_file(tmp_path / "settling.txt", lag)
    edges, offsets = datasheet.lock_trace(datasheet.read_settling(tmp_path / "settling.txt"), 1.2)
    assert edges.size == 12
    assert edges[0] == pytest.approx(1e-9, abs=1e-12)
    assert offsets == pytest.approx(np.full(12, lag), abs=1e-12)


def test_lock_trace_uses_the_corner_supply(tmp_path):
    settling_file(tmp_path / "settling.txt", 40e-12, vdd=1.14)
    _, offsets = datasheet.lock_trace(datasheet.read_settling(tmp_path / "settling.txt"), 1.14)
    assert offsets == pytest.approx(np.full(12, 40e-12), abs=1e-12)


def test_missing_settling_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_settling(tmp_path / "settling.txt")


def test_garbled_settling_run_fails(tmp_path):
    settling_file(tmp_path / "settling.txt", 40e-12)
    lines = (tmp_path / "settling.txt").read_text().splitlines()
    lines[50] = lines[50].rsplit(" ", 1)[0]
    (tmp_path / "settling.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_settling(tmp_path / "settling.txt")


def test_unlocked_run_fails(tmp_path):
    settling_file(tmp_path / "settling.txt", 40e-12)
    columns = datasheet.read_settling(tmp_path / "settling.txt")
    columns["fb"] = np.zeros(columns["time"].size)
    with pytest.raises(DatasheetError, match="settling run"):
        datasheet.lock_trace(columns, 1.2)


# PINS AND PORTS

NETLIST = ".subckt waimea_pll vdd vss ref_in\n+ clk_0 clk\nxbias vdd vss bias\n.ends waimea_pll\n"


def test_ports_with_a_continuation_line():
    assert datasheet.subcircuit_ports(NETLIST, "waimea_pll") == ["vdd", "vss", "ref_in", "clk_0", "clk"]


def test_pins_must_list_every_port_in_order():
    table = "pin,direction,meaning\nvdd,supply,1.2 V\nvss,ground,ground\nref_in,in,reference\nclk_0,out,phase\n"
    with pytest.raises(DatasheetError, match="clk"):
        datasheet.pins(NETLIST, table)
    assert len(datasheet.pins(NETLIST, table + "clk,out,clock\n")) == 5


def test_project_pins_match_the_top_level():
    root = datasheet.ROOT
    rows = datasheet.pins((root / datasheet.TOP).read_text(), (root / datasheet.PINS).read_text())
    assert rows[0][0] == "vdd" and rows[-1][0] == "fb_clk"


def test_logic_ports_from_the_note():
    rows = datasheet.logic_ports((datasheet.ROOT / datasheet.LOGIC_NOTE).read_text())
    assert rows[0] == ["Port", "Dir", "Width", "Meaning"]
    assert ["band", "out", "4", "VCO band"] in rows


def test_note_without_ports_fails():
    with pytest.raises(DatasheetError, match="Ports"):
        datasheet.logic_ports("Control logic\n=============\n\nNo table here.\n")


def test_changes_table_is_complete():
    rows = datasheet.read_csv((datasheet.ROOT / datasheet.CHANGES).read_text(), datasheet.CHANGES_HEADER, "changes")
    assert any("128/129" in row[1] for row in rows)
    with pytest.raises(DatasheetError):
        datasheet.read_csv("section,original\nx,y\n", datasheet.CHANGES_HEADER, "changes")


# WHOLE BUILD

def project(tmp_path):
    """A project with the case run, the repository's pins and notes, and no phase noise plot."""
    root = tmp_path / "project"
    run = root / datasheet.RUN / "spec"
    (run / "loop" / "tt").mkdir(parents=True)
    shutil.copytree(vco_folder(tmp_path), run / "model" / "tt")
    for name in ("table.md", "values.csv"):
        shutil.copy(CASES / name, run / name)
    shutil.copy(CASES / "report.json", root / datasheet.RUN / "report.json")
    (root / "signoff").mkdir()
    shutil.copy(CASES / "config.toml", root / datasheet.CONFIG)
    (root / CONFIG.parent).mkdir(parents=True)
    shutil.copy(CASES / "limits.toml", root / CONFIG.parent / "limits.toml")
    for path in (datasheet.PINS, datasheet.CHANGES, datasheet.LOGIC_NOTE, datasheet.TOP, *datasheet.LAYOUT_PLOTS.values(),
                 Path("bench/pfd.sp"), datasheet.PENDING):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(datasheet.ROOT / path, root / path)
    settling_file(run / "loop" / "tt" / "settling.txt", 40e-12)
    datasheet.write_record(root / datasheet.RUN, COMMIT, 1, "2026-12-21T05:27:12Z", "2026-12-21T07:12:19Z")
    return root


def test_build_without_phase_noise_says_so_and_fails(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    assert datasheet.build(root) == [datasheet.PHASE_NOISE_PLOT]
    text = (root / datasheet.OUTPUT).read_text()
    assert text.splitlines()[2].startswith("This file is generated by `make datasheet`")
    assert "7331e2b of 2026-12-21 with uncommitted changes" in text
    assert "doc/phase_noise.png, which is drawn from the model's noise estimate, was missing" in text
    assert "not met, pending: the noise estimate is not built yet" in text
    assert "No run of signoff/cml_div2.toml was found" in text
    assert "No run of signoff/vco.toml was found" in text
    assert "![Layout of the VCO core](vco_layout.png)" in text
    for plot in (datasheet.TUNING_PLOT, datasheet.LOCK_PLOT):
        assert 0 < (root / plot).stat().st_size < datasheet.PLOT_BYTES
    monkeypatch.setattr(datasheet, "ROOT", root)
    assert datasheet.main(["build"]) == 1
    assert "doc/phase_noise.png is missing" in capsys.readouterr().err


def test_build_with_phase_noise_passes(tmp_path):
    root = project(tmp_path)
    shutil.copy(root / datasheet.LAYOUT_PLOTS["cml_div2"], root / datasheet.PHASE_NOISE_PLOT)
    assert datasheet.build(root) == []
    assert "![Phase noise by source](phase_noise.png)" in (root / datasheet.OUTPUT).read_text()


def test_build_without_run_record_fails(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    (root / datasheet.RUN / datasheet.RECORD).unlink()
    monkeypatch.setattr(datasheet, "ROOT", root)
    assert datasheet.main(["build"]) == 1
    assert "run_record.json is missing" in capsys.readouterr().err


def test_build_without_settling_run_fails(tmp_path):
    root = project(tmp_path)
    (root / datasheet.RUN / "spec" / "loop" / "tt" / "settling.txt").unlink()
    with pytest.raises(DatasheetError, match="settling.txt is missing"):
        datasheet.build(root)


def test_project_items_of_the_pending_list():
    text = ("waimea:spec:jitter  not built\n\nduty_mismatch_ss  53.8 % at ss\n"
            "crossing_top  4.21 GHz not run\n")
    assert datasheet.project_items(text, "pending") == [("duty_mismatch_ss", "53.8 % at ss"),
                                                        ("crossing_top", "4.21 GHz not run")]
    assert datasheet.project_items("", "pending") == []
    with pytest.raises(DatasheetError):
        datasheet.project_items("duty_mismatch_ss\n", "pending")



def test_build_without_the_core_layout_plot_fails(tmp_path):
    root = project(tmp_path)
    (root / datasheet.LAYOUT_PLOTS["vco"]).unlink()
    with pytest.raises(DatasheetError, match="vco_layout.png is missing"):
        datasheet.build(root)
