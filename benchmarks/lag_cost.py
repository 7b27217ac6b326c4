# ---------------------------------------------------------------------------
# lag_cost.py  Power cost of the measured flip lag, bench and model
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

from lectern_flip import compare, power, standin

RUNS    = standin.ROOT / "build" / "standin" / "lag_cost"
DECK    = "compare.sp"
VRECT_V = 3.3
VOC_V   = 3.0


class LagCostError(RuntimeError):
    pass


def lags_from_report(path, voc_v=VOC_V):
    """Signed lag of greatest magnitude of each corner's flip run at voc_v and the deck's store in a stand-in
    report, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise LagCostError(f"no stand-in report at {path}")
    try:
        jobs = json.loads(path.read_text())["jobs"]
    except json.JSONDecodeError as error:
        raise LagCostError(f"{path} does not parse: {error}") from None
    except (KeyError, TypeError):
        raise LagCostError(f"{path} holds no jobs") from None
    found = {}
    for job in jobs:
        try:
            if job["bench"] != "flip" or job["seed"] or job["voc"] != voc_v or job.get("vrect"):
                continue
            figures = job.get("figures") or {}
            early, late = figures.get("flip_lag_early_us"), figures.get("flip_lag_late_us")
            corner = job["corner"]
        except (KeyError, TypeError, AttributeError):
            raise LagCostError(f"a job of {path} does not read: {job!r}") from None
        if early is None or late is None:
            raise LagCostError(f"the run at {corner}, Voc {voc_v:g} V gave no flip_lag_early_us and flip_lag_late_us")
        found[corner] = float(late if abs(late) >= abs(early) else early) * 1e-6
    if not found:
        raise LagCostError(f"{path} holds no run at Voc {voc_v:g} V")
    return found


def lags_from_text(text):
    """Lags given as corner:microseconds, such as tt:57.2,ss_cold:79."""
    found = {}
    for item in text.split(","):
        corner, _, value = item.partition(":")
        try:
            if not corner:
                raise ValueError
            found[corner] = float(value) * 1e-6
        except ValueError:
            raise LagCostError(f"a lag is corner:microseconds, not {item!r}") from None
    return found


def _bench(arguments):
    corner, delay_s, folder = arguments
    deck = compare._deck(DECK, {"vrect": VRECT_V, "voc": VOC_V, "delay": f"{delay_s:.9g}"}, folder)
    netlists = [compare.NETLISTS / f"{cell}.spice" for cell in compare.CELLS]
    return standin.simulate(deck, netlists, corner, runs=folder).figures["power_uw"] * 1e-6


def cost(corners_lags, workers=None):
    """Bench and model power at a flip on the zero crossing and at the measured lag, each corner."""
    RUNS.mkdir(parents=True, exist_ok=True)
    plan, rows = [], []
    for corner, lag in corners_lags.items():
        _, _, gammas, drop = compare.model(corner, voc_v=VOC_V)
        flips = gammas(VRECT_V)
        delay = lag - power.peak_conduction_end_s(VRECT_V, drop, VOC_V)
        at_zero = power.point(VRECT_V, drop, flips, delay_s=0.0, voc_v=VOC_V).power_w
        at_lag = power.point(VRECT_V, drop, flips, voc_v=VOC_V, lag_s=lag).power_w
        rows.append([corner, lag, delay, at_zero, at_lag])
        plan += [(corner, 0.0, RUNS), (corner, delay, RUNS)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers or min(len(plan), standin.usable_cpus())) as pool:
        powers = list(pool.map(_bench, plan))
    for row, index in zip(rows, range(0, len(powers), 2)):
        row += powers[index:index + 2]
    return rows


def table(rows):
    lines = [f"{'corner':8} {'lag us':>7} {'delay us':>9} {'bench 0 uW':>11} {'bench lag uW':>13} {'bench cost':>11} "
             f"{'model 0 uW':>11} {'model lag uW':>13} {'model cost':>11}"]
    for corner, lag, delay, model_zero, model_lag, bench_zero, bench_lag in rows:
        lines.append(f"{corner:8} {lag * 1e6:7.1f} {delay * 1e6:9.1f} {bench_zero * 1e6:11.2f} {bench_lag * 1e6:13.2f} "
                     f"{1 - bench_lag / bench_zero:11.2%} {model_zero * 1e6:11.2f} {model_lag * 1e6:13.2f} "
                     f"{1 - model_lag / model_zero:11.2%}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benchmarks/lag_cost.py",
                                     description="Power cost of the flip lag on the ideal-gate bench and in the model.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--report", help="a stand-in report.json whose runs at Voc 3 V give the lags")
    source.add_argument("--lags", help="lags as corner:microseconds, comma separated")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    arguments = parser.parse_args(argv)
    try:
        lags = lags_from_report(arguments.report) if arguments.report else lags_from_text(arguments.lags)
        wanted = arguments.corners.split(",")
        missing = [corner for corner in wanted if corner not in lags]
        if missing:
            raise LagCostError(f"no lag for {', '.join(missing)}")
        print(table(cost({corner: lags[corner] for corner in wanted})))
    except (LagCostError, standin.StandinError, power.PowerError, compare.CompareError) as error:
        print(f"lag_cost: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
