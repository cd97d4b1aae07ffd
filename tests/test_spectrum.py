import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from etalon.measure import spectrum
from readback import measure, printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
NGSPICE = shutil.which("ngspice")

# TONES OF tests/cases/tones.sp
CARRIER_V, FUNDAMENTAL_V, LOWER_V, UPPER_V = 0.3, 0.3e-3, 1e-3, 3e-3
VDD, IL = 1.2, 1e-3
POUT_DBM = 10 * math.log10(CARRIER_V ** 2 / 200 / 1e-3)
FUND_REJ_DB = 20 * math.log10(CARRIER_V / FUNDAMENTAL_V)
SPUR_DBC = 20 * math.log10(CARRIER_V / max(LOWER_V, UPPER_V))
DRAIN_EFF_PCT = 100 * CARRIER_V ** 2 / 200 / (VDD * IL)


# SYNTHETIC TABLES

def write_table(path, columns):
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(window, step=10e-12, start=10e-9):
    return [start + index * step for index in range(round(window / step) + 1)]


def sines(time, tones):
    return [sum(amplitude * math.sin(2 * math.pi * frequency * moment) for frequency, amplitude in tones.items())
            for moment in time]


def drive_table(path, window=20e-9, il=IL):
    time = grid(window)
    vd = sines(time, {2.4e9: CARRIER_V, 1.2e9: FUNDAMENTAL_V})
    return write_table(path, {"time": time, "vd": vd, "il": [il] * len(time), "vdd": [VDD] * len(time)})


def ripple_table(path, lower=LOWER_V, upper=UPPER_V, window=100e-9):
    time = grid(window, step=20e-12)
    return write_table(path, {"time": time, "vd": sines(time, {2.4e9: CARRIER_V, 2.39e9: lower, 2.41e9: upper})})


# TONES AND FIGURES

def test_tone_gives_complex_peak_amplitude():
    time = grid(5e-9)
    values = [0.2 * math.cos(2 * math.pi * 2.4e9 * moment + 0.7) for moment in time]
    assert spectrum.tone(time, values, 2.4e9) == pytest.approx(0.2 * cmath.exp(0.7j), abs=1e-8)
    assert abs(spectrum.tone(time, values, 1.2e9)) < 1e-8


def test_drive_hand_values(tmp_path):
    figures = spectrum.measure("drive", drive_table(tmp_path / "drive.txt"))
    assert figures["pout_dbm"] == pytest.approx(POUT_DBM, abs=1e-4)
    assert figures["fund_rej_db"] == pytest.approx(FUND_REJ_DB, abs=1e-4)
    assert figures["drain_eff_pct"] == pytest.approx(DRAIN_EFF_PCT, rel=1e-5)


def test_ripple_hand_values(tmp_path):
    figures = spectrum.measure("ripple", ripple_table(tmp_path / "ripple.txt"))
    assert figures["spur_dbc"] == pytest.approx(SPUR_DBC, abs=1e-4)
    assert figures["carrier_dbm"] == pytest.approx(POUT_DBM, abs=1e-4)
    assert figures["lower_dbc"] == pytest.approx(20 * math.log10(CARRIER_V / LOWER_V), abs=1e-4)


@pytest.mark.parametrize("lower, upper", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_spur_takes_the_larger_sideband_in_both_orders(tmp_path, lower, upper):
    figures = spectrum.measure("ripple", ripple_table(tmp_path / "ripple.txt", lower, upper))
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(CARRIER_V / 3e-3), abs=1e-4)
    assert figures["spur_dbc"] == pytest.approx(min(figures["lower_dbc"], figures["upper_dbc"]))


