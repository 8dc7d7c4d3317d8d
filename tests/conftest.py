# =============================================================================
# conftest.py : shared build of the signed-off cells
# =============================================================================

import pytest

from inshape import cells


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every signed-off cell built once into a folder of its own."""
    out = tmp_path_factory.mktemp("built")
    cells.build_all(str(out))
    return out
