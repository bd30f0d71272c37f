"""Direction of the PFD loop's first corrections, with the divider edge early and late."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import topdeck as top  # noqa: E402

F_OUT = top.RATIO * top.F_REF
# The ends of the bank and of the pump's compliance put the oscillator 6 to 12 % off 24 x f_ref at every
# corner, so the sign of the error is known without a search.
STARTS = {"early": (0, 1.4), "late": (31, 0.4)}
RELEASE = 5e-9                 # divider reset released, tank at its amplitude
LEAD = 4e-9                    # first divider edge against the first ref edge
CYCLES = 4
MARGIN_V = 0.5e-3              # least move that counts as a correction, about half the move of 4 cycles at tt
# The first divider edge comes within 24 output cycles of the release, about 11 ns at the slow start.
PILOT_STOP = 18e-9
PILOT_SKIP = 8e-9


def main():
    site = top.corner()
    requested = top.requested_stand_ins()
    cells = top.netlist(site, requested)
    cpu = {}

    # PILOTS
    # ref stays low, so the first divider edge is the same as in the run that follows
    pilots = [top.write_deck(site, f"pilot_{name}", "Wanstep first divider edge", cells, mode="acquire", bank=bank,
                             vtune=value, ref_start=1.0, stop=PILOT_STOP, probes=("tank", "ref", "div", "centre"),
                             release=RELEASE)
              for name, (bank, value) in STARTS.items()]
    cpu.update(top.run(pilots))
    first, centre = {}, {}
    for name in STARTS:
        data = top.table(site, f"pilot_{name}", ("tank", "ref", "div", "centre"))
        centre[name] = float(np.mean(data["centre"][data["time"] > PILOT_SKIP]))
        edges = measure.crossings(data["time"], data["div"], site["vdd"] / 2, "rise")
        edges = edges[edges > RELEASE]
        if not edges.size:
            raise measure.MeasureError(f"pilot_{name}: the divider never toggles")
        first[name] = edges[0]
        before = data["time"] < edges[0]
        frequency = measure.frequency(data["time"][before], data["tank"][before], 0.0, 3e-9)
        if (frequency > F_OUT) != (name == "early"):
            raise top.BenchError(f"pilot_{name} starts at {frequency / 1e9:.4f} GHz, on the wrong side of lock")

    # RUNS
    runs = []
    for name, (bank, value) in STARTS.items():
        edge = first[name] + (LEAD if name == "early" else -LEAD)
        runs.append(top.write_deck(site, name, "Wanstep acquisition direction", cells, mode="acquire", bank=bank,
                                   vtune=value, ref_start=edge, stop=edge + (CYCLES + 0.2) / top.F_REF,
                                   probes=("tank", "ref", "vtune", "div", "filter"), centre=centre[name],
                                   release=RELEASE))
    cpu.update(top.run(runs))

    # The charge on C1 is read, since vtune itself carries the pump current times R during every pulse.
    moves, wrong = {}, 0
    for name in STARTS:
        data = top.table(site, name, ("tank", "ref", "vtune", "div", "filter"))
        refs = top.ref_edges(data, site["vdd"])
        divs = measure.crossings(data["time"], data["div"], site["vdd"] / 2, "rise")
        if refs.size < CYCLES + 1 or divs.size < CYCLES:
            raise measure.MeasureError(f"{name}: {refs.size} reference and {divs.size} divider edges")
        first_edge = min(refs[0], divs[divs > RELEASE][0])
        before = top.mean_between(data, "filter", first_edge - 1e-9, first_edge - 0.1e-9)
        after = top.mean_between(data, "filter", data["time"][-1] - 1e-9, data["time"][-1])
        moves[name] = after - before
        towards = -1 if name == "early" else 1
        if moves[name] * towards < MARGIN_V:
            wrong += 1

    print(f"filter_move_early_mv = {moves['early'] * 1e3:.3f}")
    print(f"filter_move_late_mv = {moves['late'] * 1e3:.3f}")
    print(f"wrong_moves = {wrong}")
    for name in cpu:
        print(f"cpu_minutes_{name} = {cpu[name] / 60:.2f}")
    print(f"cpu_minutes = {sum(cpu.values()) / 60:.2f}")
    if requested:
        print(f"run with stand-ins for {', '.join(requested)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (top.BenchError, measure.MeasureError) as error:
        top.stop()
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
