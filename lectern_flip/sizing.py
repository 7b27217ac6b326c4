# ---------------------------------------------------------------------------
# sizing.py  Device sizes of the biasflip cells from the tables
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
import itertools
import json
import math
import os
from pathlib import Path

from lectern_flip import diode, gmid, kit, power, source, standin

NFET = "nfet_g5v0d10v5"

# corners
TYPICAL   = "tt"
LEAKY     = "ff_hot"
RESISTIVE = "ss_hot"
KELVIN    = 273.15

# operating point of the comparisons
VRECT_V  = 3.3
VOC_V    = 3.0
BRIDGE_V = 0.6
DRIVE_V  = source.VDD_V
ON_VDS   = 0.05
FLIPS_HZ = 2 * source.FREQUENCY_HZ

# flip switch layout (flip_switch.tcl, mos.tcl, power_switch.tcl)
FINGER_UM   = 25.0
LONGEST_UM  = 1.0
GATE_GAP_UM = 0.29
GUARD_UM    = 0.85
SELECT_UM   = 13.84

# fixed cells, as drawn
BRIDGE_DIODE_UM = (20, 20)
CLAMP_DIODE_UM  = (10, 20)
SELECT_W_UM     = 10
SELECT_L_UM     = 0.5
SELECT_FINGERS  = 2

# comparator
COMPARATORS    = (10e-9, 25e-9, 50e-9, 100e-9)
BRANCH_BUDGET  = 50e-9
COST_LIMIT     = 0.01
INPUT_W_UM     = 2.0
INPUT_L_UM     = 1.0
WIRING_F       = 5e-15

# comparator replica diodes
# The sensing transistor sits in a p-well on its terminal, body on source,
# so it trips where the bridge junctions carry the replica's current density.
# The sensing pair is 4/8 um, four times the first 1/8 um, because its
# mismatch set most of the trip's spread over the samples (Flip control of
# the biasflip rectifier, section 5). The lag target leaves 30 us of the
# flip_lag row to mismatch.
COMPARATOR_W_UM  = 4.0
COMPARATOR_L_UM  = 8.0
REPLICA_CURRENTS = (10e-9, 25e-9, 50e-9)
REPLICA_SIDES_UM = tuple(round(0.45 + 0.05 * step, 2) for step in range(32))
LAG_TARGET_S     = 70e-6

# response against the tail bench
# benches/zc_tail.sp fires 1.58 to 1.81 times later than
# comparator_response_s after the DC trip, at tt, ss_cold and ff_hot and at
# 70 and 140 nA/us. The reader fires with its input near 2.9 V, not at
# mid-supply, and the output node holds 13.6 fF, not 10.2 fF; these two
# give 1.34 of the ratio. The mean ratio scales the response.
RESPONSE_SCALE   = 1.68
BODY             = "source"
BOLTZMANN_V_K    = 8.617333e-5

# lower and upper junctions of each terminal while it conducts, as (w, l)
# LX follows VP through the inductor, so the clamp diodes sit on VP.
JUNCTIONS = {
    "vp": ((BRIDGE_DIODE_UM, CLAMP_DIODE_UM), (BRIDGE_DIODE_UM,)),
    "vn": ((BRIDGE_DIODE_UM,), (BRIDGE_DIODE_UM, CLAMP_DIODE_UM)),
}

# delays
# The blanking source is the 2/8 um pfet of the pulse timer. The 0.8/8 um
# one drawn for 10 nA gave 19.3 nA in the cell.
LARGEST_SIDE_UM = 200
PULSE_CURRENT   = 25e-9
PULSE_MARGIN    = 1.3
BLANK_CURRENT   = 25e-9
BLANK_SHORTEST  = 300e-6
BLANK_LONGEST   = 1 / (4 * source.FREQUENCY_HZ)

# reader threshold bench
READER_BENCH    = kit.ROOT / "design" / "biasflip" / "benches" / "reader_trip.sp"
READER_NETLISTS = tuple(kit.ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("reader", "bias_ref"))
READER_FIGURE   = "reader_trip_v"
TRIPS           = kit.ROOT / "build" / "sizing"


