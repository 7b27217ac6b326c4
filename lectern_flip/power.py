# ---------------------------------------------------------------------------
# power.py  Output power of the bridge and bias-flip rectifiers
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import scipy.integrate
import scipy.optimize
import sympy as sp

from lectern_flip import source

# symbols
cp, rp, omega, voc = sp.symbols("C_p R_p omega V_oc", positive=True)
vrect, vd, vdd, icontrol = sp.symbols("V_rect V_d V_DD I_control", positive=True)
gamma, delay = sp.symbols("gamma phi", real=True)

# ---------------------------------------------------------------------------
# Charge balance of one half cycle
# ---------------------------------------------------------------------------

# The half cycle is seen in the direction of its own source current, from
# one flip to the next, and the flip comes at phase delay from the zero
# crossing. A late flip (delay >= 0) finds Cp at -vc moved by the source and
# drained by Rp since the zero crossing, and inverts that to -gamma times it.
# An early flip (delay < 0) inverts the clamped -vc itself, the source then
# pulls Cp down until its current reverses, and the next flip at pi + delay
# cuts conduction. The bridge conducts from the phase where Cp reaches vc to
# the next flip or zero crossing, whichever comes first. A full bridge is the
# same half cycle with gamma = -1.
#
# The real bridge stops earlier, where the source current falls to the Rp
# current (conduction_end_s), and Cp sags a little from there. The balance
# holds Cp at vc up to the flip or the zero crossing instead. This
# underrates a flip at the zero crossing against one at the end of
# conduction by about (1 - gamma) vc t_end / (2 Rp) a half cycle, some
# 0.07 % of the charge at Voc = 3 V, VRECT = 3.3 V and gamma = 0.6.
# Between the flip and the onset Cp follows the source alone, and Rp only
# draws its charge.
amplitude  = voc * sp.sqrt(1 + 1 / (omega * rp * cp) ** 2)
vc         = vrect + 2 * vd
early      = delay < 0
opening    = sp.Piecewise((delay, early), (0, True))
closing    = opening + sp.pi
before     = sp.Piecewise((-vc, early),
                          (-vc * (1 - delay / (omega * rp * cp)) + amplitude * (1 - sp.cos(delay)), True))
after      = -gamma * before
onset_cos  = sp.cos(delay) + (after - vc) / amplitude
onset      = sp.acos(onset_cos)
dip        = after - amplitude * (1 - sp.cos(delay))
waiting    = sp.Piecewise((0, early), (-vc * delay + amplitude * (delay - sp.sin(delay)), True))

charge_source = cp * amplitude * (sp.cos(opening) - sp.cos(closing))
charge_swing  = cp * ((vc - after) + (before + vc))
charge_rp     = (waiting
                 + after * (onset - delay)
                 + amplitude * (sp.cos(delay) * (onset - delay) - sp.sin(onset) + sp.sin(delay))
                 + vc * (closing - onset)) / (omega * rp)
charge_out    = charge_source - charge_swing - charge_rp

# hand limits without Rp and delay
ideal = {rp: sp.oo, delay: 0}

# numeric forms
_ARGUMENTS = (cp, rp, omega, voc, vrect, vd, gamma, delay)
_charge    = sp.lambdify(_ARGUMENTS, charge_out, "numpy")
_onset_cos = sp.lambdify(_ARGUMENTS, onset_cos, "numpy")
_onset     = sp.lambdify(_ARGUMENTS, onset, "numpy")
_closing   = sp.lambdify(_ARGUMENTS, closing, "numpy")
_dip       = sp.lambdify(_ARGUMENTS, dip, "numpy")

OMEGA = 2 * math.pi * source.FREQUENCY_HZ


