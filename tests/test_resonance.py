import math
import shutil
import subprocess
from pathlib import Path

import pytest

from etalon.measure import resonance
from readback import measure, printed

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "rlc.sp"
NGSPICE = shutil.which("ngspice")
FREQUENCIES = [1.6e9 + index * 1e6 for index in range(1601)]

TANKS = {
    "nominal": {"ltank": 1e-9, "rseries": 1.0, "rload": 200.0, "cbase": 3.8e-12, "cstep": 80e-15},
    # an inductor Q near 2.5 pulls the |Z| peak well above the zero phase
    "lossy": {"ltank": 1e-9, "rseries": 6.0, "rload": 100.0, "cbase": 3.0e-12, "cstep": 80e-15},
}
NOMINAL = TANKS["nominal"]


# CLOSED FORMS

def impedance(frequency, capacitance, tank):
    omega = 2 * math.pi * frequency
    inductor = complex(tank["rseries"], omega * tank["ltank"])
    return 1 / (1j * omega * capacitance + 1 / inductor + 1 / tank["rload"])


def zero_phase(capacitance, tank):
    ltank, rseries = tank["ltank"], tank["rseries"]
    return math.sqrt(1 / (ltank * capacitance) - (rseries / ltank) ** 2) / (2 * math.pi)


def susceptance_over_omega(capacitance, tank, frequency=2.4e9):
    omega = 2 * math.pi * frequency
    ltank, rseries = tank["ltank"], tank["rseries"]
    return capacitance - ltank / (rseries ** 2 + (omega * ltank) ** 2)


def bank(tank, units=None):
    units = units or list(range(resonance.CODES))
    return [tank["cbase"] + count * tank["cstep"] for count in units]


# SYNTHETIC TABLES

def write_table(path, columns):
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def tune_table(path, capacitances, tank=NOMINAL, leave_out=()):
    columns = {"frequency": FREQUENCIES}
    for code, capacitance in enumerate(capacitances):
        values = [impedance(frequency, capacitance, tank) for frequency in FREQUENCIES]
        columns[f"zr{code}"] = [value.real for value in values]
        columns[f"zi{code}"] = [value.imag for value in values]
    for name in leave_out:
        del columns[name]
    return write_table(path, columns)


# ONE CODE

def test_zero_phase_hand_value():
    assert resonance.zero_phase([1.0, 2.0, 3.0, 4.0], [0] * 4, [2.0, 1.0, -3.0, -4.0]) == pytest.approx(2.25)
    assert resonance.zero_phase([1.0, 2.0, 3.0], [0] * 3, [1.0, 0.0, -1.0]) == 2.0


@pytest.mark.parametrize("zi, says", [
    ([3.0, 2.0, 1.0, 0.5], "does not fall through zero"),
    ([-2.0, -1.0, 1.0, 2.0], "does not fall through zero"),
    ([1.0, -1.0, 1.0, -1.0], "2 times"),
])
def test_zero_phase_needs_one_downward_crossing(zi, says):
    with pytest.raises(ValueError, match=says):
        resonance.zero_phase([1.0, 2.0, 3.0, 4.0], [0] * 4, zi)


@pytest.mark.parametrize("offset, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_capacitance_point_limit(offset, passes):
    frequency = 2.4e9 + offset
    z = 1 / (2j * math.pi * frequency * 1e-12)
    if passes:
        assert resonance.capacitance([frequency], [z.real], [z.imag]) == pytest.approx(1e-12, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="no sweep point at 2.4 GHz"):
            resonance.capacitance([frequency], [z.real], [z.imag])


# OVER THE CODES

@pytest.mark.parametrize("frequencies, code", [
    ([2.41e9, 2.39e9], 0), ([2.39e9, 2.41e9], 0), ([2.395e9, 2.41e9], 0), ([2.41e9, 2.395e9], 1),
])
def test_centre_code_in_both_orders_and_on_a_tie(frequencies, code):
    assert resonance.nearest_code(frequencies) == code


def test_synthetic_bank(tmp_path):
    result = resonance.figures(resonance.read(tune_table(tmp_path / "tune.txt", bank(NOMINAL))))
    assert result["f_top_ghz"] * 1e9 == pytest.approx(zero_phase(NOMINAL["cbase"], NOMINAL), rel=1e-4)
    assert result["step_min_lsb"] == pytest.approx(1, abs=1e-4)
    assert result["centre_code"] == 7


@pytest.mark.parametrize("units", [
    [0, 1, 2, 3, 4, 5, 6, 7, 7, 8, 9, 10, 11, 12, 13, 14],
    [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 14],
    [0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14],
], ids=["msb", "last", "first"])
def test_missing_unit_gives_a_zero_step(tmp_path, units):
    result = resonance.figures(resonance.read(tune_table(tmp_path / "tune.txt", bank(NOMINAL, units))))
    assert abs(result["step_min_lsb"]) < 1e-3


@pytest.mark.parametrize("units", [
    [0, 0.5, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14.3, 15],
    [0, 0.7, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14.5, 15],
])
def test_least_step_in_both_orders(tmp_path, units):
    result = resonance.figures(resonance.read(tune_table(tmp_path / "tune.txt", bank(NOMINAL, units))))
    assert result["step_min_lsb"] == pytest.approx(0.5, abs=1e-4)


def test_falling_bank_fails(tmp_path):
    path = tune_table(tmp_path / "tune.txt", bank(NOMINAL)[::-1])
    with pytest.raises(ValueError, match="does not rise"):
        resonance.figures(resonance.read(path))


def test_missing_code_column_fails(tmp_path):
    path = tune_table(tmp_path / "tune.txt", bank(NOMINAL), leave_out=["zi7"])
    with pytest.raises(ValueError, match="no column zi7"):
        resonance.read(path)


def test_frequency_out_of_order_fails(tmp_path):
    path = tune_table(tmp_path / "tune.txt", bank(NOMINAL))
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="frequency does not increase at point 10"):
        resonance.figures(resonance.read(path))


