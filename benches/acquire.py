"""Direction of the PFD loop's first corrections, with the divider edge early and late."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import topdeck as top  # noqa: E402

F_OUT = top.RATIO * top.F_REF
BANKS = [10, 16, 22]
OFFSET_V = 0.15                # vtune start above and below lock
RELEASE = 5e-9                 # divider reset released, tank at its amplitude
LEAD = 3e-9                    # first divider edge against the first ref edge
CYCLES = 6
MARGIN_V = 1e-3                # least move that counts as a correction
FREE_STOP, FREE_SKIP = 24e-9, 8e-9
PILOT_STOP = 30e-9


def lock_estimate(site, cells, cpu):
    """Bank code and vtune near 24 x f_ref from three codes at 0.9 V, with the nominal gain and bank step."""
    decks = [top.write_deck(site, f"free_{bank}", "Wanstep free-running frequency", cells, mode="free", bank=bank,
                            vtune=0.9, ref_start=1e-9, stop=FREE_STOP, probes=("tank", "ref", "centre"))
             for bank in BANKS]
    cpu.update(top.run(decks))
    inverse, delays, centres = [], [], []
    for deck in decks:
        data = top.table(site, deck.stem, ("tank", "ref", "centre"))
        inverse.append(measure.frequency(data["time"], data["tank"], 0.0, FREE_SKIP) ** -2)
        delays.append(top.ref_edges(data, site["vdd"])[0] - 1e-9 - top.EDGE_MID)
        centres.append(float(np.mean(data["centre"][data["time"] > FREE_SKIP])))
    slope, offset = np.polyfit(BANKS, inverse, 1)
    exact = (F_OUT ** -2 - offset) / slope
    bank = int(np.clip(round(exact), 0, 31))
    return bank, 0.9 + (exact - bank) * F_OUT * 0.006 / 90e6, float(np.mean(delays)), float(np.mean(centres))


def main():
    site = top.corner()
    requested = top.requested_stand_ins()
    cells = top.netlist(site, requested)
    cpu = {}
    bank, vtune, ref_delay, centre = lock_estimate(site, cells, cpu)
    starts = {"early": vtune + OFFSET_V, "late": vtune - OFFSET_V}

    # PILOTS
    # ref stays low, so the first divider edge is the same as in the run that follows
    pilots = [top.write_deck(site, f"pilot_{name}", "Wanstep first divider edge", cells, mode="acquire", bank=bank,
                             vtune=value, ref_start=1.0, stop=PILOT_STOP, probes=("tank", "ref", "div"),
                             centre=centre, release=RELEASE)
              for name, value in starts.items()]
    cpu.update(top.run(pilots))
    first = {}
    for name in starts:
        data = top.table(site, f"pilot_{name}", ("tank", "ref", "div"))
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
    for name, value in starts.items():
        edge = first[name] + (LEAD if name == "early" else -LEAD)
        runs.append(top.write_deck(site, name, "Wanstep acquisition direction", cells, mode="acquire", bank=bank,
                                   vtune=value, ref_start=edge - ref_delay, stop=edge + (CYCLES + 0.2) / top.F_REF,
                                   probes=("tank", "ref", "vtune", "div"), centre=centre, release=RELEASE))
    cpu.update(top.run(runs))

    moves, wrong = {}, 0
    for name, value in starts.items():
        data = top.table(site, name, ("tank", "ref", "vtune", "div"))
        refs = top.ref_edges(data, site["vdd"])
        divs = measure.crossings(data["time"], data["div"], site["vdd"] / 2, "rise")
        if refs.size < CYCLES + 1 or divs.size < CYCLES:
            raise measure.MeasureError(f"{name}: {refs.size} reference and {divs.size} divider edges")
        # read vtune before the earlier edge of the first and the last pair, when neither pump current flows
        readings = []
        for edge in (refs[0], refs[CYCLES]):
            nearest = divs[np.argmin(abs(divs - edge))]
            quiet = min(edge, nearest) - 0.1e-9
            readings.append(top.mean_between(data, "vtune", quiet - 2 / F_OUT, quiet))
        moves[name] = readings[1] - readings[0]
        towards = -1 if name == "early" else 1
        if moves[name] * towards < MARGIN_V:
            wrong += 1

    print(f"bank = {bank}")
    print(f"vtune_estimate_v = {vtune:.4f}")
    print(f"vtune_move_early_mv = {moves['early'] * 1e3:.3f}")
    print(f"vtune_move_late_mv = {moves['late'] * 1e3:.3f}")
    print(f"wrong_moves = {wrong}")
    print(f"cpu_minutes = {sum(cpu.values()) / 60:.2f}")
    if requested:
        print(f"run with stand-ins for {', '.join(requested)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (top.BenchError, measure.MeasureError) as error:
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
