# ------------------------------------------------------------------------------
# test_crossings.py   crossing-corner table from a signoff sim log
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zansar import crossings

CASE = Path(__file__).parent / "cases" / "crossings.log"
CONFIG = crossings.ROOT / "signoff" / "crossings.toml"


def test_every_judged_row_has_a_line():
    text = crossings.table(CASE.read_text(), CONFIG)
    for name in ("noise_quiet", "delay_fast", "t0_fast", "kickback_fast", "preamp_gain", "switch_stress",
                 "hold_droop", "switch_sfdr"):
        assert f"| {name} |" in text


def test_status_follows_the_limits():
    text = crossings.table(CASE.read_text(), CONFIG)
    line = next(row for row in text.splitlines() if row.startswith("| t0_quiet |"))
    assert line.endswith("| met |")
    changed = CASE.read_text().replace("ratio_quiet=0.71215", "ratio_quiet=0.65")
    line = next(row for row in crossings.table(changed, CONFIG).splitlines() if row.startswith("| t0_quiet |"))
    assert line.endswith("| missed |")


def test_known_miss_withholds_its_figure():
    text = crossings.table(CASE.read_text(), CONFIG)
    line = next(row for row in text.splitlines() if row.startswith("| switch_stress |"))
    assert line.split(" | ")[2:5] == ["1.809", "fails", "V"]
    assert line.endswith("| missed |")
    assert "switch_stress fails at ss_low" in text
    assert "2.077" not in text


def test_missing_figure_fails():
    log = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("t0 ss_low"))
    with pytest.raises(crossings.CrossingError):
        crossings.table(log, CONFIG)


def test_garbled_log_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.table("row t0_fast, met\nt0 ff_high: ratio_fast=oops\n", CONFIG)


def test_range_of_a_multi_valued_measure_is_left_out():
    values, _ = crossings.figures("switch ff_high: inp_at=0.445..1.345, ron_kohm=1.7344, zero_mv=0.0011\n")
    assert values == {("switch.ron_kohm", "ff_high"): 1.7344, ("switch.zero_mv", "ff_high"): 0.0011}