def test_no_crossing_names_the_code(tmp_path):
    capacitances = bank(NOMINAL)
    capacitances[15] = 20e-12
    with pytest.raises(ValueError, match="code 15: Im.Z. does not fall through zero"):
        resonance.figures(resonance.read(tune_table(tmp_path / "tune.txt", capacitances)))


# COMMAND LINE

def test_cli_fails_on_a_bad_table(tmp_path):
    bad = tune_table(tmp_path / "tune.txt", bank(NOMINAL), leave_out=["zr3"])
    for path in (bad, tmp_path / "none.txt"):
        result = measure("resonance", path)
        assert result.returncode != 0
        assert result.stdout == ""
        assert len(result.stderr.splitlines()) == 1


# RLC DECK

def run_tank(folder, tank):
    assert NGSPICE, "no ngspice on PATH"
    lines = DECK.read_text().splitlines()
    values = [index for index, line in enumerate(lines) if line.startswith(".param ltank=")]
    assert len(values) == 1
    lines[values[0]] = ".param " + " ".join(f"{name}={value:g}" for name, value in tank.items())
    (folder / "rlc.sp").write_text("\n".join(lines) + "\n")
    subprocess.run([NGSPICE, "-b", "rlc.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "tune.txt"


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    return {name: run_tank(tmp_path_factory.mktemp(name), tank) for name, tank in TANKS.items()}


def test_deck_zero_phase_and_steps(tables):
    result = printed(measure("resonance", tables["nominal"]))
    capacitances = bank(NOMINAL)
    assert result["f_top_ghz"] * 1e9 == pytest.approx(zero_phase(capacitances[0], NOMINAL), rel=1e-3)
    assert result["f_bottom_ghz"] * 1e9 == pytest.approx(zero_phase(capacitances[15], NOMINAL), rel=1e-3)
    assert result["step_min_lsb"] == pytest.approx(1, abs=1e-3)
    nearest = min(range(16), key=lambda code: abs(zero_phase(capacitances[code], NOMINAL) - 2.4e9))
    assert result["centre_code"] == nearest
    assert sorted(result) == sorted(["f_top_ghz", "f_bottom_ghz", "step_min_lsb", "centre_code"]
                                    + [f"f_code{code}_ghz" for code in range(16)])


def test_deck_capacitance(tables):
    columns = resonance.read(tables["nominal"])
    found = [resonance.capacitance(columns["frequency"], columns[f"zr{code}"], columns[f"zi{code}"])
             for code in range(16)]
    # with the inductor attached, Im(Y)/omega is the bank less the inductor's susceptance
    for code, capacitance in enumerate(bank(NOMINAL)):
        assert found[code] == pytest.approx(susceptance_over_omega(capacitance, NOMINAL),
                                            abs=0.005 * capacitance)
        assert found[code] - found[0] == pytest.approx(code * NOMINAL["cstep"], rel=0.005, abs=1e-18)


def test_lossy_tank_zero_phase_is_not_the_peak(tables):
    columns = resonance.read(tables["lossy"])
    result = resonance.figures(columns)
    lossy = TANKS["lossy"]
    for code, name in ((0, "f_top_ghz"), (15, "f_bottom_ghz")):
        expected = zero_phase(bank(lossy)[code], lossy)
        magnitudes = [math.hypot(real, imaginary)
                      for real, imaginary in zip(columns[f"zr{code}"], columns[f"zi{code}"])]
        peak = columns["frequency"][magnitudes.index(max(magnitudes))]
        assert abs(peak / expected - 1) > 0.03
        assert result[name] * 1e9 == pytest.approx(expected, rel=1e-3)
