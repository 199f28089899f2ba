"""`python -m uxio` is the `uxio` command."""
import sys

from uxio.cli import main

sys.exit(main())
