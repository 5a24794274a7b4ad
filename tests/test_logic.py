# ------------------------------------------------------------------------------
# test_logic.py   logic bench parsers, reference search and reset test
# ------------------------------------------------------------------------------

import random
import sys
from pathlib import Path

import pytest

from zansar import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import sar_reference  # noqa: E402

LSB = 1.8 / 1024

# ------------------------------------------------------------------------------
# Results file of the cocotb bench
# ------------------------------------------------------------------------------

# The case holds a pass, failures of 2 and 72 checks, an error, a time-out and
# a second pass; start_in_cycle_15_and_held and reset_and_idle_in_hold are
# missing.
def test_failed_checks_of_a_known_file():
    assert logic.failed_checks(CASES / "logic_results.xml") == 0 + 2 + 1 + 1 + 72 + 1 + 0 + 1


def test_failed_checks_of_chosen_tests():
    path = CASES / "logic_results.xml"
    assert logic.failed_checks(path, ("dc_codes_fast", "reset_during_conversion")) == 0
    assert logic.failed_checks(path, ("mode_latched_at_start",)) == 72
    assert logic.failed_checks(path, ("dc_codes_quiet", "no_such_test")) == 3


def test_failure_without_a_count_is_one(tmp_path):
    text = (CASES / "logic_results.xml").read_text()
    path = tmp_path / "results.xml"
    path.write_text(text.replace('message="72 failed checks"', 'message="0 failed checks"'))
    assert logic.failed_checks(path, ("mode_latched_at_start",)) == 1
    path.write_text(text.replace('message="72 failed checks"', 'message="assert 72 failed checks"'))
    assert logic.failed_checks(path, ("mode_latched_at_start",)) == 1


def test_skipped_test_is_a_failure(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="dc_codes_fast"><skipped /></testcase>'
                    '<testcase name="dc_codes_quiet" /></testsuite></testsuites>')
    assert logic.failed_checks(path, ("dc_codes_fast", "dc_codes_quiet")) == 1


def test_garbled_or_missing_results_fail(tmp_path):
    text = (CASES / "logic_results.xml").read_text()
    path = tmp_path / "results.xml"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(logic.LogicError):
        logic.failed_checks(path)
    with pytest.raises(logic.LogicError):
        logic.failed_checks(tmp_path / "absent.xml")
    path.write_text("<report><testcase name='dc_codes_fast' /></report>")
    with pytest.raises(logic.LogicError):
        logic.failed_checks(path)
    path.write_text("<testsuites><testsuite /></testsuites>")
    with pytest.raises(logic.LogicError):
        logic.failed_checks(path)


# ------------------------------------------------------------------------------
# Reset test log
# ------------------------------------------------------------------------------

def test_unknown_outputs_of_known_logs():
    assert logic.unknown_outputs("checks = 98\nunknown_outputs = 0\nPASS\n") == 0
    assert logic.unknown_outputs("   796.88 ns after release: 1 unknown\nchecks = 98\n"
                                 "unknown_outputs = 21\nFAIL\n") == 21


@pytest.mark.parametrize("log", [
    "",
    "checks = 98\nPASS\n",
    "unknown_outputs = 0\n",
    "unknown_outputs = 3\nPASS\n",
    "unknown_outputs = 0\nFAIL\n",
    "unknown_outputs = 0\nunknown_outputs = 2\nFAIL\n",
    "unknown_outputs = x\nPASS\n",
])
def test_unknown_outputs_of_garbled_logs(log):
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(log)


# ------------------------------------------------------------------------------
# Reference search
# ------------------------------------------------------------------------------

def test_reference_codes():
    assert sar_reference.sar_code((700.5 - 512) * LSB) == 700
    assert sar_reference.sar_code((300.5 - 512) * LSB) == 300
    assert sar_reference.sar_code(0.1 * LSB) == 512
    assert sar_reference.sar_code(-0.1 * LSB) == 511
    assert sar_reference.sar_code(-0.95) == 0
    assert sar_reference.sar_code(1.2) == 1023


