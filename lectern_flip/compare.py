# ---------------------------------------------------------------------------
# compare.py  Predicted power against ngspice on the power stage
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import functools
import math
import types
from pathlib import Path

from lectern_flip import diode, gmid, power, render, source, standin

ROOT      = standin.ROOT
BENCHES   = ROOT / "design" / "biasflip" / "benches"
NETLISTS  = ROOT / "build" / "netlist"
RUNS      = ROOT / "build" / "compare"
PARAMS    = ROOT / "design" / "biasflip" / "params.tcl"
TOLERANCE = 0.15
VOC_V     = 3.0

# Points of each rectifier, the predicted optimum is added. The full bridge
# gives nothing at 3.3 V at this amplitude, so its points sit lower.
BRIDGE_V   = (0.5, 1.0, 1.5)
BIASFLIP_V = (1.5, 2.5, 3.3)

CELLS = ("bridge", "power_switch", "flip_switch", "body_select", "lx_clamp")


class CompareError(RuntimeError):
    pass


@dataclasses.dataclass
class Row:
    rectifier: str
    vrect_v: float
    predicted_uw: float
    simulated_uw: float = math.nan
    note: str = ""

    @property
    def ratio(self):
        return self.simulated_uw / self.predicted_uw if self.predicted_uw > 0 else math.nan

    @property
    def agree(self):
        return math.isfinite(self.ratio) and abs(self.ratio - 1) <= TOLERANCE


@dataclasses.dataclass
class Flip:
    vrect_v: float
    vn_rising: bool
    predicted: float
    simulated: float = math.nan
    ring_us: float = math.nan
    note: str = ""


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

def switch_size(params=PARAMS):
    values = render.read_params(params)
    return float(values["switch_w"]), float(values["switch_l"])


def model(corner="tt", params=PARAMS, tables=None, law=None, voc_v=VOC_V):
    tables = tables or gmid.load()
    law = law or diode.load()
    width, length = switch_size(params)
    switch = power.Switch.from_tables(tables, corner, width, length)
    drop = law.at(corner)

    # each VRECT is met by the optimum search, the rows and the balance
    @functools.lru_cache(maxsize=None)
    def gammas(vrect_v):
        start = (power.end_voltage(vrect_v, drop, voc_v) - vrect_v) / 2
        return (power.flip_gamma(switch, vrect_v, start, True), power.flip_gamma(switch, vrect_v, start, False))

    def bridge(vrect_v):
        return power.point(vrect_v, drop, (-1.0, -1.0), 0.0, voc_v)

    def biasflip(vrect_v, measured=None):
        return power.point(vrect_v, drop, measured or gammas(vrect_v), 0.0, voc_v)

    return bridge, biasflip, gammas, drop


def optimum(curve, low, high, steps=61):
    """VRECT of greatest power on a grid, the lower of equals."""
    grid = [low + (high - low) * step / (steps - 1) for step in range(steps)]
    return power.best([curve(value) for value in grid]).vrect_v


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def _deck(name, values, folder):
    text = (BENCHES / name).read_text()
    for key, value in values.items():
        lines = [line for line in text.split("\n") if line.startswith(f".param {key} ")]
        if len(lines) != 1:
            raise CompareError(f"{name} has no single .param {key} line")
        text = text.replace(lines[0], f".param {key} = {value}")
    label = "_".join(f"{key}{value}" for key, value in values.items())
    path = folder / f"{Path(name).stem}_{label}.sp"
    path.write_text(text)
    return path


def _simulate(job):
    deck, netlists, corner, runs = job
    try:
        return standin.simulate(deck, netlists, corner, runs=runs).figures, ""
    except standin.StandinError as error:
        return {}, str(error)


def _run_all(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_simulate, jobs))