class PowerError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise PowerError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _arguments(vrect_v, vd_v, gamma_value, delay_s, voc_v):
    vrect_v = _number(vrect_v, "VRECT")
    vd_v = _number(vd_v, "Vd")
    gamma_value = _number(gamma_value, "gamma")
    delay_s = _number(delay_s, "delay")
    voc_v = _number(voc_v, "Voc")
    if voc_v <= 0 or vrect_v < 0 or vd_v < 0:
        raise PowerError(f"Voc must be positive and VRECT and Vd not negative, got {voc_v}, {vrect_v}, {vd_v}")
    if not -1 <= gamma_value <= 1:
        raise PowerError(f"gamma lies between -1 and 1, got {gamma_value}")
    if OMEGA * delay_s <= -math.pi / 2:
        raise PowerError(f"a flip {-delay_s * 1e6:.4g} us before the zero crossing comes ahead of the source peak")
    return (source.CP_F, source.RP_OHM, OMEGA, voc_v, vrect_v, vd_v, gamma_value, OMEGA * delay_s)


def _flip_delay(delay_s, lag_s, reference):
    """Delay of the flip from the zero crossing, given as such or as a lag from the end of conduction."""
    if lag_s is None:
        return 0.0 if delay_s is None else _number(delay_s, "delay")
    if delay_s is not None:
        raise PowerError("the flip takes a delay from the zero crossing or a lag from the end of conduction, "
                         "not both")
    return _number(lag_s, "lag") - reference()


def conduction_end_s(vrect_v, vd_v, voc_v=3.0):
    """Time from the ideal end of conduction to the zero crossing of the source current."""
    vrect_v = _number(vrect_v, "VRECT")
    vd_v = _number(vd_v, "Vd")
    voc_v = _number(voc_v, "Voc")
    if voc_v <= 0 or vrect_v < 0 or vd_v < 0:
        raise PowerError(f"Voc must be positive and VRECT and Vd not negative, got {voc_v}, {vrect_v}, {vd_v}")
    clamp = vrect_v + 2 * vd_v
    reach = source.RP_OHM * source.source_current_amplitude(voc_v)
    if clamp >= reach:
        raise PowerError(f"the source of Voc {voc_v} V drives at most {reach:.4g} V into Rp and never reaches "
                         f"the clamp of {clamp:.4g} V")
    return math.asin(clamp / reach) / OMEGA


def half_cycle(vrect_v, vd_v, gamma_value, delay_s=None, voc_v=3.0, *, lag_s=None):
    """Charge into VRECT in one half cycle and its conduction time, zero where the bridge never conducts.

    The flip comes delay_s after the zero crossing of the source current or
    lag_s after the ideal end of conduction, and either may be negative.
    """
    delay_s = _flip_delay(delay_s, lag_s, lambda: conduction_end_s(vrect_v, vd_v, voc_v))
    arguments = _arguments(vrect_v, vd_v, gamma_value, delay_s, voc_v)
    *fixed, vrect_v, vd_v, gamma_value, phase = arguments

    # A full bridge has no flip to time. After any other early flip, Cp must
    # stay above -vc until the source reverses, or the old pair of diodes
    # conducts again, which the balance does not hold.
    if phase < 0 and gamma_value == -1:
        arguments = (*fixed, vrect_v, vd_v, gamma_value, 0.0)
    elif phase < 0 and _dip(*arguments) <= -(vrect_v + 2 * vd_v):
        raise PowerError(f"after a flip {-delay_s * 1e6:.4g} us before the zero crossing, Cp falls back to "
                         f"the clamp of the old half cycle before the source reverses")

    closing = float(_closing(*arguments))
    if _onset_cos(*arguments) <= math.cos(closing):
        return 0.0, 0.0
    charge = float(_charge(*arguments))
    conduction = (closing - float(_onset(*arguments))) / OMEGA
    return max(charge, 0.0), conduction


# ---------------------------------------------------------------------------
# Sag of Cp at the end of conduction
# ---------------------------------------------------------------------------

def _law(drop):
    """Bridge drop sampled from 1 nA to 1 mA, or a single value for a fixed drop."""
    currents = np.logspace(-9, -3, 61)
    drops = np.array([_number(drop(value), "bridge drop") for value in currents])
    if np.all(drops == drops[0]):
        return currents, drops[:1]
    if np.any(np.diff(drops) <= 0):
        raise PowerError("the bridge drop does not rise with current")
    return currents, drops


