"""Tests of the flow bench's report reading."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# signoff reads every line of this form as a figure
FIGURE_LINE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?[A-Za-z_]\w*\s*=")


def read_case(name):
    return run_flow.read_report(CASES / name, name)


# Missing reports

def test_missing_report_fails():
    with pytest.raises(FlowError, match="route DRC report missing"):
        run_flow.read_report(CASES / "flow_absent.rpt", "route DRC report")


# Route DRC

def test_clean_route_report_reads_zero():
    assert read_case("flow_route_drc_clean.rpt") == ""
    assert run_flow.parse_route_drc(read_case("flow_route_drc_clean.rpt")) == 0


def test_failing_route_report_counts_violations():
    assert run_flow.parse_route_drc(read_case("flow_route_drc_failing.rpt")) == 12


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="line 6 unparsed"):
        run_flow.parse_route_drc(read_case("flow_route_drc_garbled.rpt"))


def test_unfinished_route_record_fails():
    text = "violation type: Metal Spacing\n\tsrcs: net:a\n"
    with pytest.raises(FlowError, match="ends inside a violation"):
        run_flow.parse_route_drc(text)


def test_route_report_with_spaces_reads():
    text = ("  violation type: Short\n    srcs: net:a net:b \n"
            "    bbox = ( 1.5, 2 ) - ( 3.25, 4 ) on Layer Metal2\n")
    assert run_flow.parse_route_drc(text) == 1


# Flow metrics

def test_route_metrics_read():
    metrics = run_flow.parse_metrics(read_case("flow_route_metrics.json"), run_flow.ROUTE_METRICS, "route")
    assert metrics == dict.fromkeys(run_flow.ROUTE_METRICS, 0)


def test_final_metrics_read():
    metrics = run_flow.parse_metrics(read_case("flow_final_metrics.json"), run_flow.FINISH_METRICS, "final")
    assert metrics == dict.fromkeys(run_flow.FINISH_METRICS, 0)


def test_missing_metric_fails():
    with pytest.raises(FlowError, match="lacks finish__timing__drv__max_slew"):
        run_flow.parse_metrics(read_case("flow_route_metrics.json"), run_flow.FINISH_METRICS, "route")


@pytest.mark.parametrize("text", ['{"a": "0"}', '{"a": 1.5}', '{"a": -1}', '{"a": true}', "{'a': 0"])
def test_odd_metric_fails(text):
    with pytest.raises(FlowError):
        run_flow.parse_metrics(text, ("a",), "metrics")


# KLayout DRC

def test_clean_klayout_report_reads_zero():
    rules = run_flow.parse_klayout_drc(read_case("flow_drc_clean.lyrdb"))
    assert len(rules) > 40
    assert sum(rules.values()) == 0
    assert "M2.b" in rules


def test_density_rules_count_when_checked():
    rules = run_flow.parse_klayout_drc(read_case("flow_drc_density.lyrdb"))
    assert sum(rules.values()) == 15
    assert rules["M1.j/k"] == 1


def test_klayout_report_of_another_cell_fails():
    with pytest.raises(FlowError, match="not of other"):
        run_flow.parse_klayout_drc(read_case("flow_drc_clean.lyrdb"), top="other")


def test_truncated_klayout_report_fails():
    text = read_case("flow_drc_density.lyrdb")
    with pytest.raises(FlowError, match="unreadable"):
        run_flow.parse_klayout_drc(text[:len(text) // 2])


# Timing

def test_clean_timing_log_reads():
    figures = run_flow.parse_timing_log(read_case("flow_timing_ok.log"))
    assert figures == {"setup": 19.8492, "hold": 0.1058, "bare_drivers": 0, "findings": [], "electrical": 0}


def test_failing_timing_log_reads_negative_slack():
    figures = run_flow.parse_timing_log(read_case("flow_timing_failing.log"))
    assert figures["setup"] == pytest.approx(-0.1682)
    assert figures["hold"] == pytest.approx(-1.6774)
    assert figures["electrical"] == 38
    assert figures["findings"][0].startswith("Warning: There is 1 input port missing")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="worst slack min unparsed"):
        run_flow.parse_timing_log(read_case("flow_timing_garbled.log"))


def test_missing_slack_fails():
    text = read_case("flow_timing_ok.log").replace("worst slack max", "worst slack")
    with pytest.raises(FlowError, match="worst slack max missing"):
        run_flow.parse_timing_log(text)


def test_unbounded_slack_fails():
    text = read_case("flow_timing_ok.log").replace("worst slack min 0.1058", "worst slack min INF")
    with pytest.raises(FlowError, match="unparsed"):
        run_flow.parse_timing_log(text)


def test_lost_section_fails():
    text = read_case("flow_timing_ok.log").replace("electrical end\n", "")
    with pytest.raises(FlowError, match="electrical section missing"):
        run_flow.parse_timing_log(text)


def test_spef_warning_fails():
    text = read_case("flow_timing_ok.log") + "Warning: 6_final.spef line 12, net x not found.\n"
    with pytest.raises(FlowError, match="parasitics not read cleanly"):
        run_flow.parse_timing_log(text)


def test_sta_error_fails():
    text = read_case("flow_timing_ok.log") + "Error: timing.tcl, 4 cannot open 'x.spef'.\n"
    with pytest.raises(FlowError):
        run_flow.parse_timing_log(text)


def test_derates_read_from_written_constraints():
    assert run_flow.parse_derates(read_case("flow_timing_read.sdc")) == run_flow.DERATES


def test_derates_by_kind():
    text = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9000\n"
            "set_timing_derate -late 1.0500\n")
    derates = run_flow.parse_derates(text)
    assert derates[("early", "net")] == 0.9
    assert derates != run_flow.DERATES
    assert run_flow.parse_derates("") == {}


# Power

def test_clean_power_log_reads():
    figures = run_flow.parse_power_log(read_case("flow_power_ok.log"))
    assert figures == {"total_w": pytest.approx(8.426514e-07), "annotated": 199, "unannotated": 0}


def test_garbled_power_total_fails():
    with pytest.raises(FlowError, match="total power unparsed"):
        run_flow.parse_power_log(read_case("flow_power_garbled.log"))


def test_power_without_activity_fails():
    text = read_case("flow_power_ok.log").replace("Annotated 199 pin activities.", "")
    with pytest.raises(FlowError, match="activity annotation missing"):
        run_flow.parse_power_log(text)


def test_vcd_period_warning_fails():
    text = ("Warning: clock clk vcd period 2.000 differs from SDC clock period 1000.000\n"
            + read_case("flow_power_ok.log"))
    with pytest.raises(FlowError, match="not read cleanly"):
        run_flow.parse_power_log(text)


# Runs and output

def test_failing_tool_fails_with_its_log(tmp_path):
    with pytest.raises(FlowError, match="exited with code 3"):
        run_flow.run_logged(["sh", "-c", "echo half done; exit 3"], tmp_path / "tool.log", None, cwd=tmp_path)
    assert (tmp_path / "tool.log").read_text() == "half done\n"


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setattr(run_flow.shutil, "which", lambda tool: None if tool == "klayout" else "/bin/" + tool)
    assert run_flow.main() == 1
    output = capsys.readouterr().out
    assert "not on PATH: klayout" in output
    assert not any(FIGURE_LINE.match(line) for line in output.splitlines())


def test_progress_lines_are_not_figures(capsys):
    log = ["Running floorplan.tcl, stage 2_1_floorplan",
           "Elapsed time: 0:00.51[h:]min:sec. CPU time: user 0.34 sys 0.13 (97%). Peak memory: 119716KB.",
           "/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth.tcl /w/logs/1_2_yosys.log",
           "[INFO DRT-0199]   Number of violations = 0."]
    for line in log:
        run_flow.flow_progress(line)
    output = capsys.readouterr().out.splitlines()
    assert output == ["  step 2_1_floorplan", "    done in 0:00.51", "  step 1_2_yosys"]
    assert not any(FIGURE_LINE.match(line) for line in output)


def test_missing_route_report_fails_the_count(monkeypatch, tmp_path):
    monkeypatch.setattr(run_flow, "WORK", tmp_path / "flow")
    logs = run_flow.flow_paths()["logs"]
    logs.mkdir(parents=True)
    for case, name in (("flow_route_metrics.json", "5_2_route.json"), ("flow_final_metrics.json", "6_report.json")):
        (logs / name).write_text(read_case(case))
    with pytest.raises(FlowError, match="route DRC report missing"):
        run_flow.count_violations(tmp_path, None, {})


def test_failed_flow_prints_no_figures(monkeypatch, tmp_path, capsys):
    def broken_flow(run_dir, environment):
        raise FlowError("make exited with code 2, see make.log")

    monkeypatch.setattr(run_flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(run_flow, "run_orfs", broken_flow)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run_flow.main() == 1
    output = capsys.readouterr().out
    assert "flow bench failed: make exited with code 2" in output
    assert not any(FIGURE_LINE.match(line) for line in output.splitlines())
