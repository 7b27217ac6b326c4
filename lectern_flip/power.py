# ---------------------------------------------------------------------------
# power.py  Output power of the bridge and bias-flip rectifiers
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import scipy.integrate
import sympy as sp

from lectern_flip import source

# symbols
cp, rp, omega, voc = sp.symbols("C_p R_p omega V_oc", positive=True)
vrect, vd, vdd, icontrol = sp.symbols("V_rect V_d V_DD I_control", positive=True)
gamma, delay = sp.symbols("gamma phi", real=True)

# ---------------------------------------------------------------------------
# Charge balance of one half cycle
# ---------------------------------------------------------------------------

# The half cycle starts at the zero crossing of the source current with Cp
# at -vc, seen in the direction of the new half cycle. The flip comes a
# phase delay later and inverts what is left to -gamma times it. The bridge
# conducts from the phase where Cp reaches vc again to the next zero
# crossing. A full bridge is the same half cycle with gamma = -1. Rp drains
# Cp during the delay as well, which the flip then inverts.
amplitude  = voc * sp.sqrt(1 + 1 / (omega * rp * cp) ** 2)
vc         = vrect + 2 * vd
before     = -vc * (1 - delay / (omega * rp * cp)) + amplitude * (1 - sp.cos(delay))
after      = -gamma * before
onset_cos  = sp.cos(delay) + (after - vc) / amplitude
onset      = sp.acos(onset_cos)

charge_source = 2 * cp * amplitude
charge_swing  = cp * ((vc - after) + (before + vc))
charge_rp     = (-vc * delay + amplitude * (delay - sp.sin(delay))
                 + after * (onset - delay)
                 + amplitude * (sp.cos(delay) * (onset - delay) - sp.sin(onset) + sp.sin(delay))
                 + vc * (sp.pi - onset)) / (omega * rp)
charge_out    = charge_source - charge_swing - charge_rp

# hand limits without Rp and delay
ideal = {rp: sp.oo, delay: 0}

# numeric forms
_ARGUMENTS = (cp, rp, omega, voc, vrect, vd, gamma, delay)
_charge    = sp.lambdify(_ARGUMENTS, charge_out, "numpy")
_onset_cos = sp.lambdify(_ARGUMENTS, onset_cos, "numpy")
_onset     = sp.lambdify(_ARGUMENTS, onset, "numpy")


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
    if voc_v <= 0 or vrect_v < 0 or vd_v < 0 or delay_s < 0:
        raise PowerError(f"Voc must be positive and VRECT, Vd and delay not negative, got {voc_v}, {vrect_v}, {vd_v}, {delay_s}")
    if not -1 <= gamma_value <= 1:
        raise PowerError(f"gamma lies between -1 and 1, got {gamma_value}")
    omega_value = 2 * math.pi * source.FREQUENCY_HZ
    return (source.CP_F, source.RP_OHM, omega_value, voc_v, vrect_v, vd_v, gamma_value, omega_value * delay_s)


def half_cycle(vrect_v, vd_v, gamma_value, delay_s=0.0, voc_v=3.0):
    """Charge into VRECT in one half cycle and its conduction time, zero where the bridge never conducts."""
    arguments = _arguments(vrect_v, vd_v, gamma_value, delay_s, voc_v)
    if _onset_cos(*arguments) <= -1:
        return 0.0, 0.0
    charge = float(_charge(*arguments))
    conduction = (math.pi - float(_onset(*arguments))) / arguments[2]
    return max(charge, 0.0), conduction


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


def end_voltage(vrect_v, drop, voc_v=3.0):
    """Cp voltage at the zero crossing of the source current that ends conduction.

    Past the peak of Cp the two conducting diodes keep drawing on Cp as the
    source current falls, so Cp sags by several n Vt before the zero. The sag
    is integrated from the kit's diode law, starting a quarter of a half
    cycle before the zero where the diodes follow the source.
    """
    currents = np.logspace(-9, -3, 61)
    drops = np.array([_number(drop(value), "bridge drop") for value in currents])
    # a fixed drop, as in a hand calculation, leaves no sag
    if np.all(drops == drops[0]):
        return vrect_v + 2 * float(drops[0])
    if np.any(np.diff(drops) <= 0):
        raise PowerError("the bridge drop does not rise with current")
    omega_value = 2 * math.pi * source.FREQUENCY_HZ
    peak = source.source_current_amplitude(voc_v)

    def diode(voltage):
        return math.exp(np.interp((voltage - vrect_v) / 2, drops, np.log(currents)))

    def slope(time, state):
        return [(peak * math.sin(-omega_value * time) - diode(state[0]) - state[0] / source.RP_OHM) / source.CP_F]

    start = -math.pi / (4 * omega_value)
    onset = vrect_v + 2 * float(np.interp(math.log(peak * math.sin(math.pi / 4)), np.log(currents), drops))
    solution = scipy.integrate.solve_ivp(slope, (start, 0.0), [onset], method="LSODA", rtol=1e-6, atol=1e-7)
    if not solution.success:
        raise PowerError(f"the sag of Cp before the zero does not integrate: {solution.message}")
    return float(solution.y[0, -1])


def point(vrect_v, drop, gammas=(-1.0, -1.0), delay_s=0.0, voc_v=3.0, control_a=0.0, vdd_v=source.VDD_V):
    """Average power into VRECT, the bridge drop taken from the sag of Cp before the zero.

    Every half cycle starts and ends at a zero crossing of the source, so
    the Cp voltage there sets the swing. gammas holds the flip efficiency of the two half
    cycles of a period; a full bridge is (-1, -1). control_a is drawn from
    VDD and subtracted.
    """
    if len(gammas) != 2:
        raise PowerError(f"one gamma for each half cycle, got {gammas!r}")
    vrect_v = _number(vrect_v, "VRECT")
    vd_v = (end_voltage(vrect_v, drop, voc_v) - vrect_v) / 2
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
