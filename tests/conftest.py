# =============================================================================
# conftest.py : shared build of the signed-off cells
# =============================================================================

import pytest

from inshape import build
from inshape.primitives import cells


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every signed-off cell built once into a folder of its own."""
    out = tmp_path_factory.mktemp("built")
    build.build_all(str(out))
    return out
