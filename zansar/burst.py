# ------------------------------------------------------------------------------
# burst.py   figures of the back-to-back converter deck
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from . import report

CONVERSIONS = 8


def figures(values):
    """Fit of the back-to-back conversions in the deck's table."""
    pairs = report.conversions(Path(values["DIR"]) / "conversions.txt", values["VDD"])
    if len(pairs) != CONVERSIONS:
        raise ValueError(f"{len(pairs)} conversions were read, not {CONVERSIONS}")
    return report.fit_figures(pairs)


def main():
    return report.command("zansar.burst", ("DIR", "VDD"), figures)


if __name__ == "__main__":
    sys.exit(main())
