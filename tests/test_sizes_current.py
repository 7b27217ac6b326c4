# ---------------------------------------------------------------------------
# test_sizes_current.py  Committed sizes against a fresh sizing run
# ---------------------------------------------------------------------------

from lectern_flip import render


def test_params_are_the_tools_output(tmp_path, sized):
    fresh = tmp_path / "params.tcl"
    render.write_params(sized, fresh)
    assert render.read_params(render.PARAMS) == render.read_params(fresh)
    assert render.PARAMS.read_text() == fresh.read_text()