class SizingError(kit.KitError):
    pass


def _bridge(current):
    return BRIDGE_V


def _tidy(value):
    value = float(f"{value:.9g}")
    return int(value) if value.is_integer() else value


# ---------------------------------------------------------------------------
# Flip switch
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class FlipSwitch:
    fingers:        int
    width_um:       float
    length_um:      float
    on_ss_hot_ohm:  float
    on_tt_ohm:      float
    leakage_a:      float
    gate_charge_c:  float
    gamma:          float
    merit_w:        float
    runner_up:      "FlipSwitch | None" = None


def drawable(fingers, length_um):
    """Whether power_switch.tcl can draw a switch of this many fingers a side."""
    # The body selector's ring (8.84 um wide at 10/0.5) is placed 5 um in
    # from the switch's left edge, and the shared deep n-well spans the
    # switch alone, so the switch array must be at least that wide.
    span = 2 * fingers * (length_um + GATE_GAP_UM) + GATE_GAP_UM + 2 * GUARD_UM
    return fingers >= 1 and span >= SELECT_UM


def switch_leakage(tables, fingers, length_um):
    """Off current at ff_hot of the switch pair and the body selector with 3.3 V across them."""
    # The pair leaks far less than one device with 3.3 V across it, because
    # the floating common source rises by tens of mV, and that negative Vgs
    # turns the upper device further off. The selector is read on its own
    # 5 um fingers, which leak more per um than the table's 25 um ones.
    switch = fingers * FINGER_UM * tables.pair_off_current_um(NFET, LEAKY, length_um)
    return switch + tables.selector_off_current(LEAKY)


def _switch(tables, fingers, length_um, leakage_a):
    width = fingers * FINGER_UM
    on_ss_hot = tables.on_resistance_um(NFET, RESISTIVE, length_um, DRIVE_V, ON_VDS) / width
    on_tt = tables.on_resistance_um(NFET, TYPICAL, length_um, DRIVE_V, ON_VDS) / width

    # both gates charged to VDD at every flip
    charge = 2 * width * tables.lookup(NFET, TYPICAL, length_um, "cgg_w", DRIVE_V, ON_VDS) * DRIVE_V

    gamma = power.ideal_gamma(source.RL_OHM + 2 * on_ss_hot)
    merit = power.point(VRECT_V, _bridge, gammas=(gamma, gamma), voc_v=VOC_V,
                        control_a=charge * FLIPS_HZ).net_w
    return FlipSwitch(fingers, width, length_um, on_ss_hot, on_tt, leakage_a, charge, gamma, merit)


def flip_switch(tables, leakage_limit_a=10e-9, margin=0.8, lengths=None, fingers=None):
    """The switch of greatest net power whose leakage at ff_hot stays within margin x limit."""
    if not leakage_limit_a > 0 or not 0 < margin <= 1:
        raise SizingError(f"the leakage limit must be positive and the margin within (0, 1], "
                          f"got {leakage_limit_a!r} and {margin!r}")
    if lengths is None:
        lengths = [float(length) for length in tables.lengths if length <= LONGEST_UM + gmid.TOLERANCE]
    if fingers is not None:
        fingers = tuple(fingers)
    bound = margin * leakage_limit_a

    # candidates
    # Without a list of counts, each length is walked up from the fewest
    # fingers that the layout draws until the leakage passes the bound.
    candidates, least = [], None
    for length in lengths:
        for count in (fingers if fingers is not None else itertools.count(1)):
            if not drawable(count, length):
                continue
            leakage = switch_leakage(tables, count, length)
            if least is None or leakage < least[0]:
                least = (leakage, count, length)
            if leakage > bound:
                if fingers is None:
                    break
                continue
            candidates.append(_switch(tables, count, length, leakage))

    if not candidates:
        found = "no candidate is drawn by the layout" if least is None else (
            f"the least, {least[1]} fingers at L = {least[2]:g} um, leaks {least[0] * 1e9:.3g} nA")
        raise SizingError(f"no flip switch leaks under {margin:g} x {leakage_limit_a * 1e9:g} nA at {LEAKY}; "
                          f"{found}")

    ranked = sorted(candidates, key=lambda candidate: -candidate.merit_w)
    runner_up = ranked[1] if len(ranked) > 1 else None
    return dataclasses.replace(ranked[0], runner_up=runner_up)


