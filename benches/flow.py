import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
LOGS = Path("logs/sky130hd/wanstep/base")

# OpenSTA gives 1e30 where no path is timed
LARGEST_SLACK_NS = 1e3

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DERATE = re.compile(r"set_timing_derate((?: -(?:cell_delay|net_delay|data|clock|rise|fall))*) -(early|late) "
                    r"(\d+(?:\.\d+)?)")


def route_violations(log):
    """Violations left after the detailed router's last iteration."""
    counts = []
    for line in log.splitlines():
        if "Number of violations" not in line:
            continue
        match = ROUTE_COUNT.search(line)
        if not match:
            raise ValueError(f"unparsed router line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ValueError("the router log has no violation count")
    return counts[-1]


def corner_slack(log):
    """Corner name, worst setup slack and worst hold slack in ns, from one corner's timing log."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(corner|setup_slack_ns|hold_slack_ns) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{name} printed twice")
        values[name] = value
    for name in ("corner", "setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise ValueError(f"the timing log has no {name}")
    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slack = float(values[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {values[name]}") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise ValueError(f"{name} = {values[name]}, so no path was timed")
        slacks.append(slack)
    return values["corner"], slacks[0], slacks[1]


def derate_pct(sdc):
    """Smaller of the early and late derates, in percent, from the constraints that the timer wrote."""
    early, late = [], []
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unparsed derate line: {line.strip()}")
        factor = float(match.group(3))
        if match.group(2) == "early":
            early.append(100 * (1 - factor))
        else:
            late.append(100 * (factor - 1))
    if not early or not late:
        raise ValueError("the constraints hold no early and late derate")
    return round(min(early + late), 6)


def worst(corners):
    """Worst setup and hold slack over (name, setup, hold) of exactly the corners in CORNERS."""
    names = [name for name, _, _ in corners]
    if sorted(names) != sorted(CORNERS):
        raise ValueError(f"timed corners {names}, expected {list(CORNERS)}")
    return min(setup for _, setup, _ in corners), min(hold for _, _, hold in corners)


def design_size(report):
    """Standard cells (fill excluded) and their area in um2, from the flow's final metrics."""
    metrics = json.loads(report)
    try:
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"])
    except KeyError as error:
        raise ValueError(f"the final metrics have no {error.args[0]}") from None


def figures(work):
    """Every figure of a finished run folder. A missing or unreadable report raises ValueError."""
    def read(path):
        try:
            return (work / path).read_text()
        except OSError:
            raise ValueError(f"missing report {path}") from None

    corners = []
    derates = []
    for corner in CORNERS:
        name, setup, hold = corner_slack(read(f"timing_{corner}.log"))
        if name != corner:
            raise ValueError(f"timing_{corner}.log was timed at {name}")
        corners.append((name, setup, hold))
        derates.append(derate_pct(read(f"timed_{corner}.sdc")))
    setup, hold = worst(corners)
    cells, area = design_size(read(LOGS / "6_report.json"))
    return {
        "corners": corners,
        "route_violations": route_violations(read(LOGS / "5_2_route.log")),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": min(derates),
        "cells": cells,
        "area_um2": area,
    }


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)])
    except OSError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    if run.returncode != 0:
        print(f"flow: flow/run.sh failed with exit {run.returncode}", file=sys.stderr)
        return 1

    try:
        result = figures(work)
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, setup, hold in result["corners"]:
        print(f"{name} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"{result['cells']} standard cells with taps and without fill, {result['area_um2']:.1f} um2")
    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns", "derate_pct"):
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
