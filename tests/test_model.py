# ------------------------------------------------------------------------------
# test_model.py   model parameters, netlist reader and Icarus runs
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from zansar import model, spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL = [1, 1, 1, 2, 2, 4, 4, 8, 8, 16, 16, 32, 32, 64, 64, 128, 128]


def nominal_dac():
    return model.DacUnits(list(NOMINAL), list(NOMINAL), 1, 1, 2.0, 2.0)


def ideal(volts):
    return min(1023, max(0, math.floor(512 + volts / (1.8 / 1024))))


# ------------------------------------------------------------------------------
# DAC netlist
# ------------------------------------------------------------------------------

def small_dac_text():
    return (CASES / "dac_small.spice").read_text()


def test_unit_counts_of_a_small_dac():
    dac = model.dac_units(small_dac_text())
    side_p = [1] * 17
    side_p[16] = side_p[15] = 3
    side_n = [1] * 17
    side_n[14] = 2
    side_n[3] = 0
    assert dac.p == side_p
    assert dac.n == side_n
    assert (dac.termination_p, dac.termination_n) == (1, 2)
    assert (dac.width, dac.length) == (2, 2)
    assert (dac.total("p"), dac.total("n")) == (22, 19)


def test_unit_counts_of_the_project_dac():
    dac = model.dac_units((ROOT / "cells" / "dac.spice").read_text())
    assert dac.p == NOMINAL and dac.n == NOMINAL
    assert dac.total("p") == dac.total("n") == 512


def test_a_dropped_unit_is_counted():
    text = small_dac_text().replace("XCP16_2 TOPP BOTP16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n", "")
    assert model.dac_units(text).p[16] == 2


def test_netlist_without_a_dac_fails():
    with pytest.raises(model.ModelError):
        model.dac_units(".subckt other A B\n.ends other\n")


def test_dac_without_its_end_fails():
    with pytest.raises(model.ModelError):
        model.dac_units(small_dac_text().replace(".ENDS dac", ""))


def test_unit_on_an_undriven_plate_fails():
    with pytest.raises(model.ModelError):
        model.dac_units(small_dac_text().replace("XCN5_0 TOPN BOTN5", "XCN5_0 TOPN FLOATING"))


def test_unit_of_another_size_fails():
    text = small_dac_text().replace("XCN5_0 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
                                    "XCN5_0 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=3 l=2")
    with pytest.raises(model.ModelError):
        model.dac_units(text)


