# ---------------------------------------------------------------------------
# conftest.py  Fixtures shared by the test files
# ---------------------------------------------------------------------------

import pytest

from lectern_flip import gmid, sizing


# one sizing run
# The tool is deterministic and takes about a minute, so the tests that
# read its whole output share one run.
@pytest.fixture(scope="session")
def sized():
    return sizing.size(gmid.load())
