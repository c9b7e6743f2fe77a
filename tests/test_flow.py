"""Tests of apamir.flow: the flow's reports and a finished run."""

import shutil
from pathlib import Path

import pytest

from apamir import flow
from test_ctrl_equiv import kit

CASES = Path(__file__).parent / "cases" / "flow"
TAIL = Path("ihp-sg13g2", "apamir_ctrl", "base")
SDC = "current_design apamir_ctrl\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def case(name):
    return (CASES / name).read_text()


def report(**slacks):
    """A report with the given slacks (slow_max=...), the case's otherwise."""
    lines = []
    for line in case("apamir_ctrl_flow.rpt").splitlines():
        fields = line.split()
        key = f"{fields[1]}_{fields[2]}" if fields and fields[0] == "worst_slack" else None
        lines.append(f"worst_slack {fields[1]} {fields[2]} {slacks[key]}" if key in slacks else line)
    return "\n".join(lines) + "\n"


# REPORT

def test_report_slacks_and_counts():
    slacks, counts = flow.read_report(case("apamir_ctrl_flow.rpt"))
    assert slacks == {("slow", "max"): 0.098, ("slow", "min"): 0.8966,
                      ("fast", "max"): 0.3094, ("fast", "min"): 0.1192}
    assert counts == {"unrouted_nets": 0, "unconstrained_outputs": 0, "untimed_switches": 0}


@pytest.mark.parametrize("worst", ["slow_max", "slow_min", "fast_max", "fast_min"])
def test_worst_slack_is_the_least_wherever_it_lies(worst):
    slacks, _ = flow.read_report(report(**{worst: "-0.0300"}))
    assert min(slacks.values()) == -0.03
    assert sorted(slacks.values())[1] > 0


def test_no_constrained_path_is_not_a_slack():
    with pytest.raises(flow.FlowError, match="no constrained min path at the fast corner"):
        flow.read_report(report(fast_min="1000000015047466219876688855040.0000"))