# ---------------------------------------------------------------------------
# Reference current
# ---------------------------------------------------------------------------

def reference_current(tables, current_a, corner):
    """Current of the self-biased res_xhigh_po reference, nominal at tt, as T over R."""
    temperature = (kit.corner(corner)["temp"] + KELVIN) / (kit.corner(TYPICAL)["temp"] + KELVIN)
    resistance = tables.resistor_ohm_per_square(corner) / tables.resistor_ohm_per_square(TYPICAL)
    return current_a * temperature / resistance


# ---------------------------------------------------------------------------
# Comparator bias
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class ComparatorBias:
    current_a:   float
    load_tt_f:   float
    delays_s:    dict
    slowest:     str
    cost:        float


def comparator_load(tables, corner):
    """Gate of the next stage's 2/1 um nfet input at mid-supply, plus 5 fF of wiring."""
    middle = source.VDD_V / 2
    return INPUT_W_UM * tables.lookup(NFET, corner, INPUT_L_UM, "cgg_w", middle, middle) + WIRING_F


def comparator_bias(tables, candidates_a=COMPARATORS, load_f=None, budget_a=BRANCH_BUDGET,
                    cost_limit=COST_LIMIT, gamma=None):
    """The least branch current within budget whose delay costs under cost_limit of the power."""
    if gamma is None:
        gamma = power.ideal_gamma(source.RL_OHM)
    affordable = sorted(current for current in candidates_a if 0 < current <= budget_a)
    if not affordable:
        least = min(candidates_a, default=None)
        found = "none was given" if least is None else f"the least candidate is {least * 1e9:g} nA"
        raise SizingError(f"no comparator current lies within the {budget_a * 1e9:g} nA budget of a branch; {found}")

    def load(corner):
        return comparator_load(tables, corner) if load_f is None else load_f

    undelayed = power.point(VRECT_V, _bridge, gammas=(gamma, gamma), voc_v=VOC_V).power_w
    costs = []
    for current in affordable:
        delays = {corner: load(corner) * (source.VDD_V / 2) / reference_current(tables, current, corner)
                  for corner in tables.corners}
        slowest = max(delays, key=delays.get)
        delayed = power.point(VRECT_V, _bridge, gammas=(gamma, gamma), delay_s=delays[slowest],
                              voc_v=VOC_V).power_w
        cost = 1 - delayed / undelayed
        if cost < cost_limit:
            return ComparatorBias(current, load(TYPICAL), delays, slowest, cost)
        costs.append(f"{current * 1e9:g} nA costs {cost:.2%}")
    raise SizingError(f"no comparator current keeps the delay cost under {cost_limit:.2%} of the power: "
                      f"{', '.join(costs)}")


# ---------------------------------------------------------------------------
# Replica diodes
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Replica:
    terminal:  str
    side_um:   float
    current_a: float
    trips_a:   dict
    lags_s:    dict
    worst:     tuple

    @property
    def worst_s(self):
        return self.lags_s[self.worst]


def saturation_a(shapes, densities=None):
    """Saturation current of pw2nd junctions drawn as (w, l) rectangles, sidewalls counted."""
    area, sidewall = densities or standin.pw2nd_densities()
    return sum(area * width * length + sidewall * 2 * (width + length) for width, length in shapes)


