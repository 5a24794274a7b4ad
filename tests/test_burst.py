# ------------------------------------------------------------------------------
# test_burst.py   figures of the back-to-back deck
# ------------------------------------------------------------------------------

from test_report import LEVELS, VDD, write_run

from zansar import burst


def test_eight_conversions_print_the_fit(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "conversions.txt", LEVELS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert burst.main() == 0
    assert "fit_lsb = " in capsys.readouterr().out


def test_seven_conversions_fail(tmp_path, monkeypatch):
    write_run(tmp_path / "conversions.txt", LEVELS[:7])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert burst.main() == 1


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert burst.main() == 1


def test_environment_is_needed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert burst.main() == 2
