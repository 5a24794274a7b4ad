# ------------------------------------------------------------------------------
# simlog.py   signoff sim runs and the figures they print
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# a figure printed as one number; one printed as a range (a..b) of a
# multi-valued measure is left out
FIGURE = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,|$)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|^\w+\s*=\s*failed",
                            re.I | re.M)


def spec_rows(config):
    """Every [[spec]] row of a signoff configuration and of the files it
    includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    found = []
    for path in [included] if isinstance(included, str) else included:
        found += spec_rows(ROOT / path)
    return found + data.get("spec", [])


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


def logged(text, names, error=ValueError, source="the log"):
    """{name: value} of the 'name = value' lines of an ngspice or bench log, the
    last line of each name counting; a missing, garbled or infinite value raises
    `error`. Only the first word after '=' is read, as .meas adds more."""
    found = {}
    for name in names:
        matches = re.findall(rf"^[ \t]*{name}[ \t]*=[ \t]*(\S+)", text, re.M)
        if not matches:
            raise error(f"{source} gives no value for {name}")
        number = NUMBER.fullmatch(matches[-1])
        if not number or not math.isfinite(float(number[0])):
            raise error(f"{source} gives {name} = {matches[-1]}, not a number")
        found[name] = float(number[0])
    return found


def run_deck(folder, text, stem, ngspice="ngspice", error=RuntimeError):
    """Run one deck with ngspice in batch mode in its own folder and return its
    log; any ngspice error raises `error`."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", f"{stem}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{stem}.log").write_text(done.stdout)
    if done.returncode != 0 or NGSPICE_ERRORS.search(done.stdout):
        raise error(f"ngspice failed in {folder}; see {stem}.log")
    return done.stdout
