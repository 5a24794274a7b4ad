# ------------------------------------------------------------------------------
# switch_sfdr.py   SFDR of the held top-plate levels
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from . import spectrum

SAMPLES = 64
CYCLES = 31
FULL_SCALE = 0.9

# A held difference can never leave the supply, so a larger value is garbage,
# such as the deck's placeholder for a failed measure.
LIMIT = 1.8

LINE = re.compile(r"^held_level\s+(\S+)\s+(\S+)\s*$", re.M)


class LevelsError(Exception):
    pass


def read_levels(text, count=SAMPLES):
    """The held levels printed as 'held_level INDEX VOLTS', in index order;
    a missing, repeated, extra or garbled level raises."""
    levels = {}
    for index_text, value_text in LINE.findall(text):
        try:
            index = int(index_text)
            value = float(value_text)
        except ValueError:
            raise LevelsError(f"garbled level: {index_text} {value_text}") from None
        if not 0 <= index < count:
            raise LevelsError(f"level {index} is outside 0 to {count - 1}")
        if index in levels:
            raise LevelsError(f"level {index} is printed twice")
        if not math.isfinite(value) or abs(value) > LIMIT:
            raise LevelsError(f"level {index} is {value_text}, not a held voltage")
        levels[index] = value
    missing = [index for index in range(count) if index not in levels]
    if missing:
        raise LevelsError(f"{len(missing)} of {count} levels are missing, the first is {missing[0]}")
    return [levels[index] for index in range(count)]


def figures(text):
    try:
        analysis = spectrum.analyse_levels(read_levels(text), CYCLES, FULL_SCALE)
    except spectrum.SpectrumError as error:
        raise LevelsError(str(error)) from None
    return [("sfdr_db", analysis.sfdr_db), ("sndr_db", analysis.sndr_db),
            ("spur_bin", analysis.spur_bin), ("signal_dbfs", analysis.signal_dbfs)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("zansar.switch_sfdr: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        text = (Path(folder) / "run.log").read_text()
        lines = figures(text)
    except (OSError, LevelsError) as error:
        print(f"zansar.switch_sfdr: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
