# ------------------------------------------------------------------------------
# simlog.py   signoff sim runs and the figures they print
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)(?:,|$)")


def run(arguments, log):
    """Run `signoff sim` with these arguments in the project and keep its output in log."""
    done = subprocess.run(["signoff", "sim", *arguments], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout)
    return done.stdout


def figures(text):
    """{name: value} of the 'name=value, ...' list that a bench line prints."""
    return {name: float(value) for name, value in FIGURE.findall(text)}
