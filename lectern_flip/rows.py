# ---------------------------------------------------------------------------
# rows.py  Stand-in judge of the transient rows
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

from lectern_flip import standin

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "design" / "biasflip" / "benches"
NETLIST = ROOT / "build" / "netlist" / "biasflip.spice"
CONFIG  = ROOT / "signoff" / "biasflip.toml"
PENDING = ROOT / "signoff" / "pending"
RUNS    = ROOT / "build" / "standin" / "rows"

BUILT   = ("flip", "power", "restart", "vrect_bound")
TYPICAL = "tt"

# The power bench runs both amplitudes and every point of its rectifiers in
# one ngspice process (design review R9), so its rows name no amplitude and
# its jobs carry none. The parameters that a job writes into each deck:
OWN_AMPLITUDES = ("power",)
JOB_PARAMS     = {"flip": ("voc", "periods", "settle"), "power": ("periods", "amplitudes", "coldstart"),
                  "restart": ("voc", "periods", "phase", "phases"), "vrect_bound": ("voc", "periods")}
LONG           = ("restart", "vrect_bound")
PHASED         = ("restart",)

# The power bench steps VRECT over its points by alterparam and the bound
# bench starts its store from .param vstart, so neither takes a row's vrect
# although the power deck carries a .param vrect line.
OWN_STORES = ("power", "vrect_bound")

# The restart bench runs its start phases one after another in one ngspice
# run, from .param phase in steps of 90 degrees, .param phases of them, so a
# signoff run covers them all. A stand-in job runs one phase.
PHASE_STEP = 90.0
PHASE_LOOP = f"let start = base + {PHASE_STEP:g} * turn"

# A fault entry runs only the series that its figure reads: the amplitudes
# of the block and bridge series (3 V, or 3 V and 2 V) and whether the EN-low
# and cold-start series run. A figure not listed takes the whole bench.
POWER_EXTENT = {"ratio_3v": (1, 0), "ratio_2v": (2, 0), "coldstart_fraction": (1, 1)}
WHOLE_EXTENT = (2, 1)
BLOCK   = "biasflip"

# a listed row that the stand-in still misses says so in its reason
LISTED_MISS = "stand-in misses"


class RowsError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    figure:  str
    limit:   float
    sense:   str
    vocs:    tuple
    samples: int
    stretch: bool
    phases:  tuple = ()
    vrects:  tuple = ()
    corners: tuple = ()


@dataclasses.dataclass(frozen=True)
class Job:
    bench:   str
    corner:  str
    voc:     float
    seed:    int = 0
    periods: int = 3
    settle:  float = 1.0
    amplitudes: int = 2
    coldstart:  int = 1
    phase:      float = 0.0
    vrect:      float = 0.0


@dataclasses.dataclass(frozen=True)
class Form:
    name:    str
    corners: tuple
    seeds:   int
    periods: int
    settle:  float = 1.0
    power:   int = 1
    long:    tuple = ()
    phases:  tuple = ()
    long_seeds: int = 40
    restart: int = 6
    bound:   int = 20
    power_amplitudes: int = 2


# one list of runs in two forms: CI runs the short one, a release the full one
# The CI form runs the power bench at 3 V alone: the 2 V series feeds only
# the stretch row power_ratio_2v, and it is 40 % of a power run.
# A fault entry runs one period and counts its second half cycle, which
# holds the first flip after the preset (architecture section 9.4). Without
# blanking the fire signal never drops, and what follows the first flip
# shows only in later windows, so the windows form counts the first flip's
# window and the two after it. A power point runs power periods after its
# preset and is measured over the last.
FORMS = {
    "ci":      Form("ci", ("tt", "ss_cold", "ff_hot"), 8, 2, power=1, long=(TYPICAL,), phases=(0.0,),
                    long_seeds=1, restart=5, bound=2, power_amplitudes=1),
    "full":    Form("full", (), 40, 3, power=2),
    "fault":   Form("fault", (TYPICAL,), 0, 1, 0.5, power=1, phases=(0.0,), restart=5, bound=2),
    "windows": Form("windows", (TYPICAL,), 0, 2, 0.5, power=1),
}
FAULT_FORMS = ("fault", "windows")


@dataclasses.dataclass
class Verdict:
    row:     Row
    worst:   float = math.nan
    where:   Job = None
    missing: list = dataclasses.field(default_factory=list)

    @property
    def met(self):
        if self.missing or not math.isfinite(self.worst):
            return False
        return self.worst >= self.row.limit if self.row.sense == "min" else self.worst <= self.row.limit


