# ---------------------------------------------------------------------------
# test_sizing.py  Sizing choices at and past their limits
# ---------------------------------------------------------------------------

import json
import math

import pytest

from lectern_flip import diode, gmid, sizing, standin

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


# a reader that fires at 3 V at every corner
@pytest.fixture(scope="module")
def trips(tables):
    return {corner: 3.0 for corner in tables.corners}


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

def test_delay_width_by_hand(tables, trips):
    # 12 x 12 um of MIM at about 2.03 fF/um2, charged to 3 V by 25 nA
    hand = 144 * 2.03e-15 * 3.0 / 25e-9
    assert sizing.delay_widths(tables, 12, 25e-9, trips)["tt"] == pytest.approx(hand, rel=0.01)


def test_delay_width_follows_the_trip(tables):
    low = sizing.delay_widths(tables, 12, 25e-9, {corner: 1.5 for corner in tables.corners})
    high = sizing.delay_widths(tables, 12, 25e-9, {corner: 3.0 for corner in tables.corners})
    for corner in tables.corners:
        assert high[corner] == pytest.approx(2 * low[corner], rel=1e-12)


@pytest.mark.parametrize("low, high", [("ff_hot", "ss_cold"), ("ss_cold", "ff_hot")])
def test_delay_fastest_and_slowest_follow_the_trips(tables, low, high):
    # the drawn corners spread the widths by 2.25, far less than these trips
    trips = {corner: 1.0 for corner in tables.corners} | {low: 0.1, high: 3.2}
    pulse = sizing.pulse_delay(tables, trips)
    assert (pulse.fastest, pulse.slowest) == (low, high)
    assert pulse.spread == pytest.approx(pulse.widths_s[high] / pulse.widths_s[low])


def test_delay_trip_missing_at_a_corner(tables, trips):
    short = {corner: value for corner, value in trips.items() if corner != "ss_hot"}
    with pytest.raises(sizing.SizingError, match="no reader trip at ss_hot"):
        sizing.delay_widths(tables, 12, 25e-9, short)
    with pytest.raises(sizing.SizingError, match="volts by corner"):
        sizing.delay_widths(tables, 12, 25e-9, list(trips.values()))


@pytest.mark.parametrize("value", ["3.0", None, True, -0.5, 0.0, 3.3, 3.4, math.nan])
def test_delay_garbled_trip(tables, trips, value):
    with pytest.raises(sizing.SizingError, match="reader trip at tt must lie between"):
        sizing.delay_widths(tables, 12, 25e-9, trips | {"tt": value})


def test_delay_trip_just_inside_the_supply(tables, trips):
    for value in (HAIR, 3.3 - HAIR):
        assert sizing.delay_widths(tables, 12, 25e-9, trips | {"tt": value})["tt"] > 0


def test_pulse_least_side(tables, trips):
    pulse = sizing.pulse_delay(tables, trips)
    target = 1.3 * sizing.source.flip_pulse_s()
    assert pulse.widths_s[pulse.fastest] > target
    assert min(sizing.delay_widths(tables, pulse.side_um - 1, pulse.current_a, trips).values()) <= target
    assert pulse.spread == pytest.approx(pulse.widths_s[pulse.slowest] / pulse.widths_s[pulse.fastest])


def test_pulse_target_just_past_choice(tables, trips):
    pulse = sizing.pulse_delay(tables, trips)
    shortest = pulse.widths_s[pulse.fastest]
    assert sizing.pulse_delay(tables, trips, shortest_s=shortest * (1 - HAIR)).side_um == pulse.side_um
    assert sizing.pulse_delay(tables, trips, shortest_s=shortest).side_um == pulse.side_um + 1


def test_pulse_capacitor_too_large(tables, trips):
    with pytest.raises(sizing.SizingError, match="no MIM capacitor"):
        sizing.pulse_delay(tables, trips, largest_side_um=5)


def test_blanking_least_side(tables, trips):
    blanking = sizing.blanking_delay(tables, trips)
    assert blanking.widths_s[blanking.fastest] >= 300e-6
    assert blanking.widths_s[blanking.slowest] <= 1.25e-3
    assert min(sizing.delay_widths(tables, blanking.side_um - 1, blanking.current_a, trips).values()) < 300e-6


def test_blanking_masks_next_crossing(tables, trips):
    blanking = sizing.blanking_delay(tables, trips)
    longest = blanking.widths_s[blanking.slowest]
    assert sizing.blanking_delay(tables, trips, longest_s=longest).side_um == blanking.side_um
    with pytest.raises(sizing.SizingError, match="mask the next zero crossing"):
        sizing.blanking_delay(tables, trips, longest_s=longest * (1 - HAIR))


# ---------------------------------------------------------------------------
# Reader trips and their cache
# ---------------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.fixture
def bench(tmp_path):
    deck = tmp_path / "reader_trip.sp"
    deck.write_text("reader bench stand-in\n.end\n")
    netlists = []
    for cell in ("reader", "bias_ref"):
        netlists.append(tmp_path / f"{cell}.spice")
        netlists[-1].write_text(f".subckt {cell} a b\n.ends\n")
    return deck, netlists, tmp_path / "sizing"


class Bench:
    """Reader bench in place of ngspice, one figure a corner, its runs counted."""

    def __init__(self, figures):
        self.figures = figures
        self.runs = []

    def __call__(self, deck, netlists, corner, limits):
        self.runs.append(corner)
        found = self.figures[corner]
        if isinstance(found, Exception):
            raise found
        return standin.Run(found, deck.parent, "")


