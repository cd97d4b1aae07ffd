import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from etalon.analysis import conduction, deck, ideal_stage
from etalon.analysis.ideal_stage import Difference

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


# CLOSED FORMS

@pytest.mark.parametrize("angle", ideal_stage.ANGLES)
@pytest.mark.parametrize("n", [0, 1, 2, 3, 4])
def test_closed_forms_match_integration(n, angle):
    assert conduction.harmonic(n, angle) == pytest.approx(ideal_stage.integrated(n, angle), abs=1e-9)


def test_hand_values():
    # the stage budget's figures at 120 degrees, and class A at 360 degrees
    assert conduction.harmonic(0, 120) == pytest.approx(0.218, abs=5e-4)
    assert conduction.harmonic(2, 120) == pytest.approx(0.276, abs=5e-4)
    assert conduction.efficiency(2, 120) == pytest.approx(0.5 * 0.2757 / 0.2180, abs=5e-4)
    assert conduction.harmonic(1, 360) == pytest.approx(0.5)
    assert conduction.efficiency(1, 360) == pytest.approx(0.5)


def test_swing_scales_efficiency():
    assert conduction.efficiency(2, 120, swing=0.8) == pytest.approx(0.8 * conduction.efficiency(2, 120))


def test_second_harmonic_peaks_at_120_degrees():
    angle, value = conduction.peak(2)
    assert angle == pytest.approx(120.0, abs=0.01)
    assert value == pytest.approx(conduction.harmonic(2, 120))


@pytest.mark.parametrize("angle", [0, -30, 360.001, 400, math.nan, math.inf, "wide", None])
def test_bad_angle_stops(angle):
    with pytest.raises(ValueError, match="conduction angle"):
        conduction.harmonic(1, angle)


@pytest.mark.parametrize("n", [-1, 1.5, True, "2"])
def test_bad_harmonic_stops(n):
    with pytest.raises(ValueError, match="harmonic"):
        conduction.harmonic(n, 120)


@pytest.mark.parametrize("n", [0, -1, "2", None])
def test_bad_efficiency_harmonic_stops(n):
    with pytest.raises(ValueError, match="harmonic"):
        conduction.efficiency(n, 120)


@pytest.mark.parametrize("swing", [0.0, 1.01, -0.5, math.nan, "full", None])
def test_bad_swing_stops(swing):
    with pytest.raises(ValueError, match="drain swing"):
        conduction.efficiency(2, 120, swing)


# IDEAL DECK

@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    return ideal_stage.run(tmp_path_factory.mktemp("ideal_stage"))


def test_deck_matches_closed_forms(ideal_runs):
    rows = ideal_stage.compare(conduction, ideal_runs)
    assert len(rows) == 4 * len(ideal_stage.ANGLES)
    assert [row for row in rows if not row.passed] == []


def test_deck_swings_vdd_at_2f(ideal_runs):
    for vectors in ideal_runs.values():
        assert list(vectors["harmonic"][:3]) == [0, 1, 2]
        assert vectors["load"][2] == pytest.approx(ideal_stage.VDD, rel=1e-3)


def patched(tmp_path, patch):
    """A copy of the conduction module with a deliberate test bug applied."""
    copy = tmp_path / "copy"
    (copy / "etalon" / "analysis").mkdir(parents=True)
    shutil.copy(ROOT / "etalon" / "analysis" / "conduction.py", copy / "etalon" / "analysis")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location(f"fault_{patch.stem}",
                                                  copy / "etalon" / "analysis" / "conduction.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("patch, broken", [
    ("conduction_double_i2.patch", {"I2", "eta2"}),
    ("conduction_swap_i1_i2.patch", {"I1", "I2", "eta2"}),
])
def test_planted_bug_breaks_the_comparison(tmp_path, ideal_runs, patch, broken):
    rows = ideal_stage.compare(patched(tmp_path, FAULTS / patch), ideal_runs)
    assert {row.term for row in rows if not row.passed} == broken


# COMPARISON

def row(angle, term, error, limit=ideal_stage.CURRENT_LIMIT):
    return Difference(angle, term, 0.2 + error, 0.2, limit)


@pytest.mark.parametrize("error, passed", [(0.0049, True), (0.0051, False), (-0.0051, False)])
def test_limit_edges(error, passed):
    assert row(120, "I2", error).passed is passed


def test_worst_in_both_orders():
    small, large = row(60, "I2", 0.001), row(180, "I2", -0.003)
    for rows in ([small, large], [large, small]):
        assert ideal_stage.worst(rows, "I2") is large
    with pytest.raises(ValueError, match="no eta2"):
        ideal_stage.worst([small, large], "eta2")


# RUNNER AND RAWFILE

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    with pytest.raises(deck.DeckError, match="ngspice not found"):
        ideal_stage.run(tmp_path, ngspice=str(tmp_path / "ngspice"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(deck.DeckError, match="ngspice not found"):
        ideal_stage.run(tmp_path)


def test_failed_run_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="no rawfile"):
        deck.run(ideal_stage.DECK, tmp_path, "zero", {"angle": 0})


def test_unreadable_rawfile_fails(tmp_path):
    good = deck.run(ideal_stage.DECK, tmp_path, "good", {"angle": 120})
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good.read_bytes()[: good.stat().st_size - 40])
    text = tmp_path / "text.raw"
    text.write_text("this is not a rawfile\n")
    for path in (cut, text, tmp_path / "none.raw"):
        with pytest.raises(deck.DeckError):
            deck.read(path, ["current"])
    with pytest.raises(deck.DeckError, match="no vector"):
        deck.read(good, ["current", "drain"])


def test_cli_verdict(tmp_path, capsys):
    assert ideal_stage.main(["--folder", str(tmp_path)]) == 0
    assert "ideal_stage: PASS" in capsys.readouterr().out


def test_table_cli(capsys):
    assert conduction.main([]) == 0
    out = capsys.readouterr().out
    assert "  120   0.2180   0.3910   0.2757   1.265    89.7    63.2" in out
    assert "I2/Imax peaks at 120.00 degrees" in out
    assert conduction.main(["--swing", "1.5"]) == 2


def test_note_table_matches_the_code():
    rows = {}
    for line in (ROOT / "doc" / "analysis.md").read_text().splitlines():
        cells = [cell.strip().rstrip(" %") for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[0].isdigit():
            rows[int(cells[0])] = cells[1:]
    assert sorted(rows) == list(conduction.KEY_ANGLES)
    for row in conduction.table():
        expected = [row["i0"], row["i1"], row["i2"], row["i2_over_i0"], 100 * row["eta1"], 100 * row["eta2"]]
        for text, value in zip(rows[row["angle"]], expected):
            # each cell agrees with the code to its last printed digit
            half_digit = 0.5 * 10 ** -len(text.split(".")[1]) + 1e-9
            assert float(text) == pytest.approx(value, abs=half_digit), (row["angle"], text)
