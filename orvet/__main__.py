"""``python -m orvet``: the same as the ``orvet`` command."""

import sys

from orvet.cli import main

sys.exit(main())
