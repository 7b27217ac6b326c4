# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of the 5 V devices and passives
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import json
import math
import os
import sys
import zipfile
from pathlib import Path

import numpy as np

from lectern_flip import kit, standin

ROOT   = kit.ROOT
LIMITS = kit.LIMITS
TABLES = ROOT / "build" / "gmid"
FORMAT = 3

PREFIX   = "sky130_fd_pr__"
DEVICES  = {"nfet_g5v0d10v5": 1, "pfet_g5v0d10v5": -1}
RESISTOR = "sky130_fd_pr__res_xhigh_po_1p41"
MIM      = "sky130_fd_pr__cap_mim_m3_1"
SELECTOR = "nfet_g5v0d10v5"
COMBINED = Path(standin.LIBRARIES["combined"])

# finger geometry as xschem writes it for the layout's devices
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1")
PAIR_JUNCTIONS = JUNCTIONS.replace("nrs='0.29 / W'", "nrs=0")

QUANTITIES = ("gm_id", "id_w", "gds_id", "cgg_w", "vth")
OFF        = ("off_w", "pair_off_w", "combined_pair_off_w")
SELECTED   = ("selector_off", "combined_selector_off")
LIBRARIES  = ("ngspice", "combined")
PASSIVES   = ("resistor_square", "resistor_contact", "mim_area")
AXES       = ("devices", "corners", "lengths", "vgs", "vds")

OFF_VDS        = 3.3
RESISTOR_WIDTH = 1.41
RESISTOR_VOLTS = 0.1
MIM_RAMP       = 1e-6
TOLERANCE      = 1e-9
GMIN           = 1e-15
AGREEMENT      = 1e-3
RESOLUTION     = 1e-12


class GmidError(kit.KitError):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    lengths:          tuple = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0)
    vds:              tuple = (0.05, 0.1, 0.2, 0.5, 1.0, 1.65, 2.5, 3.3)
    vgs_stop:         float = 3.3
    vgs_step:         float = 0.05
    corners:          tuple = ()
    finger:           float = 25.0
    fingers:          int   = 2
    resistor_lengths: tuple = (100.0, 200.0)
    mim_side:         float = 20.0
    selector_width:   float = 10.0
    selector_length:  float = 0.5
    selector_fingers: int   = 2

    def __post_init__(self):
        for name in ("lengths", "vds", "resistor_lengths"):
            values = tuple(float(value) for value in getattr(self, name))
            if not values or any(value <= 0 for value in values) or list(values) != sorted(set(values)):
                raise GmidError(f"{name} must be positive and rising, not {getattr(self, name)!r}")
            object.__setattr__(self, name, values)
        if len(self.resistor_lengths) < 2:
            raise GmidError("two resistor lengths are needed to split the body from the heads")
        if not any(abs(value - OFF_VDS) < TOLERANCE for value in self.vds):
            raise GmidError(f"vds must hold {OFF_VDS} V, where the off current is read")
        if self.vgs_step <= 0 or self.vgs_stop <= 0:
            raise GmidError("vgs_stop and vgs_step must be positive")
        if not isinstance(self.fingers, int) or self.fingers < 1 or self.finger <= 0 or self.mim_side <= 0:
            raise GmidError("finger, fingers and mim_side must be positive, fingers a whole number")
        if (not isinstance(self.selector_fingers, int) or self.selector_fingers < 1
                or self.selector_width <= 0 or self.selector_length <= 0):
            raise GmidError("the selector's width, length and fingers must be positive, fingers a whole number")
        object.__setattr__(self, "corners", tuple(self.corners))

    @property
    def width(self):
        return self.finger * self.fingers

    @property
    def vgs(self):
        count = round(self.vgs_stop / self.vgs_step)
        if abs(count * self.vgs_step - self.vgs_stop) > TOLERANCE:
            raise GmidError(f"vgs_stop {self.vgs_stop} V is not a whole number of {self.vgs_step} V steps")
        return np.round(np.arange(count + 1) * self.vgs_step, 9)

    def corner_names(self, limits=LIMITS):
        known = kit.corners(limits)
        for name in self.corners:
            kit.corner(name, limits)
        return list(self.corners) or list(known)


