# ---------------------------------------------------------------------------
# test_rows.py  Stand-in judge of the transient rows and the flip counters
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import pytest

from lectern_flip import rows, standin

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
FLIP   = ROOT / "design" / "biasflip" / "benches" / "flip.sp"
EN_CUT = ROOT / "design" / "biasflip" / "benches" / "en_cut.sp"
CONFIG = ROOT / "signoff" / "biasflip.toml"

# source of the flip bench
VOC  = 3.0
RP   = 600e3
CP   = 30e-9
FREQ = 200.0

# The stubs ramp the gate to 3.3 V in 100 ns, so it crosses 0.85 VDD 85 ns
# after the ramp starts.
RISE = 85e-9


def _row(sense="max", limit=1.0, stretch=False, name="flip_pulses_most"):
    return rows.Row(name, "flip", "pulses_most", limit, sense, (3.0,), 0, stretch)


def _job(corner):
    return rows.Job("flip", corner, 3.0)


def _bench(folder, stub, periods=2, settle=1.0):
    deck = rows.deck_for(rows.Job("flip", "tt", VOC, 0, periods, settle), folder)
    return standin.simulate(deck, CASES / stub, "tt", runs=folder).figures


def _lag_us(start, crossing, peak):
    """Lag in us of a gate ramp from the end of conduction before a zero crossing, for a peak of VP - VN."""
    omega = 2 * math.pi * FREQ
    amplitude = VOC * math.sqrt(1 / RP**2 + (omega * CP)**2)
    conduction_end = crossing - math.asin(peak / (RP * amplitude)) / omega
    return (start + RISE - conduction_end) * 1e6


def _config(folder, own):
    limits = folder / "limits.toml"
    limits.write_text('[[spec]]\nname = "flip_pulses_most"\nfigure = "flip.pulses_most"\nmax = 1\nat = {voc = 3.0}\n')
    config = folder / "config.toml"
    config.write_text(f'include = "{limits}"\n{own}')
    return config


OWN_ROW = '[[spec]]\nname = "{name}"\nfigure = "flip.flip_lag_us"\nmax = 50\nat = {{voc = [2.0, 3.0]}}\n'


# ---------------------------------------------------------------------------
# Rows of the configuration and the limits file
# ---------------------------------------------------------------------------

def test_flip_rows_are_read():
    names = {row.name: row for row in rows.read_rows()}
    assert names["control_current"].sense == "max" and names["control_current"].limit == 1.5
    assert names["flip_pulses_least"].vocs == (2.0, 3.0)
    assert names["flip_pulses_most_mc"].samples == 40
    assert names["flip_efficiency"].stretch


def test_own_rows_of_the_configuration_are_read():
    names = {row.name: row for row in rows.read_rows(CONFIG)}
    assert names["flip_lag"].figure == "flip_lag_us" and names["flip_lag"].sense == "max"
    assert names["flip_lag"].limit == 100 and names["flip_lag"].vocs == (2.0, 3.0)
    assert names["flip_lag_mc"].vocs == (3.0,) and names["flip_lag_mc"].samples == 40
    assert "flip_pulses_most" in names


def test_rows_follow_the_include_of_any_configuration(tmp_path):
    config = _config(tmp_path, OWN_ROW.format(name="own_lag"))
    assert [row.name for row in rows.read_rows(config)] == ["flip_pulses_most", "own_lag"]


LOCKED = 'include = "signoff/biasflip.limits.toml"\n'


@pytest.mark.parametrize("text, words", [
    (None, "no configuration"),
    (LOCKED + "[[spec]\n", "does not parse"),
    ('include = "signoff/none.limits.toml"\n', "no configuration"),
    ("include = 3\n", "include"),
    (LOCKED + 'spec = "flip_lag"\n', "not a list of tables"),
    (LOCKED + '[[spec]]\nname = "flip_lag"\nmax = 100\n', "lacks a name or a figure"),
    (LOCKED + '[[spec]]\nname = "flip_lag"\nfigure = "flip.flip_lag_us"\nmax = "small"\nat = {voc = 3.0}\n',
     "does not read"),
    (LOCKED + '[[spec]]\nname = "flip_lag"\nfigure = "flip.flip_lag_us"\nmax = 100\nat = 3.0\n', "no open-circuit"),
])
def test_missing_or_garbled_configuration_fails(tmp_path, text, words):
    config = tmp_path / "config.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(rows.RowsError, match=words):
        rows.read_rows(config)


def test_configuration_that_includes_itself_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{config}"\n')
    with pytest.raises(rows.RowsError, match="includes itself"):
        rows.read_rows(config)


@pytest.mark.parametrize("own", [OWN_ROW.format(name="flip_pulses_most"), OWN_ROW.format(name="own_lag") * 2])
def test_row_named_twice_fails(tmp_path, own):
    with pytest.raises(rows.RowsError, match="named twice"):
        rows.read_rows(_config(tmp_path, own))


def test_garbled_configuration_stops_the_command(tmp_path, monkeypatch, capsys):
    config = tmp_path / "config.toml"
    config.write_text(LOCKED + "[[spec]\n")
    monkeypatch.setattr(rows, "CONFIG", config)
    assert rows.main([]) == 2
    assert "does not parse" in capsys.readouterr().err


def test_row_without_limit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "odd"\nfigure = "flip.pulses_most"\nat = {voc = 3.0}\n')
    with pytest.raises(rows.RowsError, match="exactly one"):
        rows.read_rows(limits)