def _sag(vrect_v, law, voc_v, start_s, stop_s):
    """Cp through the end of conduction, two diodes in series, times taken from the zero crossing."""
    currents, drops = law
    logs = np.log(currents)
    peak = source.source_current_amplitude(voc_v)

    def diode(voltage):
        return math.exp(np.interp((voltage - vrect_v) / 2, drops, logs))

    def slope(time, state):
        return [(peak * math.sin(-OMEGA * time) - diode(state[0]) - state[0] / source.RP_OHM) / source.CP_F]

    first = vrect_v + 2 * float(np.interp(math.log(peak * math.sin(-OMEGA * start_s)), logs, drops))
    solution = scipy.integrate.solve_ivp(slope, (start_s, stop_s), [first], method="LSODA",
                                         rtol=1e-8, atol=1e-9, dense_output=True)
    if not solution.success:
        raise PowerError(f"the sag of Cp at the end of conduction does not integrate: {solution.message}")
    return solution, diode


def end_voltage(vrect_v, drop, voc_v=3.0, time_s=0.0):
    """Cp voltage time_s from the zero crossing of the source current that ends conduction.

    Past the peak of Cp the two conducting diodes keep drawing on Cp as the
    source current falls, so Cp sags by several n Vt before the zero. The sag
    is integrated from the kit's diode law, starting a quarter of a half
    cycle before the zero, or before time_s, where the diodes follow the
    source. An early flip ends conduction at a negative time_s.
    """
    time_s = _number(time_s, "time")
    if time_s > 0 or OMEGA * time_s <= -math.pi / 2:
        raise PowerError(f"conduction ends within a quarter period before the zero crossing, "
                         f"got {time_s * 1e6:.4g} us")
    law = _law(drop)

    # a fixed drop, as in a hand calculation, leaves no sag
    if len(law[1]) == 1:
        return vrect_v + 2 * float(law[1][0])

    start = min(-math.pi / (4 * OMEGA), time_s - math.pi / (4 * OMEGA))
    solution, _ = _sag(vrect_v, law, voc_v, start, time_s)
    return float(solution.y[0, -1])


def _conduction(vrect_v, law, voc_v):
    """Cp from three eighths of a period before the zero crossing to a quarter period past it, and its peak."""
    quarter = math.pi / (2 * OMEGA)
    solution, diode = _sag(vrect_v, law, voc_v, -3 * quarter / 2, quarter)
    return solution, diode, float(np.max(solution.y[0]))


def peak_voltage(vrect_v, drop, voc_v=3.0):
    """Largest Cp voltage of a half cycle, from the integrated sag of Cp.

    The flip bench places the end of conduction from the largest swing of
    the terminals, so the power model and the lag of a comparator both take
    their peak from this one integration. A fixed drop, as in a hand
    calculation, gives VRECT plus two drops.
    """
    vrect_v = _number(vrect_v, "VRECT")
    voc_v = _number(voc_v, "Voc")
    if vrect_v < 0 or voc_v <= 0:
        raise PowerError(f"VRECT must not be negative and Voc must be positive, got {vrect_v} and {voc_v}")
    law = _law(drop)
    if len(law[1]) == 1:
        return vrect_v + 2 * float(law[1][0])
    return _conduction(vrect_v, law, voc_v)[2]


def peak_conduction_end_s(vrect_v, drop, voc_v=3.0):
    """Time from the ideal end of conduction to the zero crossing, placed from the peak Cp voltage."""
    return conduction_end_s(vrect_v, (peak_voltage(vrect_v, drop, voc_v) - vrect_v) / 2, voc_v)


