# =============================================================================
# conftest.py : shared build of the signed-off cells
# =============================================================================

import pytest

from inshape import build
from inshape.primitives import cells
from inshape.sizing import search


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every signed-off cell built once into a folder of its own."""
    out = tmp_path_factory.mktemp("built")
    build.build_all(str(out))
    return out


@pytest.fixture(scope="module")
def kit():
    """The committed operating-point tables."""
    return search.Kit()


@pytest.fixture(scope="module")
def committed():
    """The committed design point."""
    return search.read_point(search.POINT_FILE)
