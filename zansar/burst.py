# ------------------------------------------------------------------------------
# burst.py   figures of the back-to-back converter deck
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import report

CONVERSIONS = 8


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"zansar.burst: the sign-off environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        pairs = report.conversions(folder / "conversions.txt", vdd)
        if len(pairs) != CONVERSIONS:
            raise ValueError(f"{len(pairs)} conversions were read, not {CONVERSIONS}")
        lines = report.fit_figures(pairs)
    except (OSError, ValueError) as error:
        print(f"zansar.burst: {error}", file=sys.stderr)
        return 1
    report.print_figures(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