def trip_lag_s(vrect_v, drop, trip_a, voc_v=3.0):
    """Time from the ideal end of conduction to where the bridge current falls through trip_a.

    Cp is integrated from three eighths of a period before the zero crossing
    of the source current, through the peak, to a quarter period past it.
    The two conducting diodes carry the same current, so Cp stands at VRECT
    plus two drops. The ideal end of conduction is placed from the largest
    Cp voltage of the run, as on the flip bench, and a trip ahead of it
    gives a negative lag.
    """
    vrect_v = _number(vrect_v, "VRECT")
    trip_a = _number(trip_a, "trip current")
    voc_v = _number(voc_v, "Voc")
    if vrect_v < 0 or voc_v <= 0:
        raise PowerError(f"VRECT must not be negative and Voc must be positive, got {vrect_v} and {voc_v}")
    law = _law(drop)
    if len(law[1]) == 1:
        raise PowerError("a fixed bridge drop carries no current law to trip on")
    if not law[0][0] < trip_a:
        raise PowerError(f"trip current {trip_a:.3g} A lies below the diode law, which starts at {law[0][0]:g} A")

    solution, diode, clamp = _conduction(vrect_v, law, voc_v)
    times = solution.t
    currents = np.array([diode(value) for value in solution.y[0]])
    top = int(np.argmax(currents))
    if trip_a >= currents[top]:
        raise PowerError(f"trip current {trip_a:.3g} A lies past the peak bridge current of {currents[top]:.3g} A")
    below = np.nonzero(currents[top:] < trip_a)[0]
    if not len(below):
        raise PowerError(f"the bridge current does not fall through {trip_a:.3g} A within a quarter period "
                         f"of the zero crossing")

    # root on the dense solution between the two steps around the crossing
    index = top + int(below[0])
    trip = scipy.optimize.brentq(lambda time: diode(solution.sol(time)[0]) - trip_a,
                                 times[index - 1], times[index], xtol=1e-10)
    end = -conduction_end_s(vrect_v, (clamp - vrect_v) / 2, voc_v)
    return trip - end


# ---------------------------------------------------------------------------
# Power against VRECT
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    vrect_v: float
    current_a: float
    power_w: float
    net_w: float
    vd_v: float
    charges_c: tuple


def point(vrect_v, drop, gammas=(-1.0, -1.0), delay_s=None, voc_v=3.0, control_a=0.0, vdd_v=source.VDD_V,
          *, lag_s=None):
    """Average power into VRECT, the bridge drop taken from the sag of Cp up to the flip.

    Every half cycle starts and ends at a flip, and the Cp voltage at an
    early flip, or at the zero crossing ahead of a late one, sets the swing.
    gammas holds the flip efficiency of the two half cycles of a period; a
    full bridge is (-1, -1). The flip comes delay_s after the zero crossing
    or lag_s after the ideal end of conduction, which is placed from the
    peak Cp voltage as on the flip bench. control_a is drawn from VDD and
    subtracted.
    """
    if len(gammas) != 2:
        raise PowerError(f"one gamma for each half cycle, got {gammas!r}")
    vrect_v = _number(vrect_v, "VRECT")
    delay_s = _flip_delay(delay_s, lag_s, lambda: peak_conduction_end_s(vrect_v, drop, voc_v))
    vd_v = (end_voltage(vrect_v, drop, voc_v, min(delay_s, 0.0)) - vrect_v) / 2
    charges = tuple(half_cycle(vrect_v, vd_v, value, delay_s, voc_v)[0] for value in gammas)
    current = source.FREQUENCY_HZ * sum(charges)
    power = current * vrect_v
    return Point(vrect_v, current, power, power - control_a * vdd_v, vd_v, charges)


def best(curve):
    """The point of greatest net power, the first of equals."""
    if not curve:
        raise PowerError("no points to choose from")
    return max(curve, key=lambda entry: entry.net_w)


# ---------------------------------------------------------------------------
# Flip of a series RLC
# ---------------------------------------------------------------------------

def characteristic_ohm():
    return math.sqrt(source.L_H / source.CP_F)


def ideal_gamma(series_ohm):
    """Flip efficiency of the L-Cp ring with a constant series resistance."""
    series_ohm = _number(series_ohm, "series resistance")
    if series_ohm < 0:
        raise PowerError(f"series resistance must not be negative, got {series_ohm}")
    return math.exp(-math.pi * series_ohm / (2 * characteristic_ohm()))


# ---------------------------------------------------------------------------
# Flip along the terminal trajectory
# ---------------------------------------------------------------------------

# VP and VN carry the same pair of bridge diodes, so a change of VP - VN
# divides about evenly between the two terminals.
DIVISION   = 0.5
RING_STEPS = 120
OPEN_OHM   = 1e4
SATURATION = 1.0