# ------------------------------------------------------------------------------
# Patterns and the front-end fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 1, 2, 511, 512, 700, 1023])
def test_nominal_pattern_moves_the_plates_by_its_code(code):
    expected = (511 - 2 * (code // 2)) * model.LSB
    assert model.pattern_shift(nominal_dac(), code) == pytest.approx(expected)


def test_parasitic_shrinks_every_move():
    dac = nominal_dac()
    assert model.pattern_shift(dac, 700, parasitic_units=512) == pytest.approx(model.pattern_shift(dac, 700) / 2)


def synthetic_run(dac, gain, offset, parasitic, bow=0.0):
    """Front-end measures of a transfer offset + gain x + bow x^3 on a DAC with this parasitic."""
    values = {}
    for slot, volts in enumerate(model.FRONTEND_INPUTS):
        code = model.ideal_code(volts)
        effective = offset + gain * volts + bow * volts ** 3
        values[f"hold{slot + 1}"] = 1.01 * volts
        values[f"near{slot + 1}"] = effective + model.pattern_shift(dac, code, parasitic)
        values[f"step{slot + 1}"] = effective + model.pattern_shift(dac, model.step_code(code), parasitic)
    return values


def test_frontend_fit_known_answer():
    dac = nominal_dac()
    fit = model.fit_frontend(dac, synthetic_run(dac, 1.02, -0.3e-3, 12.0))
    assert fit["parasitic"] == pytest.approx(12.0, rel=1e-4)
    assert fit["gain"] == pytest.approx(1.02, rel=1e-6)
    assert fit["offset"] == pytest.approx(-0.3e-3, abs=1e-7)
    assert max(map(abs, fit["shape"])) < 1e-7
    assert fit["sampling_gain"] == pytest.approx(1.01)


def test_frontend_fit_keeps_the_bow():
    dac = nominal_dac()
    bow = -2e-3
    fit = model.fit_frontend(dac, synthetic_run(dac, 1.0, 0.0, 30.0, bow))
    inputs = np.array(model.FRONTEND_INPUTS)
    rebuilt = fit["offset"] + fit["gain"] * inputs + np.array(fit["shape"])
    assert rebuilt == pytest.approx(inputs + bow * inputs ** 3, abs=1e-9)
    # the compression leaves the ends below the line and the middle above it
    assert fit["shape"][0] < 0 < fit["shape"][1]


def test_frontend_fit_sees_an_uneven_dac():
    dac = nominal_dac()
    dac.p[16] = 127
    fit = model.fit_frontend(dac, synthetic_run(dac, 1.0, 0.0, 10.0))
    assert fit["parasitic"] == pytest.approx(10.0, rel=1e-4)


def test_frontend_fit_without_a_measure_fails():
    values = synthetic_run(nominal_dac(), 1.0, 0.0, 10.0)
    del values["step3"]
    with pytest.raises(model.ModelError):
        model.fit_frontend(nominal_dac(), values)


# ------------------------------------------------------------------------------
# Delay law
# ------------------------------------------------------------------------------

def test_delay_fit_known_answer():
    delays = [3.0 - 0.4 * math.log(volts / 1e-3) for volts in model.OVERDRIVES]
    assert model.fit_delay(model.OVERDRIVES, delays) == pytest.approx((3.0, 0.4))


def test_delay_fit_in_either_order():
    overdrives = list(reversed(model.OVERDRIVES))
    delays = [10.0 - 1.5 * math.log(volts / 1e-3) for volts in overdrives]
    assert model.fit_delay(overdrives, delays) == pytest.approx((10.0, 1.5))


@pytest.mark.parametrize("overdrives, delays", [((1e-3,), (3.0,)), ((1e-3, 1e-3), (3.0, 3.1)),
                                                ((0.0, 1e-3), (3.0, 2.0)), ((1e-3, 1e-2), (3.0,))])
def test_delay_fit_needs_two_positive_overdrives(overdrives, delays):
    with pytest.raises(model.ModelError):
        model.fit_delay(overdrives, delays)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

LOG = """Circuit: zansar model parameter run
hold1               =  8.174848e-01
unit_ff             =  9.24501e+00
idle_current        =  -2.913127e-05 from=  6.000000e-08 to=  9.501400e-08
td_fast_ns = 3.078000000000e+00
vos_fast_mv = -0.146485
"""


def test_figures_are_read():
    found = model.figures(LOG, ["hold1", "unit_ff", "idle_current", "td_fast_ns", "vos_fast_mv"])
    assert found == {"hold1": 0.8174848, "unit_ff": 9.24501, "idle_current": -2.913127e-05,
                     "td_fast_ns": 3.078, "vos_fast_mv": -0.146485}


def test_missing_figure_fails():
    with pytest.raises(model.ModelError):
        model.figures(LOG, ["vos_quiet_mv"])


def test_empty_log_fails():
    with pytest.raises(model.ModelError):
        model.figures("", ["hold1"])


@pytest.mark.parametrize("line", ["unit_ff = failed", "unit_ff = nan", "unit_ff = 1.2.3", "unit_ff =\nhold2 = 1"])
def test_garbled_figure_fails(line):
    with pytest.raises(model.ModelError):
        model.figures(line + "\n", ["unit_ff"])


def stand_in(tmp_path, text, status=0):
    path = tmp_path / "ngspice"
    path.write_text(f"#!{sys.executable}\nimport sys\nprint({text!r})\nsys.exit({status})\n")
    path.chmod(0o755)
    return str(path)


def test_simulation_returns_its_log(tmp_path):
    log = model.simulate(tmp_path / "run", "* deck\n.end\n", stand_in(tmp_path, "vos_fast_mv = 0.5"))
    assert model.figures(log, ["vos_fast_mv"]) == {"vos_fast_mv": 0.5}
    assert (tmp_path / "run" / "run.log").read_text() == log


@pytest.mark.parametrize("text, status", [("Error: no such vector as v(plates)", 0), ("hold1 = failed", 0),
                                          ("hold1 = 1.0", 1), ("doAnalyses: TRAN:  Timestep too small", 0)])
def test_simulation_error_fails(tmp_path, text, status):
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path / "run", "* deck\n.end\n", stand_in(tmp_path, text, status))


# ------------------------------------------------------------------------------
# Kit cells for the comparator benches
# ------------------------------------------------------------------------------

def fake_kit(tmp_path):
    library = tmp_path / "nokit" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n\n"
        ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet\n.ends\n")
    return f".include {tmp_path}/nokit/libs.tech/combined/continuous/models_fet.spice\n"


def test_kit_cells_fill_in_what_the_netlist_lacks(tmp_path):
    header = fake_kit(tmp_path)
    body = "XD a 0 0 v v b sky130_fd_sc_hd__buf_4\nXL b 0 0 v v c sky130_fd_sc_hd__inv_1\n"
    netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    cells = model.kit_cells(header, netlist, body)
    assert ".subckt sky130_fd_sc_hd__buf_4" in cells
    assert "inv_1" not in cells


def test_kit_cell_missing_from_the_kit_fails(tmp_path):
    header = fake_kit(tmp_path)
    with pytest.raises(model.ModelError):
        model.kit_cells(header, "", "XD a 0 0 v v b sky130_fd_sc_hd__buf_8\n")


def test_kit_cells_need_a_kit_in_the_header():
    with pytest.raises(model.ModelError):
        model.kit_cells("* no includes\n", "", "XD a 0 0 v v b sky130_fd_sc_hd__buf_4\n")


# ------------------------------------------------------------------------------
# Parameters and plusargs
# ------------------------------------------------------------------------------

def parameters():
    return model.Parameters(dac=nominal_dac(), gain=1.02, offset_mv=0.1, shape=[(0.5, 1e-4), (-0.5, -1e-4)],
                            unit_ff=10.0, parasitic_ff=120.0, unit_sigma=0.002, temp_c=27.0,
                            comparator={"vos_quiet_mv": -0.1, "vn_quiet_mv": 0.2, "t1_quiet_ns": 10.0,
                                        "tau_quiet_ns": 1.5}, figures=[])


def test_ktc_known_answer():
    # 5.24 pF a side at 300.15 K
    assert parameters().ktc_mv() == pytest.approx(1e3 * math.sqrt(2 * 1.380649e-23 * 300.15 / 5.24e-12))


def test_noiseless_plusargs_leave_out_every_draw():
    quiet = parameters().plusargs(noise=False)
    assert "+gain=1.02" in quiet and "+units_p16=128" in quiet and "+vos_quiet_mv=-0.1" in quiet
    assert not [arg for arg in quiet if arg.startswith(("+vn_", "+ktc", "+unit_sigma", "+temp_c"))]
    noisy = parameters().plusargs(noise=True)
    assert {"+vn_quiet_mv=0.2", "+ktc=1", "+unit_sigma=0.002", "+temp_c=27"} <= set(noisy)


def test_bow_points_go_in_ascending_order():
    args = parameters().plusargs(noise=False)
    assert args.index("+shape_v0=-0.5") < args.index("+shape_v1=0.5")
    assert "+shape_mv0=-0.1" in args and "+shape_points=2" in args


def test_sine_is_coherent_at_minus_half_dbfs():
    inputs, cycles = model.sine()
    assert len(inputs) == 1024 and math.gcd(cycles, 1024) == 1
    assert max(inputs) == pytest.approx(0.9 * 10 ** (-0.5 / 20), rel=1e-3)


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

DC_INPUTS = [-0.95, -0.4003, -0.0009, 0.0009, 0.2501, 0.8999, 0.95]


def test_ideal_model_gives_the_ideal_codes(tmp_path):
    assert model.convert(tmp_path, DC_INPUTS) == [ideal(volts) for volts in DC_INPUTS]


def test_ideal_model_in_quiet_mode(tmp_path):
    assert model.convert(tmp_path, DC_INPUTS[:3], mode="quiet") == [ideal(volts) for volts in DC_INPUTS[:3]]


def test_a_missing_unit_moves_the_codes(tmp_path):
    codes = model.convert(tmp_path, [0.4, -0.4], ["+units_p16=127"])
    assert codes != [ideal(0.4), ideal(-0.4)]


def test_late_decisions_come_out_at_random_but_repeat(tmp_path):
    late = ["+t1_fast_ns=40", "+tau_fast_ns=0.1"]
    first = model.convert(tmp_path / "first", DC_INPUTS, late)
    again = model.convert(tmp_path / "again", DC_INPUTS, late)
    assert first == again
    assert first != [ideal(volts) for volts in DC_INPUTS]


def test_codes_file_must_match_the_inputs(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(model.ModelError):
        model.read_codes(path, 2)
    path.write_text("512\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 2)
    path.write_text("512\nx\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 2)
    path.write_text("512\n1024\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 2)
    path.write_text("512\n1023\n")
    assert model.read_codes(path, 2) == [512, 1023]


# ideal model: the plates hold the input less the DAC move of bits 9 to 1
@pytest.mark.parametrize("inputs, codes", [([0.1, -0.5, 0.8], [600, 100, 1000]),
                                           ([0.8, 0.1, -0.5], [1000, 600, 100])])
def test_replay_gives_the_residue_of_each_pattern(tmp_path, inputs, codes):
    residues = model.replay(tmp_path, inputs, codes)
    expected = [volts - (2 * (code // 2) - 511) * model.LSB for volts, code in zip(inputs, codes)]
    assert residues == pytest.approx(expected, abs=1e-9)


def test_replay_of_the_own_codes_leaves_less_than_two_lsb(tmp_path):
    codes = model.convert(tmp_path / "codes", DC_INPUTS[1:6])
    residues = model.replay(tmp_path / "replay", DC_INPUTS[1:6], codes)
    assert max(map(abs, residues)) < 2 * model.LSB


def test_replay_needs_a_code_for_every_input(tmp_path):
    with pytest.raises(model.ModelError):
        model.replay(tmp_path, [0.1, 0.2], [600])


def test_residues_file_must_match_the_conversions(tmp_path):
    path = tmp_path / "residues.txt"
    with pytest.raises(model.ModelError):
        model.read_residues(path, 2)
    for text in ("1e-3\n", "1e-3\nx\n", "1e-3\nnan\n"):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_residues(path, 2)
    path.write_text("1e-3\n-2.5e-4\n")
    assert model.read_residues(path, 2) == [1e-3, -2.5e-4]


def test_model_bench_capture_gives_a_spectrum(tmp_path):
    inputs, cycles = model.sine(count=256)
    codes = model.convert(tmp_path, inputs, mode="quiet")
    result = spectrum.analyse(codes, cycles)
    assert result.sndr_db == pytest.approx(61.5, abs=1.0)


def test_model_bench_averages_every_seed_pair(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "measure", lambda *args, **options: parameters())
    lines = dict(model.bench(tmp_path, "/h", "/n", 27.0, jobs=2))
    each = [lines[f"sndr{index + 1}_db"] for index in range(len(model.SEED_PAIRS))]
    assert lines["seed_pairs"] == 8 and len(set(each)) == 8
    assert lines["sndr_db"] == pytest.approx(sum(each) / 8)
    assert (lines["sndr_min_db"], lines["sndr_max_db"]) == (min(each), max(each))
    assert lines["sndr_spread_db"] == pytest.approx(max(each) - min(each))
    # the first pair is the one whose capture is kept
    codes, cycles = spectrum.read_capture(tmp_path / "model_capture.txt")
    assert spectrum.analyse(codes, cycles).sndr_db == pytest.approx(each[0])
    assert "+mismatch_seed=31" in (tmp_path / "model" / "seeds8" / "plusargs.txt").read_text()


# ------------------------------------------------------------------------------
# Agreement with the transistor runs
# ------------------------------------------------------------------------------

def stand_in_model(monkeypatch, codes, residues=None):
    seen = {}

    def measure(folder, header, netlist, **options):
        seen["measure"] = options
        return parameters()

    def convert(folder, inputs, plusargs=(), mode="fast"):
        seen["convert"] = (list(inputs), list(plusargs), mode)
        return list(codes)

    def replay(folder, inputs, replayed, plusargs=(), mode="fast"):
        seen["replay"] = (list(inputs), list(replayed), list(plusargs), mode)
        return list(TRANSISTOR_RESIDUES if residues is None else residues)

    monkeypatch.setattr(model, "measure", measure)
    monkeypatch.setattr(model, "convert", convert)
    monkeypatch.setattr(model, "replay", replay)
    return seen


TRANSISTOR_CODES = [443, 985, 173, 715, 38, 580, 850, 308]
TRANSISTOR_RESIDUES = [0.4e-3, -0.6e-3, 0.1e-3, 0.9e-3, -0.2e-3, 0.0, 0.3e-3, -0.8e-3]


def transistor_lines():
    return ([("conversions", 8)] + [(f"code{index + 1}", code) for index, code in enumerate(TRANSISTOR_CODES)]
            + [(f"residue{index + 1}_mv", 1e3 * volts) for index, volts in enumerate(TRANSISTOR_RESIDUES)])


@pytest.mark.parametrize("model_codes, worst", [
    (TRANSISTOR_CODES, 0),
    ([444, 985, 173, 715, 38, 580, 850, 308], 1),
    ([443, 985, 173, 715, 38, 580, 852, 307], 2),
    ([443, 985, 173, 712, 38, 580, 851, 308], 3),
])
def test_model_lsb_is_the_largest_difference(monkeypatch, tmp_path, model_codes, worst):
    from zansar import converter
    seen = stand_in_model(monkeypatch, model_codes)
    lines = dict(converter.model_agreement(tmp_path, "/h", "/n", transistor_lines()))
    assert lines["model_lsb"] == worst
    assert [lines[f"model_code{index + 1}"] for index in range(8)] == model_codes
    inputs, plusargs, mode = seen["convert"]
    assert inputs == converter.LEVELS and mode == "fast"
    assert not [arg for arg in plusargs if arg.startswith(("+vn_", "+ktc", "+unit_sigma"))]
    assert seen["measure"]["noise"] is False and seen["measure"]["modes"] == ("fast",)


def test_agreement_without_transistor_codes_fails(monkeypatch, tmp_path):
    from zansar import converter
    stand_in_model(monkeypatch, TRANSISTOR_CODES)
    lines = [line for line in transistor_lines() if line[0] != "code8"]
    with pytest.raises(ValueError):
        converter.model_agreement(tmp_path, "/h", "/n", lines)


def test_agreement_without_transistor_residues_fails(monkeypatch, tmp_path):
    from zansar import converter
    stand_in_model(monkeypatch, TRANSISTOR_CODES)
    with pytest.raises(ValueError, match="residue8_mv"):
        converter.model_agreement(tmp_path, "/h", "/n", transistor_lines()[:-1])


# one LSB is 1.7578 mV, so 0.4395 mV is 0.25 LSB
@pytest.mark.parametrize("position, shift, worst", [(3, 0.4395e-3, 0.25), (3, -0.879e-3, 0.5),
                                                    (0, 0.1e-3, 0.0569), (7, -0.2e-3, 0.1138)])
def test_residue_lsb_is_the_largest_difference(monkeypatch, tmp_path, position, shift, worst):
    from zansar import converter
    modelled = list(TRANSISTOR_RESIDUES)
    modelled[position] += shift
    modelled[(position + 4) % 8] += shift / 4
    seen = stand_in_model(monkeypatch, TRANSISTOR_CODES, modelled)
    lines = dict(converter.model_agreement(tmp_path, "/h", "/n", transistor_lines()))
    assert lines["residue_lsb"] == pytest.approx(worst, abs=1e-3)
    assert lines[f"model_residue{position + 1}_mv"] == pytest.approx(1e3 * modelled[position])
    inputs, replayed, plusargs, mode = seen["replay"]
    assert inputs == converter.LEVELS and replayed == TRANSISTOR_CODES and mode == "fast"
    assert not [arg for arg in plusargs if arg.startswith(("+vn_", "+ktc", "+unit_sigma"))]


def test_fast_converter_run_adds_the_model(monkeypatch, capsys, tmp_path):
    from zansar import converter
    monkeypatch.setattr(converter, "run", lambda *args: transistor_lines())
    stand_in_model(monkeypatch, [444] + TRANSISTOR_CODES[1:])
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "/h"), ("NETLIST", "/n"), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert converter.main(["fast"]) == 0
    assert "model_lsb = 1\n" in capsys.readouterr().out
    assert converter.main(["quiet"]) == 0
    assert "model_lsb" not in capsys.readouterr().out