# The own rows at the deck's store run on the locked rows' runs, and the two
# rows at a low store share one run of their own in each form.
def test_own_rows_of_the_flip_bench_add_one_run():
    own = {spec["name"] for spec in tomllib.loads(CONFIG.read_text())["spec"]
           if spec["figure"].startswith("flip.")}
    low = {"pulse_width_low_store", "flip_vn_falling_low_store"}
    every = [row for row in rows.read_rows() if row.bench not in rows.LONG]
    locked = [row for row in every if row.name not in own]
    assert low < own and len(every) - len(locked) == len(own)
    for form in (rows.FORMS["ci"], rows.FORMS["full"]):
        locked_jobs = {job for row in locked for job in rows.jobs_of(row, CORNERS, form)}
        assert {job for row in every if row.name not in low for job in rows.jobs_of(row, CORNERS, form)} == locked_jobs
        added = {job for row in every for job in rows.jobs_of(row, CORNERS, form)} - locked_jobs
        assert added == {rows.Job("flip", "ss_cold", 3.0, 0, form.periods, vrect=1.3)}


def test_mismatch_rows_run_at_the_typical_corner():
    row = rows.Row("flip_pulses_most_mc", "flip", "pulses_most", 1, "max", (3.0,), 3, False)
    assert rows.jobs_of(row, ["tt", "ss_cold"]) == [rows.Job("flip", "tt", 3.0, seed) for seed in (1, 2, 3)]


# ---------------------------------------------------------------------------
# Worst figure and verdict
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_most_takes_the_largest(values):
    verdict = rows.judge(_row(), [(_job("tt"), {"pulses_most": values[0]}), (_job("ff_hot"), {"pulses_most": values[1]})])
    assert verdict.worst == 2.0 and not verdict.met


@pytest.mark.parametrize("values", [(0.79, 0.9), (0.9, 0.79)])
def test_least_takes_the_smallest(values):
    row = _row("min", 0.8, name="flip_efficiency")
    row = rows.Row(row.name, "flip", "pulses_most", 0.8, "min", (3.0,), 0, False)
    verdict = rows.judge(row, [(_job("tt"), {"pulses_most": values[0]}), (_job("ss_cold"), {"pulses_most": values[1]})])
    assert verdict.worst == 0.79 and not verdict.met


def test_just_inside_and_just_past_the_limit():
    row = rows.Row("control_current", "flip", "control_current_ua", 1.5, "max", (3.0,), 0, False)
    assert rows.judge(row, [(_job("tt"), {"control_current_ua": 1.4999})]).met
    assert not rows.judge(row, [(_job("tt"), {"control_current_ua": 1.5001})]).met


def test_missing_figure_is_not_met():
    verdict = rows.judge(_row(), [(_job("tt"), {"pulses_most": 1.0}), (_job("ff_hot"), {})])
    assert verdict.missing == [_job("ff_hot")] and not verdict.met


def test_not_a_number_is_missing():
    verdict = rows.judge(_row(), [(_job("tt"), {"pulses_most": math.nan})])
    assert not verdict.met


def test_unlisted_miss_and_failed_run_fail():
    missed = rows.judge(_row(), [(_job("tt"), {"pulses_most": 2.0})])
    assert rows.status([missed], set(), []) == 1
    assert rows.status([missed], {"flip_pulses_most"}, []) == 0
    met = rows.judge(_row(), [(_job("tt"), {"pulses_most": 1.0})])
    assert rows.status([met], set(), [(_job("tt"), "timestep")]) == 1


def test_listed_misses_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("biasflip:spec:control_current   tool: the stand-in misses it at ff_hot\n"
                       "biasflip:spec:lx_swing_high     tool: the stand-in meets it\n")
    assert rows.listed_misses(pending) == {"control_current"}
    with pytest.raises(rows.RowsError, match="no pending"):
        rows.listed_misses(tmp_path / "none")


def test_deck_without_voc_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "BENCHES", tmp_path)
    (tmp_path / "flip.sp").write_text("flip bench\n.param vrect = 3.3\n.end\n")
    with pytest.raises(rows.RowsError, match="voc"):
        rows.deck_for(_job("tt"), tmp_path)


# ---------------------------------------------------------------------------
# Counters of the flip bench on known pulses
# ---------------------------------------------------------------------------

# The stub gives two pulses in the window of 5 ms, none in the next and one
# in each of the last two, so the counters must read 0 and 2, the least flips
# 0.5 with VN rising and 0.8 with VN falling, and the droop the 0.25 V dip.
# The largest lag is that of the pulse at 6 ms, 1 ms after its crossing.
@pytest.mark.sim
def test_flip_bench_counts_known_pulses(tmp_path):
    figures = standin.simulate(FLIP, CASES / "flip_stub.spice", "tt", runs=tmp_path).figures
    assert figures["pulses_least"] == 0 and figures["pulses_most"] == 2
    assert figures["gamma_vn_rising"] == pytest.approx(0.5, abs=0.01)
    assert figures["gamma_vn_falling"] == pytest.approx(0.8, abs=0.01)
    assert figures["flip_efficiency"] == pytest.approx(0.5, abs=0.01)
    assert figures["gate_droop_v"] == pytest.approx(0.25, abs=0.01)
    # LX sits on VP through the 10 Ohm inductor and the 1 kOhm stub load
    assert figures["lx_max_v"] == pytest.approx(2.0 * 1000 / 1010, abs=1e-3)
    assert figures["pulses_open"] == 0
    assert figures["flip_lag_us"] == pytest.approx(_lag_us(6.0e-3, 5e-3, 2.0), abs=0.2)
    assert figures["vrect_at_rise_ua"] == 0


