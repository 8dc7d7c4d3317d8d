# =============================================================================
# __main__.py : python -m inshape.sizing runs the design search
# =============================================================================

import sys

from inshape.sizing import search

sys.exit(search.main())
