# ---------------------------------------------------------------------------
# test_source.py  Source of the specification
# ---------------------------------------------------------------------------

import math

import pytest

from lectern_flip import source


def test_source_current_by_hand():
    # 3 V on 30 nF at 200 Hz gives 113.1 uA, Rp adds 0.07 %
    assert source.source_current_amplitude(3.0) == pytest.approx(3.0 * 2 * math.pi * 200 * 30e-9, rel=1e-3)


def test_flip_pulse_by_hand():
    assert source.flip_pulse_s() == pytest.approx(15.6e-6, rel=0.01)


@pytest.mark.parametrize("value", ["3", float("nan"), -1.0, 0.0, True, None])
def test_garbled_amplitude_fails(value):
    with pytest.raises(ValueError):
        source.source_current_amplitude(value)
