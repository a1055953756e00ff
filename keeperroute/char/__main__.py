"""Entry point: ``python -m keeperroute.char`` (see cli.py)."""
import sys

from .cli import main

sys.exit(main())
