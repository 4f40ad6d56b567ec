"""python3 -m sizer: see sizer/cli.py."""

import sys

from .cli import main

sys.exit(main())