@dataclasses.dataclass(frozen=True)
class Switch:
    """The two transistors of the flip switch, from the gm/ID tables at one corner."""
    vgs:     np.ndarray
    vds:     np.ndarray
    current: np.ndarray
    logs:    np.ndarray = dataclasses.field(init=False, repr=False)

    @classmethod
    def from_tables(cls, tables, corner, width_um, length_um, device="nfet_g5v0d10v5"):
        index = tables._device(device), tables._corner(corner), tables._length(length_um)
        current = tables.arrays["id_w"][index] * width_um
        return cls(np.asarray(tables.vgs, float), np.asarray(tables.vds, float), np.asarray(current, float))

    def __post_init__(self):
        object.__setattr__(self, "logs", np.log(np.maximum(self.current, 1e-30)).T.copy())

    def drop(self, gate, current):
        """Voltage across the pair carrying current with gate over its lower end, inf if it cannot."""
        if gate <= 0 or current <= 0:
            return 0.0 if current <= 0 else math.inf
        gate = min(gate, self.vgs[-1])
        row = np.array([np.interp(gate, self.vgs, column) for column in self.logs])
        wanted = math.log(current)
        if wanted > row[-1]:
            return math.inf

        # one transistor, then doubled, as both share about the same gate drive
        if wanted <= row[0]:
            single = self.vds[0] * math.exp(wanted - row[0])
        else:
            single = float(np.interp(wanted, np.maximum.accumulate(row), self.vds))
        return 2 * single


def _ring(switch, vrect_v, vd_v, vn_rising, division, vdd_v, guess):
    """Gamma of the ring for an assumed gamma, which sets the path of VN."""
    swing = vrect_v + 2 * vd_v
    angle = (np.arange(RING_STEPS) + 0.5) * math.pi / RING_STEPS
    travel = division * (1 + guess) * swing * (1 - np.cos(angle)) / 2
    current = (1 + guess) * swing / (2 * characteristic_ohm()) * np.sin(angle)

    drops = np.zeros(RING_STEPS)
    for step in range(RING_STEPS):
        if vn_rising:
            # VN is the lower end and rises toward the gate
            drops[step] = switch.drop(vdd_v + vd_v - travel[step], current[step])
        else:
            # LX is the lower end, below the falling VN by the drop itself
            vn = vrect_v + vd_v - travel[step]
            low, high = 0.0, 2 * vdd_v + vn
            for _ in range(20):
                middle = (low + high) / 2
                if switch.drop(vdd_v - vn + middle, current[step]) > middle:
                    low = middle
                else:
                    high = middle
            drops[step] = high

    # The ring stops where the switch can no longer carry its current in
    # triode: past that point the drop grows faster than the ring can feed.
    gate = vdd_v + vd_v - travel if vn_rising else np.full(RING_STEPS, np.inf)
    choked = np.nonzero(~np.isfinite(drops) | (drops > SATURATION * gate))[0]
    end = choked[0] if len(choked) else RING_STEPS
    if end == 0:
        return -1.0
    weight = np.sin(angle) ** 2
    series = source.RL_OHM + drops[:end] / current[:end]
    resistive = ideal_gamma(float(np.sum(series * weight[:end]) / np.sum(weight[:end])))
    if end == RING_STEPS:
        return resistive
    return (1 + resistive) * (1 - math.cos(angle[end])) / 2 - 1


def flip_gamma(switch, vrect_v, vd_v, vn_rising, division=DIVISION, vdd_v=source.VDD_V):
    """Flip efficiency of one direction, VN rising or falling.

    The ring is taken as a half sine of current whose path of VN is set by
    gamma itself, so gamma is the fixed point found by bisection.
    """
    vrect_v = _number(vrect_v, "VRECT")
    vd_v = _number(vd_v, "Vd")
    if not 0 < division <= 1:
        raise PowerError(f"the division of the terminals lies in (0, 1], got {division}")
    low, high = -1.0, ideal_gamma(source.RL_OHM)
    if _ring(switch, vrect_v, vd_v, vn_rising, division, vdd_v, high) >= high:
        return high
    for _ in range(24):
        middle = (low + high) / 2
        if _ring(switch, vrect_v, vd_v, vn_rising, division, vdd_v, middle) > middle:
            low = middle
        else:
            high = middle
    return max((low + high) / 2, 0.0)
