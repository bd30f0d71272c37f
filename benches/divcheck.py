import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, cycle_counts, read_table

CODES = (12, 3, 15)
PERIODS = 10
SETTLE = 2          # output periods after reset that are not checked
RELEASE = 3e-9


def miscounts(table, code, level):
    wave = read_table(table, ["clk", "div"])
    clock = crossings(wave["time"], wave["clk"], level, "rise")
    edges = crossings(wave["time"], wave["div"], level, "rise")
    edges = edges[edges > RELEASE][SETTLE:SETTLE + PERIODS + 1]
    counted = cycle_counts(edges, clock) if edges.size >= 2 else np.array([], dtype=int)
    missing = PERIODS - counted.size
    fin = (clock.size - 1) / (clock[-1] - clock[0])
    return int(np.count_nonzero(counted != 2 * code)) + missing, fin


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    results = {}
    try:
        for code in CODES:
            results[code] = miscounts(work / f"divcheck_{code}", code, level)
    except MeasureError as error:
        print(f"divcheck: {error}", file=sys.stderr)
        return 1
    for code, (missed, _) in results.items():
        print(f"code {code}: {missed} of {PERIODS} periods miscounted")
    print(f"miscounts = {sum(missed for missed, _ in results.values())}")
    print(f"codes_run = {len(results)}")
    print(f"codes_pass = {sum(1 for missed, _ in results.values() if missed == 0)}")
    print(f"fin_ghz = {min(fin for _, fin in results.values()) / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
