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
# Flip before the zero crossing
# ---------------------------------------------------------------------------

OMEGA        = 2 * math.pi * source.FREQUENCY_HZ
SATURATION_A = 1.15e-12
THERMAL_V    = 0.025852


def _exponential(current):
    return THERMAL_V * math.log(current / SATURATION_A + 1)


def test_early_flip_without_rp_matches_hand():
    # a flip 0.3 rad early gives 2 Cp Voc cos(0.3) - Cp (1 - gamma) vc
    values = {power.cp: 30e-9, power.voc: 3.0, power.vrect: 1.0, power.vd: 0.5, power.gamma: 0.5,
              power.delay: -0.3, power.omega: OMEGA}
    balance = float(power.charge_out.subs(power.rp, sp.oo).subs(values))
    hand = 2 * 30e-9 * 3.0 * math.cos(0.3) - 30e-9 * (1 - 0.5) * 2.0
    assert balance == pytest.approx(hand, rel=1e-12)


def test_balance_is_continuous_at_zero_crossing():
    branches = sp.piecewise_fold(power.charge_out).args
    assert len(branches) == 2
    assert sp.simplify(branches[0][0].subs(power.delay, 0) - branches[1][0].subs(power.delay, 0)) == 0

    # and through the numeric form
    charges = [power.half_cycle(3.3, 0.6, 0.6, delay)[0] for delay in (-1e-9, 0.0, 1e-9)]
    assert charges[0] == pytest.approx(charges[1], rel=1e-6)
    assert charges[2] == pytest.approx(charges[1], rel=1e-6)


def test_conduction_end_matches_hand():
    # Rp Ip = 3 V sqrt(1 + (omega Rp Cp)^2) = 67.93 V, asin(4.5 / 67.93) = 66.30 mrad
    assert power.conduction_end_s(3.3, 0.6, 3.0) == pytest.approx(0.06630 / OMEGA, rel=1e-3)


def test_lag_counts_from_end_of_conduction():
    end = power.conduction_end_s(3.3, 0.6)
    assert power.half_cycle(3.3, 0.6, 0.6, lag_s=end) == power.half_cycle(3.3, 0.6, 0.6, 0.0)
    assert power.half_cycle(3.3, 0.6, 0.6, lag_s=0.0) == power.half_cycle(3.3, 0.6, 0.6, -end)

    # the flip cuts conduction t_end early, and the onset comes a little later
    shortened = power.half_cycle(3.3, 0.6, 0.6)[1] - power.half_cycle(3.3, 0.6, 0.6, lag_s=0.0)[1]
    assert end < shortened < end + 5e-6


def test_flip_lag_costs_match_hand():
    vrect, vd, gamma = 3.3, 0.6, 0.6
    clamp = vrect + 2 * vd
    cp, rp = source.CP_F, source.RP_OHM
    amplitude = source.source_current_amplitude(3.0) / (OMEGA * cp)
    onset = math.acos(1 - (1 - gamma) * clamp / amplitude)
    end = power.conduction_end_s(vrect, vd)
    prompt, _ = power.half_cycle(vrect, vd, gamma, 0.0)

    # lag 0 flips early, where the source gives 2 Cp A (1 - cos d) less and
    # Rp draws less while Cp sits at gamma vc
    early = -OMEGA * end
    hand_early = (-cp * amplitude * early ** 2
                  + ((1 - gamma) * clamp * -early + amplitude * onset * early ** 2 / 2) / (OMEGA * rp))

    # lag 100 us flips late, where the source charge ahead of the flip is
    # inverted with Cp and the drain of Rp cancels to first order
    late = OMEGA * (100e-6 - end)
    hand_late = (-(1 + gamma) * cp * amplitude * late ** 2 / 2
                 + (amplitude * onset * late ** 2 / 2
                    + gamma * clamp * onset * late / (OMEGA * rp * cp)) / (OMEGA * rp))

    at_end, _ = power.half_cycle(vrect, vd, gamma, lag_s=0.0)
    lagging, _ = power.half_cycle(vrect, vd, gamma, lag_s=100e-6)
    assert at_end - prompt == pytest.approx(hand_early, rel=0.03)
    assert lagging - prompt == pytest.approx(hand_late, rel=0.03)

    # both cost about 230 pC of 109 nC, and differ by under 10 pC
    assert hand_early == pytest.approx(-228e-12, rel=0.01)
    assert hand_late == pytest.approx(-235e-12, rel=0.01)
    assert abs(at_end - lagging) < 10e-12


def test_full_bridge_ignores_flip_time():
    assert power.half_cycle(1.0, 0.6, -1.0, -100e-6) == power.half_cycle(1.0, 0.6, -1.0, 0.0)


def test_point_takes_lag():
    end = power.conduction_end_s(3.0, 0.6)
    prompt = power.point(3.0, lambda current: 0.6, (0.8, 0.8), 0.0)
    assert power.point(3.0, lambda current: 0.6, (0.8, 0.8), lag_s=end) == prompt

    # an early flip meets Cp before it has sagged to the zero crossing
    early = power.point(3.3, _exponential, (0.8, 0.8), lag_s=0.0)
    assert early.vd_v > power.point(3.3, _exponential, (0.8, 0.8), 0.0).vd_v


