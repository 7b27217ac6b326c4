# ---------------------------------------------------------------------------
# diode.py  Forward law of the bridge diode at each corner
# ---------------------------------------------------------------------------

import hashlib
import json

import numpy as np

from lectern_flip import gmid, kit

AREA_UM2  = 400
PERIM_UM  = 80
VOLTS     = (0.05, 0.95, 0.005)
LEAST_A   = 1e-9
MOST_A    = 1e-3
TABLES    = kit.ROOT / "build" / "diode"


class DiodeError(kit.KitError):
    pass


def deck(corner, limits=kit.LIMITS):
    start, stop, step = VOLTS
    return "\n".join([
        f"* pw2nd forward law at {corner}",
        *kit.model_lines(corner, limits),
        f"xdiode 0 anode sky130_fd_pr__diode_pw2nd_05v5 area={AREA_UM2} perim={PERIM_UM}",
        "vanode anode 0 0",
        f".dc vanode {-start} {-stop} {-step}",
        ".end",
    ])


def key(names, limits=kit.LIMITS):
    described = {
        "models": kit.model_hash(names, limits),
        "decks":  [hashlib.sha256(deck(name, limits).encode()).hexdigest() for name in names],
    }
    return hashlib.sha256(json.dumps(described, sort_keys=True).encode()).hexdigest()[:16]


def sweep(names, limits=kit.LIMITS, workers=None):
    results = kit.run_all([(deck(name, limits), f"diode_{name}") for name in names],
                          runs=TABLES / "runs", workers=workers)
    arrays = {}
    for name, result in zip(names, results):
        # the diode sits from ground to the anode node, so a forward bias is a
        # negative source voltage and its current flows out of the source
        volts = -np.asarray(result.vector("v(anode)"))
        current = np.abs(np.asarray(result.vector("i(vanode)")))
        if len(volts) < 10 or not np.all(np.isfinite(current)) or np.any(np.diff(current) <= 0):
            raise DiodeError(f"forward law at {name} does not rise with voltage; see {result.folder}")
        arrays[f"{name}/volts"] = volts
        arrays[f"{name}/current"] = current
    return arrays


class Law:
    """Bridge diode drop against forward current, one table a corner."""

    def __init__(self, arrays):
        self.arrays = arrays

    def drop(self, corner, current_a):
        if f"{corner}/volts" not in self.arrays:
            raise DiodeError(f"no diode law at corner {corner!r}")
        if not LEAST_A <= current_a <= MOST_A:
            raise DiodeError(f"diode current {current_a:.3g} A lies outside {LEAST_A:g} to {MOST_A:g} A")
        current = self.arrays[f"{corner}/current"]
        if not current[0] <= current_a <= current[-1]:
            raise DiodeError(f"diode current {current_a:.3g} A lies outside the sweep at {corner}")
        return float(np.interp(np.log(current_a), np.log(current), self.arrays[f"{corner}/volts"]))

    def current(self, corner, volts):
        """Forward current of the bridge diode at a drop, the inverse of drop."""
        if f"{corner}/volts" not in self.arrays:
            raise DiodeError(f"no diode law at corner {corner!r}")
        table = self.arrays[f"{corner}/volts"]
        if not table[0] <= volts <= table[-1]:
            raise DiodeError(f"diode drop {volts:.3g} V lies outside the sweep at {corner}")
        return float(np.exp(np.interp(volts, table, np.log(self.arrays[f"{corner}/current"]))))

    def at(self, corner):
        return lambda current_a: self.drop(corner, max(current_a, LEAST_A))


def read(path):
    try:
        with np.load(path) as stored:
            arrays = {name: np.array(stored[name]) for name in stored.files}
    except (OSError, ValueError, EOFError) as error:
        raise DiodeError(f"diode law {path} does not read: {error}") from None
    if not arrays or any(not np.all(np.isfinite(values)) for values in arrays.values()):
        raise DiodeError(f"diode law {path} is empty or holds a value that is not finite")
    return Law(arrays)


def load(names=None, limits=kit.LIMITS, refresh=False, workers=None):
    names = list(names or kit.corners(limits))
    path = TABLES / f"law_{key(names, limits)}.npz"
    if path.is_file() and not refresh:
        return read(path)
    arrays = sweep(names, limits, workers)
    gmid.write(path, arrays)
    return Law(arrays)