def junction_scale(terminal, densities=None):
    """Lower and upper junctions of a conducting terminal, each in bridge diodes."""
    if terminal not in JUNCTIONS:
        raise SizingError(f"no terminal {terminal!r}; the comparators sit on {', '.join(JUNCTIONS)}")
    bridge = saturation_a((BRIDGE_DIODE_UM,), densities)
    lower, upper = JUNCTIONS[terminal]
    return saturation_a(lower, densities) / bridge, saturation_a(upper, densities) / bridge


def slope_factor(tables, corner):
    """Weak-inversion slope factor of the sensing nfet, from the largest gm/ID of its length."""
    thermal = BOLTZMANN_V_K * (kit.corner(corner)["temp"] + KELVIN)
    below = tables.vth(NFET, corner, COMPARATOR_L_UM) - 0.2
    return 1 / (thermal * tables.lookup(NFET, corner, COMPARATOR_L_UM, "gm_id", below, source.VDD_V / 2))


def replica_trip(tables, law, terminal, side_um, current_a, corner, body=BODY, densities=None):
    """Terminal current at which the comparator of a terminal trips in DC, from the replica's density."""
    if not side_um > 0 or not current_a > 0:
        raise SizingError(f"the replica side and current must be positive, got {side_um!r} um and {current_a!r} A")
    lower, _ = junction_scale(terminal, densities)
    density = reference_current(tables, current_a, corner) / saturation_a(((side_um, side_um),), densities)
    matched = density * saturation_a((BRIDGE_DIODE_UM,), densities)
    if body == "source":
        return lower * matched
    if body == "substrate":
        # the source acts n times as strongly as the gate, so it trips at Vrep / n
        replica_v = law.drop(corner, matched)
        return lower * law.current(corner, replica_v / slope_factor(tables, corner))
    raise SizingError(f"the sensing transistor's body is on its source or the substrate, not {body!r}")


def pair_drop(law, terminal, corner, densities=None):
    """Drop of one of two equal diodes that carry the conducting pair's current and voltage."""
    lower, upper = junction_scale(terminal, densities)
    single = law.at(corner)
    return lambda current_a: (single(current_a / lower) + single(current_a / upper)) / 2


def comparator_response_s(tables, current_a, slope_v_s, drop_v, corner):
    """Time for the comparator output to reach its reader once the drop falls past the trip at slope_v_s.

    The output node gathers the load current less the sensing current,
    which grows as the overdrive over n Vt, so the charge to swing it from
    the terminal to mid-supply takes sqrt(2 n Vt Q / (I r)).
    """
    if not slope_v_s > 0:
        raise SizingError(f"the drop must fall at the trip, got a slope of {slope_v_s!r} V/s")
    thermal = BOLTZMANN_V_K * (kit.corner(corner)["temp"] + KELVIN)
    charge = comparator_load(tables, corner) * (source.VDD_V / 2 + drop_v)
    current = reference_current(tables, current_a, corner)
    return math.sqrt(2 * slope_factor(tables, corner) * thermal * charge / (current * slope_v_s))


def tail_response_s(tables, law, terminal, current_a, corner, trip_a, later_a, span_s, densities=None):
    """Scaled response of a comparator whose terminal current falls from trip_a to later_a in span_s."""
    lower, _ = junction_scale(terminal, densities)
    at_trip = law.drop(corner, trip_a / lower)
    slope = (at_trip - law.drop(corner, later_a / lower)) / span_s
    return RESPONSE_SCALE * comparator_response_s(tables, current_a, slope, at_trip, corner)


def predicted_lag(tables, law, terminal, side_um, current_a, corner, voc_v, densities=None):
    """Lag of the comparator's output from the end of conduction, DC trip plus scaled response."""
    trip = replica_trip(tables, law, terminal, side_um, current_a, corner, densities=densities)
    drop = pair_drop(law, terminal, corner, densities)
    at_trip = power.trip_lag_s(VRECT_V, drop, trip, voc_v)
    later = power.trip_lag_s(VRECT_V, drop, trip * 0.9, voc_v)
    response = tail_response_s(tables, law, terminal, current_a, corner, trip, 0.9 * trip, later - at_trip, densities)
    return at_trip + response


