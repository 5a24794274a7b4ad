# ------------------------------------------------------------------------------
# logic.py   logic bench: cocotb around the model, reset test
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

TESTS = ("dc_codes_fast", "dc_codes_quiet", "start_during_conversion", "start_in_cycle_15_and_held",
         "mode_latched_at_start", "beyond_full_scale", "reset_during_conversion", "reset_and_idle_in_hold")
MODEL_SOURCES = ("rtl/sar_logic.sv", "rtl/zansar_model.sv")
ROUTED = "build/flow/sar_logic.v"

FAILED_CHECKS = re.compile(r"(\d+) failed checks")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)
VERDICT = re.compile(r"^(PASS|FAIL)$", re.M)


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------

def failed_checks(path, tests=TESTS):
    """Failed checks in a cocotb results file. A test that failed without a
    count, errored, was skipped or is missing counts as one."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"no readable results file {path}: {error}") from None
    if root.tag != "testsuites":
        raise LogicError(f"{path} is not a cocotb results file")

    cases = {case.get("name"): case for case in root.iter("testcase")}
    if not cases.keys() & set(tests):
        raise LogicError(f"{path} holds none of the bench's tests")
    failures = 0
    for name in tests:
        case = cases.get(name)
        if case is None:
            failures += 1
            continue
        failure = case.find("failure")
        if failure is not None:
            match = FAILED_CHECKS.fullmatch(failure.get("message", ""))
            failures += int(match[1]) if match and int(match[1]) > 0 else 1
        elif case.find("error") is not None or case.find("skipped") is not None:
            failures += 1
    return failures


def unknown_outputs(log):
    """Unknown output count printed by one run of the reset test."""
    counts = UNKNOWN.findall(log)
    verdicts = VERDICT.findall(log)
    if len(counts) != 1 or len(verdicts) != 1:
        raise LogicError("the reset test printed no single count and verdict")
    count = int(counts[0])
    if (count == 0) != (verdicts[0] == "PASS"):
        raise LogicError(f"the reset test printed {count} unknown outputs with {verdicts[0]}")
    return count


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_cocotb(folder):
    """Build and run the cocotb bench on the model; the results file's path."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb"
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner.build(sources=[ROOT / source for source in MODEL_SOURCES], hdl_toplevel="zansar_model",
                 build_dir=build, timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "cocotb_build.log")

    # the bench imports the reference beside it
    if str(ROOT / "tb") not in sys.path:
        sys.path.insert(0, str(ROOT / "tb"))
    runner.test(test_module="test_sar_logic", hdl_toplevel="zansar_model", testcase=list(TESTS),
                seed=1, build_dir=build, test_dir=build, results_xml=str(results),
                log_file=folder / "cocotb.log")
    return results


def run_reset(folder, name, sources, defines=()):
    """Compile and run the reset test on one view of sar_logic; its log."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} is missing")
    image = folder / f"reset_{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(ROOT / "tb/reset_tb.sv"),
                               *map(str, sources)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"reset_{name}_build.log").write_text(compiled.stdout)
    if compiled.returncode != 0:
        raise LogicError(f"the reset test on the {name} does not compile; see reset_{name}_build.log")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"reset_{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"the reset test on the {name} failed to run; see reset_{name}.log")
    return done.stdout


def run(folder, netlist):
    """Both benches in folder; the figures as (name, value)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)

    failures = failed_checks(run_cocotb(folder))
    rtl = unknown_outputs(run_reset(folder, "rtl", [ROOT / "rtl/sar_logic.sv"]))
    gates = unknown_outputs(run_reset(folder, "gates",
                                      [netlist, HD_VERILOG / "primitives.v", HD_VERILOG / "sky130_fd_sc_hd.v"],
                                      ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]))
    return [("failures", failures), ("unknown_outputs_rtl", rtl), ("unknown_outputs_gates", gates),
            ("unknown_outputs", rtl + gates)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zansar.logic",
                                     description="cocotb bench of sar_logic around the model, and the reset test.")
    parser.add_argument("--dir", type=Path, help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--netlist", type=Path, default=ROOT / ROUTED, help="gate netlist for the reset test")
    args = parser.parse_args(argv)

    folder = args.dir or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        print("zansar.logic: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = run(folder.resolve(), args.netlist.resolve())
    except (LogicError, OSError, RuntimeError, SystemExit) as error:
        print(f"zansar.logic: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