def test_reference_against_the_ideal_formula():
    chooser = random.Random(5)
    for _ in range(2000):
        differential = chooser.uniform(-1.0, 1.0)
        if abs(differential / LSB - round(differential / LSB)) < 1e-6:
            continue
        ideal = min(max(int((differential + 0.9) // LSB), 0), 1023)
        assert sar_reference.sar_code(differential) == ideal


def test_reference_controls():
    rest = sar_reference.CONTROLS_AT_REST
    assert rest == 0b01010101010101010
    assert sar_reference.controls(800, 4) == (rest, rest)
    # D9 high: P half A of bit 8 to VSS, N half B to VREF
    assert sar_reference.controls(800, 5) == (rest | 1 << 16, rest & ~(1 << 15))
    assert sar_reference.controls(100, 5) == (rest & ~(1 << 15), rest | 1 << 16)
    # DAC bit 0 takes D1 and switches on the higher side only; D0 switches nothing
    positive, negative = sar_reference.controls(2, 13)
    assert positive & 1 == 1 and negative & 1 == 0
    positive, negative = sar_reference.controls(1, 13)
    assert positive & 1 == 0 and negative & 1 == 1
    assert sar_reference.controls(1, 14) == (rest, rest)


def test_reference_schedule():
    controller = sar_reference.Controller()
    for _ in range(2):
        controller.edge(1, 0, 1, 0.0)
        assert controller.cycle is None
    controller.edge(1, 1, 1, 0.0)
    assert controller.cycle == 0 and controller.fast == 0
    for _ in range(3):
        controller.edge(1, 0, 1, 0.0)
    controller.edge(0, 0, 1, (600.5 - 512) * LSB)
    assert controller.cycle == 4 and controller.fast == 0
    for _ in range(10):
        controller.edge(0, 0, 1, 0.0)
    assert controller.cycle == 14 and controller.ready == 1 and controller.code == 600
    controller.edge(1, 0, 1, 0.0)
    controller.edge(1, 0, 1, 0.0)
    assert controller.cycle == 0 and controller.fast == 1 and controller.ready == 0
    controller.edge(0, 0, 0, 0.0)
    assert controller.cycle is None and controller.code == 0 and controller.fast == 1


def test_reference_sample_and_zero():
    controller = sar_reference.Controller()

    def switches():
        expected = [controller.expected(clock_low) for clock_low in (False, True)]
        assert expected[0]["SAMPLE"] == expected[1]["SAMPLE"]
        assert expected[0]["ZERO"] == expected[1]["ZERO"]
        return expected[0]["SAMPLE"], expected[0]["ZERO"]

    # reset, synchroniser and idle hold
    assert switches() == (0, 1)
    for _ in range(4):
        controller.edge(0, 0, 1, 0.0)
        assert switches() == (0, 1)

    # a conversion, then the next at once from cycle 15
    seen = []
    controller.edge(1, 0, 1, 0.0)
    for _ in range(16):
        seen.append(switches())
        controller.edge(int(controller.cycle == 15), 0, 1, 0.0)
    assert seen == [(1, 0)] * 4 + [(0, 0)] * 10 + [(0, 1)] * 2
    assert controller.cycle == 0 and switches() == (1, 0)

    # reset in a sampling cycle
    controller.edge(0, 0, 0, 0.0)
    assert switches() == (0, 1)


# ------------------------------------------------------------------------------
# Reset test in Icarus
# ------------------------------------------------------------------------------

def test_reset_test_counts_an_unreset_register(tmp_path):
    source = (ROOT / "rtl/sar_logic.sv").read_text()
    assert logic.unknown_outputs(logic.run_reset(tmp_path, "rtl", [ROOT / "rtl/sar_logic.sv"])) == 0
    unreset = tmp_path / "sar_logic.sv"
    unreset.write_text(source.replace("            FAST  <= 1'b1;\n", "", 1))
    assert unreset.read_text() != source
    assert logic.unknown_outputs(logic.run_reset(tmp_path, "unreset", [unreset])) > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_reset(tmp_path, "gates", [tmp_path / "sar_logic.v"])


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2


def test_main_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main(["--dir", str(tmp_path)]) == 1