@pytest.mark.parametrize("kind, table", [("drive", drive_table), ("ripple", ripple_table)])
def test_window_one_sample_short_fails(tmp_path, kind, table):
    path = table(tmp_path / "table.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="not a whole number"):
        spectrum.measure(kind, path)


@pytest.mark.parametrize("error, passes", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_whole_period_limit(error, passes):
    time = [0.0, (24 + error) / 1.2e9]
    if passes:
        assert spectrum.periods(time, 1.2e9) == 24
    else:
        with pytest.raises(ValueError, match="not a whole number"):
            spectrum.periods(time, 1.2e9)


def test_supply_power_must_be_positive(tmp_path):
    with pytest.raises(ValueError, match="not positive"):
        spectrum.measure("drive", drive_table(tmp_path / "drive.txt", il=-IL))


# READING

@pytest.mark.parametrize("text, says", [
    ("", "empty table"),
    ("time vd\n", "no rows"),
    ("1e-9 0.1\n2e-9 0.2\n", "no header"),
    ("time vd\n1e-9 0.1\n2e-9 0.2x\n", "line 3: not a finite number"),
    ("time vd\n1e-9 0.1\n2e-9 nan\n", "line 3: not a finite number"),
    ("time vd\n1e-9 0.1\n2e-9\n", "line 3: 1 fields under 2 names"),
    ("time v(b)\n1e-9 0.1\n2e-9 0.2\n", "no column vd"),
    ("time vd vd\n1e-9 0.1 0\n2e-9 0.2 0\n", "written 2 times"),
])
def test_bad_table_fails(tmp_path, text, says):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=says):
        spectrum.read_table(path, ["time", "vd"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such table"):
        spectrum.read_table(tmp_path / "none.txt", ["time"])


@pytest.mark.parametrize("shift, passes", [(0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_time_jitter_limit(shift, passes):
    time = grid(5e-9)
    time[400] += shift * time[-1]
    if passes:
        assert spectrum.check_scale(time) == pytest.approx(10e-12)
    else:
        with pytest.raises(ValueError, match="not uniform at sample 400"):
            spectrum.check_scale(time)


def test_time_must_increase():
    time = grid(1e-9)
    time[3], time[4] = time[4], time[3]
    with pytest.raises(ValueError, match="does not increase at sample 4"):
        spectrum.check_scale(time)
    with pytest.raises(ValueError, match="does not increase"):
        spectrum.check_scale(time[::-1])


def test_unlinearized_time_fails(tmp_path):
    time = grid(20e-9)
    time = time[:1000:2] + time[1000:]
    path = write_table(tmp_path / "raw.txt", {"time": time, "vd": sines(time, {2.4e9: 0.3})})
    with pytest.raises(ValueError, match="linearize"):
        spectrum.measure("ripple", path)


# COMMAND LINE

def test_cli_prints_figures(tmp_path):
    figures = printed(measure("spectrum", "drive", drive_table(tmp_path / "drive.txt")))
    assert list(figures) == ["fund_rej_db", "pout_dbm", "drain_eff_pct"]
    assert figures["pout_dbm"] == pytest.approx(POUT_DBM, abs=1e-5)


@pytest.mark.parametrize("kind", ["drive", "ripple"])
def test_cli_fails_on_a_bad_table(tmp_path, kind):
    path = tmp_path / "bad.txt"
    path.write_text("time vd\n1e-9 0.1\n2e-9 garbled\n")
    for table in (path, tmp_path / "none.txt"):
        result = measure("spectrum", kind, table)
        assert result.returncode != 0
        assert result.stdout == ""
        assert len(result.stderr.splitlines()) == 1


# KNOWN-TONE DECK

def run_tones(folder):
    assert NGSPICE, "no ngspice on PATH"
    subprocess.run([NGSPICE, "-b", "tones.sp"], cwd=folder, check=True, capture_output=True)
    return {kind: printed(measure("spectrum", kind, folder / f"{kind}.txt")) for kind in ("drive", "ripple")}


def copied_deck(folder, patch=None):
    (folder / "tests" / "cases").mkdir(parents=True)
    shutil.copy(CASES / "tones.sp", folder / "tests" / "cases")
    if patch:
        subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=folder, check=True, capture_output=True)
    return folder / "tests" / "cases"


@pytest.fixture(scope="module")
def deck_figures(tmp_path_factory):
    return run_tones(copied_deck(tmp_path_factory.mktemp("tones")))


def test_deck_hand_values(deck_figures):
    drive, ripple = deck_figures["drive"], deck_figures["ripple"]
    assert drive["pout_dbm"] == pytest.approx(POUT_DBM, abs=0.05)
    assert drive["fund_rej_db"] == pytest.approx(FUND_REJ_DB, abs=0.05)
    assert drive["drain_eff_pct"] == pytest.approx(DRAIN_EFF_PCT, rel=0.005)
    assert ripple["spur_dbc"] == pytest.approx(SPUR_DBC, abs=0.05)
    assert ripple["carrier_dbm"] == pytest.approx(POUT_DBM, abs=0.05)


def test_planted_double_carrier(tmp_path, deck_figures):
    drive = run_tones(copied_deck(tmp_path, "tones_double_carrier.patch"))["drive"]
    rise = 20 * math.log10(2)
    assert drive["pout_dbm"] == pytest.approx(deck_figures["drive"]["pout_dbm"] + rise, abs=0.01)
    assert drive["fund_rej_db"] == pytest.approx(deck_figures["drive"]["fund_rej_db"] + rise, abs=0.01)


def test_planted_swapped_fundamental(tmp_path):
    drive = run_tones(copied_deck(tmp_path, "tones_swap_fundamental.patch"))["drive"]
    assert drive["fund_rej_db"] == pytest.approx(-FUND_REJ_DB, abs=0.05)


def test_planted_raised_lower_sideband(tmp_path):
    ripple = run_tones(copied_deck(tmp_path, "tones_raise_lower_sideband.patch"))["ripple"]
    assert ripple["spur_dbc"] == pytest.approx(20 * math.log10(CARRIER_V / 5e-3), abs=0.05)
    assert ripple["spur_dbc"] == pytest.approx(ripple["lower_dbc"])