@pytest.mark.sim
def test_en_cut_bench_counts_known_pulses(tmp_path):
    figures = standin.simulate(EN_CUT, CASES / "flip_stub.spice", "tt", runs=tmp_path).figures
    assert figures["pulses_least"] == 0 and figures["pulses_most"] == 2
    assert figures["gamma_vn_rising"] == pytest.approx(0.5, abs=0.01)
    assert figures["gamma_vn_falling"] == pytest.approx(0.8, abs=0.01)
    assert figures["gate_droop_v"] == pytest.approx(0.25, abs=0.01)


# The ring is judged from 5 us to 100 us after each gate fall, on the
# magnitude of V(LX) - V(VP), so the 20 mV bump before and the 40 mV bump
# after are left out and the -15 mV bump is the largest.
@pytest.mark.sim
def test_lx_ring_against_the_known_steps(tmp_path):
    figures = _bench(tmp_path, "flip_stub_ring.spice", 3, 1.0)
    assert figures["lx_ring_mv"] == pytest.approx(15.0, abs=0.05)


# A pulse still high at the end is counted in its window, and only the
# pulses that ended are measured, so the flip is the first pulse's alone.
@pytest.mark.sim
def test_flip_bench_counts_a_pulse_open_at_the_end(tmp_path):
    figures = _bench(tmp_path, "flip_stub_open.spice")
    assert figures["pulses_least"] == 1 and figures["pulses_most"] == 1
    assert figures["pulses_open"] == 1
    assert figures["flip_efficiency"] == pytest.approx(0.75, abs=0.01)
    assert figures["pulse_widest_us"] == pytest.approx(15, abs=0.1)


# A pulse that rises after the last window closes is neither counted nor
# held against the pulses before it, so both of those are measured.
@pytest.mark.sim
def test_pulse_open_after_the_last_window_is_not_counted(tmp_path):
    figures = _bench(tmp_path, "flip_stub_tail.spice")
    assert figures["pulses_open"] == 1
    assert figures["pulses_least"] == 1 and figures["pulses_most"] == 1
    assert figures["gamma_vn_rising"] == pytest.approx(0.75, abs=0.01)
    assert figures["gamma_vn_falling"] == pytest.approx(0.8, abs=0.01)


# ---------------------------------------------------------------------------
# Windows of the zero crossings
# ---------------------------------------------------------------------------

# Each window holds the pulse 1 us after its opening edge and the one 1 us
# before its closing edge. A pulse put in the window next to its own leaves
# one window with one and another with three, and a 1.5 us pulse from
# outside the windows would be counted and measured.
@pytest.mark.sim
@pytest.mark.parametrize("deck", [FLIP, EN_CUT], ids=["flip", "en_cut"])
def test_pulses_either_side_of_a_window_edge(tmp_path, deck):
    figures = standin.simulate(deck, CASES / "flip_stub_edges.spice", "tt", runs=tmp_path).figures
    assert figures["pulses_least"] == 2 and figures["pulses_most"] == 2
    assert 0.4 < figures["pulse_narrowest_us"] <= figures["pulse_widest_us"] < 0.5


# The window of 5 ms holds the pulse at 4.92 ms alone, and its lag is taken
# from the crossing at 5 ms.
@pytest.mark.sim
def test_pulse_80_us_before_a_crossing_counts_in_its_window(tmp_path):
    figures = _bench(tmp_path, "flip_stub_crossing.spice")
    assert figures["pulses_least"] == 1 and figures["pulses_most"] == 2
    assert figures["flip_lag_us"] == pytest.approx(abs(_lag_us(4.92e-3, 5e-3, 2.0)), abs=0.2)


@pytest.mark.sim
def test_pulses_either_side_of_a_crossing_count_as_two(tmp_path):
    figures = _bench(tmp_path, "flip_stub_crossing.spice", settle=1.5)
    assert figures["pulses_least"] == 2 and figures["pulses_most"] == 2


# ---------------------------------------------------------------------------
# Lag and VRECT current of the flip bench
# ---------------------------------------------------------------------------

# The pulse 0.4 ms after the crossing at 2.5 ms lags by +446 us and the one
# 1 ms before the crossing at 7.5 ms by -965 us, which are also the
# earliest and the latest lag where both are counted. A swapped sign of the
# conduction term moves them by 91 us and 70 us, a factor of 2 in it by
# 46 us and 35 us, and a peak read outside the span from the window's
# opening to the rise by 5.8 us or more.
@pytest.mark.sim
@pytest.mark.parametrize("periods, settle, pulses", [
    (1, 0.5, [(2.9e-3, 2.5e-3, 3.9)]),
    (2, 1.5, [(6.5e-3, 7.5e-3, 3.0)]),
    (2, 0.5, [(2.9e-3, 2.5e-3, 3.9), (6.5e-3, 7.5e-3, 3.0)]),
])
def test_flip_lag_against_the_hand_value(tmp_path, periods, settle, pulses):
    figures = _bench(tmp_path, "flip_stub_lag.spice", periods, settle)
    lags = [_lag_us(*pulse) for pulse in pulses]
    assert figures["flip_lag_us"] == pytest.approx(max(abs(lag) for lag in lags), abs=0.2)
    assert figures["flip_lag_early_us"] == pytest.approx(min(lags), abs=0.2)
    assert figures["flip_lag_late_us"] == pytest.approx(max(lags), abs=0.2)