def replica(tables, law, terminal, current_a, sides_um=REPLICA_SIDES_UM, vocs=source.VOC_V, densities=None):
    """The replica side whose largest lag over the corners and amplitudes is least."""
    best = None
    for side in sorted(sides_um):
        trips = {corner: replica_trip(tables, law, terminal, side, current_a, corner, densities=densities)
                 for corner in tables.corners}
        try:
            lags = {(corner, voc): predicted_lag(tables, law, terminal, side, current_a, corner, voc, densities)
                    for corner in tables.corners for voc in vocs}
        except power.PowerError:
            continue
        worst = max(lags, key=lambda key: abs(lags[key]))
        if best is None or abs(lags[worst]) < abs(best.lags_s[best.worst]):
            best = Replica(terminal, side, current_a, trips, lags, worst)
    if best is None:
        raise SizingError(f"no replica side of the {terminal} comparator trips within the conduction at "
                          f"{current_a * 1e9:g} nA")
    return best


def replicas(tables, law, least_a=0.0, currents_a=REPLICA_CURRENTS, target_s=LAG_TARGET_S,
             sides_um=REPLICA_SIDES_UM, densities=None):
    """Both replicas at the least current from least_a whose lags all lie within target_s."""
    tried = []
    for current in sorted(value for value in currents_a if value >= least_a):
        chosen = {terminal: replica(tables, law, terminal, current, sides_um, densities=densities)
                  for terminal in JUNCTIONS}
        if all(abs(entry.worst_s) <= target_s for entry in chosen.values()):
            return chosen
        tried.append(f"{current * 1e9:g} nA reaches " +
                     ", ".join(f"{entry.worst_s * 1e6:.0f} us on {entry.terminal}" for entry in chosen.values()))
    raise SizingError(f"no replica current holds the lag within {target_s * 1e6:g} us: "
                      f"{'; '.join(tried) or 'no current at or above the comparator bias'}")


# ---------------------------------------------------------------------------
# Reader threshold
# ---------------------------------------------------------------------------

def checked_trip(corner, value, limits=kit.LIMITS):
    """A reader trip as volts, refused unless it is a number between VSS and the corner's VDD."""
    vdd = kit.corner(corner, limits)["vdd"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < vdd:
        raise SizingError(f"the reader trip at {corner} must lie between 0 and {vdd:g} V, got {value!r}")
    return float(value)


def trips_key(corners, deck=READER_BENCH, netlists=READER_NETLISTS, limits=kit.LIMITS):
    """Digest of the reader bench, its netlists, the corners and their models."""
    if not Path(deck).is_file():
        raise SizingError(f"no reader bench at {deck}")
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise SizingError(f"no netlist at {netlist}; make netlist writes it")

    digest = hashlib.sha256(kit.files_hash([Path(path) for path in (deck, *netlists)]).encode())
    settings = {corner: kit.corner(corner, limits) for corner in corners}
    digest.update(json.dumps(settings, sort_keys=True).encode())
    digest.update(kit.model_hash(list(corners), limits).encode())
    return digest.hexdigest()[:16]


def _cached_trips(path, corners, limits):
    # a file that does not read as a trip for every corner is run again
    try:
        stored = json.loads(Path(path).read_text())
        trips = stored["trips"]
        if not isinstance(trips, dict) or sorted(trips) != sorted(corners):
            return None
        return {corner: checked_trip(corner, trips[corner], limits) for corner in corners}
    except (OSError, ValueError, TypeError, KeyError, SizingError):
        return None


def reader_trips(corners=None, deck=READER_BENCH, netlists=READER_NETLISTS, folder=TRIPS, limits=kit.LIMITS,
                 simulate=standin.simulate):
    """Rising threshold of the drawn reader in volts by corner, from the cache or the reader bench."""
    corners = list(kit.corners(limits) if corners is None else corners)
    if not corners:
        raise SizingError("no corner to run the reader bench at")
    key = trips_key(corners, deck, netlists, limits)
    path = Path(folder) / f"reader_trips_{key}.json"
    if path.is_file() and (cached := _cached_trips(path, corners, limits)) is not None:
        return cached

    # one ngspice run at a time
    trips = {}
    for corner in corners:
        try:
            run = simulate(deck, list(netlists), corner, limits)
        except standin.StandinError as error:
            raise SizingError(f"the reader bench did not run at {corner}: {error}") from None
        if READER_FIGURE not in run.figures:
            raise SizingError(f"the reader bench printed no {READER_FIGURE} at {corner}; see {run.folder}")
        trips[corner] = checked_trip(corner, run.figures[READER_FIGURE], limits)

    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps({"key": key, "trips": trips}, indent=2) + "\n")
    os.replace(partial, path)
    return trips