# ---------------------------------------------------------------------------
# Rows and jobs
# ---------------------------------------------------------------------------

def _table(path):
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no configuration at {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RowsError(f"{path} does not parse: {error}") from None


def _tree(config, seen=()):
    """Each file of a configuration with its table, the included ones first."""
    path = Path(config).resolve()
    if path in seen:
        raise RowsError(f"{path} includes itself")
    table = _table(path)
    include = table.get("include", [])
    included = [include] if isinstance(include, str) else include
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise RowsError(f"include of {path} is a path or a list of paths, not {include!r}")
    found = []
    for name in included:
        found += _tree(ROOT / name, seen + (path,))
    return found + [(path, table)]


def _tables(path, table, key):
    entries = table.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RowsError(f"{key} of {path} is not a list of tables")
    return entries


def specs(config):
    """The [[spec]] entries of a configuration and of every file it includes, included ones first."""
    found = []
    for path, table in _tree(config):
        entries = _tables(path, table, "spec")
        for entry in entries:
            if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
                raise RowsError(f"a row of {path} lacks a name or a figure: {entry!r}")
        found += entries
    return found


def config_corners(config):
    """Names of the [[corner]] entries of a configuration and of every file it includes."""
    names = []
    for path, table in _tree(config):
        for entry in _tables(path, table, "corner"):
            if not isinstance(entry.get("name"), str):
                raise RowsError(f"a corner of {path} has no name: {entry!r}")
            names.append(entry["name"])
    return names


def _numbers(value):
    """One number or a list of them as a tuple of floats; a string or a flag does not read."""
    values = value if isinstance(value, list) else [value]
    if not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in values):
        raise ValueError(f"{value!r} is not a number or a list of numbers")
    return tuple(float(number) for number in values)


def _own_corners(spec, known):
    """The corners that a row names for itself, each a corner of the limits file."""
    if "corners" not in spec:
        return ()
    names = spec["corners"]
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise RowsError(f"row {spec['name']} names its corners as a list of names, not {names!r}")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise RowsError(f"row {spec['name']} names corners the limits file lacks: {', '.join(unknown)}")
    if len(set(names)) != len(names):
        raise RowsError(f"row {spec['name']} names a corner twice")
    return tuple(names)


def _stores(spec, bench, at):
    """The store voltages of a row; a bench that sets VRECT itself, or whose deck lacks .param vrect, takes none."""
    if "vrect" not in at:
        return ()
    if bench in OWN_STORES:
        raise RowsError(f"row {spec['name']} names a store voltage, which the {bench} bench sets itself")
    deck_param(bench, "vrect")
    try:
        vrects = _numbers(at["vrect"])
    except ValueError as error:
        raise RowsError(f"row {spec['name']} does not read: vrect {error}") from None
    if not vrects or not all(value > 0 for value in vrects):
        raise RowsError(f"row {spec['name']} needs positive store voltages, not {at['vrect']!r}")
    return vrects


def read_rows(config=None, benches=BUILT):
    """The rows of the configuration and its included limits whose bench is built."""
    entries = specs(config or CONFIG)
    known = config_corners(config or CONFIG)
    names = [spec["name"] for spec in entries]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RowsError(f"rows named twice: {', '.join(twice)}")
    rows = []
    for spec in entries:
        bench, _, figure = spec["figure"].partition(".")
        if bench not in benches:
            continue
        if ("min" in spec) == ("max" in spec):
            raise RowsError(f"row {spec['name']} needs exactly one of min and max")
        at = spec.get("at", {})
        voc = at.get("voc") if isinstance(at, dict) else None
        if bench in OWN_AMPLITUDES:
            if voc is not None:
                raise RowsError(f"row {spec['name']} names an amplitude, which the {bench} bench sets itself")
            voc = []
        elif voc is None:
            raise RowsError(f"row {spec['name']} names no open-circuit amplitude")
        if isinstance(at, dict) and "phase" in at:
            raise RowsError(f"row {spec['name']} names start phases, which the bench runs itself")
        sense = "min" if "min" in spec else "max"
        vrects = _stores(spec, bench, at if isinstance(at, dict) else {})
        own = _own_corners(spec, known)
        try:
            vocs = tuple(float(value) for value in (voc if isinstance(voc, list) else [voc]))
            phases = deck_phases(bench) if bench in PHASED else ()
            rows.append(Row(spec["name"], bench, figure, float(spec[sense]), sense, vocs,
                            int(spec.get("samples", 0)), bool(spec.get("stretch", False)), phases, vrects, own))
        except (TypeError, ValueError) as error:
            raise RowsError(f"row {spec['name']} does not read: {error}") from None
    return rows


