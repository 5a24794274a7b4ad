# ------------------------------------------------------------------------------
# test_switch_sfdr.py   held-level reader and SFDR of the switch bench
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from zansar import switch_sfdr

CASES = Path(__file__).parent / "cases"
PEAK = 0.9 * 10 ** (-0.5 / 20)


def levels(third_dbc=-80.0, count=64, cycles=31):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.4
    third = PEAK * 10 ** (third_dbc / 20)
    return PEAK * np.sin(phase) + third * np.sin(3 * phase)


def log_text(values, order=None):
    order = range(len(values)) if order is None else order
    lines = ["No. of Data Rows : 39661"]
    for index in order:
        lines += [f"held                =  {values[index]:.6e}", f"held_level {index} {values[index]:.6f}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_third_harmonic_sets_the_sfdr():
    # 3 x 31 = 93 folds to bin 29
    figures = dict(switch_sfdr.figures(log_text(levels(-80.0))))
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.3)
    assert figures["spur_bin"] == 29
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)


def test_twice_the_spur_is_6_db_less():
    figures = dict(switch_sfdr.figures(log_text(levels(-80.0 + 20 * np.log10(2)))))
    assert figures["sfdr_db"] == pytest.approx(80.0 - 6.02, abs=0.3)


def test_levels_are_put_in_index_order():
    values = levels(-75.0)
    shuffled = list(range(64))[::-1]
    assert switch_sfdr.read_levels(log_text(values, shuffled)) == pytest.approx(list(values), abs=1e-6)


def test_sign_of_the_levels_is_kept():
    read = switch_sfdr.read_levels(log_text(levels()))
    assert read[0] == pytest.approx(PEAK * np.sin(0.4) + PEAK * 1e-4 * np.sin(1.2), abs=1e-6)
    assert read[0] > 0 > read[1]


def test_transistor_log_of_the_typical_corner():
    figures = dict(switch_sfdr.figures((CASES / "switch_sfdr_tt.log").read_text()))
    assert figures["sfdr_db"] == pytest.approx(89.53, abs=0.01)
    assert figures["signal_dbfs"] == pytest.approx(-0.506, abs=0.001)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_level_fails():
    text = log_text(levels()).replace("held_level 17 ", "held_lvl 17 ")
    with pytest.raises(switch_sfdr.LevelsError, match="missing"):
        switch_sfdr.read_levels(text)


def test_repeated_level_fails():
    values = levels()
    with pytest.raises(switch_sfdr.LevelsError, match="twice"):
        switch_sfdr.read_levels(log_text(values, list(range(64)) + [5]))


def test_garbled_level_fails():
    text = log_text(levels()).replace("held_level 3 ", "held_level 3x ")
    with pytest.raises(switch_sfdr.LevelsError, match="garbled"):
        switch_sfdr.read_levels(text)


def test_placeholder_of_a_failed_measure_fails():
    values = levels()
    values[9] = 999
    with pytest.raises(switch_sfdr.LevelsError, match="not a held voltage"):
        switch_sfdr.read_levels(log_text(values))


def test_empty_log_fails():
    with pytest.raises(switch_sfdr.LevelsError, match="64 of 64"):
        switch_sfdr.read_levels("No. of Data Rows : 0\n")


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_post_prints_the_sfdr(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text(levels(-80.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_sfdr.main() == 0
    assert "sfdr_db = 79.99" in capsys.readouterr().out


def test_post_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_sfdr.main() == 1


def test_post_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert switch_sfdr.main() == 2
