import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import flow_reports
from flow_reports import ReportError

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RUN = Path("asap7") / "lovsa_ctrl" / "base"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def keep(paths):
    record = os.environ.get("SIGNOFF_DIR")
    if record:
        for path in paths:
            shutil.copy(path, Path(record) / path.name)


def stopped(code, log_path, logs_dir, wall):
    """A flow that the global router stopped for congestion gives its overflow as violations and no
    slack. Any other stop fails the bench."""
    try:
        overflow = flow_reports.stopped_at_global_route(logs_dir)
    except ReportError as error:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: run.sh exited with {code}, log in {log_path} ({error})", file=sys.stderr)
        return 1
    keep([logs_dir / "5_1_grt.log", log_path])
    print(f"flow: global routing stopped for congestion, total overflow {overflow}; nothing was routed "
          "or timed after it", file=sys.stderr)
    print(f"cpu_flow_s = {cpu_seconds():.1f}")
    print(f"wall_flow_s = {wall:.1f}")
    print(f"violations = {overflow}")
    return 0


def main():
    log_path = WORK.parent / "flow.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh")], stdout=log, stderr=subprocess.STDOUT,
                                cwd=ROOT)
    wall = time.monotonic() - start
    reports_dir = WORK / "reports" / RUN
    logs_dir = WORK / "logs" / RUN
    if result.returncode != 0:
        return stopped(result.returncode, log_path, logs_dir, wall)

    try:
        figures = flow_reports.flow_figures(reports_dir, logs_dir)
        final = flow_reports.read_metrics(logs_dir / "6_report.json")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # kept beside the sign-off run's own record
    keep([reports_dir / "6_finish.rpt", logs_dir / "2_1_floorplan.json", logs_dir / "5_2_route.json",
          logs_dir / "6_report.json", log_path])

    try:
        cells = flow_reports.metric_count(final, "finish__design__instance__count__stdcell", "6_report.json")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    die = final.get("finish__design__die__area")
    print(f"cells = {cells}")
    if isinstance(die, (int, float)):
        print(f"die_area_um2 = {die:.1f}")
    print(f"cpu_flow_s = {cpu_seconds():.1f}")
    print(f"wall_flow_s = {wall:.1f}")

    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.5f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