@pytest.mark.parametrize("text, message", [
    ("", "no slack for slow max"),
    (case("apamir_ctrl_flow.rpt").replace("worst_slack fast min 0.1192\n", ""), "no slack for fast min"),
    (case("apamir_ctrl_flow.rpt").replace("0.8966", "0.89x6"), "not a number"),
    (case("apamir_ctrl_flow.rpt").replace("slow min", "typ min"), "unknown corner"),
    (case("apamir_ctrl_flow.rpt").replace("unrouted_nets 0\n", ""), "no unrouted_nets"),
    (case("apamir_ctrl_flow.rpt").replace("untimed_switches 0\n", ""), "no untimed_switches"),
    (case("apamir_ctrl_flow.rpt").replace("unrouted_nets 0", "unrouted nets: 0"), "not understood"),
    (case("apamir_ctrl_flow.rpt") .replace("worst_slack fast max 0.3094\n", "worst_slack fast max 0.3094\n" * 2),
     "given twice"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_report(text)


# ROUTING

def test_router_count_is_the_last_iteration():
    assert flow.router_violations(case("5_2_route.log"), "") == 0


def test_router_violations_listed_in_its_report():
    log = case("5_2_route.log").replace("violations = 0.", "violations = 2.")
    assert flow.router_violations(log, case("5_route_drc_two.rpt")) == 2


@pytest.mark.parametrize("log, drc, message", [
    (case("5_2_route.log"), case("5_route_drc_two.rpt"), "lists 2"),
    ("[INFO DRT-0198] Complete detail routing.\n", "", "no count"),
])
def test_router_mismatch_or_silence_fails(log, drc, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.router_violations(log, drc)


# DERATE

def test_derate_of_five_percent_passes():
    flow.check_derate(SDC)


@pytest.mark.parametrize("sdc", [
    SDC.replace("0.9500", "0.9000"),
    SDC.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500"),
    SDC.replace("set_timing_derate -late 1.0500\n", ""),
    "current_design apamir_ctrl\n",
])
def test_other_derate_fails(sdc):
    with pytest.raises(flow.FlowError, match="derate"):
        flow.check_derate(sdc)


# WHOLE RUN

@pytest.fixture
def run(tmp_path, monkeypatch):
    """A finished run's files in tmp_path/work, with a small kit and the SPICE of its netlist."""
    work = tmp_path / "work"
    files = {
        Path("reports", TAIL, "apamir_ctrl_flow.rpt"): case("apamir_ctrl_flow.rpt"),
        Path("reports", TAIL, "5_route_drc.rpt"): "",
        Path("logs", TAIL, "5_2_route.log"): case("5_2_route.log"),
        Path("results", TAIL, "6_final.sdc"): SDC,
        Path("results", TAIL, "1_2_yosys.v"): case("ctrl_synth.v"),
    }
    for path, text in files.items():
        (work / path).parent.mkdir(parents=True, exist_ok=True)
        (work / path).write_text(text)
    kit(tmp_path, monkeypatch)
    monkeypatch.setattr(flow, "CONTROL_SPICE", CASES / "ctrl.spice")
    return work


def test_whole_run_figures(run):
    slack, violations, _ = flow.figures(run)
    assert (slack, violations) == (0.098, 0)


def test_unrouted_nets_add_to_the_violations(run):
    path = run / "reports" / TAIL / "apamir_ctrl_flow.rpt"
    path.write_text(path.read_text().replace("unrouted_nets 0", "unrouted_nets 3"))
    (run / "logs" / TAIL / "5_2_route.log").write_text(case("5_2_route.log").replace("violations = 0.", "violations = 2."))
    shutil.copy(CASES / "5_route_drc_two.rpt", run / "reports" / TAIL / "5_route_drc.rpt")
    assert flow.figures(run)[1] == 5


def test_unconstrained_output_fails(run):
    path = run / "reports" / TAIL / "apamir_ctrl_flow.rpt"
    path.write_text(path.read_text().replace("unconstrained_outputs 0", "unconstrained_outputs 2"))
    with pytest.raises(flow.FlowError, match="2 outputs have no constrained path"):
        flow.figures(run)


def test_switch_off_the_delayed_path_fails(run):
    path = run / "reports" / TAIL / "apamir_ctrl_flow.rpt"
    path.write_text(path.read_text().replace("untimed_switches 0", "untimed_switches 1"))
    with pytest.raises(flow.FlowError, match="1 switch controls are not reached through the delay cells"):
        flow.figures(run)


@pytest.mark.parametrize("missing", [
    Path("reports", TAIL, "apamir_ctrl_flow.rpt"),
    Path("reports", TAIL, "5_route_drc.rpt"),
    Path("logs", TAIL, "5_2_route.log"),
    Path("results", TAIL, "6_final.sdc"),
    Path("results", TAIL, "1_2_yosys.v"),
])
def test_missing_file_fails(run, missing):
    (run / missing).unlink()
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.figures(run)


def test_spice_of_other_logic_fails(run, tmp_path, monkeypatch):
    spice = tmp_path / "other.spice"
    spice.write_text(case("ctrl.spice").replace("XENB ENB ON", "XENB ENB EN"))
    monkeypatch.setattr(flow, "CONTROL_SPICE", spice)
    with pytest.raises(flow.FlowError, match="not proven for ENB"):
        flow.figures(run)


def test_main_prints_figures_and_exits_one_on_failure(run, capsys):
    assert flow.main(["--work", str(run), "--read"]) == 0
    out = capsys.readouterr().out
    assert "slack_ns = 0.0980\n" in out and "violations = 0\n" in out
    (run / "results" / TAIL / "6_final.sdc").write_text("current_design apamir_ctrl\n")
    assert flow.main(["--work", str(run), "--read"]) == 1
    captured = capsys.readouterr()
    assert "slack_ns" not in captured.out and "derate" in captured.err


def test_stopped_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "flow" / "flow.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho synthesis stopped\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(flow.FlowError, match="status 3"):
        flow.run_flow(tmp_path / "work")
