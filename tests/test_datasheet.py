# ------------------------------------------------------------------------------
# test_datasheet.py   reading a sign-off run for the datasheet curves
# ------------------------------------------------------------------------------

import pytest

from zansar import datasheet


def write_log(root, bench, corner, name, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_printed_figures_last_one_counts(tmp_path):
    (tmp_path / "run.log").write_text("vn_quiet_mv = 1.5e-01\nnoise\nvn_quiet_mv = 2.5e-01\ntd_fast_ns = 3\n")
    assert datasheet.printed(tmp_path / "run.log") == {"vn_quiet_mv": 0.25, "td_fast_ns": 3.0}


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
