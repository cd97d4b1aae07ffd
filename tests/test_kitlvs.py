import os
import shutil
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from etalon import netlist
from etalon.checks import kitlvs
from etalon.checks.kitlvs import KitLvsError, Outcome

CASE_DIR = Path(__file__).parent / "cases"
CASES = tomllib.loads((CASE_DIR / "kitlvs.toml").read_text())["case"]
SMALLEST = "mim"


def views(built, cell, tmp_path, edits=()):
    """The built GDS folder, and a netlist folder with the cell's CDL view after the edits."""
    gds, spice = built[cell]
    text = spice.with_suffix(".cdl").read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    folder = tmp_path / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.cdl").write_text(text)
    return gds.parent, folder


@pytest.fixture(scope="module")
def as_built(built, tmp_path_factory):
    """One run of the deck on the smallest cell as built, and one with a wider device."""
    root = tmp_path_factory.mktemp("kitlvs")
    runs = {}
    for name, edits in (("match", ()), ("mismatch", [["w=7.4u", "w=7.405u"]])):
        gds_dir, netlists = views(built, SMALLEST, root / name, edits)
        outcome = kitlvs.run_cell(SMALLEST, gds_dir, netlists, root / name / "runs")
        assert outcome.verdict == name, outcome.detail
        runs[name] = (root / name / "runs" / SMALLEST, netlists / f"{SMALLEST}.cdl")
    return runs


# CASES

@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_cases(tmp_path, built, case):
    gds_dir, netlists = views(built, case["cell"], tmp_path, case.get("edits", ()))
    outcome = kitlvs.run_cell(case["cell"], gds_dir, netlists, tmp_path / "runs")
    assert outcome.verdict == case["expect"], outcome.detail
    assert outcome.passed == (case["expect"] == "match")
    assert outcome.cpu > 0


def test_rbias_segments_extracted(tmp_path, built):
    gds_dir, netlists = views(built, "rbias", tmp_path)
    outcome = kitlvs.run_cell("rbias", gds_dir, netlists, tmp_path / "runs")
    assert outcome.verdict == "match", outcome.detail

    lines = [text for _, text in netlist.statements(tmp_path / "runs" / "rbias" / "rbias_extracted.cir")]
    extracted = []
    for line in lines:
        if line.startswith("R"):
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            assert words[4] == "rppd"
            extracted.append((words[1:4], round(netlist.spice_number(params["w"]) * 1e6, 4),
                              round(netlist.spice_number(params["l"]) * 1e6, 4)))
    assert not [line for line in lines if line[0] in "MCDQ"]

    written = netlist.read(built["rbias"][1])["rbias"].elements
    wanted = Counter((round(netlist.spice_number(e.params["w"]) * 1e6, 4), round(netlist.spice_number(e.params["l"]) * 1e6, 4))
                     for e in written)
    assert Counter((w, l) for _, w, l in extracted) == wanted
    assert len(extracted) == len(written)

    # one chain from PLUS to MINUS, every body on VSS
    ends = Counter(net for nets, _, _ in extracted for net in nets[:2])
    assert ends["PLUS"] == 1 and ends["MINUS"] == 1
    assert all(count == 2 for net, count in ends.items() if net not in ("PLUS", "MINUS"))
    assert {nets[2] for nets, _, _ in extracted} == {"VSS"}


# INPUTS

def test_missing_gds_fails(tmp_path, built):
    _, netlists = views(built, SMALLEST, tmp_path)
    outcome = kitlvs.run_cell(SMALLEST, tmp_path / "gds", netlists, tmp_path / "runs")
    assert outcome.verdict == "error" and not outcome.passed
    assert "no GDS" in outcome.detail


def test_missing_cdl_fails(tmp_path, built):
    gds_dir, _ = views(built, SMALLEST, tmp_path)
    outcome = kitlvs.run_cell(SMALLEST, gds_dir, tmp_path / "none", tmp_path / "runs")
    assert outcome.verdict == "error" and "no CDL view" in outcome.detail


def test_garbled_gds_fails(tmp_path, built):
    _, netlists = views(built, SMALLEST, tmp_path)
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / f"{SMALLEST}.gds").write_bytes(b"not a layout")
    outcome = kitlvs.run_cell(SMALLEST, tmp_path / "gds", netlists, tmp_path / "runs")
    assert outcome.verdict == "error" and "not a readable layout" in outcome.detail


