# ---------------------------------------------------------------------------
# test_sizing.py  Sizing choices at and past their limits
# ---------------------------------------------------------------------------

import pytest

from lectern_flip import diode, gmid, sizing

HAIR    = 1e-6
SIGNOFF = 7.92e-9


@pytest.fixture(scope="module")
def tables():
    return gmid.load()


@pytest.fixture(scope="module")
def law():
    return diode.load()


@pytest.fixture(scope="module")
def switch(tables):
    return sizing.flip_switch(tables)


# ---------------------------------------------------------------------------
# Flip switch
# ---------------------------------------------------------------------------

def test_switch_within_leakage_and_drawn(switch):
    assert switch.leakage_a <= 0.8 * 10e-9
    assert switch.width_um == switch.fingers * sizing.FINGER_UM
    assert sizing.drawable(switch.fingers, switch.length_um)
    assert switch.runner_up.merit_w <= switch.merit_w


def test_switch_leakage_of_the_drawn_layout(tables):
    leakage = sizing.switch_leakage(tables, 44, 0.5)
    assert leakage == pytest.approx(SIGNOFF, rel=0.05)
    assert leakage <= 0.8 * 10e-9


def test_switch_limit_just_below_choice(tables, switch):
    limit = switch.leakage_a / 0.8 * (1 - HAIR)
    tighter = sizing.flip_switch(tables, leakage_limit_a=limit)
    assert tighter.leakage_a <= 0.8 * limit < switch.leakage_a


def test_switch_nothing_within_limit(tables):
    with pytest.raises(sizing.SizingError, match="no flip switch leaks under"):
        sizing.flip_switch(tables, leakage_limit_a=1e-12)


def test_switch_counts_the_layout_cannot_draw(tables):
    assert not sizing.drawable(2, 0.5)
    with pytest.raises(sizing.SizingError, match="drawn by the layout"):
        sizing.flip_switch(tables, lengths=(0.5,), fingers=(1, 2, 3))


@pytest.mark.parametrize("lengths, fingers", [((0.5, 1.0), (20, 40)), ((1.0, 0.5), (40, 20))])
def test_switch_order_of_candidates(tables, lengths, fingers):
    chosen = sizing.flip_switch(tables, lengths=lengths, fingers=fingers)
    assert (chosen.fingers, chosen.length_um) == (40, 0.5)


# ---------------------------------------------------------------------------
# Comparator bias
# ---------------------------------------------------------------------------

# a load at which 10 nA and 25 nA cost more than 1 % and 50 nA less
HEAVY_F = 2.4e-12


def test_comparator_least_current(tables):
    bias = sizing.comparator_bias(tables)
    assert bias.current_a == 10e-9
    assert bias.cost < 0.01
    assert bias.slowest == "ss_cold"


def test_comparator_cost_limit(tables):
    heavy = sizing.comparator_bias(tables, load_f=HEAVY_F)
    assert heavy.current_a == 50e-9
    middle = sizing.comparator_bias(tables, candidates_a=(25e-9,), load_f=HEAVY_F, cost_limit=1)
    assert sizing.comparator_bias(tables, load_f=HEAVY_F, cost_limit=middle.cost * (1 + HAIR)).current_a == 25e-9
    assert sizing.comparator_bias(tables, load_f=HEAVY_F, cost_limit=middle.cost).current_a == 50e-9


def test_comparator_budget_below_least(tables):
    with pytest.raises(sizing.SizingError, match="budget"):
        sizing.comparator_bias(tables, budget_a=10e-9 * (1 - HAIR))


def test_comparator_none_cheap_enough(tables):
    with pytest.raises(sizing.SizingError, match="delay cost"):
        sizing.comparator_bias(tables, load_f=HEAVY_F, budget_a=25e-9)


@pytest.mark.parametrize("candidates", [(50e-9, 25e-9, 10e-9), (10e-9, 50e-9, 25e-9)])
def test_comparator_order_of_candidates(tables, candidates):
    assert sizing.comparator_bias(tables, candidates_a=candidates, load_f=HEAVY_F).current_a == 50e-9


# ---------------------------------------------------------------------------
# Replica diodes
# ---------------------------------------------------------------------------

# js and jsw of the kit's pw2nd model, per um2 and per um
DENSITIES = (2.75e-15, 6e-16)
SIDES     = (0.5, 0.55, 0.75, 1.0)


def test_replica_trip_is_the_density_match_by_hand(tables, law):
    # VP carries the 20 x 20 bridge diode and the 10 x 20 clamp diode
    bridge = 2.75e-15 * 400 + 6e-16 * 80
    clamp = 2.75e-15 * 200 + 6e-16 * 60
    replica = 2.75e-15 * 0.75 ** 2 + 6e-16 * 3
    hand = 25e-9 * (bridge + clamp) / replica
    assert sizing.replica_trip(tables, law, "vp", 0.75, 25e-9, "tt", densities=DENSITIES) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(12.97e-6, rel=0.01)


def test_replica_trip_follows_the_reference_current(tables, law):
    trips = {corner: sizing.replica_trip(tables, law, "vn", 0.6, 25e-9, corner) for corner in ("ss_cold", "tt", "ff_hot")}
    assert trips["ss_cold"] < trips["tt"] < trips["ff_hot"]
    ratio = sizing.reference_current(tables, 1.0, "ff_hot") / sizing.reference_current(tables, 1.0, "ss_cold")
    assert trips["ff_hot"] / trips["ss_cold"] == pytest.approx(ratio, rel=1e-9)


def test_replica_on_the_substrate_trips_far_lower(tables, law):
    source_body = sizing.replica_trip(tables, law, "vn", 0.6, 25e-9, "tt")
    substrate = sizing.replica_trip(tables, law, "vn", 0.6, 25e-9, "tt", body="substrate")
    assert substrate < source_body / 10