def run(corner="tt", params=PARAMS, netlists=NETLISTS, runs=RUNS, workers=None, echo=print):
    netlists = [Path(netlists) / f"{cell}.spice" for cell in CELLS]
    for path in netlists:
        if not path.is_file():
            raise CompareError(f"no netlist at {path}; run make netlist first")
    runs = Path(runs)

    # the switch and selector take the sizes of the parameter file
    values = render.read_params(params)
    sizes = types.SimpleNamespace(variables=lambda: values)
    netlists = [render.size_netlist(path, sizes, runs / "netlists" / path.name) if path.stem in render.SIZED else path
                for path in netlists]
    decks = runs / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    workers = min(workers or standin.usable_cpus(), standin.usable_cpus())

    bridge, biasflip, gammas, drop = model(corner, params)
    bridge_points = sorted({*BRIDGE_V, round(optimum(lambda value: bridge(value), 0.2, 2.0), 3)})
    flip_points = sorted({*BIASFLIP_V, round(optimum(lambda value: biasflip(value), 0.2, source.VRECT_MAX_V), 3)})
    echo(f"compare: {corner}, Voc {VOC_V} V, bridge at {bridge_points} V, bias-flip at {flip_points} V")

    # bridge alone and single flips
    jobs, kinds = [], []
    for vrect in bridge_points:
        deck = _deck("bridge_trap.sp", {"vrect_dc": vrect}, decks)
        jobs.append((deck, netlists[:1], corner, runs))
        kinds.append(("bridge", vrect, None))
    for vrect in flip_points:
        for direction in (1, -1):
            start = (power.end_voltage(vrect, drop, VOC_V) - vrect) / 2
            deck = _deck("flip_once.sp", {"vrect": vrect, "drop": round(start, 4), "direction": direction}, decks)
            jobs.append((deck, netlists, corner, runs))
            kinds.append(("flip", vrect, direction > 0))
    results = _run_all(jobs, workers)

    rows, flips = [], []
    for (kind, vrect, rising), (figures, error) in zip(kinds, results):
        if kind == "bridge":
            row = Row("bridge", vrect, bridge(vrect).power_w * 1e6)
            if error:
                row.note = error
            else:
                row.simulated_uw = figures["bridge_ua"] * vrect
            rows.append(row)
            continue
        predicted = gammas(vrect)[0 if rising else 1]
        flip = Flip(vrect, rising, predicted)
        if error:
            flip.note = error
        else:
            extreme = figures["lowest"] if rising else figures["highest"]
            flip.simulated = -extreme / figures["before"]
            flip.ring_us = figures["ring_us"]
        flips.append(flip)

    # whole periods with the simulated ring times
    jobs, points = [], []
    for vrect in flip_points:
        rise, fall = (next(flip for flip in flips if flip.vrect_v == vrect and flip.vn_rising is rising)
                      for rising in (True, False))
        row = Row("bias-flip", vrect, biasflip(vrect).power_w * 1e6)
        rows.append(row)
        if not (math.isfinite(rise.ring_us) and math.isfinite(fall.ring_us)):
            row.note = "no ring time, the single flip did not run"
            continue
        deck = _deck("compare.sp", {"vrect": vrect, "ring_rise": f"{rise.ring_us:.3f}u",
                                    "ring_fall": f"{fall.ring_us:.3f}u"}, decks)
        jobs.append((deck, netlists, corner, runs))
        points.append(row)
    for row, (figures, error) in zip(points, _run_all(jobs, workers)):
        if error:
            row.note = error
        else:
            row.simulated_uw = figures["power_uw"]

    # the charge balance on simulated flips, as a second reading
    balance = []
    for vrect in flip_points:
        measured = tuple(next(flip.simulated for flip in flips if flip.vrect_v == vrect and flip.vn_rising is rising)
                         for rising in (True, False))
        if all(math.isfinite(value) for value in measured):
            balance.append((vrect, biasflip(vrect).power_w * 1e6, biasflip(vrect, measured).power_w * 1e6))
    return rows, flips, balance


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(rows, flips, balance):
    lines = ["Power into VRECT, predicted against ngspice, within "
             f"{TOLERANCE:.0%}:", "",
             f"{'rectifier':10} {'VRECT':>6} {'predicted':>10} {'simulated':>10} {'ratio':>6}  verdict"]
    for row in rows:
        simulated = f"{row.simulated_uw:10.2f}" if math.isfinite(row.simulated_uw) else f"{'-':>10}"
        ratio = f"{row.ratio:6.3f}" if math.isfinite(row.ratio) else f"{'-':>6}"
        verdict = "agree" if row.agree else ("did not run: " + row.note.split(";")[0] if row.note else "differ")
        lines.append(f"{row.rectifier:10} {row.vrect_v:6.3f} {row.predicted_uw:10.2f} {simulated} {ratio}  {verdict}")

    lines += ["", "Flip efficiency of each direction:", "",
              f"{'VRECT':>6} {'VN':8} {'predicted':>9} {'simulated':>9} {'ring us':>8}"]
    for flip in flips:
        simulated = f"{flip.simulated:9.3f}" if math.isfinite(flip.simulated) else f"{'-':>9}"
        ring = f"{flip.ring_us:8.2f}" if math.isfinite(flip.ring_us) else f"{'-':>8}"
        lines.append(f"{flip.vrect_v:6.3f} {'rising' if flip.vn_rising else 'falling':8} {flip.predicted:9.3f} {simulated} {ring}")

    lines += ["", "Bias-flip power from the predicted and from the simulated flips:", "",
              f"{'VRECT':>6} {'predicted':>10} {'sim flips':>10} {'ratio':>6}"]
    for vrect, predicted, measured in balance:
        lines.append(f"{vrect:6.3f} {predicted:10.2f} {measured:10.2f} {measured / predicted:6.3f}")
    return "\n".join(lines)


def passed(rows):
    return bool(rows) and all(row.agree for row in rows)
