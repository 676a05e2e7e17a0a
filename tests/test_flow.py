import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_reports as reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
RUN = CASES / "run"
PS = 1e-3


def text(name):
    return (CASES / name).read_text()


# whole run

def test_known_run():
    figures = reports.flow_figures(RUN, RUN)
    assert figures["violations"] == 5
    assert figures["setup_slack_ns"] == pytest.approx(0.18336, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.02239, abs=1e-9)


def test_run_without_a_file_fails(tmp_path):
    for name in ("6_finish.rpt", "2_1_floorplan.json", "5_2_route.json"):
        for other in RUN.iterdir():
            shutil.copy(other, tmp_path / other.name)
        (tmp_path / name).unlink()
        with pytest.raises(ReportError):
            reports.flow_figures(tmp_path, tmp_path)


# slacks

def test_setup_at_slow_and_hold_at_fast():
    setup, hold = reports.timing_figures((RUN / "6_finish.rpt").read_text(), PS)
    assert setup == pytest.approx(0.18336, abs=1e-9)
    assert hold == pytest.approx(0.02239, abs=1e-9)


def test_worst_of_two_in_either_order():
    first = reports.timing_figures((RUN / "6_finish.rpt").read_text(), PS)
    second = reports.timing_figures(text("finish_reordered.rpt"), PS)
    assert first == pytest.approx(second, abs=1e-12)
    for order in ([("slow", 183.36), ("slow", 750.93)], [("slow", 750.93), ("slow", 183.36)]):
        assert reports.worst_slack(order, "slow") == 183.36


def test_negative_slack_stays_negative():
    setup, hold = reports.timing_figures(text("finish_violated.rpt"), PS)
    assert setup == pytest.approx(-1.2505, abs=1e-9)
    assert hold == pytest.approx(-0.0032, abs=1e-9)


def test_ns_against_ps():
    report = (RUN / "6_finish.rpt").read_text()
    unit = reports.time_unit_ns(reports.read_metrics(CASES / "floorplan_ns.json"))
    assert unit == 1.0
    assert reports.time_unit_ns(reports.read_metrics(RUN / "2_1_floorplan.json")) == PS
    setup, hold = reports.timing_figures(report, unit)
    assert setup == pytest.approx(183.36, abs=1e-9)
    assert hold == pytest.approx(22.39, abs=1e-9)


def test_unit_missing_fails():
    with pytest.raises(ReportError, match="time unit"):
        reports.time_unit_ns(reports.read_metrics(CASES / "floorplan_no_unit.json"))
    with pytest.raises(ReportError, match="time unit"):
        reports.time_unit_ns({"run__flow__platform__time_units": "1 furlong"})


def test_worse_path_at_the_other_corner_fails():
    with pytest.raises(ReportError, match="corner fast"):
        reports.timing_figures(text("finish_hidden_corner.rpt"), PS)


@pytest.mark.parametrize("name, message", [
    ("finish_no_hold.rpt", "found 0 times"),
    ("finish_garbled.rpt", "not understood"),
    ("finish_no_corner.rpt", "names no corner"),
    ("finish_empty_hold.rpt", "no timed path"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(ReportError, match=message):
        reports.timing_figures(text(name), PS)


def test_cut_path_fails():
    lines = reports.report_section((RUN / "6_finish.rpt").read_text(), reports.SETUP_SECTION)
    last_slack = max(i for i, line in enumerate(lines) if "slack (" in line)
    with pytest.raises(ReportError, match="no slack line"):
        reports.path_slacks(lines[:last_slack])


# violations

def test_violations_add_drc_and_antenna():
    assert reports.violations(reports.read_metrics(RUN / "5_2_route.json")) == 5
    clean = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert reports.violations(clean) == 0


@pytest.mark.parametrize("name", ["route_no_drc.json", "route_garbled.json", "missing.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(ReportError):
        reports.violations(reports.read_metrics(CASES / name))


def test_count_must_be_a_count():
    for value in (-1, 2.5, "0", None, True):
        with pytest.raises(ReportError, match="not a count"):
            reports.violations({"detailedroute__route__drc_errors": value,
                                "detailedroute__antenna__violating__nets": 0})


# global routing stopped for congestion

STOP = CASES / "grt_stop"
TOTAL = "Total            55691         64531          115.87%            19 / 19 / 16297"


def stop_log():
    return (STOP / "5_1_grt.log").read_text()


def test_congested_run_gives_its_overflow():
    assert reports.stopped_at_global_route(STOP) == 16297


def test_routed_log_is_no_stop():
    with pytest.raises(ReportError, match="did not stop"):
        reports.congestion_overflow((CASES / "grt_routed" / "5_1_grt.log").read_text())


def two_reports(earlier, later):
    head, rest = stop_log().split("[INFO GRT-0096]", 1)
    table, tail = rest.split(TOTAL, 1)
    report = "[INFO GRT-0096]" + table
    return head + report + earlier + "\n" + report + later + tail


def test_last_report_before_the_stop_in_either_order():
    smaller = TOTAL.replace("16297", "500")
    assert reports.congestion_overflow(two_reports(smaller, TOTAL)) == 16297
    assert reports.congestion_overflow(two_reports(TOTAL, smaller)) == 500


@pytest.mark.parametrize("change, message", [
    ((TOTAL, "Total            55691         64531          115.87%            19 / 19 / many"), "not understood"),
    ((TOTAL, ""), "no Total line"),
    ((TOTAL, TOTAL.replace("16297", "0")), "no overflow"),
    (("[INFO GRT-0096] Final congestion report:", "[INFO GRT-0096] congestion"), "no congestion report"),
    (("[ERROR GRT-0116]", "[ERROR GRT-0115]"), "did not stop"),
])
def test_bad_congestion_log_fails(change, message):
    text = stop_log()
    assert change[0] in text
    with pytest.raises(ReportError, match=message):
        reports.congestion_overflow(text.replace(*change))


def test_stop_with_a_later_stage_fails(tmp_path):
    shutil.copy(STOP / "5_1_grt.log", tmp_path / "5_1_grt.log")
    (tmp_path / "5_2_route.tmp.log").write_text("detailed_route\n")
    with pytest.raises(ReportError, match="past global routing"):
        reports.stopped_at_global_route(tmp_path)


def test_stop_without_a_log_fails(tmp_path):
    with pytest.raises(ReportError):
        reports.stopped_at_global_route(tmp_path)


def test_bench_prints_overflow_only_for_a_congestion_stop(tmp_path, capsys):
    import bench
    log = tmp_path / "flow.log"
    log.write_text("make: *** [Makefile] Error 1\n")
    assert bench.stopped(2, log, STOP, 1.0) == 0
    assert "violations = 16297" in capsys.readouterr().out.splitlines()

    crashed = tmp_path / "crashed"
    crashed.mkdir()
    (crashed / "5_1_grt.log").write_text(stop_log().replace("[ERROR GRT-0116]", "Segmentation fault"))
    assert bench.stopped(139, log, crashed, 1.0) == 1
    assert "violations" not in capsys.readouterr().out