# Each side keeps its signed lag of greatest magnitude. The side is the
# terminal below the other before the flip: VN where VP - VN is positive.
# On flip_stub VN's larger lag comes first (5.5 ms against 10.5 ms) and so
# does VP's (6.0 ms against 13.0 ms); on flip_stub_lag both pulses are VN's
# and the larger comes second, with no VP pulse to print.
@pytest.mark.sim
def test_flip_lag_of_each_side(tmp_path):
    for name in ("both", "one"):
        (tmp_path / name).mkdir()
    figures = _bench(tmp_path / "both", "flip_stub.spice", 3, 1.0)
    assert figures["flip_lag_vn_us"] == pytest.approx(_lag_us(5.5e-3, 5e-3, 2.0), abs=0.2)
    assert figures["flip_lag_vp_us"] == pytest.approx(_lag_us(6.0e-3, 5e-3, 2.0), abs=0.2)
    assert abs(figures["flip_lag_vn_us"] - _lag_us(10.5e-3, 10e-3, 1.2)) > 5

    figures = _bench(tmp_path / "one", "flip_stub_lag.spice", 2, 0.5)
    assert figures["flip_lag_vn_us"] == pytest.approx(_lag_us(6.5e-3, 7.5e-3, 3.0), abs=0.2)
    assert "flip_lag_vp_us" not in figures


# The fault form counts the pulse at 3 ms alone, with -4 uA into VRECT, and
# the short form the two at +6 uA and -2 uA. Every other time has +20 uA.
@pytest.mark.sim
@pytest.mark.parametrize("periods, settle, current", [(1, 0.5, -4.0), (2, 1.0, 6.0)])
def test_vrect_current_at_the_rise(tmp_path, periods, settle, current):
    figures = _bench(tmp_path, "flip_stub_vrect.spice", periods, settle)
    assert figures["vrect_at_rise_ua"] == pytest.approx(current, abs=0.01)


@pytest.mark.sim
def test_no_pulse_gives_no_lag_and_misses_the_row(tmp_path):
    figures = _bench(tmp_path, "flip_stub_quiet.spice")
    assert figures["pulses_most"] == 0
    assert "flip_lag_us" not in figures and "vrect_at_rise_ua" not in figures
    row = {row.name: row for row in rows.read_rows()}["flip_lag"]
    verdict = rows.judge(row, [(_job("tt"), figures)])
    assert verdict.missing and not verdict.met


@pytest.mark.sim
@pytest.mark.parametrize("stub, words", [
    ("flip_stub_no_gate.spice", r"xdut\.g"),
    ("flip_stub_garbled.spice", "exited with 1"),
    ("flip_stub_short.spice", "exited with 1"),
    ("flip_stub_none.spice", "no netlist"),
])
def test_flip_bench_on_a_broken_stub_fails(tmp_path, stub, words):
    with pytest.raises(standin.StandinError, match=words):
        standin.simulate(FLIP, CASES / stub, "tt", runs=tmp_path)


# ---------------------------------------------------------------------------
# Forms
# ---------------------------------------------------------------------------

CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_ci_form_runs_three_corners_short():
    row = rows.Row("control_current", "flip", "control_current_ua", 1.5, "max", (2.0, 3.0), 0, False)
    jobs = rows.jobs_of(row, CORNERS, rows.FORMS["ci"])
    assert {job.corner for job in jobs} == {"tt", "ss_cold", "ff_hot"}
    assert len(jobs) == 6 and {job.periods for job in jobs} == {2}


def test_full_form_runs_every_corner_long():
    row = rows.Row("control_current", "flip", "control_current_ua", 1.5, "max", (2.0, 3.0), 0, False)
    jobs = rows.jobs_of(row, CORNERS, rows.FORMS["full"])
    assert [job.corner for job in jobs[::2]] == CORNERS and {job.periods for job in jobs} == {3}


def test_ci_form_takes_the_first_eight_seeds():
    row = rows.Row("control_current_mc", "flip", "control_current_ua", 1.5, "max", (3.0,), 40, False)
    assert [job.seed for job in rows.jobs_of(row, CORNERS, rows.FORMS["ci"])] == list(range(1, 9))
    assert [job.seed for job in rows.jobs_of(row, CORNERS, rows.FORMS["full"])] == list(range(1, 41))


def test_form_with_an_unknown_corner_fails():
    form = rows.Form("odd", ("tt", "nokit"), 1, 2)
    with pytest.raises(rows.RowsError, match="nokit"):
        rows.jobs_of(_row(), CORNERS, form)


def test_deck_takes_the_periods_of_its_job(tmp_path):
    job = rows.Job("flip", "tt", 2.0, 0, 2)
    text = rows.deck_for(job, tmp_path).read_text()
    assert ".param periods = 2\n" in text and ".param voc = 2\n" in text


def test_deck_without_periods_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "BENCHES", tmp_path)
    (tmp_path / "flip.sp").write_text("flip bench\n.param voc = 3\n.end\n")
    with pytest.raises(rows.RowsError, match="periods"):
        rows.deck_for(_job("tt"), tmp_path)


# ---------------------------------------------------------------------------
# Store voltage and own corners
# ---------------------------------------------------------------------------

SLOW = 'corners = ["ss_cold"]\nreason = "the slow cold corner"\n'