@pytest.mark.parametrize("call", [
    lambda: power.half_cycle(3.3, 0.6, 0.6, 0.0, lag_s=0.0),
    lambda: power.point(3.3, lambda current: 0.6, (0.8, 0.8), 0.0, lag_s=0.0),
    lambda: power.half_cycle(3.3, 0.6, 0.6, lag_s=float("nan")),
    lambda: power.half_cycle(3.3, 0.6, 0.6, -1.3e-3),
    lambda: power.half_cycle(3.3, 0.6, -0.9, -500e-6),
    lambda: power.conduction_end_s(3.3, 0.6, 0.05),
    lambda: power.end_voltage(3.3, _exponential, 3.0, 10e-6),
])
def test_flip_out_of_model_fails(call):
    with pytest.raises(power.PowerError):
        call()


# ---------------------------------------------------------------------------
# Lag of a comparator on the bridge current
# ---------------------------------------------------------------------------

def _simple_lag(trip_a, vrect=3.3, voc=3.0, step=0.1e-6):
    """Forward Euler of Cp on the exponential law, from 3/8 of a period ahead of the zero crossing."""
    peak = source.source_current_amplitude(voc)
    time = -0.75 * math.pi / OMEGA
    voltage = vrect + 2 * _exponential(peak * math.sin(-OMEGA * time))
    highest = voltage
    current = math.inf
    while current >= trip_a and time < 0.5 * math.pi / OMEGA:
        previous = current
        current = SATURATION_A * (math.exp((voltage - vrect) / (2 * THERMAL_V)) - 1)
        voltage += step * (peak * math.sin(-OMEGA * time) - current - voltage / source.RP_OHM) / source.CP_F
        time += step
        highest = max(highest, voltage)
    crossing = time - 2 * step + step * (previous - trip_a) / (previous - current)
    return crossing + math.asin(highest / (source.RP_OHM * peak)) / OMEGA


@pytest.mark.parametrize("trip", [10e-6, 2.2e-6, 50e-9])
def test_trip_lag_matches_simple_integration(trip):
    assert power.trip_lag_s(3.3, _exponential, trip) == pytest.approx(_simple_lag(trip), rel=0.02)


def test_larger_trip_current_trips_earlier():
    first = [power.trip_lag_s(3.3, _exponential, trip, 2.0) for trip in (2.2e-6, 10e-6)]
    second = [power.trip_lag_s(3.3, _exponential, trip, 2.0) for trip in (10e-6, 2.2e-6)]
    assert first == second[::-1]
    assert first[1] < first[0] - 100e-6


@pytest.mark.parametrize("trip", [200e-6, 1e-3])
def test_trip_past_peak_current_fails(trip):
    with pytest.raises(power.PowerError, match="peak"):
        power.trip_lag_s(3.3, _exponential, trip)


@pytest.mark.parametrize("trip", [float("nan"), float("inf"), "2u", None, True, 0.0, -1e-6, 1e-10])
def test_garbled_trip_current_fails(trip):
    with pytest.raises(power.PowerError):
        power.trip_lag_s(3.3, _exponential, trip)


def test_fixed_drop_has_no_trip():
    with pytest.raises(power.PowerError, match="fixed"):
        power.trip_lag_s(3.3, lambda current: 0.6, 2e-6)


# Peak of Cp
# At the peak Cp stands still, so the diodes carry the source current less
# the Rp current; near the source peak that is the quasi-static fixed point
# below, within a few tens of microvolts.
def _quasi_static_peak(vrect, voc):
    peak = source.source_current_amplitude(voc)
    voltage = vrect + 2 * _exponential(peak)
    for _ in range(5):
        voltage = vrect + 2 * _exponential(peak - voltage / source.RP_OHM)
    return voltage


@pytest.mark.parametrize("vrect, voc", [(3.3, 3.0), (1.0, 2.0)])
def test_peak_voltage_matches_quasi_static_hand(vrect, voc):
    assert power.peak_voltage(vrect, _exponential, voc) == pytest.approx(_quasi_static_peak(vrect, voc), abs=1e-4)


def test_power_and_lag_share_the_peak():
    # trip_lag_s counts from the end of conduction that peak_conduction_end_s
    # places, so the trip's time from the zero crossing is their difference
    trips = [power.trip_lag_s(3.3, _exponential, trip, 2.0) - power.peak_conduction_end_s(3.3, _exponential, 2.0)
             for trip in (10e-6, 2.2e-6)]
    assert _simple_lag(10e-6, voc=2.0) - power.peak_conduction_end_s(3.3, _exponential, 2.0) == \
        pytest.approx(trips[0], abs=2e-6)
    assert trips[0] < trips[1]


def test_fixed_drop_peak_is_the_clamp():
    assert power.peak_voltage(3.3, lambda current: 0.55, 3.0) == pytest.approx(4.4)


@pytest.mark.parametrize("vrect, voc", [(float("nan"), 3.0), (-0.1, 3.0), (3.3, 0.0), ("3.3", 3.0)])
def test_garbled_peak_input_fails(vrect, voc):
    with pytest.raises(power.PowerError):
        power.peak_voltage(vrect, _exponential, voc)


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
