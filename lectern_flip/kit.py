# ---------------------------------------------------------------------------
# kit.py  Kit model library and ngspice runs
# ---------------------------------------------------------------------------

import concurrent.futures
import contextlib
import dataclasses
import hashlib
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from lectern_flip import standin

ROOT    = standin.ROOT
LIMITS  = standin.LIMITS
RUNS    = ROOT / "build" / "runs"
KIT     = standin.KIT
MINUTES = 10

# The combined library stalls the bridge transients, so runs load the kit's
# ngspice library unless they ask for another.
LIBRARY = Path(standin.LIBRARIES["ngspice"])

INCLUDE  = re.compile(r"""(?im)^[ \t]*\.(include|inc|lib)[ \t]+["']?([^"'\s]+)["']?(?:[ \t]+(\S+))?""")
WRAPPED  = re.compile(r"^[vi]\((@.*)\)$")
ANALYSES = {
    "dc transfer characteristic": "dc",
    "ac analysis":                "ac",
    "operating point":            "op",
    "transient analysis":         "tran",
}


class KitError(RuntimeError):
    pass


class Ngspice(NGspiceSimulator):
    # spicelib adds -D ngbehavior on the command line, so it is given the
    # .spiceinit mode to keep the two from disagreeing.
    _compatibility_mode = "hsa"


@contextlib.contextmanager
def _refusals():
    try:
        yield
    except standin.StandinError as error:
        raise KitError(str(error)) from None


# ---------------------------------------------------------------------------
# Kit and corners
# ---------------------------------------------------------------------------

def folder():
    """The kit named by PDK under PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set")
    name = os.environ.get("PDK") or KIT
    path = Path(os.environ["PDK_ROOT"], name)
    if not path.is_dir():
        raise KitError(f"no kit {name!r} at {path} (PDK={name}, PDK_ROOT={os.environ['PDK_ROOT']})")
    return path


def library():
    path = folder() / LIBRARY
    if not path.is_file():
        raise KitError(f"kit {path.parents[2].name!r} has no ngspice model library at {path}")
    return path


def corners(limits=LIMITS):
    with _refusals():
        return standin.corners(limits)


def corner(name, limits=LIMITS):
    with _refusals():
        return standin.corner(name, limits)


def model_lines(name, limits=LIMITS, models="ngspice"):
    """Model cards and temperature of one corner of the limits file."""
    settings = corner(name, limits)
    with _refusals():
        lines = standin.model_lines(settings, models)
    return lines + [f".temp {settings['temp']}"]


def included(files, what="the kit's models"):
    """The files given and every file that they include, sorted."""
    pending, found = list(files), set()
    while pending:
        file = Path(pending.pop()).resolve()
        if file in found:
            continue
        if not file.is_file():
            raise KitError(f"{what} include {file}, which does not exist")
        found.add(file)
        for match in INCLUDE.finditer(file.read_text(errors="replace")):
            # a .lib with one word opens a section and names no file
            if match[1].lower() != "lib" or match[3]:
                pending.append(file.parent / match[2])
    return sorted(found)


def model_files(names, limits=LIMITS):
    """The library and every file that the sections of the named corners include."""
    pending = [library()]
    for name in names:
        for line in model_lines(name, limits):
            if match := INCLUDE.match(line):
                pending.append(Path(match[2]))
    return included(pending)


def files_hash(files):
    """Digest of the files' names below the kit and their contents."""
    base = folder()
    digest = hashlib.sha256()
    for file in files:
        label = file.relative_to(base) if file.is_relative_to(base) else file
        digest.update(str(label).encode() + b"\0")
        digest.update(hashlib.sha256(file.read_bytes()).digest())
    return digest.hexdigest()


def model_hash(names, limits=LIMITS):
    return files_hash(model_files(names, limits))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    name: str
    folder: Path
    log: str
    seconds: float
    plots: dict

    def vector(self, name, analysis="dc"):
        if analysis not in self.plots:
            raise KitError(f"run {self.name} has no {analysis} analysis; see {self.folder}")
        vectors = self.plots[analysis]
        if name.lower() not in vectors:
            raise KitError(f"run {self.name} saved no vector {name} in its {analysis} analysis; see {self.folder}")
        return vectors[name.lower()]


@contextlib.contextmanager
def _environment(values):
    # spicelib starts ngspice with this process's environment and takes no
    # other, so the run's variables are set here and put back afterwards.
    saved = {key: os.environ.get(key) for key in values}
    os.environ.update(values)
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def _read(raw, name, folder):
    try:
        data = RawRead(raw, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise KitError(f"raw file of run {name} does not read: {error}; see {folder}") from None

    plots = {}
    for plot in data.plots:
        analysis = ANALYSES.get(plot.get_plot_name().strip().lower(), plot.get_plot_name().strip().lower())
        vectors = {}
        for trace in plot.get_trace_names():
            key = trace.lower()
            if match := WRAPPED.match(key):
                key = match[1]
            vectors[key] = np.array(plot.get_wave(trace))
        plots[analysis] = vectors
    if not plots:
        raise KitError(f"raw file of run {name} holds no analysis; see {folder}")
    return plots


def run(text, name, runs=RUNS, minutes=MINUTES):
    """Run one deck in a folder of its own and return its analyses."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=runs))
    (folder / ".spiceinit").write_text(standin.SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.endswith("\n") else text + "\n")

    start = time.monotonic()
    environment = {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        with _environment(environment):
            code = Ngspice.run(deck, timeout=60 * minutes, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise KitError(f"ngspice ran over {minutes} minutes on {name}; see {folder}") from None
    except SpiceSimulatorError as error:
        raise KitError(f"ngspice does not start: {error}") from None
    seconds = time.monotonic() - start

    log = "\n".join(path.read_text(errors="replace")
                    for path in (deck.with_suffix(".log"), deck.with_suffix(".exe.log")) if path.is_file())
    raw = deck.with_suffix(".raw")
    found = standin.failures(log)
    if code != 0:
        reason = f": {'; '.join(found[:2])}" if found else ""
        raise KitError(f"ngspice exited with {code} on {name}{reason}; see {folder}")
    if found:
        raise KitError(f"ngspice failed on {name}: {'; '.join(found[:2])}; see {folder}")
    if not raw.is_file() or raw.stat().st_size == 0:
        raise KitError(f"ngspice wrote no raw file for {name}; see {folder}")
    return Result(name, folder, log, seconds, _read(raw, name, folder))


def _work(job):
    text, name, runs, minutes = job
    return run(text, name, runs, minutes)


def run_all(decks, runs=RUNS, minutes=MINUTES, workers=None, done=None):
    """Run (text, name) decks in worker processes, results in the order given.

    done(result) is called in this process as each run finishes.
    """
    decks = list(decks)
    if not decks:
        return []
    workers = min(workers or standin.usable_cpus(), standin.usable_cpus(), len(decks))
    jobs = [(text, name, Path(runs), minutes) for text, name in decks]

    results = [None] * len(jobs)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_work, job): index for index, job in enumerate(jobs)}
        try:
            for future in concurrent.futures.as_completed(futures):
                result = future.result()
                results[futures[future]] = result
                if done:
                    done(result)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results
