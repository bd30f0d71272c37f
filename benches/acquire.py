"""Direction of the PFD loop's first corrections, with the divider edge early and late."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import topdeck as top  # noqa: E402
import vco  # noqa: E402

F_OUT = top.RATIO * top.F_REF
# The ends of the bank and of the pump's compliance put the oscillator 6 to 12 % off 24 x f_ref at every
# corner, so the sign of the error is known without a search.
STARTS = {"early": (0, 1.4), "late": (31, 0.4)}
RELEASE = 5e-9                 # divider reset released, tank at its amplitude
# The first divider edge comes about 19.6 output cycles and 1 ns of logic delay after the release (ss_hot).
COUNT_CYCLES = 19.6
COUNT_DELAY = 1.0e-9
# The PFD's error grows by the start's period error every reference cycle and is lost when it passes a period,
# so the first error is chosen to reach WRAP on the fourth pulse.
WRAP = 9.0e-9
PULSES = 4
LEAST_LEAD = 2e-9              # least first error that the run accepts as the intended start
PUMP = 42e-9                   # run after the first PFD edge
MARGIN_V = 0.5e-3              # least move that counts as a correction, about half the move of 4 cycles at tt
OSCILLATOR = ("vco", "coil", "injector", "bias")


def first_error(frequency):
    """First PFD error for an oscillator at frequency, so that the error reaches WRAP on the last pulse."""
    growth = abs(top.RATIO / frequency - 1 / top.F_REF)
    return float(np.clip(WRAP - (PULSES - 1) * growth, LEAST_LEAD, WRAP))


def timing(name, frequency):
    """First ref edge, first PFD edge and stop of one run, from the oscillator's free-running frequency."""
    divider = RELEASE + COUNT_CYCLES / frequency + COUNT_DELAY
    error = first_error(frequency)
    ref = divider + error if name == "early" else divider - error
    first = min(ref, divider)
    return ref, first, first + PUMP


def oscillator_start(site, name, code, vtune):
    """Presets of the oscillator's slow nodes and its frequency, from jump runs on the oscillator bench's deck.

    The coupled varactor nodes and the nmos gates jump when the tank starts and drain over tens of ns, and
    through the varactors that drain moves vtune and the filter. Starting them where the swing leaves them
    settled keeps that drift out of the filter's move.
    """
    place = {"corner": site["name"], "vdd": site["vdd"], "dir": site["dir"], "header": site["header"].resolve(),
             "netlist": site["netlist"].resolve()}
    record = vco.jump_runs(place, code, vtune, vco.IREF_UA)
    start = {name: record["operating"][name] - record["jump"][name] for name in ("var_p", "var_q", "gate")}
    start.update({name: record["operating"][name] for name in vco.BIAS_NODES})
    return {"varactors": {"var_p": start["var_p"], "var_q": start["var_q"]}, "centre": record["operating"]["centre"],
            "nodes": {"gate_n": start["gate"], "gate_p": start["gate"],
                      **{name: start[name] for name in vco.BIAS_NODES}},
            "frequency": record["f_ghz"] * 1e9}


def preset_nodes(deck, nodes):
    """Adds .ic terms for the oscillator's own nodes that the top-level deck does not preset."""
    terms = " ".join(f"v(xip.xvco.{node})={value:.6f}" for node, value in nodes.items())
    text = deck.read_text().replace("\n* CONTROL\n", f"\n.ic {terms}\n\n* CONTROL\n", 1)
    deck.write_text(text)


def direction_figures(data, name, vdd, release=RELEASE):
    """Filter move from before the first PFD edge to the end of the run, the first error and the oscillator's
    frequency before it, checked for the intended start (ref first when late, the divider first when early).

    The charge on C1 is read, since vtune itself carries the pump current times R during every pulse.
    """
    refs = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    divs = measure.crossings(data["time"], data["div"], vdd / 2, "rise")
    divs = divs[divs > release]
    if refs.size < 2 or divs.size < 2:
        raise measure.MeasureError(f"{name}: {refs.size} reference and {divs.size} divider edges")
    first = min(refs[0], divs[0])
    lead = divs[0] - refs[0]
    if (lead if name == "late" else -lead) < LEAST_LEAD:
        raise top.BenchError(f"{name}: the first divider edge comes {lead * 1e9:.2f} ns after the first ref edge")
    before = data["time"] < first
    frequency = measure.frequency(data["time"][before], data["tank"][before], 0.0, release)
    if (frequency > F_OUT) != (name == "early"):
        raise top.BenchError(f"{name} starts at {frequency / 1e9:.4f} GHz, on the wrong side of lock")
    start = top.mean_between(data, "filter", first - 1e-9, first - 0.1e-9)
    end = top.mean_between(data, "filter", data["time"][-1] - 1e-9, data["time"][-1])
    return {"move": end - start, "lead": lead, "frequency": frequency}


def main():
    site = top.corner()
    requested = top.requested_stand_ins()
    if any(name in requested for name in OSCILLATOR):
        raise top.BenchError("the acquisition runs need the transistor oscillator")
    cells = top.netlist(site, requested)

    # OSCILLATOR PRESETS
    with ThreadPoolExecutor(len(STARTS)) as pool:
        starts = dict(zip(STARTS, pool.map(lambda name: oscillator_start(site, name, *STARTS[name]), STARTS)))

    # RUNS
    decks = []
    for name, (bank, value) in STARTS.items():
        ref, _, stop = timing(name, starts[name]["frequency"])
        deck = top.write_deck(site, name, "Wanstep acquisition direction", cells, mode="acquire", bank=bank,
                              vtune=value, ref_start=ref, stop=stop, probes=("tank", "ref", "vtune", "div", "filter"),
                              centre=starts[name]["centre"], varactors=starts[name]["varactors"], release=RELEASE)
        preset_nodes(deck, starts[name]["nodes"])
        decks.append(deck)
    cpu = top.run(decks)

    figures, wrong = {}, 0
    for name in STARTS:
        data = top.table(site, name, ("tank", "ref", "vtune", "div", "filter"))
        figures[name] = direction_figures(data, name, site["vdd"])
        towards = -1 if name == "early" else 1
        if figures[name]["move"] * towards < MARGIN_V:
            wrong += 1

    for name in STARTS:
        print(f"filter_move_{name}_mv = {figures[name]['move'] * 1e3:.3f}")
        print(f"first_error_{name}_ns = {abs(figures[name]['lead']) * 1e9:.2f}")
        print(f"start_{name}_ghz = {figures[name]['frequency'] / 1e9:.4f}")
        print(f"bench_deck_{name}_ghz = {starts[name]['frequency'] / 1e9:.4f}")
    print(f"wrong_moves = {wrong}")
    for name in cpu:
        print(f"cpu_minutes_{name} = {cpu[name] / 60:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    if requested:
        print(f"run with stand-ins for {', '.join(requested)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (top.BenchError, vco.BenchError, measure.MeasureError) as error:
        top.stop()
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