def _low_row(folder, at, extra="", figure="flip.pulse_widest_us"):
    config = folder / "config.toml"
    config.write_text(LOCKED + f'[[spec]]\nname = "low"\nfigure = "{figure}"\nmax = 20.3\nat = {at}\n{extra}')
    return {row.name: row for row in rows.read_rows(config)}["low"]


def _store_row(vocs=(3.0,), vrects=(1.3,), corners=(), samples=0, bench="flip"):
    if bench == "restart":
        return rows.Row("low", bench, "restart_periods", 4, "max", vocs, samples, False, (0.0, 90.0, 180.0, 270.0),
                        vrects, corners)
    return rows.Row("low", bench, "pulse_widest_us", 20.3, "max", vocs, samples, False, (), vrects, corners)


@pytest.mark.parametrize("at, vocs, vrects", [
    ("{voc = 3.0, vrect = 1.3}", (3.0,), (1.3,)),
    ("{voc = 3.0, vrect = 2}", (3.0,), (2.0,)),
    ("{voc = [2.0, 3.0], vrect = [1.3, 2.8]}", (2.0, 3.0), (1.3, 2.8)),
    ("{voc = 3.0}", (3.0,), ()),
])
def test_store_voltage_is_read_as_one_value_or_a_list(tmp_path, at, vocs, vrects):
    row = _low_row(tmp_path, at)
    assert row.vocs == vocs and row.vrects == vrects and row.corners == ()


def test_rows_at_a_low_store_are_read():
    names = {row.name: row for row in rows.read_rows(CONFIG)}
    assert names["restart"].vocs == (2.0, 3.0) and names["restart"].vrects == ()
    assert names["restart_mc"].vocs == (2.0, 3.0) and names["restart_mc"].samples == 40
    low = names["restart_low_store"]
    assert (low.vocs, low.vrects, low.corners, low.limit) == ((2.0,), (2.8,), (), 4)
    for name, figure, sense in [("pulse_width_low_store", "pulse_widest_us", "max"),
                                ("flip_vn_falling_low_store", "gamma_vn_falling", "min")]:
        row = names[name]
        assert (row.figure, row.sense, row.vocs, row.vrects, row.corners) == \
            (figure, sense, (3.0,), (1.3,), ("ss_cold",))
    assert names["pulse_width_low_store"].limit == 20.3 and names["flip_vn_falling_low_store"].limit == 0.5


def test_every_combination_of_amplitude_and_store():
    row = _store_row(vocs=(2.0, 3.0), vrects=(1.3, 2.8))
    jobs = rows.jobs_of(row, CORNERS, rows.FORMS["ci"])
    assert len(jobs) == 12
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert sorted((job.voc, job.vrect) for job in jobs if job.corner == corner) == \
            [(2.0, 1.3), (2.0, 2.8), (3.0, 1.3), (3.0, 2.8)]


def test_row_without_a_store_keeps_the_decks():
    jobs = rows.jobs_of(_store_row(vrects=()), CORNERS, rows.FORMS["ci"])
    assert {job.vrect for job in jobs} == {0.0}


# ff_cold is in no form but the full one, so the CI form running it shows
# that a row's own corners stand in every form.
@pytest.mark.parametrize("form", ["ci", "full"])
@pytest.mark.parametrize("corners", [("ss_cold",), ("ff_cold", "tt")])
def test_own_corners_run_in_every_form(form, corners):
    jobs = rows.jobs_of(_store_row(corners=corners), CORNERS, rows.FORMS[form])
    assert [job.corner for job in jobs] == list(corners)
    assert {(job.voc, job.vrect, job.periods) for job in jobs} == {(3.0, 1.3, rows.FORMS[form].periods)}


@pytest.mark.parametrize("form, phases", [("ci", {0.0}), ("full", {0.0, 90.0, 180.0, 270.0})])
def test_long_row_runs_its_own_corners(form, phases):
    jobs = rows.jobs_of(_store_row(vrects=(2.8,), corners=("ff_cold",), bench="restart"), CORNERS, rows.FORMS[form])
    assert {job.corner for job in jobs} == {"ff_cold"} and {job.phase for job in jobs} == phases
    assert {job.vrect for job in jobs} == {2.8}


# Mismatch stays at tt while a row's corners hold it, and moves to the
# row's first corner where they do not.
@pytest.mark.parametrize("bench", ["flip", "restart"])
@pytest.mark.parametrize("corners, corner", [
    ((), "tt"), (("ss_cold", "tt"), "tt"), (("ss_cold", "ff_hot"), "ss_cold"), (("ff_hot", "ss_cold"), "ff_hot"),
])
def test_mismatch_corner_of_a_row_with_own_corners(bench, corners, corner):
    jobs = rows.jobs_of(_store_row(corners=corners, samples=3, bench=bench), CORNERS, rows.FORMS["ci"])
    assert jobs and {job.corner for job in jobs} == {corner} and {job.vrect for job in jobs} == {1.3}


@pytest.mark.parametrize("extra, words", [
    ('corners = ["nokit"]\nreason = "none"\n', "lacks: nokit"),
    ('corners = ["ss_cold", "nokit"]\nreason = "none"\n', "lacks: nokit"),
    ('corners = "ss_cold"\nreason = "none"\n', "list of names"),
    ('corners = []\nreason = "none"\n', "list of names"),
    ('corners = ["ss_cold", "ss_cold"]\nreason = "none"\n', "twice"),
])
def test_unknown_or_garbled_own_corners_fail(tmp_path, extra, words):
    with pytest.raises(rows.RowsError, match=words):
        _low_row(tmp_path, "{voc = 3.0}", extra)


