# ---------------------------------------------------------------------------
# source.py  Transducer, inductor and load of the specification
# ---------------------------------------------------------------------------

import math

# transducer
CP_F        = 30e-9
RP_OHM      = 600e3
FREQUENCY_HZ = 200.0
VOC_V       = (2.0, 3.0)

# inductor
L_H         = 820e-6
RL_OHM      = 10.0

# supplies
VDD_V       = 3.3
VRECT_MIN_V = 0.2
VRECT_MAX_V = 3.3


def source_current_amplitude(voc):
    """Peak current of the source for an open-circuit amplitude voc."""
    if not isinstance(voc, (int, float)) or isinstance(voc, bool) or not math.isfinite(voc) or voc <= 0:
        raise ValueError(f"open-circuit amplitude must be a positive number of volts, got {voc!r}")
    admittance = abs(complex(1.0 / RP_OHM, 2 * math.pi * FREQUENCY_HZ * CP_F))
    return voc * admittance


def flip_pulse_s():
    """Half period of the L-Cp resonance."""
    return math.pi * math.sqrt(L_H * CP_F)