def test_shape_limit(monkeypatch, tmp_path, built):
    gds, spice = built[SMALLEST]
    cdl = spice.with_suffix(".cdl")
    count = kitlvs.count_shapes(gds, SMALLEST)
    monkeypatch.setattr(kitlvs, "SHAPE_LIMIT", count)
    kitlvs.check_inputs(SMALLEST, gds, cdl)
    monkeypatch.setattr(kitlvs, "SHAPE_LIMIT", count - 1)
    with pytest.raises(KitLvsError, match="over the limit"):
        kitlvs.check_inputs(SMALLEST, gds, cdl)


@pytest.mark.parametrize("change", [{"PDK_ROOT": "nokit"}, {"PYTHON_EXE": "nokit/python3"}, {"PDK_ROOT": None}])
def test_missing_kit_fails(tmp_path, built, change):
    environ = dict(os.environ)
    for key, value in change.items():
        if value is None:
            environ.pop(key, None)
        else:
            environ[key] = str(tmp_path / value)
    gds_dir, netlists = views(built, SMALLEST, tmp_path)
    outcome = kitlvs.run_cell(SMALLEST, gds_dir, netlists, tmp_path / "runs", environ)
    assert outcome.verdict == "error" and not outcome.passed


def test_cpu_limit_fails(monkeypatch, tmp_path, built):
    monkeypatch.setattr(kitlvs, "CPU_LIMIT", 1)
    gds_dir, netlists = views(built, SMALLEST, tmp_path)
    outcome = kitlvs.run_cell(SMALLEST, gds_dir, netlists, tmp_path / "runs")
    assert outcome.verdict == "error" and "CPU s" in outcome.detail


def test_hung_run_fails(monkeypatch, tmp_path, built):
    monkeypatch.setattr(kitlvs, "WALL_LIMIT", 0.5)
    gds_dir, netlists = views(built, SMALLEST, tmp_path)
    outcome = kitlvs.run_cell(SMALLEST, gds_dir, netlists, tmp_path / "runs")
    assert outcome.verdict == "error" and "no verdict after" in outcome.detail


# RUN FOLDERS

def copy_run(source, target):
    shutil.copytree(source, target)
    return target


def test_verdicts_read_back(as_built):
    for name, (folder, cdl) in as_built.items():
        assert kitlvs.read_verdict(folder, SMALLEST, cdl)[0] == name


def test_no_verdict_line_fails(tmp_path, as_built):
    folder = copy_run(as_built["match"][0], tmp_path / "run")
    log = folder / f"{SMALLEST}.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if kitlvs.MATCH not in line))
    with pytest.raises(KitLvsError, match="no verdict line"):
        kitlvs.read_verdict(folder, SMALLEST)


def test_two_verdict_lines_fail(tmp_path, as_built):
    folder = copy_run(as_built["match"][0], tmp_path / "run")
    log = folder / f"{SMALLEST}.log"
    log.write_text(log.read_text() + kitlvs.MISMATCH + "\n")
    with pytest.raises(KitLvsError, match="2 verdict lines"):
        kitlvs.read_verdict(folder, SMALLEST)


@pytest.mark.parametrize("missing", [f"{SMALLEST}.log", f"{SMALLEST}.lvsdb"])
def test_missing_log_or_report_fails(tmp_path, as_built, missing):
    folder = copy_run(as_built["match"][0], tmp_path / "run")
    (folder / missing).unlink()
    with pytest.raises(KitLvsError, match="no log|no report"):
        kitlvs.read_verdict(folder, SMALLEST)


def test_garbled_report_fails(tmp_path, as_built):
    folder = copy_run(as_built["match"][0], tmp_path / "run")
    (folder / f"{SMALLEST}.lvsdb").write_text("garbled\n")
    with pytest.raises(KitLvsError, match="report"):
        kitlvs.read_verdict(folder, SMALLEST)