def test_own_corner_outside_the_corner_list_fails():
    with pytest.raises(rows.RowsError, match="nokit"):
        rows.jobs_of(_store_row(corners=("nokit",)), CORNERS, rows.FORMS["ci"])
    with pytest.raises(rows.RowsError, match="nokit"):
        rows.jobs_of(_store_row(corners=("nokit",), samples=2), CORNERS, rows.FORMS["ci"])


@pytest.mark.parametrize("vrect, words", [
    ('"high"', "does not read"),
    ('[1.3, "high"]', "does not read"),
    ("true", "does not read"),
    ("0.0", "positive"),
    ("-1.3", "positive"),
    ("[]", "positive"),
])
def test_garbled_store_voltage_fails(tmp_path, vrect, words):
    with pytest.raises(rows.RowsError, match=words):
        _low_row(tmp_path, f"{{voc = 3.0, vrect = {vrect}}}")


def test_store_row_on_a_deck_without_its_vrect_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "BENCHES", tmp_path)
    (tmp_path / "flip.sp").write_text("flip bench\n.param voc = 3\n.param periods = 3\n.param settle = 1\n.end\n")
    with pytest.raises(rows.RowsError, match="no single .param vrect"):
        _low_row(tmp_path, "{voc = 3.0, vrect = 1.3}")
    with pytest.raises(rows.RowsError, match="no single .param vrect"):
        rows.deck_for(rows.Job("flip", "tt", 3.0, 0, 2, vrect=1.3), tmp_path)
    assert rows.deck_for(rows.Job("flip", "tt", 3.0, 0, 2), tmp_path).is_file()


# The bound deck has no .param vrect, and the power deck has one that its
# alterparam steps overwrite, so both refuse a row's store.
@pytest.mark.parametrize("figure, at", [
    ("vrect_bound.vrect_max_v", "{voc = 3.0, vrect = 2.8}"),
    ("power.ratio_3v", "{vrect = 2.8}"),
])
def test_benches_that_set_their_own_store_refuse_one(tmp_path, figure, at):
    with pytest.raises(rows.RowsError, match="sets itself"):
        _low_row(tmp_path, at, figure=figure)


@pytest.mark.parametrize("job", [
    rows.Job("power", "tt", 0.0, 0, 1, vrect=2.8),
    rows.Job("vrect_bound", "tt", 3.0, 0, 2, vrect=2.8),
    rows.Job("flip", "tt", 3.0, 0, 2, vrect=-1.3),
])
def test_deck_refuses_a_store_it_cannot_take(tmp_path, job):
    with pytest.raises(rows.RowsError, match="no store voltage"):
        rows.deck_for(job, tmp_path)


def test_deck_takes_the_store_of_its_job(tmp_path):
    path = rows.deck_for(rows.Job("flip", "ss_cold", 3.0, 0, 2, vrect=1.3), tmp_path)
    text = path.read_text()
    assert path.name == "flip_ss_cold_voc3_vr1.3_p2.sp"
    assert re.findall(r"(?m)^\.param vrect\s*=.*$", text) == [".param vrect = 1.3"]
    path = rows.deck_for(rows.Job("restart", "tt", 2.0, 0, 5, phase=0.0, vrect=2.8), tmp_path)
    assert path.name == "restart_tt_voc2_vr2.8_p5_ph0.sp"
    assert re.findall(r"(?m)^\.param vrect\s*=.*$", path.read_text()) == [".param vrect = 2.8"]


def test_deck_keeps_its_own_store_without_one():
    assert rows.deck_param("flip", "vrect") == "3.3" and rows.deck_param("restart", "vrect") == "3.3"


def test_deck_without_a_store_keeps_its_line_and_name(tmp_path):
    path = rows.deck_for(rows.Job("flip", "tt", 3.0, 0, 2), tmp_path)
    assert path.name == "flip_tt_voc3_p2.sp"
    assert path.read_text().count(".param vrect = 3.3\n") == 1


def test_labels_name_the_store():
    assert rows.label(rows.Job("flip", "ss_cold", 3.0, 0, 2, vrect=1.3)) == "ss_cold Voc 3 V VRECT 1.3 V, 2 periods"
    assert rows.label(rows.Job("restart", "tt", 2.0, 1, 5, phase=0.0, vrect=2.8)) == \
        "tt Voc 2 V VRECT 2.8 V from 0 deg sample 1, 5 periods"
    assert rows.label(rows.Job("flip", "tt", 3.0, 0, 2)) == "tt Voc 3 V, 2 periods"


def test_fault_job_takes_the_first_own_corner_and_store():
    row = _store_row(vocs=(2.0, 3.0), vrects=(2.8, 1.3), corners=("ss_cold", "ff_hot"))
    assert rows.fault_job(row) == rows.Job("flip", "ss_cold", 3.0, 0, 1, 0.5, vrect=2.8)
    row = _store_row(vrects=(1.3, 2.8), corners=("ff_hot", "ss_cold"))
    assert rows.fault_job(row, rows.FORMS["windows"]) == rows.Job("flip", "ff_hot", 3.0, 0, 2, 0.5, vrect=1.3)
    row = _store_row(vocs=(2.0,), vrects=(2.8,), bench="restart")
    assert rows.fault_job(row) == rows.Job("restart", "tt", 2.0, 0, 5, phase=0.0, vrect=2.8)


