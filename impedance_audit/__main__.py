"""Entry point for python -m impedance_audit."""

import sys

from .cli import main

sys.exit(main())
