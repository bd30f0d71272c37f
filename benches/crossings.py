import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/wanstep.toml")
CROSSINGS = Path("build/crossings.toml")
OUT = Path("build/crossings")

# CORNERS
CORNERS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ss_hot_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_cold_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot_vdd_high": {"process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
}
DECK_CORNERS = ["ss_cold", "ff_hot", "ss_hot_rc_low", "ff_cold_rc_high"]

# PLAN
DECKS = ["sampler", "stepper", "pfd", "pfdwidth", "chargepump", "loopfilter", "bias", "buffer", "divider"]
PULSE_CORNERS = ["ss_cold", "ff_hot"]   # where the pulse width moves most
# The oscillator alone also runs at ff_hot_vdd_high, where its nmos gate bias sits closest to vdd.
PLAN = {name: DECK_CORNERS for name in DECKS} | {"vco": list(CORNERS), "injector": PULSE_CORNERS}
SAMPLES = {"buffer": 20}   # as many as the duty_cycle row

# The injector bench runs three ngspice at once, and two with a single worker, so the crossings run it through a
# bench of their own that takes its decks in turn.
SERIAL = "injector_serial"
SERIAL_PREFIX = "serial_"
ENVIRONMENT = {"VCO_JOBS": "1"}


class CrossingError(RuntimeError):
    pass


# CONFIGURATION

def spec_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files that it includes."""
    rows, path = [], Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        rows += data.get("spec", [])
        path = Path(data["include"]) if "include" in data else None
    return rows


def bench_rows(rows, bench):
    return [row for row in rows if row.get("figure", "").rpartition(".")[0] == bench]


def bench_entry(name, config=CONFIG):
    path = Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        for entry in data.get("bench", []):
            if entry["name"] == name:
                return entry
        path = Path(data["include"]) if "include" in data else None
    raise CrossingError(f"there is no bench {name} in {config}")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def config_text(rows):
    lines = [f'include = "{CONFIG}"', "patience = 3", ""]
    for name, corner in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"'] + [f"{key} = {toml_value(value)}" for key, value in corner.items()] + [""]

    injector = bench_entry("injector")
    lines += ["[[bench]]", f'name = "{SERIAL}"', 'command = "python3 benches/crossings.py injector"',
              f"cell = {toml_value(injector['cell'])}", f"minutes = {injector['minutes']}", ""]
    for row in bench_rows(rows, "injector"):
        copy = row | {"name": SERIAL_PREFIX + row["name"], "figure": f"{SERIAL}.{row['figure'].rpartition('.')[2]}"}
        lines += ["[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in copy.items()] + [""]
    return "\n".join(lines)


def write_config():
    CROSSINGS.parent.mkdir(parents=True, exist_ok=True)
    CROSSINGS.write_text(config_text(spec_rows()))
    checked = subprocess.run(["signoff", "validate", str(CROSSINGS)], capture_output=True, text=True)
    if checked.returncode != 0:
        raise CrossingError(f"signoff validate {CROSSINGS}: {checked.stdout}{checked.stderr}".strip())


# RUNS

def command(bench, corner):
    name = SERIAL if bench == "injector" else bench
    words = ["signoff", "sim", str(CROSSINGS), name, "--corner", corner, "--out", str(OUT / f"{bench}_{corner}"), "-j", "1"]
    if bench in SAMPLES:
        words += ["--samples", str(SAMPLES[bench])]
    return words


def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "blocks", "benches", "signoff"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + " with uncommitted changes" * bool(changed)


def run(bench, corner):
    words = command(bench, corner)
    stamp = {"command": " ".join(words), "commit": commit(),
             "start": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    log = OUT / f"{bench}_{corner}.log"
    started = time.monotonic()
    with open(log, "w") as stream:
        finished = subprocess.run(words, stdout=stream, stderr=subprocess.STDOUT, env=os.environ | ENVIRONMENT)
    stamp |= {"exit": finished.returncode, "wall_minutes": round((time.monotonic() - started) / 60, 1)}
    (OUT / f"{bench}_{corner}.json").write_text(json.dumps(stamp, indent=1) + "\n")
    print(f"{bench} {corner}: exit {finished.returncode} after {stamp['wall_minutes']} minutes", flush=True)


def run_plan(plan, jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    for bench, corners in plan.items():
        for corner in corners:
            for stale in (OUT / f"{bench}_{corner}.log", OUT / f"{bench}_{corner}.json"):
                stale.unlink(missing_ok=True)

    # decks first, so that a run stopped early still has every block it could reach
    order = [(bench, corner) for bench in plan for corner in plan[bench]]
    with ThreadPoolExecutor(jobs) as pool:
        for done in [pool.submit(run, *pair) for pair in order]:
            done.result()


# TABLE

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def read_rows(text):
    """{row name: (status, detail)} from what signoff sim printed."""
    found = {}
    for line in text.splitlines():
        if match := ROW_LINE.match(line.strip()):
            name = match.group(1)
            found[name[len(SERIAL_PREFIX):] if name.startswith(SERIAL_PREFIX) else name] = (match.group(2), match.group(3))
    return found


def figure_of(detail):
    """The worst value and its unit, as signoff printed them, with the spread of several samples."""
    value = detail.split(" (", 1)[0].strip()
    spread = re.search(r"; (\d+ values from [^\s,]+ to [^\s,]+)", detail)
    return f"{value} ({spread.group(1)})" if spread else value


def bounds(row):
    words = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(word for word in words if word)


def cells(*words):
    return "|" + "|".join(f" {word} " if word else " " for word in words) + "|"


def table(rows, plan, results):
    """Markdown lines and the faults found. results maps (bench, corner) to (stamp, printed text) for each run."""
    lines = ["| Bench | Corner | Row | Limit | Figure | Status |", "|---|---|---|---|---|---|"]
    faults = []
    for bench, corners in plan.items():
        own = [row for row in bench_rows(rows, bench) if not row.get("stretch")]
        if not own:
            raise CrossingError(f"no row of the specification reads bench {bench}")
        for corner in CORNERS:
            if (bench, corner) not in results:
                lines += [cells(bench, corner, row["name"], bounds(row), "", "not run") for row in own]
                continue
            stamp, text = results[(bench, corner)]
            printed = read_rows(text)
            if stamp.get("exit") not in (0, 1):
                faults.append(f"{bench} at {corner}: signoff sim exit {stamp.get('exit')}")
            for row in own:
                status, detail = printed.get(row["name"], ("not measured", "the row was not printed"))
                if status.startswith("met") or status.startswith("missed"):
                    figure = figure_of(detail)
                else:
                    figure = ""
                    faults.append(f"{bench} at {corner}: {row['name']} {status}: {detail}")
                lines.append(cells(bench, corner, row["name"], bounds(row), figure, status))
            if stamp.get("exit") == 1 and all(printed.get(row["name"], ("",))[0].startswith("met") for row in own):
                faults.append(f"{bench} at {corner}: signoff sim exit 1 with every row met")
    return lines, faults


def matrix(lines):
    """The table's figures with one column for each corner; a missed figure is in bold."""
    found, limits = {}, {}
    for line in lines[2:]:
        bench, corner, row, limit, figure, status = [word.strip() for word in line.strip("|").split("|")]
        limits[(bench, row)] = limit
        if status.startswith("met"):
            found[(bench, row, corner)] = figure
        elif status.startswith("missed"):
            found[(bench, row, corner)] = f"**{figure}**"
        else:
            found[(bench, row, corner)] = status
    out = [cells("Bench", "Row", "Limit", *CORNERS), "|---" * (3 + len(CORNERS)) + "|"]
    for (bench, row), limit in limits.items():
        out.append(cells(bench, row, limit, *(found[(bench, row, corner)] for corner in CORNERS)))
    return out