def test_both_low_store_flip_rows_share_one_fault_run():
    names = {row.name: row for row in rows.read_rows()}
    jobs = {rows.fault_job(names[name]) for name in ("pulse_width_low_store", "flip_vn_falling_low_store")}
    assert jobs == {rows.Job("flip", "ss_cold", 3.0, 0, 1, 0.5, vrect=1.3)}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_job_order_sorts_by_store(order):
    jobs = [rows.Job("flip", "tt", 3.0, vrect=vrect) for vrect in (0.0, 1.3, 2.8)]
    assert sorted((jobs[index] for index in order), key=rows.job_order) == jobs


def test_report_columns_fit_the_longest_row_name():
    long = rows.Row("flip_vn_falling_low_store", "flip", "gamma_vn_falling", 0.5, "min", (3.0,), 0, False)
    text = rows.report([rows.judge(_row(), []), rows.judge(long, [])], set())
    assert len({line.index("<=" if "<=" in line else ">=") for line in text.split("\n")[1:]}) == 1
    assert text.split("\n")[0].index("limit") == len("flip_vn_falling_low_store ")


# The CI form runs the restart rows at both amplitudes, the low store of
# 2.8 V at tt and one flip run at ss_cold for both low-store flip rows.
def test_ci_form_runs_the_low_store_cases():
    form = rows.FORMS["ci"]
    named = {row.name: row for row in rows.read_rows()}

    def jobs(name):
        return set(rows.jobs_of(named[name], CORNERS, form))

    assert jobs("restart") == {rows.Job("restart", "tt", voc, 0, 5) for voc in (2.0, 3.0)}
    assert jobs("restart_mc") == {rows.Job("restart", "tt", voc, 1, 5) for voc in (2.0, 3.0)}
    assert jobs("restart_low_store") == {rows.Job("restart", "tt", 2.0, 0, 5, vrect=2.8)}
    flip = {rows.Job("flip", "ss_cold", 3.0, 0, 2, vrect=1.3)}
    assert jobs("pulse_width_low_store") == jobs("flip_vn_falling_low_store") == flip


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------

def test_workers_never_pass_the_usable_cpus(monkeypatch):
    seen = {}

    class Pool:
        def __init__(self, max_workers):
            seen["workers"] = max_workers

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def map(self, function, tasks):
            return []

    monkeypatch.setattr(standin.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(rows.concurrent.futures, "ProcessPoolExecutor", Pool)
    tasks = [(_job("tt"), CASES / "flip_stub.spice", Path("runs"))] * 8
    rows.run_tasks(tasks, workers=8)
    assert seen["workers"] == 2
    rows.run_tasks(tasks)
    assert seen["workers"] == 2
    rows.run_tasks(tasks[:1])
    assert seen["workers"] == 1


def test_zero_workers_fail():
    with pytest.raises(rows.RowsError, match="workers"):
        rows.run_tasks([(_job("tt"), CASES / "flip_stub.spice", Path("runs"))], workers=0)


# ---------------------------------------------------------------------------
# Fault entries
# ---------------------------------------------------------------------------

def test_fault_job_is_typical_large_amplitude_short():
    row = rows.Row("flip_pulses_most", "flip", "pulses_most", 1, "max", (2.0, 3.0), 0, False)
    assert rows.fault_job(row) == rows.Job("flip", "tt", 3.0, 0, 1, 0.5)


@pytest.mark.parametrize("periods, settle", [(1, 0.6), (2, 1.6), (2, 0), (1, -0.5)])
def test_deck_that_holds_no_half_cycle_fails(tmp_path, periods, settle):
    with pytest.raises(rows.RowsError, match="no whole half cycle"):
        rows.deck_for(rows.Job("flip", "tt", 3.0, 0, periods, settle), tmp_path)


def test_deck_takes_the_count_start_of_its_job(tmp_path):
    text = rows.deck_for(rows.Job("flip", "tt", 3.0, 0, 1, 0.5), tmp_path).read_text()
    assert re.search(r"(?m)^\.param settle = 0\.5$", text) and re.search(r"(?m)^\.param periods = 1$", text)


@pytest.mark.parametrize("value, code", [(1.0, 0), (1.0001, 1), (math.nan, 2)])
def test_fault_status_just_past_the_limit(value, code):
    verdict = rows.judge(_row(), [(_job("tt"), {"pulses_most": value})])
    assert rows.fault_status(verdict) == code


def test_fault_status_of_a_missing_figure():
    assert rows.fault_status(rows.judge(_row(), [(_job("tt"), {})])) == 2


def test_fault_of_an_unknown_row_fails(capsys):
    assert rows.main(["--fault", "nokit"]) == 2
    assert "no row nokit" in capsys.readouterr().err


# The stub has two pulses in the window of 2.5 ms, which the fault form counts.
@pytest.mark.sim
def test_fault_command_says_missed_on_the_stub(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rows, "RUNS", tmp_path)
    assert rows.main(["--fault", "flip_pulses_most", "--netlist", str(CASES / "flip_stub.spice")]) == 1
    assert ("flip_pulses_most missed: 2 at tt Voc 3 V, 1 period counted from period 0.5, limit <= 1"
            in capsys.readouterr().out)


@pytest.mark.sim
def test_fault_command_says_met_on_the_stub(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rows, "RUNS", tmp_path)
    assert rows.main(["--fault", "lx_swing_high", "--netlist", str(CASES / "flip_stub.spice")]) == 0
    assert "lx_swing_high met: " in capsys.readouterr().out


# The windows form counts the windows of 2.5, 5 and 7.5 ms on one run. A
# block that flips once and stops reads no pulse in the later two, so the
# least row misses by one pulse while the most row holds.
@pytest.mark.sim
@pytest.mark.parametrize("stub, code, lines", [
    ("flip_stub_once.spice", 1, ["flip_pulses_least missed: 0 at tt Voc 3 V, 2 periods counted from period 0.5",
                                 "flip_pulses_most met: 1 at"]),
    ("flip_stub_vrect.spice", 0, ["flip_pulses_least met: 1 at tt Voc 3 V, 2 periods counted from period 0.5",
                                  "flip_pulses_most met: 1 at"]),
    ("flip_stub.spice", 1, ["flip_pulses_least missed: 0 at", "flip_pulses_most missed: 2 at"]),
])
def test_windows_fault_judges_both_pulse_rows(tmp_path, monkeypatch, capsys, stub, code, lines):
    monkeypatch.setattr(rows, "RUNS", tmp_path)
    arguments = ["--fault", "flip_pulses_least,flip_pulses_most", "--fault-form", "windows",
                 "--netlist", str(CASES / stub)]
    assert rows.main(arguments) == code
    out = capsys.readouterr().out
    for line in lines:
        assert line in out


def test_windows_form_counts_two_windows_after_the_first_flip(tmp_path):
    job = rows.fault_job(_row(), rows.FORMS["windows"])
    assert job == rows.Job("flip", "tt", 3.0, 0, 2, 0.5)
    text = rows.deck_for(job, tmp_path).read_text()
    assert re.search(r"(?m)^\.param periods = 2$", text) and re.search(r"(?m)^\.param settle = 0\.5$", text)


@pytest.mark.parametrize("names, words", [
    ("flip_pulses_least,nokit", "no row nokit"),
    ("flip_pulses_most,flip_pulses_most", "names a row twice"),
    ("flip_pulses_least,", "no row  on a built bench"),
])
def test_garbled_fault_row_list_fails(capsys, names, words):
    assert rows.main(["--fault", names, "--fault-form", "windows"]) == 2
    assert words in capsys.readouterr().err


def test_unknown_fault_form_fails():
    with pytest.raises(SystemExit):
        rows.main(["--fault", "flip_pulses_most", "--fault-form", "nokit"])


def test_blanking_fault_judges_both_pulse_rows_on_the_windows_form():
    entries = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text())["fault"]}
    command = entries["no_blanking"]["command"].split()
    assert command[command.index("--fault") + 1] == "flip_pulses_least,flip_pulses_most"
    assert command[command.index("--fault-form") + 1] == "windows"
    assert entries["no_blanking"]["says"] == "flip_pulses_most missed"


