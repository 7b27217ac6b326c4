# ---------------------------------------------------------------------------
# standin.py  Bench runs on the kit's ngspice library
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "biasflip.limits.toml"
RUNS   = ROOT / "build" / "standin"

KIT         = "sky130A"
LIBRARIES   = {
    "ngspice":  "libs.tech/ngspice/sky130.lib.spice",
    "combined": "libs.tech/combined/sky130.lib.spice",
}
KIT_FILE    = re.compile(r"/libs\.tech/|/sky130_fd_pr/|sky130\.lib\.spice$")
TYPICAL_RC  = "res_typical__cap_typical"
DIODE       = "sky130_fd_pr__diode_pw2nd_05v5"
DIODE_MODEL = f"libs.ref/sky130_fd_pr/spice/{DIODE}.model.spice"
PASSIVE     = {"typ": "typical", "typical": "typical", "low": "low", "high": "high"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(,[-+]?0\.0*e\+00)?")
FAILURE = re.compile(
    r"\berror\b|\bfatal\b|Timestep too small|simulation\(s\) aborted|Undefined parameter|"
    r"Unable to open|could not find a valid modelname|unknown subckt|Too (few|many) parameters for subcircuit",
    re.I,
)

# After source stepping, even a failed one, ngspice 45 keeps gmin as a
# shunt from every node to ground for the rest of the run. With gmin at
# 1e-10 S that drew 0.28 uA from VDD on the flip bench of one mismatch
# sample, through nodes that no saved device current shows. The transient
# op that follows failed gmin stepping does not hold the deck's .ic, and
# on one patched block it started the run with VP at -1.28 V against a
# preset of 3.65 V. Both kinds of run are refused, and the decks set itl1
# and operating point guesses with which Newton iteration or gmin stepping
# reaches the operating point.
STEPPING         = re.compile(r"Starting source stepping", re.I)
STEPPED          = "source stepping ran, which leaves gmin as a shunt on every node; set srcsteps=0 in the deck"
TRANSIENT_OP     = re.compile(r"Transient op started", re.I)
TRANSIENT_OP_RAN = "the operating point came from the transient op, which does not hold the deck's .ic; raise itl1"

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""
MISMATCH = "_mm"

# A bench run is bounded by its periods and step hold. This guard only
# catches a hung ngspice, and sits far above the longest run seen on two
# cores.
HUNG_MINUTES = 180


class StandinError(RuntimeError):
    pass


def usable_cpus():
    """CPUs this process may run on, which under taskset or a container is fewer than the machine has."""
    return len(os.sched_getaffinity(0))


@dataclasses.dataclass
class Run:
    figures: dict
    folder: Path
    log: str


# ---------------------------------------------------------------------------
# Corners and models
# ---------------------------------------------------------------------------

def corners(limits=LIMITS):
    limits = Path(limits)
    if not limits.is_file():
        raise StandinError(f"no limits file at {limits}")
    table = tomllib.loads(limits.read_text())
    return {entry["name"]: entry for entry in table.get("corner", [])}


def corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise StandinError(f"unknown corner {name!r}; the limits file has {', '.join(known)}")
    return known[name]


def library(name="ngspice"):
    if name not in LIBRARIES:
        raise StandinError(f"unknown model library {name!r}; known are {', '.join(LIBRARIES)}")
    if not os.environ.get("PDK_ROOT"):
        raise StandinError("PDK_ROOT is not set")
    kit = os.environ.get("PDK") or KIT
    path = Path(os.environ["PDK_ROOT"], kit, LIBRARIES[name])
    if not path.is_file():
        raise StandinError(f"no model library at {path} (PDK={kit})")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise StandinError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f'.include "{path.parent / words[1]}"'
        elif line.startswith("."):
            yield line


def model_lines(settings, name="ngspice", mismatch=False):
    """The cards that load the kit's models for one corner of the limits file."""
    path = library(name)
    process = settings["process"] + (MISMATCH if mismatch else "")
    res, cap = (PASSIVE.get(settings.get(part, "typ")) for part in ("res", "cap"))
    if None in (res, cap):
        raise StandinError(f"res and cap are each typ, low or high, not {settings.get('res')!r} and {settings.get('cap')!r}")

    # The section is written out rather than loaded with .lib, which makes
    # ngspice read every section of the library, about ten seconds a run.
    # The library also pairs its resistor and capacitor corners with typical
    # transistors only, so the corner's own passive files replace the typical
    # ones.
    lines = list(_section(path, process))
    if res == cap == "typical":
        return lines
    passive = f"res_{res}__cap_{cap}"
    if not any(TYPICAL_RC in line for line in lines):
        raise StandinError(f"section {process} of {path.name} names no passive corner to replace")
    lines = [line.replace(TYPICAL_RC, passive) for line in lines]
    for line in lines:
        include = re.match(r'\.include "(.*)"', line)
        if include and passive in include[1] and not Path(include[1]).is_file():
            raise StandinError(f"the kit has no passive corner {passive}")
    return lines


# ---------------------------------------------------------------------------
# Sidewall fold
# ---------------------------------------------------------------------------

# ngspice 45 takes the forward charge of a diode sidewall past fcs*php with
# the bottom junction's coefficient F1, so the pw2nd charge jumps by about
# 1 fC at 0.1 V forward and slow crossings stop the transient (kit trap P2).
# The stand-in moves each pw2nd perimeter into its area by jsw/js, which keeps
# the saturation current at the reference temperature and changes the
# junction capacitance by under 4 %.

def pw2nd_densities():
    """Saturation current of the pw2nd diode per um2 of area and per um of sidewall."""
    kit = os.environ.get("PDK") or KIT
    path = Path(os.environ.get("PDK_ROOT", ""), kit, DIODE_MODEL)
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise StandinError(f"no pw2nd model at {path} (PDK={kit})")
    values = {}
    for name in ("js", "jsw"):
        match = re.search(rf"(?im)^\+\s*{name}\s*=\s*([-+0-9.eE]+)\s*(;|$)", path.read_text())
        if not match:
            raise StandinError(f"{path} gives no plain {name}")
        values[name] = float(match[1])
    if values["js"] <= 0 or values["jsw"] < 0:
        raise StandinError(f"{path} gives js {values['js']} and jsw {values['jsw']}")
    return values["js"], values["jsw"]


def sidewall_ratio():
    """Area in um2 that carries the saturation current of 1 um of pw2nd sidewall."""
    area, sidewall = pw2nd_densities()
    return sidewall / area


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def fold_sidewalls(text, ratio):
    """Cards of text with every pw2nd perimeter moved into its area."""
    cards = []
    for card in _cards(text):
        words = card.split()
        if DIODE not in (word.lower() for word in words[1:]) or not words[0][0] in "xXdD":
            cards.append(card)
            continue
        values = {}
        for word in words:
            match = re.fullmatch(r"(?i)(area|perim|pj)=(\S+)", word)
            if match:
                values[match[1].lower()] = match[2].strip("{}'")
        perimeter = values.get("perim", values.get("pj"))
        if perimeter is None:
            cards.append(card)
            continue
        if "area" not in values:
            raise StandinError(f"pw2nd card with a perimeter and no area: {card.strip()!r}")
        area, length = _number(values["area"]), _number(perimeter)
        if area is not None and length is not None:
            folded = f"area={area + ratio * length:.6g}"
        else:
            folded = f"area={{({values['area']})+{ratio:.6g}*({perimeter})}}"
        kept = [word for word in words if not re.fullmatch(r"(?i)(area|perim|pj)=\S+", word)]
        cards.append(" ".join(kept + [folded, "perim=0"]))
    return "\n".join(cards)


# ---------------------------------------------------------------------------
# Deck and netlist
# ---------------------------------------------------------------------------

def _cards(text):
    return re.sub(r"\n\s*\+", " ", text).split("\n")


def cell_text(netlist):
    """The cell netlist with xschem's commented top subcircuit restored and no .end."""
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s", text):
        text = re.sub(r"(?im)^\*\*(\.subckt|\.ends)\b", r"\1", text)
    kept = []
    for line in _cards(text):
        include = re.match(r"""(?i)\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line)
        if line.strip().lower() == ".end" or include and KIT_FILE.search(os.path.expandvars(include[2])):
            continue
        kept.append(line)
    return "\n".join(kept)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def bench_text(deck, cells):
    """The deck less its title, kit models, copies of the cells, vdd and .end."""
    deck = Path(deck)
    lines = _cards(deck.read_text().replace("$ROOT", str(ROOT)))
    if lines and not lines[0].lstrip().startswith("."):
        lines = lines[1:]

    kept, inside = [], None
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            inside = words[1].lower()
        if inside:
            if first == ".ends":
                inside = None
            continue
        if first == ".end" or first.startswith("*"):
            continue
        if first == ".temp":
            raise StandinError(f"{deck} sets its own temperature; the corner sets it")

        include = re.match(r"""(?i)\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)['"]?(.*)""", line)
        if include:
            path = os.path.expandvars(include[2])
            if KIT_FILE.search(path):
                continue
            path = deck.parent / path if (deck.parent / path).exists() else ROOT / path
            line = f'.{include[1]} "{path.resolve()}"{include[3]}'

        # vdd is the corner's, so the deck's own value is taken out
        if first == ".param":
            line = re.sub(r"(?i)(?<![\w.])vdd\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", "", line)
            if not line.split()[1:]:
                continue
        kept.append(line)
    return "\n".join(kept)


def write_deck(deck, netlists, name, settings, folder, models="ngspice", sidewall="fold", seed=None):
    deck, netlists = Path(deck), [Path(netlist) for netlist in netlists]
    texts = []
    for netlist in netlists:
        texts.append(cell_text(netlist))
        if not subcircuits(texts[-1]):
            raise StandinError(f"{netlist} defines no subcircuit")
    cells = "\n".join(texts)
    body = bench_text(deck, subcircuits(cells))
    if sidewall == "fold":
        ratio = sidewall_ratio()
        cells, body = fold_sidewalls(cells, ratio), fold_sidewalls(body, ratio)
    elif sidewall != "keep":
        raise StandinError(f"sidewall is fold or keep, not {sidewall!r}")

    (folder / "cells.spice").write_text(cells + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # ngspice 45 draws agauss from its own generator, which only the deck's
    # seed option fixes, so a sample's seed goes into the deck itself
    header = [
        f"* {deck.stem} at {name}{'' if seed is None else f', mismatch sample {seed}'}, "
        f"{', '.join(netlist.name for netlist in netlists)}",
        *([] if seed is None else [f".option seed={seed}"]),
        *model_lines(settings, models, mismatch=seed is not None),
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        ".include cells.spice",
    ]
    path = folder / f"{deck.stem}.sp"
    path.write_text("\n".join(header) + "\n\n" + body + "\n.end\n")
    return path


# ---------------------------------------------------------------------------
# Run and read
# ---------------------------------------------------------------------------

def failures(log):
    found = [STEPPED] if STEPPING.search(log) else []
    found += [TRANSIENT_OP_RAN] if TRANSIENT_OP.search(log) else []
    return found + [line.strip() for line in log.split("\n") if FAILURE.search(line) and not FIGURE.match(line)]


def figures(log):
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        if not NUMBER.fullmatch(match[2]):
            raise StandinError(f"figure line does not parse: {line.strip()!r}")
        found[match[1].lower()] = float(match[2].split(",")[0])
    return found


def simulate(deck, netlist, corner_name="tt", limits=LIMITS, runs=RUNS, minutes=10, models="ngspice",
             sidewall="fold", seed=None):
    """Run deck on one cell netlist, or on a list of them, at one corner."""
    netlists = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    if not netlists:
        raise StandinError("no netlist given")
    for path, what in ((deck, "deck"), *((path, "netlist") for path in netlists)):
        if not Path(path).is_file():
            raise StandinError(f"no {what} at {path}")
    settings = corner(corner_name, limits)
    if seed is not None and not (isinstance(seed, int) and seed > 0):
        raise StandinError(f"a mismatch seed is a positive whole number, not {seed!r}")
    folder = Path(runs) / Path(deck).stem
    folder.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{corner_name}_{Path(netlists[0]).stem}_", dir=folder))
    path = write_deck(deck, netlists, corner_name, settings, folder, models, sidewall, seed)

    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise StandinError(f"ngspice ran over {minutes} minutes and is taken as hung; see {folder}") from None
    (folder / "run.log").write_text(done.stdout)

    if done.returncode != 0:
        raise StandinError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    if found := failures(done.stdout):
        raise StandinError(f"ngspice failed at {corner_name}: {'; '.join(found[:2])}; see {folder / 'run.log'}")
    values = figures(done.stdout)
    if not values:
        raise StandinError(f"the deck printed no figure; see {folder / 'run.log'}")
    return Run(values, folder, done.stdout)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lectern_flip.standin",
                                     description="Run a bench deck on a cell netlist with the kit's ngspice models.")
    parser.add_argument("deck")
    parser.add_argument("netlist", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--models", default="ngspice", choices=sorted(LIBRARIES))
    parser.add_argument("--sidewall", default="fold", choices=("fold", "keep"))
    arguments = parser.parse_args(argv)
    try:
        run = simulate(arguments.deck, arguments.netlist, arguments.corner, arguments.limits,
                       minutes=HUNG_MINUTES, models=arguments.models, sidewall=arguments.sidewall)
    except StandinError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    for name, value in run.figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {run.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
