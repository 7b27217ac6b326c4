# ---------------------------------------------------------------------------
# bridge.py  Hand formula of the full-bridge current
# ---------------------------------------------------------------------------

import dataclasses
import math

from lectern_flip import source

# The formula takes one fixed drop and no loss in Rp. The drop printed by the
# bridge bench is the one at peak current, which overstates the drop where
# conduction starts and ends, so the formula reads about 18 % low in the kit's
# models at every corner. 25 % covers that and still fails a factor of two or
# a wrong sign.
TOLERANCE = 0.25


@dataclasses.dataclass(frozen=True)
class Agreement:
    simulated: float
    predicted: float
    ratio: float
    tolerance: float

    @property
    def agree(self):
        return abs(self.ratio - 1) <= self.tolerance


def _volts(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number of volts, got {value!r}")
    if value < 0 or positive and value == 0:
        raise ValueError(f"{name} must be {'positive' if positive else 'zero or more'}, got {value!r}")
    return float(value)


def full_bridge_current(voc, vrect, vd):
    """Average current into VRECT in amperes, zero where the bridge never conducts."""
    voc = _volts(voc, "Voc", positive=True)
    vrect = _volts(vrect, "VRECT")
    vd = _volts(vd, "Vd")
    bracket = voc - vrect - 2 * vd
    return 4 * source.FREQUENCY_HZ * source.CP_F * max(bracket, 0.0)


def compare(simulated, voc, vrect, vd, tolerance=TOLERANCE):
    """Simulated current in amperes against the formula at the same drop."""
    if isinstance(simulated, bool) or not isinstance(simulated, (int, float)) or not math.isfinite(simulated):
        raise ValueError(f"simulated current must be a number of amperes, got {simulated!r}")
    predicted = full_bridge_current(voc, vrect, vd)
    if predicted == 0:
        raise ValueError(f"no conduction at Voc {voc} V, VRECT {vrect} V and Vd {vd} V, so there is nothing to compare")
    return Agreement(float(simulated), predicted, simulated / predicted, tolerance)
