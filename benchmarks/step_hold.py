# ---------------------------------------------------------------------------
# step_hold.py  Flip bench figures and run time against step and length
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import re
import sys
import time
from pathlib import Path

from lectern_flip import rows, source, standin

RUNS    = standin.ROOT / "build" / "standin" / "step_hold"
COUNTS  = ("pulses_least", "pulses_most")
SHOWN   = ("control_current_ua", "gamma_vn_rising", "gamma_vn_falling", "pulse_widest_us", "pulse_narrowest_us",
           "inductor_off_ma", "gate_droop_v", "lx_max_v", "lx_min_v", "lx_ring_mv")


def one(arguments):
    job, hold, netlist = arguments
    folder = RUNS / f"{job.corner}_{hold}_p{job.periods}"
    folder.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()
    try:
        run = standin.simulate(rows.deck_for(job, folder, hold), netlist, job.corner, runs=folder,
                               minutes=standin.HUNG_MINUTES)
    except (standin.StandinError, rows.RowsError) as error:
        return {}, time.perf_counter() - start, str(error)
    return run.figures, time.perf_counter() - start, ""


def variants(text):
    """Runs given as hold:periods, such as 10n:3,250n:2."""
    found = []
    for item in text.split(","):
        hold, _, periods = item.partition(":")
        if not re.fullmatch(r"\d+(\.\d+)?[nu]", hold) or not periods.isdigit() or int(periods) < 2:
            raise ValueError(f"a run is hold:periods with a hold in n or u and at least 2 periods, not {item!r}")
        found.append((hold, int(periods)))
    return found


def compare(reference, figures, tolerance=0.02):
    """Names of the figures that move past the tolerance against the reference, and changed counts."""
    moved = [name for name in COUNTS if figures.get(name) != reference.get(name)]
    for name in SHOWN:
        value, base = figures.get(name), reference.get(name)
        if value is None or base is None or not math.isfinite(value) or not math.isfinite(base):
            moved.append(name)
        elif abs(value - base) > tolerance * abs(base):
            moved.append(name)
    return moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benchmarks/step_hold.py",
                                     description="Run the flip bench at several step holds and lengths, "
                                                 "the first run as reference.")
    parser.add_argument("--runs", default="10n:3,50n:3,100n:3,250n:3,500n:3", help="hold:periods, comma separated")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--voc", type=float, default=3.0)
    parser.add_argument("--netlist", default=rows.NETLIST)
    arguments = parser.parse_args(argv)
    try:
        runs = variants(arguments.runs)
    except ValueError as error:
        print(f"step_hold: {error}", file=sys.stderr)
        return 2
    names = [f"{hold}:{periods}" for hold, periods in runs]
    tasks = [(rows.Job("flip", arguments.corner, arguments.voc, 0, periods), hold, arguments.netlist)
             for hold, periods in runs]
    workers = min(standin.usable_cpus(), len(tasks))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, tasks))

    reference = results[0][0]
    print(f"flip bench at {arguments.corner}, Voc {arguments.voc:g} V, {workers} workers, reference {names[0]}")
    print(f"{'figure':<20}" + "".join(f"{name:>12}" for name in names))
    for name in COUNTS + SHOWN:
        cells = "".join(f"{figures.get(name, float('nan')):>12.4g}" for figures, _, _ in results)
        print(f"{name:<20}{cells}")
    print(f"{'run time (s)':<20}" + "".join(f"{elapsed:>12.0f}" for _, elapsed, _ in results))
    cost = [elapsed / 60 / (periods / source.FREQUENCY_HZ * 1e3) for (_, elapsed, _), (_, periods) in zip(results, runs)]
    print(f"{'core-min per ms':<20}" + "".join(f"{value:>12.3f}" for value in cost))
    code = 0
    for name, (figures, _, error) in zip(names, results):
        if error:
            print(f"{name}: did not run: {error}")
            code = 1
        elif name != names[0]:
            moved = compare(reference, figures)
            print(f"{name}: {'every count unchanged and every figure within 2 %' if not moved else 'moved: ' + ', '.join(moved)}")
    return code


if __name__ == "__main__":
    sys.exit(main())
