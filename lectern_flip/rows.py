# ---------------------------------------------------------------------------
# rows.py  Stand-in judge of the transient rows
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from lectern_flip import standin

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "design" / "biasflip" / "benches"
NETLIST = ROOT / "build" / "netlist" / "biasflip.spice"
PENDING = ROOT / "signoff" / "pending"
RUNS    = ROOT / "build" / "standin" / "rows"
REPORT  = RUNS / "report.json"

BUILT   = ("flip",)
TYPICAL = "tt"
BLOCK   = "biasflip"

# a listed row that the stand-in still misses says so in its reason, and so
# does a listed fault that the stand-in sees survive
LISTED_MISS = "stand-in misses"
SURVIVES    = "survives on the stand-in"

# Faults of rows that signoff cannot judge, each run on a patched copy at
# the typical corner and the larger amplitude of its row.
FAULTS = {
    "no_blanking":       ("tests/faults/no_blanking.patch", "flip_pulses_most"),
    "mirror_times_four": ("tests/faults/mirror_times_four.patch", "control_current"),
}
COPY_SKIP = shutil.ignore_patterns(".git", "build", "__pycache__", "*.egg-info")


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


@dataclasses.dataclass(frozen=True)
class Job:
    bench:  str
    corner: str
    voc:    float
    seed:   int = 0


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

def read_rows(limits=standin.LIMITS, benches=BUILT):
    """The rows of the limits file whose bench is built."""
    table = tomllib.loads(Path(limits).read_text())
    rows = []
    for spec in table.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if bench not in benches:
            continue
        if ("min" in spec) == ("max" in spec):
            raise RowsError(f"row {spec['name']} needs exactly one of min and max")
        voc = spec.get("at", {}).get("voc")
        if voc is None:
            raise RowsError(f"row {spec['name']} names no open-circuit amplitude")
        vocs = tuple(float(value) for value in (voc if isinstance(voc, list) else [voc]))
        sense = "min" if "min" in spec else "max"
        rows.append(Row(spec["name"], bench, figure, float(spec[sense]), sense, vocs,
                        int(spec.get("samples", 0)), bool(spec.get("stretch", False))))
    return rows


def jobs_of(row, corners):
    if row.samples:
        return [Job(row.bench, TYPICAL, voc, seed) for voc in row.vocs for seed in range(1, row.samples + 1)]
    return [Job(row.bench, corner, voc) for corner in corners for voc in row.vocs]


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

