import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_route_counts_drc_and_antenna():
    assert flow.route_violations(CASES / "flow_route_four.json") == 4
    assert flow.route_violations(CASES / "flow_route_clean.json") == 0


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_garbled.json", "flow_route_missing.json"])
def test_route_bad_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / name)


def test_drc_counts_items():
    assert flow.drc_violations(CASES / "flow_drc_two.lyrdb") == 2
    assert flow.drc_violations(CASES / "flow_drc_clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["flow_drc_garbled.lyrdb", "flow_drc_no_items.lyrdb", "flow_route_clean.json",
                                  "flow_drc_missing.lyrdb"])
def test_drc_bad_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(CASES / name)


def test_slacks_known_answer():
    assert flow.slacks(CASES / "flow_sta_slow.log") == (9.2037, 1.4620)
    assert flow.slacks(CASES / "flow_sta_fast.log") == (9.6911, 0.4264)


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.log", "flow_sta_no_hold.log", "flow_sta_garbled.log",
                                  "flow_sta_missing.log"])
def test_slacks_bad_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slacks(CASES / name)


# the flow and the timer replaced by copies of their reports
@pytest.fixture
def stubbed(monkeypatch):
    libraries = {"slow": "slow.lib", "fast": "fast.lib"}
    logs = {"slow.lib": "flow_sta_slow.log", "fast.lib": "flow_sta_fast.log"}
    reports = {"route": "flow_route_clean.json", "drc": "flow_drc_clean.lyrdb"}

    def run(command, log, env=None):
        work = Path(log).parent
        if str(command[0]).endswith("run.sh"):
            (work / "logs" / flow.DESIGN).mkdir(parents=True, exist_ok=True)
            (work / "reports" / flow.DESIGN).mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / reports["route"], work / "logs" / flow.DESIGN / "5_2_route.json")
            shutil.copy(CASES / reports["drc"], work / "reports" / flow.DESIGN / "6_drc.lyrdb")
        else:
            shutil.copy(CASES / logs[env["SH_SEQ_LIBERTY"]], log)

    def variable(work, name):
        if name == "CORNERS":
            return list(libraries)
        return [libraries[name.split("_")[0].lower()]]

    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    monkeypatch.setattr(flow, "run", run)
    monkeypatch.setattr(flow, "flow_variable", variable)
    return libraries, logs, reports


def test_main_takes_worst_of_each_corner(stubbed, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path)])
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 9.2037", "hold_slack_ns = 0.4264"]


def test_main_adds_both_counts(stubbed, tmp_path, monkeypatch, capsys):
    stubbed[2].update(route="flow_route_four.json", drc="flow_drc_two.lyrdb")
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path)])
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines()[0] == "violations = 6"


def test_main_fails_on_one_bad_corner(stubbed, tmp_path, monkeypatch, capsys):
    stubbed[1]["fast.lib"] = "flow_sta_unconstrained.log"
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path)])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_main_fails_with_one_corner(stubbed, tmp_path, monkeypatch, capsys):
    del stubbed[0]["fast"]
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path)])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path)])
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