def test_log_and_report_disagree_fails(tmp_path, as_built):
    folder = copy_run(as_built["match"][0], tmp_path / "run")
    shutil.copy(as_built["mismatch"][0] / f"{SMALLEST}.lvsdb", folder / f"{SMALLEST}.lvsdb")
    with pytest.raises(KitLvsError, match="says match, but"):
        kitlvs.read_verdict(folder, SMALLEST)


def test_run_on_another_netlist_fails(tmp_path, as_built):
    with pytest.raises(KitLvsError, match="did not read"):
        kitlvs.read_verdict(as_built["match"][0], SMALLEST, tmp_path / f"{SMALLEST}.cdl")


# PENDING ROWS

def test_pending_rows():
    assert kitlvs.read_pending(CASE_DIR / "kitlvs_pending") == {"mim": "tool: stand-in row of the kit LVS tests"}


def test_pending_row_without_tool_reason_fails():
    with pytest.raises(KitLvsError, match="tool:"):
        kitlvs.read_pending(CASE_DIR / "kitlvs_pending_no_reason")


def test_listed_cell_that_matches_fails(tmp_path, built, capsys):
    gds_dir, netlists = views(built, SMALLEST, tmp_path)
    code = kitlvs.main([SMALLEST, "--gds", str(gds_dir), "--netlists", str(netlists), "--runs", str(tmp_path / "runs"),
                        "--pending", str(CASE_DIR / "kitlvs_pending")])
    out = capsys.readouterr().out
    assert code == 1
    assert "must go" in out and "kit-lvs: FAIL mim" in out


def stub(verdicts):
    def run_cell(cell, *_):
        return Outcome(cell, verdicts[cell], wall=1.0, cpu=1.0)
    return run_cell


@pytest.mark.parametrize("verdicts, pending, code", [
    ({"mim": "match", "rbias": "match"}, None, 0),
    ({"mim": "mismatch", "rbias": "match"}, None, 1),
    ({"mim": "match", "rbias": "mismatch"}, None, 1),
    ({"mim": "error", "rbias": "match"}, None, 1),
    ({"mim": "mismatch", "rbias": "match"}, "kitlvs_pending", 0),
    ({"mim": "error", "rbias": "match"}, "kitlvs_pending", 1),
])
def test_step_verdict(monkeypatch, tmp_path, verdicts, pending, code):
    monkeypatch.setattr(kitlvs, "run_cell", stub(verdicts))
    path = CASE_DIR / pending if pending else tmp_path / "empty"
    if not pending:
        path.write_text("")
    assert kitlvs.main(["mim", "rbias", "--pending", str(path)]) == code


def test_stale_row_fails(monkeypatch, capsys):
    monkeypatch.setattr(kitlvs, "run_cell", stub({"rbias": "match"}))
    assert kitlvs.main(["rbias", "--pending", str(CASE_DIR / "kitlvs_pending")]) == 1
    assert "not checked" in capsys.readouterr().out


def test_unreadable_pending_fails(tmp_path):
    assert kitlvs.main(["mim", "--pending", str(tmp_path / "none")]) == 2


# FLOATING DRAINS

class FakeNet:
    def __init__(self, terminals, pins=0):
        self.terminals, self.pins = terminals, pins

    def terminal_count(self):
        return self.terminals

    def pin_count(self):
        return self.pins


class FakePair:
    def __init__(self, status, first, second):
        self._status, self._first, self._second = status, first, second

    def status(self):
        return self._status

    def first(self):
        return self._first

    def second(self):
        return self._second


WARNING = kitlvs.kdb.NetlistCrossReference.MatchWithWarning
MISMATCH = kitlvs.kdb.NetlistCrossReference.Mismatch


@pytest.mark.parametrize("status, first, second, floating", [
    (WARNING, FakeNet(1), FakeNet(1), True),
    (WARNING, FakeNet(2), FakeNet(1), False),
    (WARNING, FakeNet(1), FakeNet(2), False),
    (WARNING, FakeNet(1, pins=1), FakeNet(1), False),
    (WARNING, FakeNet(1), None, False),
    (WARNING, None, FakeNet(1), False),
    (MISMATCH, FakeNet(1), FakeNet(1), False),
])
def test_only_lone_terminals_pair_with_a_warning(status, first, second, floating):
    assert kitlvs._floating_pair(FakePair(status, first, second)) == floating
