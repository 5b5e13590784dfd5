"""Controller through the stock OpenROAD flow, with its violations and worst slack."""

import os
import re
import signal
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run.sh")
CORNERS = ("slow", "fast")
STAGES = os.path.join("ihp-sg13g2", "tac", "base")

# The flow takes a minute or two. A hung tool is stopped before signoff's own limit of 30 minutes.
HANG_SECONDS = 1500

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
HEADER = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\s+srcs: .*$")
BOX = re.compile(r"^\s+bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, encoding="utf-8") as file:
        return file.read()


def figures(text, names, source):
    """Exactly the named 'name = number' lines, each once, and nothing else."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise FlowError(f"{source}: unparsed line {line!r}")
        name, value = match.groups()
        if name not in names:
            raise FlowError(f"{source}: unexpected figure {name}")
        if name in found:
            raise FlowError(f"{source}: {name} given twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return found


def counts(text, names, source):
    found = figures(text, names, source)
    for name, value in found.items():
        if value != int(value) or value < 0:
            raise FlowError(f"{source}: {name} = {value} is not a count")
    return {name: int(value) for name, value in found.items()}


def route_violations(report, log):
    """Entries of the detailed router's DRC report, checked against the count in its log."""
    entries = []
    for line in report.splitlines():
        if HEADER.match(line):
            entries.append({"sources": 0, "boxes": 0})
        elif not entries:
            raise FlowError(f"DRC report: unparsed line {line!r}")
        elif SOURCES.match(line):
            entries[-1]["sources"] += 1
        elif BOX.match(line):
            entries[-1]["boxes"] += 1
        else:
            raise FlowError(f"DRC report: unparsed line {line!r}")
    if any(entry["sources"] != 1 or entry["boxes"] != 1 for entry in entries):
        raise FlowError("DRC report: an entry lacks its sources or its box")

    logged = ROUTER_COUNT.findall(log)
    if not logged:
        raise FlowError("route log: no final violation count")
    if int(logged[-1]) != len(entries):
        raise FlowError(f"DRC report holds {len(entries)} violations, the route log {logged[-1]}")
    return len(entries)


def worst(corners, name):
    return min(corner[name] for corner in corners.values())


def run_flow(work):
    log_path = os.path.join(work, "flow.log")
    with open(log_path, "w", encoding="utf-8") as log:
        flow = subprocess.Popen(["bash", SCRIPT, work], stdout=log, stderr=subprocess.STDOUT,
                                cwd=ROOT, start_new_session=True)
        try:
            returncode = flow.wait(timeout=HANG_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGKILL)
            flow.wait()
            raise FlowError(f"flow still running after {HANG_SECONDS} s, stopped; see {log_path}") from None
    if returncode != 0:
        with open(log_path, encoding="utf-8", errors="replace") as log:
            tail = "".join(log.readlines()[-20:])
        raise FlowError(f"flow failed with exit code {returncode}; see {log_path}\n{tail}")


def results(work):
    checks = os.path.join(work, "checks")
    corners = {corner: figures(read(os.path.join(checks, f"{corner}.rpt")),
                               ("setup_slack_ns", "hold_slack_ns"), f"{corner}.rpt")
               for corner in CORNERS}
    layout = counts(read(os.path.join(checks, "layout.rpt")),
                    ("antenna_violations", "placement_violations"), "layout.rpt")
    routing = route_violations(read(os.path.join(work, "reports", STAGES, "5_route_drc.rpt")),
                               read(os.path.join(work, "logs", STAGES, "5_2_route.log")))
    return {
        "violations": routing + layout["antenna_violations"] + layout["placement_violations"],
        "setup_slack_ns": worst(corners, "setup_slack_ns"),
        "hold_slack_ns": worst(corners, "hold_slack_ns"),
    }


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    os.makedirs(work, exist_ok=True)
    try:
        run_flow(work)
        found = results(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