def deck_param(bench, name, benches=None):
    """The value of a bench deck's one .param line of a name."""
    source = (benches or BENCHES) / f"{bench}.sp"
    if not source.is_file():
        raise RowsError(f"no deck {source}")
    lines = re.findall(rf"(?m)^\.param {name}\s*=\s*(\S+)\s*$", source.read_text())
    if len(lines) != 1:
        raise RowsError(f"{source.name} has no single .param {name} line")
    return lines[0]


def deck_phases(bench, benches=None):
    """The start phases that a phased bench runs by default, read from its deck."""
    source = (benches or BENCHES) / f"{bench}.sp"
    values = {}
    for name in ("phase", "phases"):
        value = deck_param(bench, name, benches)
        try:
            values[name] = float(value)
        except ValueError:
            raise RowsError(f"{source.name}: .param {name} = {value} is not a number") from None
    text = source.read_text()
    if PHASE_LOOP not in text:
        raise RowsError(f"{source.name} does not step its start phase by {PHASE_STEP:g} degrees")
    count = values["phases"]
    if count != int(count) or not 1 <= count <= 360 / PHASE_STEP:
        raise RowsError(f"{source.name}: .param phases = {count:g} is not a whole number from 1 to {360 / PHASE_STEP:g}")
    return tuple(values["phase"] + PHASE_STEP * turn for turn in range(int(count)))


def form_corners(form, corners):
    """Corners of a form, in the order of the limits file; the full form takes them all."""
    if not form.corners:
        return list(corners)
    unknown = [name for name in form.corners if name not in corners]
    if unknown:
        raise RowsError(f"form {form.name} names corners the limits file lacks: {', '.join(unknown)}")
    return [name for name in corners if name in form.corners]


def _own_names(row, corners):
    unknown = [name for name in row.corners if name not in corners]
    if unknown:
        raise RowsError(f"row {row.name} names corners the limits file lacks: {', '.join(unknown)}")
    return list(row.corners)


def row_corners(row, corners, form):
    """Corners of a row in a form: its own in every form, else the form's."""
    return _own_names(row, corners) if row.corners else form_corners(form, corners)


def sample_corner(row, corners):
    """Mismatch runs at the typical corner, or at a row's first corner where its own leave it out."""
    own = _own_names(row, corners)
    return own[0] if own and TYPICAL not in own else TYPICAL


def _points(row):
    """Every combination of a row's amplitudes and store voltages; 0 keeps the deck's own store."""
    return [(voc, vrect) for voc in row.vocs for vrect in (row.vrects or (0.0,))]


def _periods(row, form):
    return {"power": form.power, "restart": form.restart, "vrect_bound": form.bound}.get(row.bench, form.periods)


def _phases(row, form):
    """Start phases of a row that a form runs; a bench without phases runs once at 0."""
    if not row.phases:
        return (0.0,)
    if not form.phases:
        return row.phases
    chosen = tuple(phase for phase in row.phases if phase in form.phases)
    if not chosen:
        raise RowsError(f"form {form.name} runs none of the start phases of row {row.name}")
    return chosen


def _long_periods(row, form):
    """Periods of a long bench; a restart run must outlast the row's limit, since the bench prints its length where no comparator flip came."""
    periods = _periods(row, form)
    if row.bench in PHASED and periods <= row.limit:
        raise RowsError(f"form {form.name} runs {periods} periods, and the restart bench prints the run length "
                        f"where no comparator flip came, which would meet the limit of {row.limit:g}")
    return periods


def _long_jobs(row, corners, form):
    """Runs of a long bench: the form's long corners, or its few samples at the first phase it runs."""
    periods = _long_periods(row, form)
    phases = _phases(row, form)
    if row.samples:
        seeds = range(1, min(row.samples, form.long_seeds) + 1)
        chosen = phases[:1] if form.phases else phases
        corner = sample_corner(row, corners)
        return [Job(row.bench, corner, voc, seed, periods, phase=phase, vrect=vrect)
                for voc, vrect in _points(row) for seed in seeds for phase in chosen]
    if row.corners:
        names = row_corners(row, corners, form)
    elif form.long:
        names = form_corners(dataclasses.replace(form, corners=form.long), corners)
    else:
        names = form_corners(form, corners)
    return [Job(row.bench, corner, voc, 0, periods, phase=phase, vrect=vrect)
            for corner in names for voc, vrect in _points(row) for phase in phases]


