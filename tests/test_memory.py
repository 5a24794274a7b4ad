# ------------------------------------------------------------------------------
# test_memory.py   power-up and memory figures with a stand-in simulator
# ------------------------------------------------------------------------------

import sys

import pytest

from zansar import capture, memory

VDD = 1.8
PERIOD = 62.5e-9


def test_accepting_edge_is_the_third_after_release():
    assert memory.accepting_edge(PERIOD / 4) == pytest.approx(2.5 * PERIOD)
    assert memory.accepting_edge(100e-9 + PERIOD / 4) == pytest.approx(4.5 * PERIOD)
    # a release just after an edge waits for the next one
    assert memory.accepting_edge(0.6 * PERIOD) == pytest.approx(3.5 * PERIOD)


def test_decks_hold_their_inputs_and_supply():
    power_up = memory.deck("power_up", "/h", "/n")
    assert "vdd    vdd       0 pwl(0 0 1e-07 {vdd})" in power_up
    assert "vinp   inp       0 pwl(0 1.35 " in power_up and " 0.95)" in power_up
    assert "vinn   inn       0 pwl(0 0.45 " in power_up and " 0.85)" in power_up
    steady = memory.deck("steady", "/h", "/n")
    assert "vdd    vdd       0 {vdd}" in steady
    assert "vinp   inp       0 pwl(0 0.95 " in steady and " 1.35)" in steady
    # the gate drive is read at the end of a first sampling cycle, of the
    # first conversion after power-up and of the second from reset
    assert f"at={4.5 * PERIOD + PERIOD - 1e-9:g}" in power_up
    assert f"at={2.5 * PERIOD + 17 * PERIOD - 1e-9:g}" in steady
    assert f".tran 1n {2.5 * PERIOD + 17 * PERIOD:g} 0 5n" in steady


GATES = {"power_up": {"p": 1.70, "n": 1.75}, "steady": {"p": 1.75, "n": 1.75}}


def test_figures_known_answer():
    lines = dict(memory.figures([(0.9, 1023), (0.1, 570)], [(0.1, 569)], GATES))
    assert lines["memory_lsb"] == 1
    assert lines["code_after_full_scale"] == 570 and lines["code_from_reset"] == 569
    assert lines["startup_ratio"] == pytest.approx(1.70 / 1.75)
    assert lines["vgs_first_v"] == pytest.approx(1.70)


def test_worst_side_in_either_order():
    swapped = {"power_up": {"p": 1.75, "n": 1.70}, "steady": {"p": 1.75, "n": 1.75}}
    for gates in (GATES, swapped):
        lines = dict(memory.figures([(0.9, 1023), (0.1, 569)], [(0.1, 571)], gates))
        assert lines["startup_ratio"] == pytest.approx(1.70 / 1.75)
        assert lines["memory_lsb"] == 2


def test_missing_code_fails():
    with pytest.raises(capture.CaptureError, match="not 2"):
        memory.figures([(0.9, 1023)], [(0.1, 569)], GATES)
    with pytest.raises(capture.CaptureError, match="not 1"):
        memory.figures([(0.9, 1023), (0.1, 570)], [], GATES)


def test_dead_settled_gate_fails():
    with pytest.raises(capture.CaptureError):
        memory.figures([(0.9, 1023), (0.1, 570)], [(0.1, 569)],
                       {"power_up": {"p": 1.7, "n": 1.7}, "steady": {"p": 0.0, "n": 1.7}})


# Stand-in for ngspice: two conversions of the deck's inputs with ideal codes
STAND_IN = """#!{python}
import re, sys
import numpy as np
text = open(sys.argv[2]).read()
first, second = (float(word) for word in re.search(r"conversions of (\\S+) V then (\\S+) V", text).groups())
time = np.linspace(0, 2.4e-6, 2401)
columns = []
ready = ((time >= 1.0e-6) & (time < 1.2e-6)) | ((time >= 2.0e-6) & ("power_up" in text))
bits = []
for bit in range(9, -1, -1):
    level = np.where(time < 1.9e-6, (min(1023, int(first / 1.8 * 1024) + 512) >> bit) & 1,
                     (min(1023, int(second / 1.8 * 1024) + 512) >> bit) & 1)
    bits.append(1.8 * level)
sample = 1.8 * (((time > 0.3e-6) & (time < 0.5e-6)) | ((time > 1.3e-6) & (time < 1.5e-6)))
difference = np.where(time < 1.2e-6, first, second)
names = ("time " + " ".join(f"v(d{{bit}})" for bit in range(9, -1, -1))
         + " v(ready) v(xdut.sample) v(inp) v(inn)")
np.savetxt("conversion.txt", np.column_stack([time, *bits, 1.8 * ready, sample, 0.9 + difference / 2,
                                             0.9 - difference / 2]), header=names, comments="")
print("vgs_p = {vgs}")
print("vgs_n = 1.75")
"""


def stand_in(tmp_path, vgs="1.7"):
    path = tmp_path / "ngspice"
    path.write_text(STAND_IN.format(python=sys.executable, vgs=vgs))
    path.chmod(0o755)
    return str(path)


def test_run_with_stand_in(tmp_path):
    lines = dict(memory.run(tmp_path, "/h", "/n", VDD, ngspice=stand_in(tmp_path)))
    assert lines["code_full_scale"] == 1023
    assert lines["code_after_full_scale"] == lines["code_from_reset"] == 568
    assert lines["memory_lsb"] == 0
    assert lines["startup_ratio"] == pytest.approx(1.0)


def test_failed_gate_measure_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        memory.run(tmp_path, "/h", "/n", VDD, ngspice=stand_in(tmp_path, vgs="failed"))