@pytest.mark.parametrize("terminal, side, current, body, complaint", [
    ("lx", 0.6, 25e-9, "source", "no terminal"),
    ("vn", 0.0, 25e-9, "source", "must be positive"),
    ("vn", 0.6, -25e-9, "source", "must be positive"),
    ("vn", 0.6, 25e-9, "well", "source or the substrate"),
])
def test_replica_trip_refuses(tables, law, terminal, side, current, body, complaint):
    with pytest.raises(sizing.SizingError, match=complaint):
        sizing.replica_trip(tables, law, terminal, side, current, "tt", body=body)


def test_larger_replica_flips_later(tables, law):
    small = sizing.predicted_lag(tables, law, "vn", 0.5, 25e-9, "tt", 3.0)
    large = sizing.predicted_lag(tables, law, "vn", 1.0, 25e-9, "tt", 3.0)
    assert large > small + 20e-6


def test_response_grows_as_the_slope_falls(tables):
    fast = sizing.comparator_response_s(tables, 25e-9, 400.0, 0.55, "tt")
    slow = sizing.comparator_response_s(tables, 25e-9, 100.0, 0.55, "tt")
    assert slow == pytest.approx(2 * fast, rel=1e-9)
    with pytest.raises(sizing.SizingError, match="must fall"):
        sizing.comparator_response_s(tables, 25e-9, 0.0, 0.55, "tt")


@pytest.mark.parametrize("sides", [SIDES, tuple(reversed(SIDES))])
def test_replica_least_worst_lag_in_either_order(tables, law, sides):
    chosen = sizing.replica(tables, law, "vn", 25e-9, sides_um=sides)
    for side in sides:
        lags = [sizing.predicted_lag(tables, law, "vn", side, 25e-9, corner, voc)
                for corner in tables.corners for voc in sizing.source.VOC_V]
        assert abs(chosen.worst_s) <= max(abs(lag) for lag in lags) + 1e-12


def test_replica_target_just_past_the_choice(tables, law):
    chosen = sizing.replicas(tables, law, least_a=25e-9, currents_a=(25e-9,), sides_um=SIDES)
    worst = max(abs(entry.worst_s) for entry in chosen.values())
    assert worst <= sizing.LAG_TARGET_S
    again = sizing.replicas(tables, law, least_a=25e-9, currents_a=(25e-9,), target_s=worst, sides_um=SIDES)
    assert again["vn"].side_um == chosen["vn"].side_um
    with pytest.raises(sizing.SizingError, match="no replica current holds the lag"):
        sizing.replicas(tables, law, least_a=25e-9, currents_a=(25e-9,), target_s=worst * (1 - HAIR),
                        sides_um=SIDES)


def test_replica_current_below_the_comparator_bias_is_skipped(tables, law):
    with pytest.raises(sizing.SizingError, match="no current at or above"):
        sizing.replicas(tables, law, least_a=60e-9)


# ---------------------------------------------------------------------------
# Delays
# ---------------------------------------------------------------------------

def test_pulse_least_side(tables):
    pulse = sizing.pulse_delay(tables)
    target = 1.3 * sizing.source.flip_pulse_s()
    assert pulse.widths_s[pulse.fastest] > target
    assert min(sizing.delay_widths(tables, pulse.side_um - 1, pulse.current_a).values()) <= target
    assert pulse.spread == pytest.approx(pulse.widths_s[pulse.slowest] / pulse.widths_s[pulse.fastest])


def test_pulse_target_just_past_choice(tables):
    pulse = sizing.pulse_delay(tables)
    shortest = pulse.widths_s[pulse.fastest]
    assert sizing.pulse_delay(tables, shortest_s=shortest * (1 - HAIR)).side_um == pulse.side_um
    assert sizing.pulse_delay(tables, shortest_s=shortest).side_um == pulse.side_um + 1


def test_pulse_capacitor_too_large(tables):
    with pytest.raises(sizing.SizingError, match="no MIM capacitor"):
        sizing.pulse_delay(tables, largest_side_um=5)


def test_blanking_least_side(tables):
    blanking = sizing.blanking_delay(tables)
    assert blanking.widths_s[blanking.fastest] >= 300e-6
    assert blanking.widths_s[blanking.slowest] <= 1.25e-3
    assert min(sizing.delay_widths(tables, blanking.side_um - 1, blanking.current_a).values()) < 300e-6


def test_blanking_masks_next_crossing(tables):
    blanking = sizing.blanking_delay(tables)
    longest = blanking.widths_s[blanking.slowest]
    assert sizing.blanking_delay(tables, longest_s=longest).side_um == blanking.side_um
    with pytest.raises(sizing.SizingError, match="mask the next zero crossing"):
        sizing.blanking_delay(tables, longest_s=longest * (1 - HAIR))


# ---------------------------------------------------------------------------
# Whole block
# ---------------------------------------------------------------------------

def test_size_carries_every_choice(sized):
    assert (sized.switch_w, sized.switch_l, sized.switch_fingers) == (
        sized.switch.width_um, sized.switch.length_um, sized.switch.fingers)
    assert sized.pulse_cap_w == sized.pulse_cap_l == sized.pulse.side_um
    assert sized.blanking_current == 10
    assert sized.comparator_current == sized.replicas["vp"].current_a * 1e9
    assert (sized.replica_p_w, sized.replica_n_w) == (sized.replicas["vp"].side_um, sized.replicas["vn"].side_um)
    assert list(sized.variables()) == list(sizing.VARIABLES)


def test_missing_tables_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.load(path=tmp_path / "missing.npz")
