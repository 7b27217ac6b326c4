# ---------------------------------------------------------------------------
# sizing.py  Device sizes of the biasflip cells from the tables
# ---------------------------------------------------------------------------

import dataclasses
import itertools

from lectern_flip import gmid, kit, power, source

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

# delays
TRIP_L_UM       = 1.0
LARGEST_SIDE_UM = 200
PULSE_CURRENT   = 25e-9
PULSE_MARGIN    = 1.3
BLANK_CURRENT   = 10e-9
BLANK_SHORTEST  = 300e-6
BLANK_LONGEST   = 1 / (4 * source.FREQUENCY_HZ)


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


def delay_widths(tables, side_um, current_a):
    """Time for the reference current to charge a square MIM capacitor to the nfet threshold, by corner."""
    # The table's capacitance per area was read on a 20 um square, edges
    # included, so it holds best for sides near 20 um.
    widths = {}
    for corner in tables.corners:
        capacitance = tables.mim_f_per_um2(corner) * side_um ** 2
        trip = tables.vth(NFET, corner, TRIP_L_UM)
        widths[corner] = capacitance * trip / reference_current(tables, current_a, corner)
    return widths


def _least_side(tables, current_a, shortest_s, strict, largest_side_um, what):
    if not current_a > 0:
        raise SizingError(f"the {what} current must be positive, got {current_a!r}")

    def long_enough(shortest):
        return shortest > shortest_s or (not strict and shortest == shortest_s)

    # widths grow as the square of the side, so the full figures are only
    # worked out once the unit square says the side may be long enough
    unit = delay_widths(tables, 1, current_a)
    fastest = min(unit, key=unit.get)
    slowest = max(unit, key=unit.get)
    for side in range(1, int(largest_side_um) + 1):
        if not long_enough(unit[fastest] * side ** 2 * (1 + 1e-9)):
            continue
        widths = delay_widths(tables, side, current_a)
        if long_enough(widths[fastest]):
            return Delay(side, current_a, tables.mim_f_per_um2(TYPICAL) * side ** 2, widths, fastest, slowest,
                         widths[slowest] / widths[fastest])
    raise SizingError(f"no MIM capacitor up to {largest_side_um} um a side gives the {what} "
                      f"{shortest_s * 1e6:.4g} us at {current_a * 1e9:g} nA")


def pulse_delay(tables, current_a=PULSE_CURRENT, shortest_s=PULSE_MARGIN * source.flip_pulse_s(),
                largest_side_um=LARGEST_SIDE_UM):
    """The least capacitor whose maximum pulse width exceeds shortest_s at the fastest corner."""
    return _least_side(tables, current_a, shortest_s, True, largest_side_um, "flip pulse")


def blanking_delay(tables, current_a=BLANK_CURRENT, shortest_s=BLANK_SHORTEST, longest_s=BLANK_LONGEST,
                   largest_side_um=LARGEST_SIDE_UM):
    """The least capacitor that blanks for shortest_s at the fastest corner and not past longest_s."""
    delay = _least_side(tables, current_a, shortest_s, False, largest_side_um, "blanking")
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
             "comparator_current", "pulse_cap_w", "pulse_cap_l", "pulse_current",
             "blanking_cap_w", "blanking_cap_l", "blanking_current")


@dataclasses.dataclass(frozen=True)
class Sizes:
    switch_w:           float
    switch_l:           float
    switch_fingers:     int
    comparator_current: float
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
    switch:     FlipSwitch | None     = dataclasses.field(default=None, compare=False, repr=False)
    comparator: ComparatorBias | None = dataclasses.field(default=None, compare=False, repr=False)
    pulse:      Delay | None          = dataclasses.field(default=None, compare=False, repr=False)
    blanking:   Delay | None          = dataclasses.field(default=None, compare=False, repr=False)

    def variables(self):
        return {name: _tidy(getattr(self, name)) for name in VARIABLES}


def size(tables=None):
    if tables is None:
        tables = gmid.load()
    switch = flip_switch(tables)
    comparator = comparator_bias(tables, gamma=switch.gamma)
    pulse = pulse_delay(tables)
    blanking = blanking_delay(tables)
    return Sizes(
        switch_w=_tidy(switch.width_um), switch_l=_tidy(switch.length_um), switch_fingers=switch.fingers,
        comparator_current=_tidy(comparator.current_a * 1e9),
        pulse_cap_w=pulse.side_um, pulse_cap_l=pulse.side_um, pulse_current=_tidy(pulse.current_a * 1e9),
        blanking_cap_w=blanking.side_um, blanking_cap_l=blanking.side_um,
        blanking_current=_tidy(blanking.current_a * 1e9),
        switch=switch, comparator=comparator, pulse=pulse, blanking=blanking)
