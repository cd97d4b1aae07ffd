import argparse
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# THE KIT'S DECK
# Flat mode, because the deck finds an rppd, a ptap1 or a MIM from layers that the
# generators spread over parent and child cells, and the schematic's own subcircuits are
# then flattened into the top by the deck's alignment. Series and parallel resistors are
# kept apart, so every rppd segment is compared with its own w and l. Top-level ports stay
# strict and no net is joined implicitly.
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
OPTIONS = ["--run_mode=flat", "--no_series_res", "--no_parallel_res"]
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

# LIMITS
# The layout's flat shape count bounds the deck's work before it starts. The CPU limit is
# set on the deck's processes and does not stretch when the machine is loaded; the wall
# limit only catches a process that hangs without using the CPU.
SHAPE_LIMIT = 1_000_000
CPU_LIMIT = 600                 # CPU seconds per cell
WALL_LIMIT = 1800               # s per cell

ROW = "kit_lvs"                 # pending key kit_lvs:CELL, whose reason must start with 'tool:'


class KitLvsError(Exception):
    """A run that leaves no verdict."""


@dataclass
class Outcome:
    cell: str
    verdict: str                # match, mismatch or error
    detail: str = ""
    wall: float = 0.0           # s
    cpu: float = 0.0            # CPU s of the deck's processes
    listed: str = ""            # reason of the cell's tool row, if any

    @property
    def passed(self):
        if self.listed:
            return self.verdict == "mismatch"
        return self.verdict == "match"

    @property
    def note(self):
        if self.listed and self.verdict == "match":
            return f"matches, so its {ROW}:{self.cell} row in signoff/pending must go"
        if self.listed and self.verdict == "mismatch":
            return f"open on its tool row ({self.detail})"
        return self.detail


def kit(environ=None):
    """The Python that runs the kit's script, and the script."""
    environ = os.environ if environ is None else environ
    python, root = environ.get("PYTHON_EXE"), environ.get("PDK_ROOT")
    if not python or not root:
        raise KitLvsError("PYTHON_EXE and PDK_ROOT must name the kit's Python and the PDK root")
    script = Path(root) / DECK
    if not Path(python).is_file():
        raise KitLvsError(f"PYTHON_EXE {python}: no such file")
    if not script.is_file():
        raise KitLvsError(f"{script}: no such file, so the kit's LVS deck is missing")
    return python, script