def test_fault_patches_are_marked():
    for patch in (ROOT / "tests" / "faults").glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug"), patch.name


# ---------------------------------------------------------------------------
# Pulse guard of the flip bench
# ---------------------------------------------------------------------------

def _guarded(folder, stub, guard, periods=2, settle=0.5):
    deck = rows.deck_for(rows.Job("flip", "tt", VOC, 0, periods, settle), folder)
    text = deck.read_text()
    [line] = re.findall(r"(?m)^\.param guard\s*=.*$", text)
    deck.write_text(text.replace(line, f".param guard = {guard}"))
    return standin.simulate(deck, CASES / stub, "tt", runs=folder).figures


# P rises every 30 us from 3.005 ms. With the windows form the tally counts
# from 1.25 ms, so its eighth edge comes at 3.215 ms, inside the window of
# 2.5 ms, and the run ends where that window closes, at 3.75 ms, with the
# 25 rises from 3.005 ms to 3.725 ms counted.
@pytest.mark.sim
def test_guard_ends_a_run_that_fires_without_end(tmp_path):
    figures = _guarded(tmp_path, "flip_stub_refire.spice", 8)
    assert figures["pulse_guarded"] == 1
    assert figures["run_end_ms"] == pytest.approx(3.75, abs=0.005)
    assert figures["pulses_least"] == figures["pulses_most"] == 25


# Counted from period 1 the tally opens at 3.75 ms, its eighth edge comes
# at 3.965 ms, in the window of 5 ms, and the run ends at 6.25 ms with the
# 84 rises from 3.755 ms to 6.245 ms in that window.
@pytest.mark.sim
def test_guard_finishes_the_window_it_stops_in(tmp_path):
    figures = _guarded(tmp_path, "flip_stub_refire.spice", 8, periods=3, settle=1.0)
    assert figures["pulse_guarded"] == 1
    assert figures["run_end_ms"] == pytest.approx(6.25, abs=0.005)
    assert figures["pulses_least"] == figures["pulses_most"] == 84


# The stub of known pulses has four rises after 3.75 ms, at 5.5, 6.0, 10.5
# and 13.0 ms: a guard of 5 never stops it, and one of 4 stops it at the
# fourth, which then runs on to the close of its window at 13.75 ms.
@pytest.mark.sim
@pytest.mark.parametrize("guard, guarded, end_ms", [(5, 0, 15.0), (4, 1, 13.75)])
def test_guard_just_either_side_of_the_edge_count(tmp_path, guard, guarded, end_ms):
    figures = _guarded(tmp_path, "flip_stub.spice", guard, periods=3, settle=1.0)
    assert figures["pulse_guarded"] == guarded
    assert figures["run_end_ms"] == pytest.approx(end_ms, abs=0.005)