def jobs_of(row, corners, form=FORMS["full"]):
    """The runs of a row in a form; a power run carries both amplitudes and the cold-start series."""
    periods = _periods(row, form)
    if row.bench in LONG:
        return _long_jobs(row, corners, form)
    if row.bench in OWN_AMPLITUDES:
        amplitudes = form.power_amplitudes
        if POWER_EXTENT.get(row.figure, WHOLE_EXTENT)[0] > amplitudes:
            if not row.stretch:
                raise RowsError(f"form {form.name} runs {amplitudes} amplitude of the {row.bench} bench, "
                                f"and row {row.name} gates on a figure that needs the 2 V series")
            return []
        return [Job(row.bench, corner, 0.0, 0, periods, amplitudes=amplitudes)
                for corner in row_corners(row, corners, form)]
    if row.samples:
        seeds = range(1, min(row.samples, form.seeds) + 1)
        corner = sample_corner(row, corners)
        return [Job(row.bench, corner, voc, seed, periods, vrect=vrect)
                for voc, vrect in _points(row) for seed in seeds]
    return [Job(row.bench, corner, voc, 0, periods, vrect=vrect)
            for corner in row_corners(row, corners, form) for voc, vrect in _points(row)]


def judge(row, results):
    """Worst figure of a row over its jobs; a job without the figure is missing."""
    verdict = Verdict(row)
    for job, figures in results:
        value = figures.get(row.figure) if figures else None
        if value is None or not math.isfinite(value):
            verdict.missing.append(job)
            continue
        worse = value < verdict.worst if row.sense == "min" else value > verdict.worst
        if verdict.where is None or worse:
            verdict.worst, verdict.where = value, job
    return verdict


def listed_misses(pending=PENDING, kind="spec", words=LISTED_MISS, block=BLOCK):
    """Names of the block's rows (or faults) that the pending list gives as stand-in misses."""
    path = Path(pending)
    if not path.is_file():
        raise RowsError(f"no pending list at {path}")
    names = set()
    for line in path.read_text().split("\n"):
        match = re.match(rf"{block}:{kind}:(\S+)\s+(.*)$", line)
        if match and words in match[2]:
            names.add(match[1])
    return names


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

def fault_job(row, form=FORMS["fault"]):
    """The run that a fault entry of signoff makes for its row: the form's corner or the row's first, the
    larger amplitude, the row's first store voltage."""
    [corner] = row.corners[:1] or form.corners
    vrect = row.vrects[0] if row.vrects else 0.0
    if row.bench in OWN_AMPLITUDES:
        amplitudes, coldstart = POWER_EXTENT.get(row.figure, WHOLE_EXTENT)
        return Job(row.bench, corner, 0.0, 0, form.power, amplitudes=amplitudes, coldstart=coldstart)
    if row.bench in LONG:
        return Job(row.bench, corner, max(row.vocs), 0, _long_periods(row, form), phase=_phases(row, form)[0],
                   vrect=vrect)
    return Job(row.bench, corner, max(row.vocs), 0, form.periods, form.settle, vrect=vrect)


