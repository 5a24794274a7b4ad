# ------------------------------------------------------------------------------
# test_report.py   conversions and fit of synthetic converter runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from zansar import report

VDD = 1.8
PERIOD = 1e-6
LEVELS = [-0.116, 0.81, -0.579, 0.347, -0.81, 0.116, 0.579, -0.347]


def ideal_code(volts):
    return int(np.floor(volts / 1.8 * 1024)) + 512


def write_run(path, levels, codes=None):
    """Conversions one after another: sample low from 0.25 us, code and ready from 0.875 us of each period."""
    count = len(levels)
    codes = [ideal_code(level) for level in levels] if codes is None else codes
    time = np.linspace(0, count * PERIOD + 0.2e-6, int(count * 1000 + 201))
    phase = np.mod(time, PERIOD)
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    volts = np.array(levels)[index]
    columns = {
        "v(ready)": np.where(phase >= 0.875e-6, VDD, 0.0),
        "v(xdut.sample)": np.where(phase < 0.25e-6, VDD, 0.0),
        "v(inp)": 0.9 + volts / 2,
        "v(inn)": 0.9 - volts / 2,
    }
    held = np.array(codes)[index]
    for bit in range(10):
        columns[f"v(d{bit})"] = VDD * ((held >> bit) & 1)
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, header=" ".join(["time", *columns]), comments="")
    return codes


def test_conversions_read_codes_and_inputs(tmp_path):
    codes = write_run(tmp_path / "run.txt", LEVELS)
    pairs = report.conversions(tmp_path / "run.txt", VDD)
    assert [code for _, code in pairs] == codes
    assert [volts for volts, _ in pairs] == pytest.approx(LEVELS)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, LEVELS)
    lines = path.read_text().split("\n")
    lines[0] = lines[0].replace("v(ready)", "v(readx)")
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        report.conversions(path, VDD)


def test_ideal_fit():
    lines = dict(report.fit_figures([(level, ideal_code(level)) for level in LEVELS]))
    assert [lines[f"code{n}"] for n in range(1, 9)] == [ideal_code(level) for level in LEVELS]
    assert lines["vin2_mv"] == pytest.approx(810)
    assert lines["gain"] == pytest.approx(1, abs=0.01)
    assert lines["midscale_code"] == pytest.approx(511.5, abs=1)
    assert lines["fit_lsb"] < 1


def test_inverted_converter_shows_negative_gain():
    lines = dict(report.fit_figures([(level, 1023 - ideal_code(level)) for level in LEVELS]))
    assert lines["gain"] == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("position", [0, 7])
def test_a_wrong_code_shows_in_either_place(position):
    pairs = [(level, ideal_code(level) - 6 * (index == position)) for index, level in enumerate(LEVELS)]
    assert 4.5 < dict(report.fit_figures(pairs))["fit_lsb"] < 6


def test_half_scale_gain_is_seen():
    pairs = [(level, int(np.floor(level / 3.6 * 1024)) + 512) for level in LEVELS]
    assert dict(report.fit_figures(pairs))["gain"] == pytest.approx(0.5, abs=0.01)


# ------------------------------------------------------------------------------
# Top plates before the last decision
# ------------------------------------------------------------------------------

def write_strobes(path, residue, kickback=20e-3, strobes=10, sample_high=True):
    """One conversion on a 0.1 ns grid: sample falls at 0.25 us, ten strobes 50 ns apart
    from 0.3 us, the plates step to the residue 10 ns before the last and jump after it."""
    time = np.arange(0, 1.2e-6, 0.1e-9)
    starts = 0.3e-6 + 50e-9 * np.arange(strobes)
    strobe = np.zeros(time.size)
    for start in starts:
        strobe[(time >= start) & (time < start + 25e-9)] = VDD
    last = starts[-1]
    plates = np.where(time < last - 10e-9, 5e-3, residue)
    plates = np.where(time > last + 0.5e-9, plates + kickback, plates)
    columns = {
        "v(ready)": np.where(time >= 1.0e-6, VDD, 0.0),
        "v(xdut.sample)": np.where(time < 0.25e-6, VDD if sample_high else 0.0, 0.0),
        "v(xdut.strobe)": strobe,
        "v(xdut.topp)": 0.9 + plates / 2,
        "v(xdut.topn)": 0.9 - plates / 2,
    }
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=" ".join(["time", *columns]), comments="")


@pytest.mark.parametrize("residue", [0.3e-3, -0.7e-3])
def test_residue_is_read_before_the_last_strobe(tmp_path, residue):
    write_strobes(tmp_path / "run.txt", residue)
    assert report.residues(tmp_path / "run.txt", VDD) == pytest.approx([residue], abs=1e-9)


def test_residue_ignores_the_kickback_after_the_strobe(tmp_path):
    write_strobes(tmp_path / "run.txt", 0.3e-3, kickback=-40e-3)
    assert report.residues(tmp_path / "run.txt", VDD) == pytest.approx([0.3e-3], abs=1e-9)


@pytest.mark.parametrize("strobes", [9, 11])
def test_wrong_number_of_strobes_fails(tmp_path, strobes):
    write_strobes(tmp_path / "run.txt", 0.3e-3, strobes=strobes)
    with pytest.raises(ValueError, match="STROBE edges"):
        report.residues(tmp_path / "run.txt", VDD)


def test_residue_without_a_sampling_edge_fails(tmp_path):
    write_strobes(tmp_path / "run.txt", 0.3e-3, sample_high=False)
    with pytest.raises(ValueError, match="sampling edge"):
        report.residues(tmp_path / "run.txt", VDD)


@pytest.mark.parametrize("vector", ["v(xdut.strobe)", "v(xdut.topn)"])
def test_residue_without_its_vector_fails(tmp_path, vector):
    path = tmp_path / "run.txt"
    write_strobes(path, 0.3e-3)
    lines = path.read_text().split("\n")
    lines[0] = lines[0].replace(vector, "v(other)")
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="no vector"):
        report.residues(path, VDD)