# ---------------------------------------------------------------------------
# Current-starved delays
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Delay:
    side_um:       int
    current_a:     float
    capacitance_f: float
    widths_s:      dict
    fastest:       str
    slowest:       str
    spread:        float


def delay_widths(tables, side_um, current_a, trips):
    """Time for the reference current to charge a square MIM capacitor to the reader's trip, by corner."""
    # The ramp ends at the drawn reader's rising threshold (reader_trip.sp),
    # which lies far above an nfet threshold. The table's capacitance per
    # area was read on a 20 um square, edges included, so it holds best for
    # sides near 20 um.
    if not isinstance(trips, dict):
        raise SizingError(f"the reader trips are volts by corner, not {trips!r}")
    widths = {}
    for corner in tables.corners:
        if corner not in trips:
            raise SizingError(f"no reader trip at {corner}; the trips hold {', '.join(trips) or 'no corner'}")
        capacitance = tables.mim_f_per_um2(corner) * side_um ** 2
        trip = checked_trip(corner, trips[corner])
        widths[corner] = capacitance * trip / reference_current(tables, current_a, corner)
    return widths


def _least_side(tables, current_a, trips, shortest_s, strict, largest_side_um, what):
    if not current_a > 0:
        raise SizingError(f"the {what} current must be positive, got {current_a!r}")

    def long_enough(shortest):
        return shortest > shortest_s or (not strict and shortest == shortest_s)

    # widths grow as the square of the side, so the full figures are only
    # worked out once the unit square says the side may be long enough
    unit = delay_widths(tables, 1, current_a, trips)
    fastest = min(unit, key=unit.get)
    slowest = max(unit, key=unit.get)
    for side in range(1, int(largest_side_um) + 1):
        if not long_enough(unit[fastest] * side ** 2 * (1 + 1e-9)):
            continue
        widths = delay_widths(tables, side, current_a, trips)
        if long_enough(widths[fastest]):
            return Delay(side, current_a, tables.mim_f_per_um2(TYPICAL) * side ** 2, widths, fastest, slowest,
                         widths[slowest] / widths[fastest])
    raise SizingError(f"no MIM capacitor up to {largest_side_um} um a side gives the {what} "
                      f"{shortest_s * 1e6:.4g} us at {current_a * 1e9:g} nA")


def pulse_delay(tables, trips, current_a=PULSE_CURRENT, shortest_s=PULSE_MARGIN * source.flip_pulse_s(),
                largest_side_um=LARGEST_SIDE_UM):
    """The least capacitor whose maximum pulse width exceeds shortest_s at the fastest corner."""
    return _least_side(tables, current_a, trips, shortest_s, True, largest_side_um, "flip pulse")


def blanking_delay(tables, trips, current_a=BLANK_CURRENT, shortest_s=BLANK_SHORTEST, longest_s=BLANK_LONGEST,
                   largest_side_um=LARGEST_SIDE_UM):
    """The least capacitor that blanks for shortest_s at the fastest corner and not past longest_s."""
    delay = _least_side(tables, current_a, trips, shortest_s, False, largest_side_um, "blanking")
    longest = delay.widths_s[delay.slowest]
    if longest > longest_s:
        raise SizingError(f"the blanking of {delay.side_um} um a side lasts {longest * 1e6:.4g} us at "
                          f"{delay.slowest}, past {longest_s * 1e6:.4g} us, and would mask the next zero crossing")
    return delay


