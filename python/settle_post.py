"""Worse settling error of the two step signs."""

import sys

from runlog import main_worst

GROUPS = {"error_pct": (["error_rise_pct", "error_fall_pct"], max)}

if __name__ == "__main__":
    sys.exit(main_worst(GROUPS))