def patched_netlist(patch, folder, root=ROOT):
    """Netlist of the block from a copy of the project with one fault patch applied."""
    patch = Path(root) / patch
    if not patch.is_file():
        raise RowsError(f"no fault patch at {patch}")
    copy = Path(folder) / "project"
    shutil.copytree(root, copy, ignore=COPY_SKIP, symlinks=True)
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise RowsError(f"{patch.name} does not apply: {done.stdout.strip()}")
    done = subprocess.run(["make", "-s", "-C", str(copy), "netlist"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    netlist = copy / "build" / "netlist" / "biasflip.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise RowsError(f"the copy patched with {patch.name} does not netlist: {done.stdout.strip()[-300:]}")
    return netlist


def fault_job(row):
    return Job(row.bench, TYPICAL, max(row.vocs))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def deck_for(job, folder):
    source = BENCHES / f"{job.bench}.sp"
    text = source.read_text()
    lines = re.findall(r"(?m)^\.param voc\s*=.*$", text)
    if len(lines) != 1:
        raise RowsError(f"{source.name} has no single .param voc line")
    path = folder / f"{job.bench}_{job.corner}_voc{job.voc:g}{f'_seed{job.seed}' if job.seed else ''}.sp"
    path.write_text(text.replace(lines[0], f".param voc   = {job.voc:g}"))
    return path


def _run(arguments):
    job, netlist, runs = arguments
    folder = Path(runs) / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run = standin.simulate(deck_for(job, folder), netlist, job.corner, runs=runs, minutes=40,
                               seed=job.seed or None)
        return job, run.figures, ""
    except (standin.StandinError, RowsError) as error:
        return job, {}, str(error)


def run_tasks(tasks, workers=None):
    """Run (job, netlist, runs) tasks, one ngspice process a worker."""
    for _, netlist, _ in tasks:
        if not Path(netlist).is_file():
            raise RowsError(f"no netlist at {netlist}; run make netlist first")
    workers = max(1, min(workers or os.cpu_count() or 1, len(tasks)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_run, tasks))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def label(job):
    return f"{job.corner} Voc {job.voc:g} V" + (f" sample {job.seed}" if job.seed else "")


def report(verdicts, listed):
    lines = ["row                   limit      worst      where                      verdict"]
    for verdict in verdicts:
        row = verdict.row
        limit = f"{'>=' if row.sense == 'min' else '<='} {row.limit:g}"
        worst = f"{verdict.worst:.4g}" if math.isfinite(verdict.worst) else "-"
        where = label(verdict.where) if verdict.where else "-"
        if verdict.met:
            state = "met"
        elif verdict.missing:
            state = f"did not run at {len(verdict.missing)} points"
        elif row.stretch:
            state = "missed, stretch"
        elif row.name in listed:
            state = "missed, listed"
        else:
            state = "MISSED"
        lines.append(f"{row.name:<21} {limit:<10} {worst:<10} {where:<26} {state}")
    return "\n".join(lines)


def status(verdicts, listed, failures):
    """0 when every row is met or a listed miss and every run completed, else 1."""
    if failures:
        return 1
    for verdict in verdicts:
        if not verdict.met and not verdict.row.stretch and verdict.row.name not in listed:
            return 1
    return 0


def fault_verdicts(faults, results, verdicts):
    """Caught where the patched copy misses the row that the design meets at the same point."""
    lines, caught = [], {}
    for name, (row, index) in faults.items():
        job, figures, error = results[index]
        if error:
            lines.append(f"fault {name:<18} did not run: {error}")
            caught[name] = None
            continue
        patched = judge(row, [(job, figures)])
        plain = next(verdict for verdict in verdicts if verdict.row == row)
        caught[name] = not patched.met and plain.met
        figure = f"{patched.worst:.4g}" if math.isfinite(patched.worst) else "-"
        lines.append(f"fault {name:<18} {row.name} = {figure} at {label(job)}: "
                     f"{'caught' if caught[name] else 'survives'}")
    return lines, caught


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lectern_flip.rows",
                                     description="Judge the transient rows and their faults on the stand-in.")
    parser.add_argument("--samples", action="store_true", help="also run the mismatch rows")
    parser.add_argument("--no-faults", action="store_true", help="leave the fault runs out")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)
    try:
        rows = [row for row in read_rows() if arguments.samples or not row.samples]
        named = {row.name: row for row in read_rows()}
        corners = list(standin.corners())
        listed = listed_misses()
        surviving = listed_misses(kind="fault", words=SURVIVES, block="lectern")
        jobs = sorted({job for row in rows for job in jobs_of(row, corners)},
                      key=lambda job: (job.bench, job.corner, job.voc, job.seed))
        tasks = [(job, arguments.netlist, RUNS) for job in jobs]
        faults = {}
        if not arguments.no_faults:
            for name, (patch, row_name) in FAULTS.items():
                folder = RUNS / "faults" / name
                shutil.rmtree(folder, ignore_errors=True)
                folder.mkdir(parents=True)
                faults[name] = (named[row_name], len(tasks))
                tasks.append((fault_job(named[row_name]), patched_netlist(patch, folder), folder / "runs"))
        results = run_tasks(tasks, workers=arguments.workers)
    except (RowsError, standin.StandinError, KeyError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 2

    plain = results[:len(jobs)]
    failures = [(job, error) for job, _, error in plain if error]
    verdicts = []
    for row in rows:
        wanted = set(jobs_of(row, corners))
        verdicts.append(judge(row, [(job, figures) for job, figures, _ in plain if job in wanted]))
    print(report(verdicts, listed))
    for job, error in failures:
        print(f"rows: {label(job)} did not run: {error}")
    lines, caught = fault_verdicts(faults, results, verdicts)
    for line in lines:
        print(line)

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps({
        "jobs": [{**dataclasses.asdict(job), "figures": figures, "error": error} for job, figures, error in plain],
        "rows": [{"name": verdict.row.name, "worst": verdict.worst, "met": verdict.met,
                  "where": label(verdict.where) if verdict.where else None} for verdict in verdicts],
        "faults": {name: caught[name] for name in caught},
    }, indent=1))
    code = status(verdicts, listed, failures)
    for name, result in caught.items():
        if result is None or (not result and name not in surviving):
            code = 1
    return code


if __name__ == "__main__":
    sys.exit(main())
