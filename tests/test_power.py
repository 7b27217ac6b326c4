# ---------------------------------------------------------------------------
# test_power.py  Charge balance, flip model and the proof's verdict
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
import sympy as sp

from lectern_flip import compare, diode, kit, power, source


# ---------------------------------------------------------------------------
# Hand limits
# ---------------------------------------------------------------------------

def test_full_bridge_matches_hand_formula():
    vrect, vd = 1.0, 0.55

    # Rp left out, so the hand formula 4 f Cp VRECT (Voc - VRECT - 2 Vd) holds
    lossless = sp.lambdify((power.vrect, power.vd), power.charge_out.subs(power.ideal).subs(
        {power.cp: source.CP_F, power.voc: 3.0, power.gamma: -1}))
    hand = 4 * source.FREQUENCY_HZ * source.CP_F * vrect * (3.0 - vrect - 2 * vd)
    assert 2 * source.FREQUENCY_HZ * lossless(vrect, vd) * vrect == pytest.approx(hand, rel=1e-12)

    # with Rp, the loss is a few percent and never a gain
    point = power.point(vrect, lambda current: vd)
    assert 0.9 * hand < point.power_w < hand


@pytest.mark.parametrize("gamma, hand", [(1, "2*C_p*V_oc"), (0, "C_p*(2*V_oc - V_rect - 2*V_d)")])
def test_bias_flip_limits(gamma, hand):
    balance = sp.simplify(power.charge_out.subs(power.ideal).subs(power.gamma, gamma))
    assert sp.simplify(balance - sp.sympify(hand, locals={"C_p": power.cp, "V_oc": power.voc,
                                                           "V_rect": power.vrect, "V_d": power.vd})) == 0


def test_detection_delay_costs_charge():
    prompt, _ = power.half_cycle(3.3, 0.6, 0.6, 0.0)
    late, _ = power.half_cycle(3.3, 0.6, 0.6, 100e-6)
    assert late < prompt


def test_no_conduction_gives_no_charge():
    assert power.half_cycle(3.3, 0.6, -1.0) == (0.0, 0.0)


@pytest.mark.parametrize("value", [float("nan"), "3.3", None, True])
def test_garbled_vrect_fails(value):
    with pytest.raises(power.PowerError):
        power.point(value, lambda current: 0.6)


def test_gamma_outside_range_fails():
    with pytest.raises(power.PowerError, match="gamma"):
        power.half_cycle(1.0, 0.6, 1.2)


def test_best_picks_greatest_in_both_orders():
    low = power.point(1.5, lambda current: 0.6, (0.8, 0.8))
    high = power.point(3.0, lambda current: 0.6, (0.8, 0.8))
    assert high.net_w != low.net_w
    winner = max(low, high, key=lambda entry: entry.net_w)
    assert power.best([low, high]) is winner
    assert power.best([high, low]) is winner
    with pytest.raises(power.PowerError):
        power.best([])


# ---------------------------------------------------------------------------
# Flip model
# ---------------------------------------------------------------------------

def test_ideal_gamma_of_inductor_alone():
    # R_L of 10 Ohm on 165 Ohm gives exp(-pi 10 / 330.6)
    assert power.ideal_gamma(10) == pytest.approx(math.exp(-math.pi * 10 / (2 * math.sqrt(820e-6 / 30e-9))))


def _switch(ohm):
    vgs = np.linspace(0, 3.3, 67)
    vds = np.array([0.05, 0.1, 0.2, 0.5, 1.0, 1.65, 2.5, 3.3])
    current = np.outer(np.ones_like(vgs), vds) / ohm
    current[0] = 1e-15
    return power.Switch(vgs, vds, current)


def test_flip_of_resistive_switch():
    # A switch of a fixed 2 Ohm at every bias rings as a plain RLC.
    gamma = power.flip_gamma(_switch(2.0), 1.0, 0.6, True)
    assert gamma == pytest.approx(power.ideal_gamma(source.RL_OHM + 4.0), abs=0.01)


# ---------------------------------------------------------------------------
# Verdict of the proof
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, agree", [(114.9, True), (115.1, False), (85.1, True), (84.9, False)])
def test_tolerance_edges(simulated, agree):
    assert compare.Row("bias-flip", 3.3, 100.0, simulated).agree is agree


def test_stalled_point_fails():
    rows = [compare.Row("bridge", 1.0, 20.0, 20.5), compare.Row("bias-flip", 3.3, 100.0, note="Timestep too small")]
    assert not compare.passed(rows)
    assert "did not run" in compare.report(rows, [], [])


def test_no_rows_fail():
    assert not compare.passed([])


# ---------------------------------------------------------------------------
# Diode law against a second simulation
# ---------------------------------------------------------------------------

@pytest.mark.sim
def test_diode_law_against_operating_point(tmp_path):
    law = diode.load(["tt"])
    deck = "\n".join(["* diode at 50 uA", *kit.model_lines("tt"),
                      "xdiode 0 anode sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80",
                      "iforce anode 0 50u", ".op", ".end"])
    result = kit.run(deck, "diode_op", runs=tmp_path)
    forced = -float(result.vector("v(anode)", "op")[0])
    assert law.drop("tt", 50e-6) == pytest.approx(forced, abs=0.002)


def test_diode_current_outside_sweep_fails():
    law = diode.Law({"tt/volts": np.array([0.3, 0.5, 0.7]), "tt/current": np.array([1e-9, 1e-6, 1e-4])})
    with pytest.raises(diode.DiodeError):
        law.drop("tt", 2e-3)
    with pytest.raises(diode.DiodeError, match="corner"):
        law.drop("nokit", 1e-6)


def test_garbled_diode_law_fails(tmp_path):
    path = tmp_path / "law.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(diode.DiodeError):
        diode.read(path)
