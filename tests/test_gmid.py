# ---------------------------------------------------------------------------
# test_gmid.py  gm/ID tables against a direct operating point
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from lectern_flip import gmid, kit, standin

DEVICE  = "nfet_g5v0d10v5"
REDUCED = gmid.Settings(lengths=(0.5,), corners=("tt", "ff_hot"))
VGS     = 1.2
VDS     = 1.65
PAIR_W  = 50
SELECT  = kit.ROOT / "build" / "netlist" / "body_select.spice"

OPERATING_POINT = f"""\
* nfet_g5v0d10v5 operating point
{{models}}
vg g 0 {VGS}
vd d 0 {VDS}
xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=50 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
.save i(vd) @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
.op
.end
"""

PAIR = f"""\
* nfet_g5v0d10v5 pair, off with 3.3 V across
{{models}}
.option gmin={gmid.GMIN:g}
vh h 0 3.3
xma h 0 cs 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={PAIR_W} nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xmb 0 0 cs 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={PAIR_W} nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
.save i(vh) v(cs)
.op
.end
"""


# VLOW is left to the selector, as in the power switch
SELECTOR = f"""\
* body_select off with 3.3 V from LX to VN
{{models}}
.option gmin={gmid.GMIN:g}
{{cell}}
xsel lx 0 vlow body_select
vlx lx 0 3.3
.save i(vlx) v(vlow)
.op
.end
"""


def _arrays(lengths=(0.5, 1.0)):
    vgs, vds = np.array([0.0, 0.05, 0.1]), np.array([0.05, 3.3])
    shape = (len(gmid.DEVICES), 1, len(lengths), vgs.size, vds.size)
    arrays = {
        "key": np.array("synthetic"), "devices": np.array(list(gmid.DEVICES)), "corners": np.array(["tt"]),
        "lengths": np.array(lengths), "vgs": vgs, "vds": vds,
        "off_w": np.full(shape[:3], 1e-12), "pair_off_w": np.full(shape[:3], 1e-13),
        "combined_pair_off_w": np.full(shape[:3], 1e-13),
    }
    arrays |= {name: np.full(1, 1e-9) for name in gmid.SELECTED}
    arrays |= {name: np.full(shape, 1e-6) for name in gmid.QUANTITIES}
    arrays |= {name: np.ones(1) for name in gmid.PASSIVES}
    return arrays


# ---------------------------------------------------------------------------
# Table against ngspice
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("gmid")


@pytest.fixture(scope="module")
def tables(cache):
    return gmid.load(settings=REDUCED, tables=cache)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    text = OPERATING_POINT.replace("{models}", "\n".join(kit.model_lines("tt")))
    result = kit.run(text, "nfet_op", runs=tmp_path_factory.mktemp("runs"))
    current = abs(float(result.vector("i(vd)", "op")[0]))
    gm = float(result.vector("@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]", "op")[0])
    return {"gm_id": gm / current, "id_w": current / 50}


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    text = PAIR.replace("{models}", "\n".join(kit.model_lines("ff_hot")))
    result = kit.run(text, "nfet_pair", runs=tmp_path_factory.mktemp("runs"))
    return {"current": abs(float(result.vector("i(vh)", "op")[0])) / PAIR_W,
            "common": float(result.vector("v(cs)", "op")[0])}


@pytest.fixture(scope="module")
def selector(tmp_path_factory):
    text = (SELECTOR.replace("{models}", "\n".join(gmid.library_lines("ff_hot")))
            .replace("{cell}", standin.cell_text(SELECT)))
    result = kit.run(text, "body_select", runs=tmp_path_factory.mktemp("runs"))
    return {"current": abs(float(result.vector("i(vlx)", "op")[0])),
            "low": float(result.vector("v(vlow)", "op")[0])}


@pytest.mark.sim
@pytest.mark.parametrize("quantity", ["gm_id", "id_w"])
def test_table_matches_operating_point(tables, direct, quantity):
    table = tables.lookup(DEVICE, "tt", 0.5, quantity, VGS, VDS)
    assert table == pytest.approx(direct[quantity], rel=0.02)


@pytest.mark.sim
def test_pair_off_current_matches_a_direct_run(tables, pair):
    table = tables.pair_off_current_um(DEVICE, "ff_hot", 0.5, library="ngspice")
    assert table == pytest.approx(pair["current"], rel=0.05)
    assert pair["common"] > 0.01
    assert table < tables.off_current_um(DEVICE, "ff_hot", 0.5) / 2


@pytest.mark.sim
def test_selector_off_current_matches_the_cell(tables, selector):
    assert tables.selector_off_current("ff_hot") == pytest.approx(selector["current"], rel=0.05)
    assert abs(selector["low"]) < 1e-3


@pytest.mark.sim
def test_second_load_reads_the_cache(tables, cache, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("ngspice ran although the tables were cached")

    monkeypatch.setattr(kit, "run_all", refuse)
    again = gmid.load(settings=REDUCED, tables=cache)
    assert again.path == tables.path


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no gm/ID table"):
        gmid.load(tmp_path / "gmid.npz")


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "gmid.npz"
    gmid.write(path, _arrays())
    path.write_bytes(path.read_bytes()[:400])
    with pytest.raises(gmid.GmidError, match="does not read"):
        gmid.load(path)


def test_table_without_a_quantity_fails(tmp_path):
    path = tmp_path / "gmid.npz"
    arrays = _arrays()
    del arrays["gm_id"]
    gmid.write(path, arrays)
    with pytest.raises(gmid.GmidError, match="lacks gm_id"):
        gmid.load(path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        gmid.load(settings=REDUCED, tables=tmp_path)


def test_unknown_library_fails():
    tables = gmid.Tables(_arrays())
    assert tables.pair_off_current_um(DEVICE, "tt", 0.5, library="ngspice") == pytest.approx(1e-13)
    with pytest.raises(gmid.GmidError, match="unknown model library"):
        tables.selector_off_current("tt", library="hspice")


def test_length_outside_the_sweep_fails():
    tables = gmid.Tables(_arrays())
    assert tables.lookup(DEVICE, "tt", 1.0, "gm_id", 0.05, 0.05) == pytest.approx(1e-6)
    with pytest.raises(gmid.GmidError, match="not swept"):
        tables.lookup(DEVICE, "tt", 0.7, "gm_id", 0.05, 0.05)
