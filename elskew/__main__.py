# Entry point for python -m elskew

import sys

from .cli import main

sys.exit(main())
