# ---------------------------------------------------------------------------
# test_sizing.py  Sizing choices at and past their limits
# ---------------------------------------------------------------------------

import pytest

from lectern_flip import gmid, sizing

HAIR    = 1e-6
SIGNOFF = 7.92e-9


@pytest.fixture(scope="module")
def tables():
    return gmid.load()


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

def test_size_carries_every_choice(tables):
    sizes = sizing.size(tables)
    assert (sizes.switch_w, sizes.switch_l, sizes.switch_fingers) == (
        sizes.switch.width_um, sizes.switch.length_um, sizes.switch.fingers)
    assert sizes.pulse_cap_w == sizes.pulse_cap_l == sizes.pulse.side_um
    assert sizes.blanking_current == 10
    assert list(sizes.variables()) == list(sizing.VARIABLES)


def test_missing_tables_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.load(path=tmp_path / "missing.npz")