def fault_status(verdict):
    """0 where the row is met, 1 where it is missed, 2 where the run gave no figure."""
    if verdict.missing or not math.isfinite(verdict.worst):
        return 2
    return 0 if verdict.met else 1


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def deck_for(job, folder, hold=None):
    """The bench deck of a job; hold, where given, replaces the deck's step hold."""
    source = BENCHES / f"{job.bench}.sp"
    if job.bench not in JOB_PARAMS:
        raise RowsError(f"no bench {job.bench!r} takes jobs; known are {', '.join(JOB_PARAMS)}")
    text = source.read_text()
    written = {"voc": f"{job.voc:g}", "periods": f"{job.periods:d}", "settle": f"{job.settle:g}",
               "amplitudes": f"{job.amplitudes:d}", "coldstart": f"{job.coldstart:d}", "phase": f"{job.phase:g}", "phases": "1"}
    params = JOB_PARAMS[job.bench]
    if job.periods < 1:
        raise RowsError(f"a run of {job.periods} periods holds no whole period")
    if job.amplitudes not in (1, 2) or job.coldstart not in (0, 1):
        raise RowsError(f"a power run takes one or two amplitudes and the cold-start series or not, "
                        f"not {job.amplitudes} and {job.coldstart}")
    if "settle" in params and not 0 < job.settle <= job.periods - 0.5:
        raise RowsError(f"a run of {job.periods} periods counted from period {job.settle:g} holds no whole half cycle")
    if "voc" in params and job.voc <= 0:
        raise RowsError(f"a {job.bench} job needs an open-circuit amplitude, not {job.voc:g}")
    if job.vrect < 0 or (job.vrect and job.bench in OWN_STORES):
        raise RowsError(f"a {job.bench} job takes no store voltage of {job.vrect:g} V")
    values = [(name, written[name]) for name in params] + ([("vrect", f"{job.vrect:g}")] if job.vrect else []) + \
             ([("hold", hold)] if hold else [])
    for name, value in values:
        lines = re.findall(rf"(?m)^\.param {name}\s*=.*$", text)
        if len(lines) != 1:
            raise RowsError(f"{source.name} has no single .param {name} line")
        text = text.replace(lines[0], f".param {name} = {value}")
    seed = f"_seed{job.seed}" if job.seed else ""
    settle = "" if job.settle == 1 else f"_s{job.settle:g}"
    extent = "" if (job.amplitudes, job.coldstart) == (2, 1) else f"_a{job.amplitudes}c{job.coldstart}"
    phase = f"_ph{job.phase:g}" if "phase" in params else ""
    store = f"_vr{job.vrect:g}" if job.vrect else ""
    path = folder / (f"{job.bench}_{job.corner}_voc{job.voc:g}{store}_p{job.periods}{settle}{extent}{phase}{seed}"
                     f"{f'_h{hold}' if hold else ''}.sp")
    path.write_text(text)
    return path


def _run(arguments):
    job, netlist, runs = arguments
    folder = Path(runs) / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run = standin.simulate(deck_for(job, folder), netlist, job.corner, runs=runs, minutes=standin.HUNG_MINUTES,
                               seed=job.seed or None)
        return job, run.figures, ""
    except (standin.StandinError, RowsError) as error:
        return job, {}, str(error)


def worker_count(asked, tasks):
    """Workers for a number of tasks: as asked, never more than the usable CPUs or the tasks."""
    if asked is not None and asked < 1:
        raise RowsError(f"workers is a positive whole number, not {asked}")
    return max(1, min(asked or standin.usable_cpus(), standin.usable_cpus(), tasks))


def run_tasks(tasks, workers=None):
    """Run (job, netlist, runs) tasks, one ngspice process a worker, never more workers than usable CPUs."""
    for _, netlist, _ in tasks:
        if not Path(netlist).is_file():
            raise RowsError(f"no netlist at {netlist}; run make netlist first")
    workers = worker_count(workers, len(tasks))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_run, tasks))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def job_order(job):
    """Sort key of the runs: power runs, the longest, first, so that the last to end is a short one."""
    return (job.bench not in ("power",) + LONG, job.bench, job.corner, job.voc, job.vrect, job.seed, job.phase)


def label(job):
    counted = "" if job.settle == 1 else f" counted from period {job.settle:g}"
    if job.voc:
        amplitude = f"Voc {job.voc:g} V"
    else:
        amplitude = ("Voc 3 and 2 V" if job.amplitudes == 2 else "Voc 3 V") + \
                    ("" if job.coldstart else " without the cold-start series")
    periods = f"{job.periods} period" + ("" if job.periods == 1 else "s")
    store = f" VRECT {job.vrect:g} V" if job.vrect else ""
    phase = f" from {job.phase:g} deg" if job.bench in PHASED else ""
    sample = f" sample {job.seed}" if job.seed else ""
    return f"{job.corner} {amplitude}{store}{phase}{sample}, {periods}{counted}"


