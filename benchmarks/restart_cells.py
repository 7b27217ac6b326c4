# ---------------------------------------------------------------------------
# restart_cells.py  Timer period and ov_detect trip over corners and seeds
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import sys

from lectern_flip import standin

RUNS     = standin.ROOT / "build" / "standin" / "restart_cells"
BENCHES  = standin.ROOT / "design" / "biasflip" / "benches"
NETLISTS = {"timer": ("restart", "bias_ref"), "ov_trip": ("ov_detect", "bias_ref")}
SHOWN    = {"timer": ("timer_ms", "threshold_v", "ramp_v_per_ms", "supply_na"),
            "ov_trip": ("trip_mv", "release_mv", "hysteresis_mv", "supply_na", "supply_blocked_na")}


def one(arguments):
    bench, corner, seed = arguments
    netlists = [standin.ROOT / "build" / "netlist" / f"{cell}.spice" for cell in NETLISTS[bench]]
    try:
        run = standin.simulate(BENCHES / f"{bench}.sp", netlists, corner, runs=RUNS / bench, seed=seed)
        return bench, corner, seed, run.figures, ""
    except standin.StandinError as error:
        return bench, corner, seed, {}, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Timer period and ov_detect trip over corners and seeds.")
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)

    corners = list(standin.corners())
    tasks = [(bench, corner, None) for bench in NETLISTS for corner in corners]
    tasks += [(bench, "tt", seed) for bench in NETLISTS for seed in range(1, arguments.seeds + 1)]
    workers = min(arguments.workers or standin.usable_cpus(), standin.usable_cpus())
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, tasks))

    failed = 0
    for bench in NETLISTS:
        print(f"{bench:<8} {'run':<14} " + " ".join(f"{name:>18}" for name in SHOWN[bench]))
        for name, corner, seed, figures, error in results:
            if name != bench:
                continue
            where = corner if seed is None else f"tt sample {seed}"
            if error:
                failed += 1
                print(f"{'':<8} {where:<14} did not run: {error}")
                continue
            print(f"{'':<8} {where:<14} " + " ".join(f"{figures.get(key, float('nan')):>18.4g}" for key in SHOWN[bench]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