def _printed(volts):
    return {corner: {"reader_trip_v": value} for corner, value in zip(CORNERS, volts)}


def test_trips_run_once_then_read_from_the_cache(bench):
    deck, netlists, folder = bench
    first = Bench(_printed((2.9, 2.7, 3.1)))
    trips = sizing.reader_trips(CORNERS, deck, netlists, folder, simulate=first)
    assert trips == {"tt": 2.9, "ss_cold": 2.7, "ff_hot": 3.1}
    assert first.runs == list(CORNERS)

    again = Bench(_printed((1.0, 1.0, 1.0)))
    assert sizing.reader_trips(CORNERS, deck, netlists, folder, simulate=again) == trips
    assert again.runs == []


def test_trips_key_follows_the_files(bench):
    deck, netlists, _ = bench
    key = sizing.trips_key(CORNERS, deck, netlists)
    assert sizing.trips_key(CORNERS, deck, netlists) == key

    text = netlists[0].read_text()
    netlists[0].write_text(text.replace("a b", "a b c"))
    assert sizing.trips_key(CORNERS, deck, netlists) != key
    netlists[0].write_text(text)
    assert sizing.trips_key(CORNERS, deck, netlists) == key

    deck.write_text(deck.read_text() + "* slower ramp\n")
    assert sizing.trips_key(CORNERS, deck, netlists) != key
    assert sizing.trips_key(CORNERS[:2], *bench[:2]) != sizing.trips_key(CORNERS, *bench[:2])


def test_trips_rerun_after_a_netlist_changes(bench):
    deck, netlists, folder = bench
    sizing.reader_trips(CORNERS, deck, netlists, folder, simulate=Bench(_printed((2.9, 2.7, 3.1))))
    netlists[1].write_text(netlists[1].read_text() + "* redrawn\n")
    changed = Bench(_printed((2.5, 2.4, 2.6)))
    assert sizing.reader_trips(CORNERS, deck, netlists, folder, simulate=changed)["tt"] == 2.5
    assert changed.runs == list(CORNERS)


@pytest.mark.parametrize("text", [
    "not json",
    json.dumps({"trips": {"tt": "2.9", "ss_cold": 2.7, "ff_hot": 3.1}}),
    json.dumps({"trips": {"tt": 2.9, "ss_cold": 2.7}}),
    json.dumps({"trips": {"tt": 2.9, "ss_cold": 2.7, "ff_hot": 3.4}}),
    json.dumps({"trips": [2.9, 2.7, 3.1]}),
    json.dumps([2.9, 2.7, 3.1]),
])
def test_trips_garbled_cache_is_run_again(bench, text):
    deck, netlists, folder = bench
    folder.mkdir()
    (folder / f"reader_trips_{sizing.trips_key(CORNERS, deck, netlists)}.json").write_text(text)
    fresh = Bench(_printed((2.8, 2.6, 3.0)))
    assert sizing.reader_trips(CORNERS, deck, netlists, folder, simulate=fresh) == {
        "tt": 2.8, "ss_cold": 2.6, "ff_hot": 3.0}
    assert fresh.runs == list(CORNERS)


@pytest.mark.parametrize("printed, complaint", [
    ({"reader_trip_v": 3.5}, "must lie between"),
    ({"reader_trip_v": -0.1}, "must lie between"),
    ({"other_v": 2.9}, "printed no reader_trip_v at ff_hot"),
    (standin.StandinError("ngspice exited with 1"), "did not run at ff_hot"),
])
def test_trips_bad_run_fails_and_caches_nothing(bench, printed, complaint):
    deck, netlists, folder = bench
    figures = _printed((2.9, 2.7, 3.1)) | {"ff_hot": printed}
    with pytest.raises(sizing.SizingError, match=complaint):
        sizing.reader_trips(CORNERS, deck, netlists, folder, simulate=Bench(figures))
    assert not list(folder.glob("reader_trips_*.json"))


def test_trips_missing_netlist(bench):
    deck, netlists, folder = bench
    netlists[1].unlink()
    runs = Bench(_printed((2.9, 2.7, 3.1)))
    with pytest.raises(sizing.SizingError, match="no netlist at .*bias_ref.spice"):
        sizing.reader_trips(CORNERS, deck, netlists, folder, simulate=runs)
    assert runs.runs == []


# ---------------------------------------------------------------------------
# Whole block
# ---------------------------------------------------------------------------

def test_size_carries_every_choice(sized):
    assert (sized.switch_w, sized.switch_l, sized.switch_fingers) == (
        sized.switch.width_um, sized.switch.length_um, sized.switch.fingers)
    assert sized.pulse_cap_w == sized.pulse_cap_l == sized.pulse.side_um == 12
    assert sized.blanking_cap_w == sized.blanking_cap_l == sized.blanking.side_um == 44
    assert sized.pulse_current == sized.blanking_current == 25
    assert sorted(sized.trips) == sorted(sized.pulse.widths_s)
    assert sized.comparator_current == sized.replicas["vp"].current_a * 1e9
    assert (sized.replica_p_w, sized.replica_n_w) == (sized.replicas["vp"].side_um, sized.replicas["vn"].side_um)
    assert list(sized.variables()) == list(sizing.VARIABLES)


def test_missing_tables_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.load(path=tmp_path / "missing.npz")
