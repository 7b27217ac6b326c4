# ---------------------------------------------------------------------------
# test_samples.py  Control current of one mismatch sample
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from lectern_flip import rows

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "biasflip.spice"

# Sample 32 once drew 0.515 uA against 0.23 uA, because its operating point
# went through source stepping and ngspice kept gmin as a shunt on every
# node. Its mismatch itself moves the control current by a few percent.
SPREAD = 1.3


def _current(results, seed):
    [figures] = [figures for job, figures, _ in results if job.seed == seed]
    return figures["control_current_ua"]


@pytest.mark.sim
def test_sample_32_draws_as_sample_1(tmp_path):
    assert NETLIST.is_file(), f"no netlist at {NETLIST}; make netlist writes it"
    jobs = [rows.Job("flip", "tt", 3.0, seed, 1, 0.5) for seed in (1, 32)]
    results = rows.run_tasks([(job, NETLIST, tmp_path) for job in jobs], workers=2)
    assert not [error for _, _, error in results if error]
    assert _current(results, 32) <= SPREAD * _current(results, 1)