SETTINGS = Settings()


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _device(device, index, vds_index):
    kind = "n" if DEVICES[device] > 0 else "p"
    return f"x{kind}{index}_{vds_index}", f"v{kind}{index}_{vds_index}", f"d{kind}{index}_{vds_index}"


def _pair(device, index):
    kind = "n" if DEVICES[device] > 0 else "p"
    return f"x{kind}a{index}", f"x{kind}b{index}", f"v{kind}a{index}", f"h{kind}{index}", f"s{kind}{index}"


def _parameter(device, instance, name):
    return f"@m.{instance}.m{PREFIX}{device}[{name}]"


def _leakage_lines(settings):
    lines, saves = [], []

    # off pairs
    # Two devices back to back as in the flip switch, gates and bodies on
    # ground and OFF_VDS on the outer drain. The common source floats, and
    # its only DC path is the two source junctions with the gmin above across
    # each. nrs is zeroed on the pair, because a milliohm source resistance
    # beside femtosiemens loses the node in round-off and the cold corners
    # then fail to converge.
    for device, sign in DEVICES.items():
        for index, length in enumerate(settings.lengths):
            upper, lower, source, drain, common = _pair(device, index)
            for instance, node in ((upper, drain), (lower, "0")):
                lines.append(f"{instance} {node} 0 {common} 0 {PREFIX}{device} L={length:g} "
                             f"W={settings.width:g} nf={settings.fingers} {PAIR_JUNCTIONS}")
            lines.append(f"{source} {drain} 0 {sign * OFF_VDS:g}")
            saves.append(f"i({source})")
            saves += [_parameter(device, upper, name) for name in ("id", "ibd", "isub", "igidl")]
        lines.append("")

    # body selector, LX high
    # VN and VLOW are both ground, so xsa is off with OFF_VDS on its drain
    # and xsb is on with no voltage across it.
    for instance, drain, gate in (("xsa", "sl", "0"), ("xsb", "0", "sl")):
        lines.append(f"{instance} {drain} {gate} 0 0 {PREFIX}{SELECTOR} L={settings.selector_length:g} "
                     f"W={settings.selector_width:g} nf={settings.selector_fingers} {JUNCTIONS}")
    lines += [f"vsl sl 0 {OFF_VDS:g}", ""]
    saves.append("i(vsl)")
    saves += [_parameter(SELECTOR, "xsa", name) for name in ("id", "ibd", "isub", "igidl")]
    return lines, saves


def _saves(saves):
    return [f".save {' '.join(saves[start:start + 8])}" for start in range(0, len(saves), 8)]


def library_lines(corner, limits=LIMITS):
    """Model cards and temperature of one corner from the kit's combined library."""
    path = kit.folder() / COMBINED
    if not path.is_file():
        raise GmidError(f"kit {path.parents[2].name!r} has no combined model library at {path}")
    try:
        return kit.model_lines(corner, limits, "combined")
    except kit.KitError as error:
        raise GmidError(str(error)) from None


def library_hash(names, limits=LIMITS):
    """Digest of every combined library file that the named corners read."""
    pending = [kit.folder() / COMBINED]
    for name in names:
        pending += [Path(match[2]) for line in library_lines(name, limits) if (match := kit.INCLUDE.match(line))]
    return kit.files_hash(kit.included(pending, "the combined library and its sections"))


def leakage_deck(corner, settings=SETTINGS, limits=LIMITS):
    # Signoff judges the switch leakage with the combined library, and its
    # off currents differ from the ngspice library's by a fifth or more on
    # the same netlist, so this deck loads it. The combined library stalls
    # only the bridge transients, and these are DC points.
    lines = [f"* off currents at {corner}, combined library", *library_lines(corner, limits), "",
             f".option gmin={GMIN:g}", ""]
    leakage, saves = _leakage_lines(settings)
    return "\n".join(lines + leakage + _saves(saves) + [".op", ".end"]) + "\n"


