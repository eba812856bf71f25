"""`python3 -m rfmeas`: see rfmeas.cli."""

import sys

from rfmeas.cli import main

sys.exit(main())
