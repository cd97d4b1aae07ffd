import importlib.util
import math
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "probe"
LIMITS = CASES / "limits.toml"
SCHEMATIC = CASES / "schematic"

spec = importlib.util.spec_from_file_location("extracted_stage", ROOT / "benches" / "probes" / "extracted_stage.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def assemble(extracted, layouts=None):
    return probe.assemble(SCHEMATIC / "doubler.spice", extracted, SCHEMATIC, layouts)


# CELL FILE

def test_cells_in_order_of_first_use():
    text, cells = assemble(CASES / "extracted")
    assert cells == ["inner", "pair"]
    assert text.count(".subckt inner ") == text.count(".subckt pair ") == 1
    assert text.index(".subckt doubler IN OUT VSS") < text.index(".subckt inner") < text.index(".subckt pair")
    assert "XB MID OUT pair" in text and "Rw0 B B__label1xt0 12.5" in text


def test_missing_extracted_cell_fails(tmp_path):
    shutil.copy(CASES / "extracted" / "inner.spice", tmp_path)
    with pytest.raises(ValueError, match="no extracted netlist .*pair.spice of cell pair"):
        assemble(tmp_path)


def test_port_order_mismatch_fails():
    with pytest.raises(ValueError, match="ports MINUS PLUS against the schematic's PLUS MINUS"):
        assemble(CASES / "extracted_swapped")


def test_missing_schematic_view_fails(tmp_path):
    shutil.copy(SCHEMATIC / "doubler.spice", tmp_path)
    shutil.copy(SCHEMATIC / "inner.spice", tmp_path)
    with pytest.raises(ValueError, match="no schematic view .*pair.spice"):
        probe.assemble(tmp_path / "doubler.spice", CASES / "extracted", tmp_path)


@pytest.mark.parametrize("name, message", [
    ("truncated", "subcircuit pair is not closed"),
    ("nested", r"\.subckt inside the flat subcircuit pair"),
    ("other_cell", "subcircuit inner, expected pair"),
    ("noise", "not an element line"),
    ("short_line", "not an element line: 'Rw0 MINUS'"),
    ("wrong_ends", "subcircuit pair is not closed"),
    ("empty", "empty netlist"),
])
def test_garbled_extracted_netlist_fails(tmp_path, name, message):
    shutil.copy(CASES / "extracted" / "inner.spice", tmp_path)
    shutil.copy(CASES / "garbled" / f"{name}.spice", tmp_path / "pair.spice")
    with pytest.raises(ValueError, match=message):
        assemble(tmp_path)


def test_extraction_older_than_its_layout_fails(tmp_path):
    extracted, layouts = tmp_path / "extracted", tmp_path / "gds"
    shutil.copytree(CASES / "extracted", extracted)
    layouts.mkdir()
    for cell in ("inner", "pair"):
        (layouts / f"{cell}.gds").write_bytes(b"")
        os.utime(layouts / f"{cell}.gds", (1000, 1000))
        os.utime(extracted / f"{cell}.spice", (2000, 2000))
    assemble(extracted, layouts)

    os.utime(layouts / "pair.gds", (3000, 3000))
    with pytest.raises(ValueError, match="pair.spice is older than .*pair.gds"):
        assemble(extracted, layouts)

    (layouts / "pair.gds").unlink()
    with pytest.raises(ValueError, match="no layout .*pair.gds"):
        assemble(extracted, layouts)


# HEADER

def test_header_of_the_slow_corner():
    models = "/kit/ihp-sg13g2/libs.tech/ngspice/models"
    assert probe.header(LIMITS, "slow", "/kit").splitlines() == [
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_ss",
        f".include {models}/sg13g2_bondpad.lib",
        ".options klu",
        ".temp 125",
        ".param vdd=1.08",
        ".param iref=4.75e-05",
        ".include cells.spice",
    ]


def test_header_of_a_skewed_corner_takes_the_typical_diode():
    lines = probe.header(LIMITS, "skewed", "/kit").splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_sf")
    assert lines[2].endswith("res_typ") and lines[3].endswith("cap_typ") and lines[4].endswith("hbt_bcs")
    assert lines[5].endswith("cornerDIO.lib dio_tt")
    assert not any(line.startswith(".param iref") for line in lines)


def test_header_of_the_project_corners_follows_the_limits_file():
    lines = probe.header(probe.LIMITS, "fast", "/kit").splitlines()
    assert ".param vdd=1.32" in lines and ".temp -40" in lines and ".param iref=5.25e-05" in lines


@pytest.mark.parametrize("name, message", [
    ("nocorner", "no corner 'nocorner'"),
    ("unknown_process", "process 'qq' is not one of"),
    ("no_supply", "corner no_supply .* has no vdd"),
    ("unknown_res", "res 'high' is not one of"),
])
def test_bad_corner_fails(name, message):
    with pytest.raises(ValueError, match=message):
        probe.header(LIMITS, name, "/kit")


# DECKS

def test_drive_deck_changes_only_its_maximum_step():
    text = (ROOT / "benches" / "drive.sp").read_text()
    deck = probe.deck(text, "HEADER\n", "tt, every cell extracted", step="5p")
    title, header, body = deck.split("\n", 2)
    assert title == text.splitlines()[0] + " (tt, every cell extracted)"
    assert header == "HEADER"
    assert "tran 1p 30n 10n 5p" in body and "tran 1p 30n 10n 10p" not in body
    original = text.split("\n", 1)[1]
    assert body == original.replace("tran 1p 30n 10n 10p", "tran 1p 30n 10n 5p").replace(
        ".endc", "rusage all\n.endc")


def test_short_drive_window():
    text = (ROOT / "benches" / "drive.sp").read_text()
    assert "tran 1p 5n 0 10p" in probe.deck(text, "", "tt", step="10p", stop="5n", start="0")


def test_tune_points():
    text = (ROOT / "benches" / "tune.sp").read_text()
    assert "ac lin 71 1.8g 3.2g" in probe.deck(text, "", "tt", points=71)
    with pytest.raises(ValueError, match="0 tran lines"):
        probe.deck(text, "", "tt", step="10p")
    with pytest.raises(ValueError, match="0 'ac lin' lines"):
        probe.deck((ROOT / "benches" / "drive.sp").read_text(), "", "tt", points=71)


@pytest.mark.parametrize("points, holds", [(281, True), (141, True), (71, True), (29, True), (15, True),
                                           (100, False), (280, False), (1, False)])
def test_tune_points_keep_the_target_on_a_point(points, holds):
    _, low, high = probe.sweep((ROOT / "benches" / "tune.sp").read_text())
    if holds:
        assert probe.check_points(points, low, high) == points
    else:
        with pytest.raises(ValueError, match="miss 2.4 GHz"):
            probe.check_points(points, low, high)


def test_sweep_of_the_tune_bench():
    assert probe.sweep((ROOT / "benches" / "tune.sp").read_text()) == (57, 1.8e9, 3.2e9)


def test_window_of_the_committed_benches():
    assert probe.tran_window((ROOT / "benches" / "drive.sp").read_text()) == pytest.approx((30e-9, 10e-9))
    assert probe.tran_window((ROOT / "benches" / "ripple.sp").read_text()) == pytest.approx((140e-9, 40e-9))


# LOGS

def test_log_of_a_klu_run():
    text = (CASES / "logs" / "klu.txt").read_text()
    assert probe.check_log(text) == 61.412
    assert probe.printed(text, "idd_ma") == 10.283


@pytest.mark.parametrize("name, message", [
    ("sparse", "did not solve with KLU"),
    ("mixed", "did not solve with KLU"),
    ("error", "Timestep too small"),
    ("no_time", "no elapsed time"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(ValueError, match=message):
        probe.check_log((CASES / "logs" / name).with_suffix(".txt").read_text())


def test_figure_missing_from_the_log_fails():
    with pytest.raises(ValueError, match="iref_headroom_v is not printed"):
        probe.printed((CASES / "logs" / "klu.txt").read_text(), "iref_headroom_v")


# SETTLING

STEP = 10e-12
SAMPLES = 10001                   # 0 to 100 ns
DROP = 2500                       # the carrier falls from 2 V to 1 V at 25 ns


def settling_drive():
    """A carrier of 2 V peak until 25 ns and 1 V after, with 1 mV of fundamental."""
    time = [index * STEP for index in range(SAMPLES)]
    vd = [(2.0 if index < DROP else 1.0) * math.sin(2 * math.pi * 2.4e9 * moment)
          + 1e-3 * math.sin(2 * math.pi * 1.2e9 * moment) for index, moment in enumerate(time)]
    return {"time": time, "vd": vd, "il": [0.01] * SAMPLES, "vdd": [1.2] * SAMPLES}


def test_settling_windows_by_hand():
    """Over 10 to 30 ns the carrier is 2 V for 15 ns and 1 V for 5 ns, so 1.75 V on average, and
    over 20 to 40 ns 1.25 V. Every window from 30 ns on sees 1 V."""
    rows = probe.settling(settling_drive(), "drive", [40e-9, 10e-9, 30e-9, 20e-9], 40e-9, 20e-9)
    assert [row["settle"] for row in rows] == pytest.approx([10e-9, 20e-9, 30e-9, 40e-9])
    differences = [row["difference"] for row in rows]
    assert differences == pytest.approx([20 * math.log10(1.75), 20 * math.log10(1.25), 0, 0], abs=1e-6)
    assert rows[0]["early"]["pout_dbm"] == pytest.approx(10 * math.log10(1.75 ** 2 / 200 / 1e-3), abs=1e-6)
    assert rows[0]["late"]["pout_dbm"] == pytest.approx(10 * math.log10(1 / 200 / 1e-3), abs=1e-6)
    assert probe.shortest(rows, 0.05) == pytest.approx(30e-9)


def test_window_ends_on_samples():
    columns = settling_drive()
    window = probe.window(columns, 30e-9, 20e-9)
    assert len(window["vd"]) == 2001
    assert window["time"][0] == pytest.approx(30e-9) and window["time"][-1] == pytest.approx(50e-9)
    with pytest.raises(ValueError, match="outside the run"):
        probe.window(columns, 90e-9, 20e-9)
    with pytest.raises(ValueError, match="not on a sample"):
        probe.window(columns, 30.005e-9, 20e-9)


def rows(differences):
    return [{"settle": settle, "difference": difference} for settle, difference in differences]


@pytest.mark.parametrize("differences, expected", [
    ([(10e-9, 0.2), (20e-9, 0.051), (30e-9, 0.049), (40e-9, 0.01)], 30e-9),
    ([(10e-9, 0.2), (20e-9, 0.049), (30e-9, 0.051), (40e-9, 0.01)], 40e-9),
    ([(40e-9, 0.01), (30e-9, 0.049), (20e-9, 0.051), (10e-9, 0.2)], 30e-9),
    ([(10e-9, 0.049), (20e-9, 0.05), (30e-9, 0.0), (40e-9, 0.0)], 10e-9),
    ([(10e-9, 0.0), (20e-9, 0.0), (30e-9, 0.0), (40e-9, 0.051)], None),
])
def test_shortest_settling_holds_every_longer_one(differences, expected):
    found = probe.shortest(rows(differences), 0.05)
    assert found == (None if expected is None else pytest.approx(expected))


# COMPARISONS

def test_step_agreement_at_the_limit():
    records = [{"step": step, "figures": {"spur_dbc": value}}
               for step, value in (("10p", 56.0), ("20p", 56.0999), ("30p", 55.8999), ("40p", 56.1001))]
    rows = probe.agreement(records, "spur_dbc", 0.1)
    assert [row["holds"] for row in rows] == [True, True, False, False]
    assert rows[2]["difference"] == pytest.approx(0.1001)


def test_worst_code_difference_in_both_orders():
    names = ["f_code0_ghz", "f_code1_ghz"]
    reference = {"f_code0_ghz": 2.4, "f_code1_ghz": 2.3}
    assert probe.worst_difference({"f_code0_ghz": 2.403, "f_code1_ghz": 2.299}, reference, names) == pytest.approx(0.003)
    assert probe.worst_difference({"f_code0_ghz": 2.399, "f_code1_ghz": 2.303}, reference, names) == pytest.approx(0.003)
    assert probe.worst_difference({"f_code0_ghz": 2.399, "f_code1_ghz": 2.297}, reference, names) == pytest.approx(0.003)


# THE STAGE EXTRACTED WHOLE

def stage_layouts(tmp_path, extracted, layout_time=1000, extracted_time=2000):
    copy, layouts = tmp_path / "extracted", tmp_path / "gds"
    shutil.copytree(extracted, copy)
    layouts.mkdir()
    (layouts / "doubler.gds").write_bytes(b"")
    os.utime(layouts / "doubler.gds", (layout_time, layout_time))
    os.utime(copy / "doubler.spice", (extracted_time, extracted_time))
    return copy, layouts


def test_whole_stage_is_its_own_extraction(tmp_path):
    extracted, layouts = stage_layouts(tmp_path, CASES / "stage")
    text = probe.whole_stage(SCHEMATIC / "doubler.spice", extracted, layouts)
    assert text.startswith("* doubler extracted whole from doubler.gds\n")
    assert ".subckt doubler IN OUT VSS" in text and "X1 MID OUT cap_cmim" in text
    assert ".subckt inner" not in text


def test_whole_stage_older_than_its_layout_fails(tmp_path):
    extracted, layouts = stage_layouts(tmp_path, CASES / "stage", layout_time=3000)
    with pytest.raises(ValueError, match="doubler.spice is older than .*doubler.gds"):
        probe.whole_stage(SCHEMATIC / "doubler.spice", extracted, layouts)


def test_whole_stage_missing_fails(tmp_path):
    extracted, layouts = stage_layouts(tmp_path, CASES / "stage")
    (extracted / "doubler.spice").unlink()
    with pytest.raises(ValueError, match="no extracted netlist .*doubler.spice"):
        probe.whole_stage(SCHEMATIC / "doubler.spice", extracted, layouts)
    with pytest.raises(ValueError, match="no layout .*doubler.gds"):
        probe.whole_stage(SCHEMATIC / "doubler.spice", CASES / "stage", tmp_path / "none")


def test_whole_stage_port_order_mismatch_fails(tmp_path):
    extracted, layouts = stage_layouts(tmp_path, CASES / "stage_swapped")
    with pytest.raises(ValueError, match="ports OUT IN VSS against the schematic's IN OUT VSS"):
        probe.whole_stage(SCHEMATIC / "doubler.spice", extracted, layouts)
