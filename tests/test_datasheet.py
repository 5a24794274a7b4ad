# ------------------------------------------------------------------------------
# test_datasheet.py   reading a sign-off run for the datasheet curves
# ------------------------------------------------------------------------------

import shutil

import pytest

from zansar import datasheet


def write_log(root, bench, corner, name, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_printed_figures_last_one_counts(tmp_path):
    (tmp_path / "run.log").write_text("vn_quiet_mv = 1.5e-01\nnoise\nvn_quiet_mv = 2.5e-01\ntd_fast_ns = 3\n")
    assert datasheet.read(tmp_path / "run.log", ["vn_quiet_mv", "td_fast_ns"]) == {"vn_quiet_mv": 0.25, "td_fast_ns": 3.0}


def test_converter_codes_in_order(tmp_path):
    write_log(tmp_path, "adc_fast", "tt", "command.log",
              "conversions = 2\ncode1 = 443\ncode2 = 985\nvin1_mv = -116\nvin2_mv = 810\n"
              "model_code1 = 444\nmodel_code2 = 985\n")
    inputs, codes, model = datasheet.converter_codes(tmp_path, "adc_fast", "tt")
    assert inputs == [-116, 810] and codes == [443, 985] and model == [444, 985]


def test_converter_codes_without_model(tmp_path):
    write_log(tmp_path, "adc_quiet", "tt", "command.log", "conversions = 1\ncode1 = 7\nvin1_mv = -800\n")
    assert datasheet.converter_codes(tmp_path, "adc_quiet", "tt")[2] is None


@pytest.mark.parametrize("sndr", [(59.2, 59.0, 59.7, 59.3), (59.0, 59.2, 59.3, 59.7)])
def test_worst_sndr_corner_either_order(tmp_path, sndr):
    for corner, value in zip(datasheet.CORNERS, sndr):
        write_log(tmp_path, "model", corner, "command.log", f"sndr_db = {value}\n")
    assert datasheet.worst_sndr_corner(tmp_path) == datasheet.CORNERS[sndr.index(min(sndr))]


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        datasheet.comparator_figures(tmp_path, "tt")


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "noise", "tt", "run.log", "vn_quiet_mv = 0.17\n")
    write_log(tmp_path, "delay", "tt", "run.log", "td_fast_ns = 3.1\ntd_quiet_ns = 10.9\n")
    with pytest.raises(datasheet.DatasheetError, match="vn_fast_mv"):
        datasheet.comparator_figures(tmp_path, "tt")


def test_garbled_count_fails(tmp_path):
    write_log(tmp_path, "adc_fast", "tt", "command.log", "conversions = 2\ncode1 = 443\nvin1_mv = -116\nvin2_mv = 810\n")
    with pytest.raises(datasheet.DatasheetError, match="code2"):
        datasheet.converter_codes(tmp_path, "adc_fast", "tt")


@pytest.mark.parametrize("measured", [[("tt", 0.17, "mV"), ("ff_hot", 0.36, "mV")],
                                      [("ff_hot", 0.36, "mV"), ("tt", 0.17, "mV")]])
def test_characteristic_takes_the_worst_of_a_max_row(measured):
    limit, figure, where, status = datasheet.characteristic({"max": 0.5}, measured)
    assert (limit, figure, where, status) == ("at most 0.5", "0.36", "ff_hot", "met")


@pytest.mark.parametrize("measured", [[("tt", 59.2, "dB"), ("ss_cold", 56.9, "dB")],
                                      [("ss_cold", 56.9, "dB"), ("tt", 59.2, "dB")]])
def test_characteristic_takes_the_least_of_a_min_row(measured):
    assert datasheet.characteristic({"min": 57}, measured) == ("at least 57", "56.9", "ss_cold", "missed")


def test_characteristic_of_a_range_row_and_a_stretch_row():
    measured = [("tt", 0.95, ""), ("ff_hot", 0.79, ""), ("ss_cold", 1.06, "")]
    assert datasheet.characteristic({"min": 0.7, "max": 1.3}, measured) == (
        "0.7 to 1.3", "0.79 to 1.06", "ff_hot, ss_cold", "met")
    assert datasheet.characteristic({"max": 0.35, "stretch": True}, [("ff_hot", 0.359, "mV")])[3] == "missed, stretch"
    assert datasheet.characteristic({"max": 1}, [])[1:] == ("not measured", "", "missed")


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise_quiet,tt,abc,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.values(tmp_path)


# ------------------------------------------------------------------------------
# Input range and gain error
# ------------------------------------------------------------------------------

CASE_RUN = datasheet.ROOT / "tests" / "cases" / "datasheet_run"


def test_input_range_known_answer():
    # 1.037 x 1024 / 1.8 = 589.94 codes a volt, 511.5 codes either side
    low, high, error = datasheet.input_range(1.037, 511.5)
    assert (low, high) == pytest.approx((-0.86704, 0.86704), abs=1e-5)
    assert error == pytest.approx(3.7)


def test_input_range_follows_the_midscale_code():
    low, high, _ = datasheet.input_range(1.0, 500.0)
    assert low == pytest.approx(-500 * 1.8 / 1024)
    assert high == pytest.approx(523 * 1.8 / 1024)
    low, high, _ = datasheet.input_range(1.0, 523.0)
    assert (low, high) == pytest.approx((-523 * 1.8 / 1024, 500 * 1.8 / 1024))


@pytest.mark.parametrize("gain, midscale", [(0.0, 511.5), (-1.02, 511.5), (1.02, -3.0), (1.02, 1030.0)])
def test_input_range_of_a_broken_line_fails(gain, midscale):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.input_range(gain, midscale)


def test_range_table_of_every_corner():
    lines = datasheet.range_table(CASE_RUN)
    rows = [line for line in lines if line.startswith("   * - ")][1:]
    assert [row.split("- ")[1] for row in rows] == list(datasheet.CORNERS)
    text = "\n".join(lines)
    assert "     - 1.0370\n     - +3.70\n     - -0.867\n     - +0.867" in text
    assert "     - 1.0210\n     - +2.10\n     - -0.882\n     - +0.879" in text


def test_range_table_without_a_corner_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE_RUN, run)
    shutil.rmtree(run / "spec" / "adc_fast" / "ss_hot")
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        datasheet.range_table(run)


def test_range_table_without_a_gain_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE_RUN, run)
    (run / "spec" / "adc_fast" / "tt" / "command.log").write_text("midscale_code = 511.3\n")
    with pytest.raises(datasheet.DatasheetError, match="gain"):
        datasheet.range_table(run)


def test_characteristics_hold_the_residue_row_and_the_range(tmp_path):
    datasheet.characteristics(datasheet.ROOT / "signoff" / "zansar.toml", CASE_RUN, tmp_path / "out.rst")
    text = (tmp_path / "out.rst").read_text()
    assert "   * - model_residue\n     - at most 0.25\n     - 0.21\n     - LSB\n     - ff_hot" in text
    assert text.index("model_residue") < text.index("Gain error (%)")


def test_row_without_a_known_source_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((datasheet.ROOT / "signoff" / "zansar.toml").read_text()
                      + '\n[[spec]]\nname = "unheard_of"\nfigure = "memory.memory_lsb"\nmax = 1\n')
    with pytest.raises(datasheet.DatasheetError, match="unheard_of"):
        datasheet.characteristics(config, CASE_RUN, tmp_path / "out.rst")