def count_shapes(gds, cell):
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitLvsError(f"{gds}: not a readable layout ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise KitLvsError(f"{gds}: no cell {cell}")
    count = 0
    for layer in layout.layer_indexes():
        shapes = top.begin_shapes_rec(layer)
        while not shapes.at_end():
            count += 1
            shapes.next()
    return count


def _floating_pair(pair):
    """A pair of nets that each reach one device terminal and no pin, paired with a warning.

    A ROM bit without its via leaves the drain on such a net. The bits of one word line are
    alike, so the deck can pair their floating drains in any order and warns; any other
    difference still shows on the devices or on the bitlines."""
    if pair.status() != kdb.NetlistCrossReference.MatchWithWarning:
        return False
    nets = (pair.first(), pair.second())
    return all(net is not None and net.terminal_count() == 1 and net.pin_count() == 0 for net in nets)


def _unmatched(report):
    """Counts of the circuits, nets, devices and pins that the report does not pair."""
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise KitLvsError(f"{report}: not a readable report ({error})") from None
    xref = lvs.xref()
    if xref is None:
        raise KitLvsError(f"{report}: holds no comparison")
    match = kdb.NetlistCrossReference.Match
    counts = {"circuits": 0, "nets": 0, "devices": 0, "pins": 0}
    pairs = 0
    for circuit in xref.each_circuit_pair():
        pairs += 1
        if circuit.status() != match:
            counts["circuits"] += 1
        counts["nets"] += sum(1 for pair in xref.each_net_pair(circuit)
                              if pair.status() != match and not _floating_pair(pair))
        counts["devices"] += sum(1 for pair in xref.each_device_pair(circuit) if pair.status() != match)
        counts["pins"] += sum(1 for pair in xref.each_pin_pair(circuit) if pair.status() != match)
    if pairs == 0:
        raise KitLvsError(f"{report}: holds no circuit")
    return counts


def read_verdict(folder, cell, cdl=None):
    """match or mismatch, with a short account, from a run folder of the kit's deck."""
    folder = Path(folder)
    log = folder / f"{cell}.log"
    if not log.is_file():
        raise KitLvsError(f"{log}: no log")
    text = log.read_text(errors="replace")
    if cdl is not None and f"Netlist file: {Path(cdl).resolve()}" not in text:
        raise KitLvsError(f"{log}: the run did not read {cdl}")
    matches, mismatches = text.count(MATCH), text.count(MISMATCH)
    if matches + mismatches == 0:
        raise KitLvsError(f"{log}: no verdict line")
    if matches + mismatches > 1:
        raise KitLvsError(f"{log}: {matches + mismatches} verdict lines")

    report = folder / f"{cell}.lvsdb"
    if not report.is_file():
        raise KitLvsError(f"{report}: no report")
    counts = _unmatched(report)
    account = ", ".join(f"{count} {kind}" for kind, count in counts.items() if count)
    if matches:
        if account:
            raise KitLvsError(f"{log} says match, but {report.name} leaves {account} unmatched")
        return "match", ""
    return "mismatch", f"unmatched: {account}" if account else "ports missing or mislabelled"


def check_inputs(cell, gds, cdl):
    if not Path(gds).is_file():
        raise KitLvsError(f"{gds}: no GDS")
    if not Path(cdl).is_file():
        raise KitLvsError(f"{cdl}: no CDL view")
    shapes = count_shapes(gds, cell)
    if shapes > SHAPE_LIMIT:
        raise KitLvsError(f"{gds}: {shapes} shapes, over the limit of {SHAPE_LIMIT}")


def _limit_cpu():
    resource.setrlimit(resource.RLIMIT_CPU, (CPU_LIMIT, CPU_LIMIT))


def run_cell(cell, gds_dir, netlist_dir, runs_dir, environ=None):
    gds = Path(gds_dir) / f"{cell}.gds"
    cdl = Path(netlist_dir) / f"{cell}.cdl"
    folder = Path(runs_dir) / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    try:
        python, script = kit(environ)
        check_inputs(cell, gds, cdl)
    except KitLvsError as error:
        return Outcome(cell, "error", str(error))

    command = [python, str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}", *OPTIONS]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.out", "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environ, preexec_fn=_limit_cpu, start_new_session=True)
        try:
            code = process.wait(timeout=WALL_LIMIT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            code = None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if code is None:
        return Outcome(cell, "error", f"no verdict after {WALL_LIMIT} s", wall, cpu)
    if code != 0 and (code == -signal.SIGXCPU or cpu >= CPU_LIMIT):
        return Outcome(cell, "error", f"over the limit of {CPU_LIMIT} CPU s", wall, cpu)
    if code != 0:
        return Outcome(cell, "error", f"the kit's script exited with {code}, see {folder / 'run.out'}", wall, cpu)
    try:
        verdict, detail = read_verdict(folder, cell, cdl)
    except KitLvsError as error:
        return Outcome(cell, "error", str(error), wall, cpu)
    return Outcome(cell, verdict, detail, wall, cpu)


def read_pending(path):
    """{cell: reason} of the pending rows kit_lvs:CELL."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(f"{ROW}:"):
            continue
        cell = words[0].split(":", 1)[1]
        reason = words[1].strip() if len(words) > 1 else ""
        if not cell or not reason.startswith("tool:"):
            raise KitLvsError(f"{path}:{number}: a {ROW} row names a cell and gives a reason starting with 'tool:'")
        if cell in rows:
            raise KitLvsError(f"{path}:{number}: {cell} is listed twice")
        rows[cell] = reason
    return rows


def drawn_cells():
    from etalon import build
    return [name for name, generate in build.GENERATORS.items() if generate().drawn]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.checks.kitlvs",
                                     description="The kit's KLayout LVS deck on every drawn cell, each against its CDL view.")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every drawn cell of etalon.build)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--runs", default="build/kit-lvs", help="a run folder per cell goes here")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    try:
        listed = read_pending(args.pending)
    except (OSError, KitLvsError) as error:
        print(f"kit-lvs: ERROR {error}")
        return 2
    cells = args.cells or drawn_cells()
    stale = sorted(set(listed) - set(cells))

    outcomes = []
    for cell in cells:
        outcome = run_cell(cell, args.gds, args.netlists, args.runs)
        outcome.listed = listed.get(cell, "")
        outcomes.append(outcome)
        print(f"{cell:12s} {outcome.verdict:9s} {outcome.wall:6.1f} s {outcome.cpu:6.1f} CPU s  "
              f"{'ok' if outcome.passed else 'FAIL'}  {outcome.note}", flush=True)
    for cell in stale:
        print(f"{cell:12s} listed as {ROW}:{cell} in {args.pending}, but not checked  FAIL")

    wall = sum(outcome.wall for outcome in outcomes)
    cpu = sum(outcome.cpu for outcome in outcomes)
    failed = [outcome.cell for outcome in outcomes if not outcome.passed] + stale
    print(f"kit-lvs: {len(outcomes)} cells in {wall:.1f} s, {cpu / 60:.2f} core-minutes")
    if failed:
        print(f"kit-lvs: FAIL {' '.join(failed)}")
        return 1
    print("kit-lvs: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
