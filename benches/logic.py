import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_harness as harness  # noqa: E402

ROOT = harness.ROOT
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def describe(name, record):
    if record is None:
        return f"case {name}: no record, the simulation did not reach it"
    reference = f" at {record['fref_hz'] / 1e6:.3f} MHz" if "fref_hz" in record else ""
    text = f"case {name}{reference}: {'passed' if record['passed'] else 'FAILED'}"
    if "lock_time_us" in record:
        text += f", lock after {record['lock_time_us']:.2f} us"
    if record.get("handover_error_hz") is not None:
        text += f", handover error {record['handover_error_hz'] / 1e3:.0f} kHz"
    if "fail_time_us" in record:
        text += f", FAIL after {record['fail_time_us']:.2f} us on bank {record['bank']}"
    if "relock_us" in record:
        text += f", relock after {record['relock_us']:.2f} us"
    if "plain_lock_us" in record:
        text += f", lock from the PFD after {record['plain_lock_us']:.2f} us"
    if "banks" in record:
        text += f", ACQUIRE on banks {record['banks']}"
    if "acquire_cycles" in record:
        text += f", ACQUIRE for {record['acquire_cycles']} cycles"
    for reason in record["reasons"]:
        text += f"\n    {reason}"
    return text


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    build_dir = work / "logic_build"
    records = work / "logic_records"
    records.mkdir(parents=True, exist_ok=True)
    for stale in records.glob("*.json"):
        stale.unlink()
    if not PARAMETERS.exists():
        print(f"logic: no parameter file {PARAMETERS.relative_to(ROOT)}", file=sys.stderr)
        return 1
    try:
        source = json.loads(PARAMETERS.read_text())["source"]
    except (ValueError, KeyError) as error:
        print(f"logic: {PARAMETERS.relative_to(ROOT)} has no readable source: {error}", file=sys.stderr)
        return 1
    print(f"parameters: {PARAMETERS.relative_to(ROOT)}, source: {source}")

    names = list(harness.CASES)
    try:
        runner = harness.build(build_dir)
        found = harness.simulate(runner, build_dir, names, PARAMETERS, records)
    except Exception as error:
        print(f"logic: the simulation did not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(describe(name, found.get(name)))
    for name in names:
        record = found.get(name, {})
        if harness.CASES[name][1] is harness.case_lock and "lock_time_us" in record:
            print(f"lock_time_us_{name[5:]} = {record['lock_time_us']:.3f}")
    failed = harness.failed_cases(found, names)
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    print(f"failures = {len(failed)}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")

    missing = [name for name in names if name not in found]
    if missing:
        print(f"logic: no record for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