def report(verdicts, listed):
    width = max([21] + [len(verdict.row.name) for verdict in verdicts])
    lines = [f"{'row':<{width}} limit      worst      where                      verdict"]
    for verdict in verdicts:
        row = verdict.row
        limit = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"
        worst = f"{verdict.worst:.4g}" if math.isfinite(verdict.worst) else "-"
        where = label(verdict.where) if verdict.where else "-"
        if verdict.met:
            state = "met"
        elif not verdict.where and not verdict.missing:
            state = "not in this form" + (", stretch" if row.stretch else "")
        elif verdict.missing:
            state = f"did not run at {len(verdict.missing)} points"
        elif row.stretch:
            state = "missed, stretch"
        elif row.name in listed:
            state = "missed, listed"
        else:
            state = "MISSED"
        lines.append(f"{row.name:<{width}} {limit:<10} {worst:<10} {where:<26} {state}")
    return "\n".join(lines)


def status(verdicts, listed, failures):
    """0 when every row is met or a listed miss and every run completed, else 1."""
    if failures:
        return 1
    for verdict in verdicts:
        if not verdict.met and not verdict.row.stretch and verdict.row.name not in listed:
            return 1
    return 0


def fault_main(names, netlist, form=FORMS["fault"]):
    """Rows of one bench judged on one run of a fault entry; signoff runs this on a clean and a patched copy."""
    named = {row.name: row for row in read_rows()}
    wanted = names.split(",")
    unknown = [name for name in wanted if name not in named]
    if unknown:
        print(f"rows: no row {', '.join(unknown)} on a built bench; known are {', '.join(sorted(named))}",
              file=sys.stderr)
        return 2
    if len(set(wanted)) != len(wanted):
        print(f"rows: {names} names a row twice", file=sys.stderr)
        return 2
    chosen = [named[name] for name in wanted]
    jobs = {fault_job(row, form) for row in chosen}
    if len(jobs) != 1:
        print(f"rows: {names} need {len(jobs)} runs; a fault entry judges rows of one run", file=sys.stderr)
        return 2
    [job] = jobs
    [(job, figures, error)] = run_tasks([(job, netlist, RUNS / "fault" / "_".join(wanted))], workers=1)
    codes = []
    for row in chosen:
        verdict = judge(row, [(job, figures)])
        code = fault_status(verdict)
        limit = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"
        if code == 2:
            print(f"rows: {row.name} did not run at {label(job)}: {error or 'no figure ' + row.figure}",
                  file=sys.stderr)
        else:
            print(f"{row.name} {'met' if code == 0 else 'missed'}: {verdict.worst:.4g} at {label(job)}, "
                  f"limit {limit}, netlist {netlist}")
        codes.append(code)
    return max(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lectern_flip.rows",
                                     description="Judge the transient rows on the stand-in.")
    parser.add_argument("--full", action="store_true",
                        help="the full form: every corner, 40 samples, long benches")
    parser.add_argument("--fault", metavar="ROW[,ROW]", help="judge rows on the one run of a fault entry")
    parser.add_argument("--fault-form", default="fault", choices=FAULT_FORMS,
                        help="the run of the fault entry")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)
    form = FORMS["full" if arguments.full else "ci"]
    try:
        if arguments.fault:
            return fault_main(arguments.fault, arguments.netlist, FORMS[arguments.fault_form])
        rows = read_rows()
        corners = list(standin.corners())
        listed = listed_misses()
        jobs = sorted({job for row in rows for job in jobs_of(row, corners, form)}, key=job_order)
        runs = RUNS / form.name
        shutil.rmtree(runs, ignore_errors=True)
        workers = worker_count(arguments.workers, len(jobs))
        print(f"stand-in {form.name} form: {len(jobs)} runs on {workers} workers")
        results = run_tasks([(job, arguments.netlist, runs) for job in jobs], workers=workers)
    except (RowsError, standin.StandinError, KeyError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 2

    failures = [(job, error) for job, _, error in results if error]
    verdicts = []
    for row in rows:
        wanted = set(jobs_of(row, corners, form))
        verdicts.append(judge(row, [(job, figures) for job, figures, _ in results if job in wanted]))
    print(report(verdicts, listed))
    for job, error in failures:
        print(f"rows: {label(job)} did not run: {error}")

    report_path = runs / "report.json"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps({
        "form": form.name,
        "jobs": [{**dataclasses.asdict(job), "figures": figures, "error": error} for job, figures, error in results],
        "rows": [{"name": verdict.row.name, "worst": verdict.worst, "met": verdict.met,
                  "where": label(verdict.where) if verdict.where else None} for verdict in verdicts],
    }, indent=1))
    return status(verdicts, listed, failures)


if __name__ == "__main__":
    sys.exit(main())