def deck(corner, settings=SETTINGS, limits=LIMITS):
    vgs = settings.vgs
    lines = [f"* gm/ID sweep at {corner}", *kit.model_lines(corner, limits), ""]

    # ngspice's default gmin of 1 pS across each junction outweighs a cold
    # device's leakage and does not scale with width, so it is lowered.
    lines += [f".option gmin={GMIN:g}", ""]

    # gates
    lines += ["vg  g  0 0", "egp gp 0 g 0 -1", ""]

    # transistors
    saves = ["v(g)"]
    for device, sign in DEVICES.items():
        gate = "g" if sign > 0 else "gp"
        for index, length in enumerate(settings.lengths):
            for vds_index, vds in enumerate(settings.vds):
                instance, source, drain = _device(device, index, vds_index)
                lines.append(f"{instance} {drain} {gate} 0 0 {PREFIX}{device} L={length:g} "
                             f"W={settings.width:g} nf={settings.fingers} {JUNCTIONS}")
                lines.append(f"{source} {drain} 0 {sign * vds:g}")
                saves.append(f"i({source})")
                saves += [_parameter(device, instance, name)
                          for name in ("gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo",
                                       "id", "ibd", "isub", "igidl")]
        lines.append("")

    # off pairs and body selector
    leakage, more = _leakage_lines(settings)
    lines += leakage
    saves += more

    # resistors
    for index, length in enumerate(settings.resistor_lengths):
        lines.append(f"xr{index} r{index} 0 0 {RESISTOR} W={RESISTOR_WIDTH} L={length:g} mult=1")
        lines.append(f"vr{index} r{index} 0 {RESISTOR_VOLTS}")
        saves.append(f"i(vr{index})")

    # MIM capacitor on a 1 V ramp
    lines.append(f"xc0 c0 0 {MIM} W={settings.mim_side:g} L={settings.mim_side:g} MF=1")
    lines.append(f"vc0 c0 0 pwl(0 0 {MIM_RAMP:g} 1)")
    saves.append("i(vc0)")
    lines.append("")

    lines += _saves(saves)
    lines += [f".dc vg 0 {vgs[-1]:g} {settings.vgs_step:g}", f".tran {MIM_RAMP / 50:g} {MIM_RAMP:g}", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def _finite(values, what, result):
    values = np.real(np.asarray(values))
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{what} of run {result.name} is not finite; see {result.folder}")
    return values


def _drain_current(result, device, instance, source, analysis="dc"):
    def value(name):
        return _finite(result.vector(_parameter(device, instance, name), analysis), name, result)

    # The drain source resolves no better than about 0.3 pA, because nrd of
    # 0.29/W leaves a drain resistance of a few milliohms. The drain current
    # is therefore summed from the model's own terms (channel, drain
    # junction, substrate and GIDL) and held against the source current.
    current = value("id") - value("ibd") + value("isub") + value("igidl")
    measured = np.abs(_finite(result.vector(f"i({source})", analysis), "drain current", result))
    if np.any(current <= 0):
        raise GmidError(f"{instance} of run {result.name} carries no drain current; see {result.folder}")
    worst = int(np.argmax(np.abs(current - measured) - AGREEMENT * measured))
    if abs(current[worst] - measured[worst]) > AGREEMENT * measured[worst] + RESOLUTION:
        raise GmidError(f"{instance} of run {result.name} sums to {current[worst]:.4g} A at sweep point "
                        f"{worst}, but its drain source carries {measured[worst]:.4g} A; see {result.folder}")
    return current


def _gather(result, settings):
    vgs = settings.vgs
    swept = _finite(result.vector("v(g)"), "the gate sweep", result)
    if swept.shape != vgs.shape or np.max(np.abs(swept - vgs)) > 1e-6:
        raise GmidError(f"run {result.name} swept {swept.size} gate voltages, not the {vgs.size} asked for; "
                        f"see {result.folder}")

    shape = (len(DEVICES), len(settings.lengths), len(vgs), len(settings.vds))
    table = {name: np.empty(shape) for name in QUANTITIES}
    for device_index, device in enumerate(DEVICES):
        for index in range(len(settings.lengths)):
            for vds_index in range(len(settings.vds)):
                instance, source, _ = _device(device, index, vds_index)

                def read(name):
                    return np.abs(_finite(result.vector(_parameter(device, instance, name)), name, result))

                current = _drain_current(result, device, instance, source)

                # The op value cgg leaves out the overlap capacitance, so the
                # overlaps are added, which matches an AC measurement of the gate.
                gate = read("cgg") + read("cgso") + read("cgdo") + read("cgbo")

                at = (device_index, index, slice(None), vds_index)
                table["gm_id"][at]  = read("gm") / current
                table["id_w"][at]   = current / settings.width
                table["gds_id"][at] = read("gds") / current
                table["cgg_w"][at]  = gate / settings.width
                table["vth"][at]    = read("vth")

    table["pair_off_w"], table["selector_off"] = _leakage(result, settings)

    # resistor body and heads from two lengths
    ohms = [RESISTOR_VOLTS / abs(_finite(result.vector(f"i(vr{index})"), "resistor current", result)[0])
            for index in range(len(settings.resistor_lengths))]
    slope = np.polyfit(settings.resistor_lengths, ohms, 1)
    square = slope[0] * RESISTOR_WIDTH
    contact = slope[1]

    # MIM from the current on the middle of the ramp
    time = _finite(result.vector("time", "tran"), "time", result)
    current = np.abs(_finite(result.vector("i(vc0)", "tran"), "MIM current", result))
    middle = (time > 0.2 * MIM_RAMP) & (time < 0.8 * MIM_RAMP)
    if middle.sum() < 3:
        raise GmidError(f"run {result.name} has too few points on the MIM ramp; see {result.folder}")
    area = np.median(current[middle]) * MIM_RAMP / settings.mim_side ** 2
    return table, (square, contact, area)


def _leakage(result, settings, analysis="dc"):
    # read at the drains that carry OFF_VDS
    # No gate of these is swept, so the first point stands for all.
    pairs = np.empty((len(DEVICES), len(settings.lengths)))
    for device_index, device in enumerate(DEVICES):
        for index in range(len(settings.lengths)):
            upper, _, source, _, _ = _pair(device, index)
            current = _drain_current(result, device, upper, source, analysis)
            pairs[device_index, index] = current[0] / settings.width
    selector = _drain_current(result, SELECTOR, "xsa", "vsl", analysis)[0]
    return pairs, selector


def key(settings=SETTINGS, limits=LIMITS):
    names = settings.corner_names(limits)
    described = {
        "format":   FORMAT,
        "models":   kit.model_hash(names, limits),
        "combined": library_hash(names, limits),
        "corners":  {name: kit.corner(name, limits) for name in names},
        "settings": dataclasses.asdict(settings) | {"corners": names},
        "decks":    [hashlib.sha256(text.encode()).hexdigest() for name in names
                     for text in (deck(name, settings, limits), leakage_deck(name, settings, limits))],
    }
    return hashlib.sha256(json.dumps(described, sort_keys=True).encode()).hexdigest()[:16]


def sweep(settings=SETTINGS, limits=LIMITS, runs=TABLES / "runs", workers=None):
    """Run every corner's deck and return the table arrays."""
    names = settings.corner_names(limits)
    decks = ([(deck(name, settings, limits), f"gmid_{name}") for name in names]
             + [(leakage_deck(name, settings, limits), f"leakage_{name}") for name in names])
    devices = " and ".join(DEVICES)

    def done(result):
        kind, corner = result.name.split("_", 1)
        what = "gm/ID" if kind == "gmid" else "combined off currents"
        print(f"gmid: {corner} {what} done, {devices} at {len(settings.lengths)} lengths, "
              f"{result.seconds:.1f} s", flush=True)

    results = kit.run_all(decks, runs=runs, workers=workers, done=done)
    gathered = [_gather(result, settings) for result in results[:len(names)]]
    combined = [_leakage(result, settings, "op") for result in results[len(names):]]

    arrays = {
        "key":      np.array(key(settings, limits)),
        "settings": np.array(json.dumps(dataclasses.asdict(settings) | {"corners": names})),
        "devices":  np.array(list(DEVICES)),
        "corners":  np.array(names),
        "lengths":  np.array(settings.lengths),
        "vgs":      settings.vgs,
        "vds":      np.array(settings.vds),
    }
    for name in QUANTITIES:
        arrays[name] = np.stack([table[name] for table, _ in gathered], axis=1)
    off = int(np.argmin(np.abs(np.array(settings.vds) - OFF_VDS)))
    arrays["off_w"] = arrays["id_w"][:, :, :, 0, off]
    arrays["pair_off_w"] = np.stack([table["pair_off_w"] for table, _ in gathered], axis=1)
    arrays["selector_off"] = np.array([table["selector_off"] for table, _ in gathered])
    arrays["combined_pair_off_w"] = np.stack([pairs for pairs, _ in combined], axis=1)
    arrays["combined_selector_off"] = np.array([selector for _, selector in combined])
    for index, name in enumerate(PASSIVES):
        arrays[name] = np.array([passives[index] for _, passives in gathered])
    return arrays


# ---------------------------------------------------------------------------
# Table file
# ---------------------------------------------------------------------------

def write(path, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as file:
        np.savez(file, **arrays)
    os.replace(partial, path)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no gm/ID table at {path}")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise GmidError(f"gm/ID table {path} does not read: {error}") from None

    missing = [name for name in ("key", *AXES, *QUANTITIES, *OFF, *SELECTED, *PASSIVES) if name not in arrays]
    if missing:
        raise GmidError(f"gm/ID table {path} lacks {', '.join(missing)}")
    sizes = tuple(arrays[name].size for name in AXES)
    expected = ({name: sizes for name in QUANTITIES} | {name: sizes[:3] for name in OFF}
                | {name: sizes[1:2] for name in (*SELECTED, *PASSIVES)})
    for name, shape in expected.items():
        if arrays[name].shape != shape:
            raise GmidError(f"gm/ID table {path} holds {name} of shape {arrays[name].shape}, not {shape}")
        if not np.all(np.isfinite(arrays[name])):
            raise GmidError(f"gm/ID table {path} holds values of {name} that are not finite")
        if name in ("id_w", *OFF, *SELECTED) and np.any(arrays[name] <= 0):
            raise GmidError(f"gm/ID table {path} holds values of {name} that are not positive")
    return Tables(arrays, path)


def load(path=None, settings=SETTINGS, refresh=False, tables=TABLES, limits=LIMITS, workers=None):
    """The tables of the settings, swept when the cache has none.

    A path given is read as it is and never swept unless refresh is set.
    """
    if path is not None and not refresh:
        return read(path)
    expected = key(settings, limits)
    path = Path(path) if path is not None else Path(tables) / f"gmid_{expected}.npz"
    if path.is_file() and not refresh:
        found = read(path)
        if found.key != expected:
            raise GmidError(f"gm/ID table {path} holds key {found.key}, not {expected}; sweep again with refresh")
        return found
    write(path, sweep(settings, limits, Path(tables) / "runs", workers))
    return read(path)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def _bracket(axis, value, name):
    value = float(value)
    if not math.isfinite(value) or value < axis[0] - TOLERANCE or value > axis[-1] + TOLERANCE:
        raise GmidError(f"{name} = {value:g} V lies outside the sweep, {axis[0]:g} to {axis[-1]:g} V (magnitudes)")
    if axis.size == 1:
        return 0, 0, 0.0
    lower = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    weight = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, lower + 1, float(np.clip(weight, 0.0, 1.0))


class Tables:
    """Swept figures of one kit. Every axis and figure is a magnitude."""

    def __init__(self, arrays, path=None):
        self.arrays = arrays
        self.path = path
        self.key = str(arrays["key"])
        self.devices = [str(name) for name in arrays["devices"]]
        self.corners = [str(name) for name in arrays["corners"]]
        self.lengths = np.asarray(arrays["lengths"], dtype=float)
        self.vgs = np.asarray(arrays["vgs"], dtype=float)
        self.vds = np.asarray(arrays["vds"], dtype=float)

    def _device(self, device):
        name = str(device).removeprefix(PREFIX)
        if name not in self.devices:
            raise GmidError(f"no device {device!r} in the tables; they hold {', '.join(self.devices)}")
        return self.devices.index(name)

    def _corner(self, corner):
        if corner not in self.corners:
            raise GmidError(f"no corner {corner!r} in the tables; they hold {', '.join(self.corners)}")
        return self.corners.index(corner)

    def _length(self, length):
        found = np.flatnonzero(np.abs(self.lengths - float(length)) < TOLERANCE * max(1.0, float(length)))
        if not found.size:
            swept = ", ".join(f"{value:g}" for value in self.lengths)
            raise GmidError(f"L = {float(length):g} um was not swept; the tables hold L = {swept} um")
        return int(found[0])

    def lookup(self, device, corner, length, quantity, vgs, vds):
        if quantity not in QUANTITIES:
            raise GmidError(f"unknown quantity {quantity!r}; known are {', '.join(QUANTITIES)}")
        grid = self.arrays[quantity][self._device(device), self._corner(corner), self._length(length)]
        low_gate, high_gate, gate = _bracket(self.vgs, vgs, "Vgs")
        low_drain, high_drain, drain = _bracket(self.vds, vds, "Vds")
        cell = np.array([[grid[low_gate, low_drain], grid[low_gate, high_drain]],
                         [grid[high_gate, low_drain], grid[high_gate, high_drain]]])

        # ID/W moves by decades per volt in weak inversion, so it is
        # interpolated on a log scale.
        if quantity == "id_w":
            cell = np.log(cell)
        value = ((1 - gate) * ((1 - drain) * cell[0, 0] + drain * cell[0, 1])
                 + gate * ((1 - drain) * cell[1, 0] + drain * cell[1, 1]))
        return float(np.exp(value) if quantity == "id_w" else value)

    def on_resistance_um(self, device, corner, length, vgs, vds=0.05):
        """Vds over ID/W, in ohm um."""
        return float(vds) / self.lookup(device, corner, length, "id_w", vgs, vds)

    def off_current_um(self, device, corner, length):
        """Drain current per um at Vgs 0 and |Vds| 3.3 V, junction included, in A/um."""
        return float(self.arrays["off_w"][self._device(device), self._corner(corner), self._length(length)])

    def _library(self, name, library):
        if library not in LIBRARIES:
            raise GmidError(f"unknown model library {library!r}; known are {', '.join(LIBRARIES)}")
        return self.arrays[name if library == "ngspice" else f"{library}_{name}"]

    def pair_off_current_um(self, device, corner, length, library="combined"):
        """Current per um through two devices back to back, off with |3.3 V| across, junctions included, in A/um."""
        return float(self._library("pair_off_w", library)[self._device(device), self._corner(corner),
                                                            self._length(length)])

    def selector_off_current(self, corner, library="combined"):
        """Current of the whole body selector with 3.3 V from LX to VN, in A."""
        return float(self._library("selector_off", library)[self._corner(corner)])

    def vth(self, device, corner, length, vds=0.05):
        return self.lookup(device, corner, length, "vth", self.vgs[0], vds)

    def resistor_ohm_per_square(self, corner):
        """Body sheet resistance of res_xhigh_po_1p41, heads left out."""
        return float(self.arrays["resistor_square"][self._corner(corner)])

    def resistor_contact_ohm(self, corner):
        """The part of the resistance that does not grow with length."""
        return float(self.arrays["resistor_contact"][self._corner(corner)])

    def mim_f_per_um2(self, corner):
        """Capacitance over area of a square cap_mim_m3_1, perimeter included."""
        return float(self.arrays["mim_area"][self._corner(corner)])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lectern_flip.gmid",
                                     description="Sweep or load the gm/ID tables of the 5 V devices.")
    parser.add_argument("--refresh", action="store_true", help="sweep even when the cache holds the tables")
    parser.add_argument("--table", help="read this table file instead of the cache")
    arguments = parser.parse_args(argv)
    try:
        tables = load(arguments.table, refresh=arguments.refresh)
    except kit.KitError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    print(f"gmid: tables at {tables.path}")
    print(f"{'corner':<8} {'device':<16} {'L um':>5} {'Vth V':>7} {'off A/um':>10} {'pair A/um':>10} "
          f"{'Ron ohm um':>11}   (pair from the combined library)")
    for corner in tables.corners:
        for device in tables.devices:
            length = tables.lengths[0]
            print(f"{corner:<8} {device:<16} {length:>5g} {tables.vth(device, corner, length):>7.3f} "
                  f"{tables.off_current_um(device, corner, length):>10.3g} "
                  f"{tables.pair_off_current_um(device, corner, length):>10.3g} "
                  f"{tables.on_resistance_um(device, corner, length, tables.vgs[-1]):>11.4g}")
    print(f"\n{'corner':<8} {'ohm/sq':>8} {'head ohm':>9} {'MIM fF/um2':>11} {'selector A':>11}")
    for corner in tables.corners:
        print(f"{corner:<8} {tables.resistor_ohm_per_square(corner):>8.1f} {tables.resistor_contact_ohm(corner):>9.1f} "
              f"{tables.mim_f_per_um2(corner) * 1e15:>11.4f} {tables.selector_off_current(corner):>11.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