# ---------------------------------------------------------------------------
# Sizes of the block
# ---------------------------------------------------------------------------

# params.tcl order; lengths and widths in um, currents in nA
VARIABLES = ("bridge_diode_w", "bridge_diode_l", "clamp_diode_w", "clamp_diode_l",
             "switch_w", "switch_l", "switch_fingers", "select_w", "select_l", "select_fingers",
             "comparator_current", "comparator_w", "comparator_l",
             "replica_p_w", "replica_p_l", "replica_n_w", "replica_n_l",
             "pulse_cap_w", "pulse_cap_l", "pulse_current",
             "blanking_cap_w", "blanking_cap_l", "blanking_current")


@dataclasses.dataclass(frozen=True)
class Sizes:
    switch_w:           float
    switch_l:           float
    switch_fingers:     int
    comparator_current: float
    replica_p_w:        float
    replica_p_l:        float
    replica_n_w:        float
    replica_n_l:        float
    pulse_cap_w:        float
    pulse_cap_l:        float
    pulse_current:      float
    blanking_cap_w:     float
    blanking_cap_l:     float
    blanking_current:   float
    bridge_diode_w:     float = BRIDGE_DIODE_UM[0]
    bridge_diode_l:     float = BRIDGE_DIODE_UM[1]
    clamp_diode_w:      float = CLAMP_DIODE_UM[0]
    clamp_diode_l:      float = CLAMP_DIODE_UM[1]
    select_w:           float = SELECT_W_UM
    select_l:           float = SELECT_L_UM
    select_fingers:     int   = SELECT_FINGERS
    comparator_w:       float = COMPARATOR_W_UM
    comparator_l:       float = COMPARATOR_L_UM
    switch:     FlipSwitch | None     = dataclasses.field(default=None, compare=False, repr=False)
    comparator: ComparatorBias | None = dataclasses.field(default=None, compare=False, repr=False)
    replicas:   dict | None           = dataclasses.field(default=None, compare=False, repr=False)
    pulse:      Delay | None          = dataclasses.field(default=None, compare=False, repr=False)
    blanking:   Delay | None          = dataclasses.field(default=None, compare=False, repr=False)
    trips:      dict | None           = dataclasses.field(default=None, compare=False, repr=False)

    def variables(self):
        return {name: _tidy(getattr(self, name)) for name in VARIABLES}


def size(tables=None, law=None, trips=None):
    if tables is None:
        tables = gmid.load()
    if law is None:
        law = diode.load()
    if trips is None:
        trips = reader_trips(tables.corners)
    switch = flip_switch(tables)
    comparator = comparator_bias(tables, gamma=switch.gamma)
    chosen = replicas(tables, law, least_a=comparator.current_a)
    pulse = pulse_delay(tables, trips)
    blanking = blanking_delay(tables, trips)
    return Sizes(
        switch_w=_tidy(switch.width_um), switch_l=_tidy(switch.length_um), switch_fingers=switch.fingers,
        comparator_current=_tidy(chosen["vp"].current_a * 1e9),
        replica_p_w=chosen["vp"].side_um, replica_p_l=chosen["vp"].side_um,
        replica_n_w=chosen["vn"].side_um, replica_n_l=chosen["vn"].side_um,
        pulse_cap_w=pulse.side_um, pulse_cap_l=pulse.side_um, pulse_current=_tidy(pulse.current_a * 1e9),
        blanking_cap_w=blanking.side_um, blanking_cap_l=blanking.side_um,
        blanking_current=_tidy(blanking.current_a * 1e9),
        switch=switch, comparator=comparator, replicas=chosen, pulse=pulse, blanking=blanking, trips=trips)
