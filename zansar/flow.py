# ------------------------------------------------------------------------------
# flow.py   flow bench: routed controller slack and violations
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/sky130hd/sar_logic/base"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
SCRIPT = ROOT / "flow/report.tcl"

# slow corner with the kit's maximum RC rules, fast with the minimum
RC = {"slow": "max", "fast": "min"}
TIMING = ("unannotated", "setup_ns", "hold_ns")
ROUTING = ("drc_count", "antenna_count", "unrouted_count")

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------

def corner_libraries(text, library_folder):
    """{corner: Liberty path} from the SLOW_ and FAST_LIB_FILES lines of config.mk."""
    found = {}
    for corner in RC:
        lines = re.findall(rf"^export {corner.upper()}_LIB_FILES\s*=\s*(.*)$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"config.mk sets {corner.upper()}_LIB_FILES {len(lines)} times")
        match = re.fullmatch(r"\$\(HD_LIB\)/(sky130_fd_sc_hd__\w+\.lib)", lines[0].strip())
        if not match:
            raise FlowError(f"cannot read {corner.upper()}_LIB_FILES = {lines[0].strip()}")
        found[corner] = Path(library_folder) / match[1]
    return found


def figures(text, names):
    """{name: value} of the 'name = number' lines of one report.tcl run, each printed once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FlowError(f"{name} is printed twice")
        if not NUMBER.fullmatch(value):
            raise FlowError(f"{name} = {value} is not a number")
        found[name] = float(value)
    if missing := [name for name in names if name not in found]:
        raise FlowError(f"no figure {', '.join(missing)}")
    return found


def corner_figures(corner, values):
    """Slack of one corner, refused where a net is unannotated or no path is timed."""
    if values["unannotated"] != 0:
        raise FlowError(f"{corner}: {values['unannotated']:g} routed nets have no parasitics")
    for name in ("setup_ns", "hold_ns"):
        if abs(values[name]) > 1e3:
            raise FlowError(f"{corner}: {name} = {values[name]:g}, so no path was timed")
    return {f"setup_{corner}_ns": values["setup_ns"], f"hold_{corner}_ns": values["hold_ns"]}


def routing_figures(values):
    counts = {name: int(values[name]) for name in ROUTING}
    if any(count < 0 or count != values[name] for name, count in zip(ROUTING, counts.values())):
        raise FlowError(f"routing counts are not whole numbers: {values}")
    return {**counts, "violations": sum(counts.values())}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def openroad(name, folder, settings):
    """One report.tcl run; its output is kept in folder/NAME.log."""
    environment = {**os.environ, **{key: str(value) for key, value in settings.items()}}
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SCRIPT)], cwd=folder,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"openroad {name} run failed, see {folder / f'{name}.log'}")
    return done.stdout


def run(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    rules = pdk / "libs.tech/openlane"
    odb = RESULTS / "6_final.odb"
    for path in (odb, SDC, CONFIG, SCRIPT):
        if not path.is_file():
            raise FlowError(f"no file {path}; run `make flow` first")
    libraries = corner_libraries(CONFIG.read_text(), pdk / "libs.ref/sky130_fd_sc_hd/lib")

    folder.mkdir(parents=True, exist_ok=True)
    common = {"FLOW_ODB": odb, "FLOW_SDC": SDC, "FLOW_WORK": folder}
    result = {}
    for corner, library in libraries.items():
        settings = {**common, "FLOW_LIBERTY": library,
                    "FLOW_RULES": rules / f"rules.openrcx.sky130A.{RC[corner]}.calibre"}
        result |= corner_figures(corner, figures(openroad(corner, folder, settings), TIMING))
    settings = {**common, "FLOW_RULES": rules / "rules.openrcx.sky130A.nom.calibre"}
    result |= routing_figures(figures(openroad("routing", folder, settings), ROUTING))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/bench")).resolve()
    try:
        result = run(folder)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
