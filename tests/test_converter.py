# ------------------------------------------------------------------------------
# test_converter.py   converter bench driver with a stand-in simulator
# ------------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from zansar import converter

VDD = 1.8

# Stand-in for ngspice: writes one conversion of the deck's input with an
# ideal code, ten strobes with the top plates 0.5 mV apart before the last and
# 20 mV apart after it, and the power measures. A deck holding 'vnext=0.81'
# gets a code STEP too high, to give the fit a known miss.
STAND_IN = """#!{python}
import re, sys
import numpy as np
text = open(sys.argv[2]).read()
vnext = float(re.search(r"vnext=(\\S+)", text)[1])
code = int(np.floor(vnext / 1.8 * 1024)) + 512 + {step} * (abs(vnext - 0.81) < 1e-9)
time = np.linspace(0, 1.3e-6, 1301)
columns = [np.where(time >= 1.15e-6, 1.8, 0.0), np.where(time < 0.53e-6, 1.8, 0.0),
           np.full(time.size, 0.9 + vnext / 2), np.full(time.size, 0.9 - vnext / 2)]
bits = [1.8 * ((code >> bit) & 1) * (time >= 1.15e-6) for bit in range(9, -1, -1)]
strobe = np.zeros(time.size)
for start in 0.56e-6 + 0.05e-6 * np.arange(10):
    strobe[(time >= start) & (time < start + 0.02e-6)] = 1.8
columns += [strobe, np.where(time < 1.01e-6, 0.9005, 0.92), np.full(time.size, 0.9)]
names = ("time " + " ".join(f"v(d{{bit}})" for bit in range(9, -1, -1))
         + " v(ready) v(xdut.sample) v(inp) v(inn) v(xdut.strobe) v(xdut.topp) v(xdut.topn)")
np.savetxt("conversion.txt", np.column_stack([time, *bits, *columns]), header=names, comments="")
print("power_uw = {power}")
print("ref_uw = 2.5")
{tail}
"""


def stand_in(tmp_path, step=0, power="40.0", tail=""):
    path = tmp_path / "ngspice"
    path.write_text(STAND_IN.format(python=sys.executable, step=step, power=power, tail=tail))
    path.chmod(0o755)
    return str(path)


def test_deck_steps_from_the_previous_input():
    text = converter.deck("fast", 0, "/h.spice", "/n.spice")
    assert "vprev=-0.347 vnext=-0.116" in text
    assert "period=6.25e-08 mode=0" in text
    assert ".include \"/h.spice\"" in text and ".include \"/n.spice\"" in text
    quiet = converter.deck("quiet", 3, "/h.spice", "/n.spice")
    assert "vprev=-0.579 vnext=0.347" in quiet
    assert "period=2.5e-07 mode=1" in quiet


def test_ideal_run(tmp_path):
    lines = dict(converter.run("fast", tmp_path, "/h", "/n", VDD, jobs=2, ngspice=stand_in(tmp_path)))
    assert lines["conversions"] == 8
    assert lines["code2"] == 972
    assert lines["fit_lsb"] < 1
    assert lines["power_uw"] == pytest.approx(40)
    assert lines["ref_uw"] == pytest.approx(2.5)
    assert [lines[f"residue{index}_mv"] for index in range(1, 9)] == pytest.approx([0.5] * 8, abs=1e-6)


def test_known_miss_is_reported(tmp_path):
    lines = dict(converter.run("fast", tmp_path, "/h", "/n", VDD, jobs=2, ngspice=stand_in(tmp_path, step=8)))
    assert lines["code2"] == 980
    # the line leans a little towards the miss, which leaves about 4.5 LSB of the 8
    assert 4 < lines["fit_lsb"] < 5.2


def test_failed_measure_fails(tmp_path):
    with pytest.raises(RuntimeError):
        converter.run("fast", tmp_path, "/h", "/n", VDD, jobs=2, ngspice=stand_in(tmp_path, power="failed"))


def test_simulator_error_fails(tmp_path):
    with pytest.raises(RuntimeError):
        converter.run("fast", tmp_path, "/h", "/n", VDD, jobs=2, ngspice=stand_in(tmp_path, tail="print('Error: no such vector')"))


def test_simulator_exit_code_fails(tmp_path):
    with pytest.raises(RuntimeError):
        converter.run("fast", tmp_path, "/h", "/n", VDD, jobs=2, ngspice=stand_in(tmp_path, tail="sys.exit(1)"))


def test_missing_measure_fails():
    with pytest.raises(ValueError):
        converter.measures("power_uw = 12.0\n")


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert converter.main(["fast"]) == 2


def test_main_passes_the_environment_and_prints_the_figures(monkeypatch, capsys, tmp_path):
    seen = []

    def stand_in_run(mode, folder, header, netlist, vdd, jobs):
        seen.append((mode, folder, header, netlist, vdd, jobs))
        return [("fit_lsb", 0.5)]

    monkeypatch.setattr(converter, "run", stand_in_run)
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "/h"), ("NETLIST", "/n"), ("VDD", "1.62")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert converter.main(["quiet", "--jobs", "3"]) == 0
    assert seen == [("quiet", tmp_path, "/h", "/n", 1.62, 3)]
    assert capsys.readouterr().out == "fit_lsb = 0.5\n"


def test_main_fails_on_a_garbled_supply(monkeypatch, tmp_path):
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "/h"), ("NETLIST", "/n"), ("VDD", "high")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert converter.main(["fast"]) == 2


def test_main_fails_when_a_run_fails(monkeypatch, tmp_path):
    def failing_run(*args):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(converter, "run", failing_run)
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "/h"), ("NETLIST", "/n"), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert converter.main(["fast"]) == 1