def collect(plan):
    results = {}
    for bench, corners in plan.items():
        for corner in CORNERS:
            stamp, log = OUT / f"{bench}_{corner}.json", OUT / f"{bench}_{corner}.log"
            if stamp.is_file() and log.is_file():
                results[(bench, corner)] = (json.loads(stamp.read_text()), log.read_text())
    lines, faults = table(spec_rows(), plan, results)
    runs = ["| Bench | Corner | Command | Commit | Start | Wall minutes | Exit |", "|---|---|---|---|---|---|---|"]
    for (bench, corner), (stamp, _) in results.items():
        runs.append(f"| {bench} | {corner} | `{stamp['command']}` | {stamp['commit'][:7]}{stamp['commit'][40:]} | {stamp['start']} | "
                    f"{stamp['wall_minutes']} | {stamp['exit']} |")
    missed = sum(line.endswith("| missed on the schematic |") for line in lines)
    not_run = sum(line.endswith("| not run |") for line in lines)
    text = "\n".join(["# Crossings", "", *runs, "", *matrix(lines), "", *lines, "",
                      f"{missed} rows missed, {not_run} rows not run, {len(faults)} faults.", *faults, ""])
    (OUT / "table.md").write_text(text)
    print(text)
    return faults


# INJECTOR WITH ONE NGSPICE

class SerialExecutor:
    """Runs each job as it is submitted."""

    def __init__(self, max_workers=None):
        pass

    def submit(self, job, *args, **kwargs):
        future = Future()
        try:
            future.set_result(job(*args, **kwargs))
        except Exception as error:
            future.set_exception(error)
        return future

    def shutdown(self, wait=True, cancel_futures=False):
        pass


def injector_serial():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import injector
    import measure

    injector.ThreadPoolExecutor = SerialExecutor
    try:
        injector.main()
    except (injector.BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"injector bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["all", "config", "table", "injector"])
    parser.add_argument("--bench", action="append", help="only this bench, repeated for more")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, each with one ngspice")
    args = parser.parse_args()
    if args.step == "injector":
        injector_serial()
        return 0

    plan = {bench: corners for bench, corners in PLAN.items() if not args.bench or bench in args.bench}
    if unknown := set(args.bench or []) - set(PLAN):
        raise CrossingError(f"no crossing plan for {', '.join(sorted(unknown))}")
    write_config()
    if args.step == "all":
        run_plan(plan, args.jobs)
    if args.step in ("all", "table"):
        faults = collect(PLAN)
        return 1 if faults else 0
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
