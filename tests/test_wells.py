# ---------------------------------------------------------------------------
# test_wells.py  Well-tie check on drawn cases and the built cells
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from lectern_flip import wells

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------------------
# Drawn cases
# ---------------------------------------------------------------------------

def contact(cell, layout, box, label=None):
    """A tap-to-metal1 stack over box (um), labelled on metal1."""
    for name in ("licon", "li", "mcon", "met1"):
        cell.shapes(layout.layer(*wells.DRAWN[name])).insert(box)
    if label:
        cell.shapes(layout.layer(*wells.LABELS["met1"])).insert(db.DText(label, db.DTrans(box.center().x, box.center().y)))


def tap(cell, layout, box, implant):
    cell.shapes(layout.layer(*wells.DRAWN["tap"])).insert(box)
    cell.shapes(layout.layer(*wells.DRAWN[implant])).insert(box)


def isolated_well(path, well_net="A", pwell_net="A", ntap=True, joined=False):
    """One 20 um deep n-well with its nwell ring, an n+ tap and a p+ tap inside."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*wells.DRAWN["dnwell"])).insert(db.DBox(0, 0, 20, 20))
    nwell = layout.layer(*wells.DRAWN["nwell"])
    for box in (db.DBox(-0.4, -0.4, 20.4, 1.6), db.DBox(-0.4, 18.4, 20.4, 20.4),
                db.DBox(-0.4, -0.4, 1.6, 20.4), db.DBox(18.4, -0.4, 20.4, 20.4)):
        cell.shapes(nwell).insert(box)

    ntap_box = db.DBox(0.2, 5, 1.0, 15)
    ptap_box = db.DBox(8, 5, 9, 15)
    if ntap:
        tap(cell, layout, ntap_box, "nsdm")
        contact(cell, layout, ntap_box, None if joined else well_net)
    tap(cell, layout, ptap_box, "psdm")
    contact(cell, layout, ptap_box, pwell_net)
    if joined:
        cell.shapes(layout.layer(*wells.DRAWN["met1"])).insert(db.DBox(0.2, 9, 9, 11))
    layout.write(str(path))
    return path


def test_anode_tied_well(tmp_path):
    gds = isolated_well(tmp_path / "case.gds", joined=True)
    assert wells.ties(gds, "case") == [("A", "A")]
    assert wells.problems(wells.ties(gds, "case"), [("A", "A")]) == []


def test_well_on_vrect_fails(tmp_path):
    gds = isolated_well(tmp_path / "case.gds", well_net="VRECT")
    found = wells.ties(gds, "case")
    assert found == [("VRECT", "A")]
    assert len(wells.problems(found, [("A", "A")])) == 2


def test_untapped_well_fails(tmp_path):
    gds = isolated_well(tmp_path / "case.gds", ntap=False)
    found = wells.ties(gds, "case")
    assert found == [(wells.UNNAMED, "A")]
    assert wells.problems(found, [("A", "A")])


def test_problems_in_both_orders():
    one, two = ("VP", "VP"), ("VN", "VN")
    assert wells.problems([one, two], [two, one]) == []
    assert wells.problems([one], [one, two]) == ["deep n-well on VN with its p-well on VN is not drawn"]
    assert wells.problems([one, two], [one]) == ["deep n-well on VN with its p-well on VN is not in the rules"]
    assert wells.problems([], []) == []


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(wells.WellError, match="no layout"):
        wells.ties(tmp_path / "bridge.gds", "bridge")


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "bridge.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    with pytest.raises(wells.WellError, match="does not read"):
        wells.ties(gds, "bridge")


def test_missing_cell_fails(tmp_path):
    gds = isolated_well(tmp_path / "case.gds")
    with pytest.raises(wells.WellError, match="no cell"):
        wells.ties(gds, "bridge")


@pytest.mark.parametrize("text, match", [
    ("bridge = [[\"VP\"]]\n", "pairs"),
    ("bridge = \"VP\"\n", "pairs"),
    ("bridge = [[\"VP\", \"\"]]\n", "pairs"),
    ("bridge = [[\n", "does not parse"),
    ("", "names no cell"),
])
def test_garbled_rules_fail(tmp_path, text, match):
    path = tmp_path / "wells.toml"
    path.write_text(text)
    with pytest.raises(wells.WellError, match=match):
        wells.rules(path)


def test_missing_rules_fail(tmp_path):
    with pytest.raises(wells.WellError, match="no well rules"):
        wells.rules(tmp_path / "wells.toml")


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, expected", sorted(wells.rules().items()))
def test_built_cell_ties(cell, expected):
    found = wells.ties(ROOT / "build" / "gds" / f"{cell}.gds", cell)
    assert wells.problems(found, expected) == []
