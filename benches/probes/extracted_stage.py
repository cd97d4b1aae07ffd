import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from etalon import netlist
from etalon.measure import resonance, spectrum

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "tile.limits.toml"
SCHEMATIC = ROOT / "netlist" / "doubler.spice"
NETLISTS = ROOT / "netlist"
EXTRACTED = ROOT / "build" / "extracted"
LAYOUTS = ROOT / "build" / "gds"
RUNS = ROOT / "build" / "probes"
NOTE = "every cell extracted"
STAGE = "doubler"

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = ("typ", "bcs", "wcs")

# Element letters that Magic writes into an extracted netlist, and the few others a cell may hold
ELEMENTS = "CDKLMRVX"

# The figure that each transient lever compares
LEVER_FIGURE = {"drive": "pout_dbm", "ripple": "spur_dbc"}


# CORNERS

def corner(limits, name):
    """One [[corner]] of the limits file, checked for what the header needs."""
    table = tomllib.loads(Path(limits).read_text())
    entries = table.get("corner", [])
    found = [entry for entry in entries if entry.get("name") == name]
    if not found:
        names = ", ".join(entry.get("name", "?") for entry in entries) or "none"
        raise ValueError(f"no corner {name!r} in {limits} (corners: {names})")
    entry = found[0]
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise ValueError(f"corner {name} in {limits} has no {key}")
    if entry["process"] not in PROCESSES:
        raise ValueError(f"corner {name}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
    for part in ("res", "cap", "hbt"):
        if entry.get(part, "typ") not in PASSIVE:
            raise ValueError(f"corner {name}: {part} {entry[part]!r} is not one of {', '.join(PASSIVE)}")
    return entry


def header(limits, name, pdk_root):
    """Model, temperature and parameter lines of a corner, in the form signoff writes them, with KLU."""
    entry = corner(limits, name)
    process = entry["process"]
    models = Path(pdk_root) / MODELS
    sections = [
        ("MOSlv", f"mos_{process}"),
        ("MOShv", f"mos_{process}"),
        ("RES", f"res_{entry.get('res', 'typ')}"),
        ("CAP", f"cap_{entry.get('cap', 'typ')}"),
        ("HBT", f"hbt_{entry.get('hbt', 'typ')}"),
        ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),  # the kit has no skewed diode corner
    ]
    lines = [f".lib {models}/corner{library}.lib {section}" for library, section in sections]
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    lines.append(".options klu")
    lines.append(f".temp {entry['temp']}")
    lines.append(f".param vdd={entry['vdd']}")
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines.append(".include cells.spice")
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root):
    folder = Path(pdk_root) / OSDI
    libraries = sorted(folder.glob("*.osdi"))
    if not libraries:
        raise ValueError(f"no OSDI libraries under {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in libraries]
    return "\n".join(lines) + "\n"


# CELLS

def extracted_ports(path, cell):
    """Ports of the single flat subcircuit of an extracted netlist, after checking its shape."""
    lines = netlist.statements(path)
    if not lines:
        raise ValueError(f"{path}: empty netlist")
    number, first = lines[0]
    words = first.split()
    if words[0].lower() != ".subckt" or len(words) < 2:
        raise ValueError(f"{path} line {number}: expected .subckt {cell}, found {first[:60]!r}")
    if words[1].lower() != cell.lower():
        raise ValueError(f"{path} line {number}: subcircuit {words[1]}, expected {cell}")
    ports = [word for word in words[2:] if "=" not in word]

    number, last = lines[-1]
    words = last.split()
    if words[0].lower() != ".ends" or (len(words) > 1 and words[1].lower() != cell.lower()):
        raise ValueError(f"{path}: subcircuit {cell} is not closed (last line {number}: {last[:60]!r})")

    for number, line in lines[1:-1]:
        words = line.split()
        if words[0].startswith("."):
            raise ValueError(f"{path} line {number}: {words[0]} inside the flat subcircuit {cell}")
        if words[0][0].upper() not in ELEMENTS or len(words) < 3:
            raise ValueError(f"{path} line {number}: not an element line: {line[:60]!r}")
    return ports


def stage_cells(schematic=SCHEMATIC):
    """The stage's subcircuit and the cells that it places, in order of first use."""
    subckts = netlist.read(schematic)
    if STAGE not in subckts:
        raise ValueError(f"{schematic}: no subcircuit {STAGE}")
    stage = subckts[STAGE]
    cells = list(dict.fromkeys(element.model for element in stage.elements))
    return stage, cells


def assemble(schematic=SCHEMATIC, extracted=EXTRACTED, netlists=NETLISTS, layouts=None):
    """The stage's schematic subcircuit with every cell it places from its extracted netlist."""
    stage, cells = stage_cells(schematic)
    parts = [f"* {STAGE} from {Path(schematic).name}, every cell extracted\n", stage.text()]
    for cell in cells:
        view = Path(netlists) / f"{cell}.spice"
        if not view.is_file():
            raise ValueError(f"no schematic view {view} of cell {cell}")
        subckts = netlist.read(view)
        if cell not in subckts:
            raise ValueError(f"{view}: no subcircuit {cell}")
        wanted = subckts[cell].ports

        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"no extracted netlist {path} of cell {cell} (signoff extract signoff/tile.toml {cell})")
        if layouts is not None:
            layout = Path(layouts) / f"{cell}.gds"
            if not layout.is_file():
                raise ValueError(f"no layout {layout} of cell {cell}")
            if layout.stat().st_mtime > path.stat().st_mtime:
                raise ValueError(f"{path} is older than {layout}; extract {cell} again")
        ports = extracted_ports(path, cell)
        if [port.upper() for port in ports] != [port.upper() for port in wanted]:
            raise ValueError(f"{path}: ports {' '.join(ports)} against the schematic's {' '.join(wanted)}")
        parts.append("\n" + path.read_text())
    return "".join(parts), cells


# DECKS

TRAN = re.compile(r"^(\s*tran\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)[ \t]*$", re.M | re.I)
AC = re.compile(r"^(\s*ac\s+lin\s+)(\d+)(\s+\S+\s+\S+)[ \t]*$", re.M | re.I)


def tran_window(text):
    """(stop, start) of the deck's single tran line, in seconds."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} tran lines in the deck, expected one")
    _, _, stop, start, _ = found[0]
    return netlist.spice_number(stop), netlist.spice_number(start)


def sweep(text):
    """(points, low, high) of the deck's single linear AC sweep."""
    found = AC.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} 'ac lin' lines in the deck, expected one")
    _, points, span = found[0]
    low, high = (netlist.spice_number(word) for word in span.split())
    return int(points), low, high


def check_points(points, low, high):
    """A point count of the sweep that keeps 2.4 GHz on a point."""
    share = (resonance.TARGET - low) / (high - low) * (points - 1)
    if points < 2 or abs(share - round(share)) > 1e-6:
        raise ValueError(f"{points} points from {low / 1e9:g} to {high / 1e9:g} GHz miss 2.4 GHz")
    return points


def deck(text, header_text, note, step=None, stop=None, start=None, points=None):
    """A committed bench under the probe's header: the title, the header, then the deck's own lines."""
    title, body = text.split("\n", 1)
    if step is not None or stop is not None or start is not None:
        tran_window(body)

        def retime(match):
            lead, tstep, tstop, tstart, tmax = match.groups()
            return f"{lead}{tstep} {stop or tstop} {start or tstart} {step or tmax}"
        body = TRAN.sub(retime, body)
    if points is not None:
        _, low, high = sweep(body)
        check_points(points, low, high)
        body = AC.sub(lambda match: f"{match[1]}{points}{match[3]}", body)
    if body.count(".endc") != 1:
        raise ValueError("the deck has no single .endc")
    body = body.replace(".endc", "rusage all\n.endc", 1)  # ngspice's own times, read back from the log
    return f"{title} ({note})\n{header_text}{body}"


# RUNS

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"could not find a valid modelname|unable to open|^undefined parameter|too (few|many) parameters",
                   re.I | re.M)
KLU = "Using KLU as Direct Linear Solver"
SPARSE = "Using SPARSE"


def check_log(text):
    """ngspice's own elapsed time of a run that ended cleanly on KLU."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise ValueError(f"ngspice reported: {'; '.join(errors[:3])}")
    if KLU not in text or SPARSE in text:
        raise ValueError("the run did not solve with KLU alone")
    found = re.findall(r"^Total elapsed time \(seconds\) = (\S+)", text, re.M)
    if not found:
        raise ValueError("no elapsed time in the log (rusage all did not run)")
    return float(found[-1])


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ValueError(f"{name} is not printed in the log")
    return float(found[-1])


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with changes" if dirty else "")


def simulate(bench, corner_name, cells_text, limits=LIMITS, step=None, stop=None, start=None, points=None,
             whole=True):
    """One bench in its own folder under build/probes; returns its record with times and figures.
    With whole false the written window is not measured as one, and the caller cuts it up."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    if not shutil.which("ngspice"):
        raise ValueError("no ngspice on PATH")
    parts = [bench, corner_name] + [value for value in (step, start, stop) if value]
    parts += [f"{points}pts"] if points else []
    folder = RUNS / "-".join(parts)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    text = (BENCHES / f"{bench}.sp").read_text()
    note = f"{corner_name}, {NOTE}"
    (folder / "cells.spice").write_text(cells_text)
    (folder / "run.sp").write_text(deck(text, header(limits, corner_name, pdk_root), note, step, stop, start, points))
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT)
    wall = time.monotonic() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    log_text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise ValueError(f"ngspice exited {done.returncode}; see {folder / 'run.log'}")
    try:
        own = check_log(log_text)
        figures = measure(bench, folder, log_text) if whole else {}
    except ValueError as error:
        raise ValueError(f"{folder.relative_to(ROOT)}: {error}") from None

    record = {"bench": bench, "corner": corner_name, "step": step, "stop": stop, "start": start,
              "points": points, "wall_s": wall, "cpu_s": cpu, "ngspice_s": own, "figures": figures,
              "commit": commit(), "folder": str(folder.relative_to(ROOT))}
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def measure(bench, folder, log_text):
    if bench == "tune":
        return resonance.figures(resonance.read(folder / "tune.dat"))
    figures = spectrum.measure(bench, folder / f"{bench}.dat")
    if bench == "drive":
        figures["idd_ma"] = printed(log_text, "idd_ma")
        figures["iref_headroom_v"] = printed(log_text, "iref_headroom_v")
    return figures


# SETTLING

def window(columns, start, length):
    """The samples from start to start + length, both ends included, of a uniform table."""
    times = columns["time"]
    step = spectrum.check_scale(times)
    first = round((start - times[0]) / step)
    last = round((start + length - times[0]) / step)
    if first < 0 or last > len(times) - 1:
        raise ValueError(f"the window {start * 1e9:g} to {(start + length) * 1e9:g} ns is outside the run, "
                         f"{times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")
    for index, moment in ((first, start), (last, start + length)):
        if abs(times[index] - moment) > step / 100:
            raise ValueError(f"{moment * 1e9:g} ns is not on a sample of the {step * 1e12:g} ps scale")
    return {name: values[first:last + 1] for name, values in columns.items()}


def settling(columns, bench, settles, later, length):
    """Figures over each settling time's window and over the window later, with the difference
    of the lever's figure, as rows sorted by settling time."""
    function = spectrum.drive if bench == "drive" else spectrum.ripple
    figure = LEVER_FIGURE[bench]
    rows = []
    for settle in sorted(settles):
        early = function(window(columns, settle, length))
        late = function(window(columns, settle + later, length))
        rows.append({"settle": settle, "early": early, "late": late,
                     "difference": abs(early[figure] - late[figure])})
    return rows


def shortest(rows, limit):
    """The least settling time from which every longer one holds the limit, or None."""
    found = None
    for row in sorted(rows, key=lambda row: row["settle"], reverse=True):
        if row["difference"] > limit:
            break
        found = row["settle"]
    return found


# COMPARISONS

def agreement(records, figure, limit):
    """Each run's figure against the first run's."""
    reference = records[0]["figures"][figure]
    rows = []
    for record in records:
        difference = abs(record["figures"][figure] - reference)
        rows.append({"step": record["step"], "value": record["figures"][figure], "difference": difference,
                     "holds": difference <= limit})
    return rows


def worst_difference(figures, reference, names):
    return max(abs(figures[name] - reference[name]) for name in names)


# TABLES

def show_times(records):
    print(f"{'bench':<8} {'corner':<7} {'step':>5} {'wall s':>8} {'ngspice s':>10} {'cpu s':>8}  folder")
    for record in records:
        print(f"{record['bench']:<8} {record['corner']:<7} {record['step'] or '':>5} {record['wall_s']:8.1f} "
              f"{record['ngspice_s']:10.1f} {record['cpu_s']:8.1f}  {record['folder']}")


def show_figures(records):
    for record in records:
        figures = {name: value for name, value in record["figures"].items() if not name.startswith("f_code")}
        text = ", ".join(f"{name} {value:.4f}" if isinstance(value, float) else f"{name} {value}"
                         for name, value in figures.items())
        print(f"{record['bench']} {record['corner']}: {text}")


def show_tune(records):
    corners = [record["corner"] for record in records]
    print(f"{'':<14}" + "".join(f"{name:>10}" for name in corners))
    for name in ("f_top_ghz", "f_bottom_ghz", "step_min_lsb", "centre_code"):
        print(f"{name:<14}" + "".join(f"{record['figures'][name]:>10.4f}" if name != "centre_code"
                                      else f"{record['figures'][name]:>10d}" for record in records))
    print()
    print(f"{'code':<14}" + "".join(f"{name + ' GHz':>10}" for name in corners))
    for code in range(resonance.CODES):
        print(f"{code:<14}" + "".join(f"{record['figures'][f'f_code{code}_ghz']:>10.4f}" for record in records))


# COMMANDS

def preamble(args):
    print(f"commit {commit()}; {' '.join(sys.argv)}")


def cells_text(args):
    if args.stage:
        return whole_stage(args.schematic, args.extracted, args.layouts)
    text, _ = assemble(args.schematic, args.extracted, args.netlists, args.layouts)
    return text


def whole_stage(schematic=SCHEMATIC, extracted=EXTRACTED, layouts=LAYOUTS):
    """The stage's own extracted netlist, as signoff extract writes it from the stage layout."""
    stage, _ = stage_cells(schematic)
    path = Path(extracted) / f"{STAGE}.spice"
    layout = Path(layouts) / f"{STAGE}.gds"
    if not path.is_file():
        raise ValueError(f"no extracted netlist {path} (signoff extract signoff/tile.toml {STAGE})")
    if not layout.is_file():
        raise ValueError(f"no layout {layout}")
    if layout.stat().st_mtime > path.stat().st_mtime:
        raise ValueError(f"{path} is older than {layout}; extract {STAGE} again")
    ports = extracted_ports(path, STAGE)
    if [port.upper() for port in ports] != [port.upper() for port in stage.ports]:
        raise ValueError(f"{path}: ports {' '.join(ports)} against the schematic's {' '.join(stage.ports)}")
    return f"* {STAGE} extracted whole from {layout.name}\n" + path.read_text()


def command_cells(args):
    _, cells = stage_cells(args.schematic)
    print(" ".join(cells))


def command_tune(args):
    preamble(args)
    text = cells_text(args)
    records = [simulate("tune", name, text, args.limits, points=args.points) for name in args.corners]
    show_tune(records)
    print()
    show_times(records)


def command_time(args):
    if (args.stop is None) != (args.start is None):
        raise ValueError("a short run needs both --stop and --start")
    preamble(args)
    text = cells_text(args)
    records = []
    for bench in args.benches:
        step = None if bench == "tune" else args.step
        stop, start = (args.stop, args.start) if bench != "tune" else (None, None)
        records.append(simulate(bench, args.corner, text, args.limits, step, stop, start))
    show_times(records)
    print()
    show_figures(records)


def command_settle(args):
    preamble(args)
    text = cells_text(args)
    stop, start = tran_window((BENCHES / f"{args.bench}.sp").read_text())
    length = stop - start
    settles = [netlist.spice_number(value) for value in args.settle]
    later = netlist.spice_number(args.later)
    end = max(settles) + later + length
    record = simulate(args.bench, args.corner, text, args.limits, args.step,
                      stop=f"{end * 1e9:g}n", start=f"{min(settles) * 1e9:g}n", whole=False)
    names = ["vd", "il", "vdd"] if args.bench == "drive" else ["vd"]
    columns = spectrum.read_waveforms(ROOT / record["folder"] / f"{args.bench}.dat", names)
    rows = settling(columns, args.bench, settles, later, length)

    figure = LEVER_FIGURE[args.bench]
    print(f"{args.bench} at {args.corner}, {args.step} step, windows of {length * 1e9:g} ns against "
          f"{later * 1e9:g} ns later, {figure} within {args.limit} dB")
    print(f"{'settle ns':>9} {figure:>12} {'later':>12} {'difference':>11}")
    for row in rows:
        print(f"{row['settle'] * 1e9:9g} {row['early'][figure]:12.4f} {row['late'][figure]:12.4f} "
              f"{row['difference']:11.4f}")
    found = shortest(rows, args.limit)
    print(f"shortest settling: {'none of those run' if found is None else f'{found * 1e9:g} ns'}")
    print()
    # every figure of both windows, so that the lever's cost to the other figures is in the log
    for row in rows:
        for name, early in row["early"].items():
            print(f"{row['settle'] * 1e9:9g} ns  {name:<14} {early:12.4f} {row['late'][name]:12.4f}")
    print()
    show_times([record])


def command_step(args):
    preamble(args)
    text = cells_text(args)
    records = [simulate(args.bench, args.corner, text, args.limits, step) for step in args.steps]
    figure = LEVER_FIGURE[args.bench]
    print(f"{args.bench} at {args.corner}, {figure} against the {args.steps[0]} step, within {args.limit} dB")
    for row in agreement(records, figure, args.limit):
        print(f"{row['step']:>5} {row['value']:10.4f} {row['difference']:8.4f} {'holds' if row['holds'] else 'fails'}")
    print()
    show_times(records)
    show_figures(records)


def command_points(args):
    preamble(args)
    _, low, high = sweep((BENCHES / "tune.sp").read_text())
    for points in args.points:
        check_points(points, low, high)
    text = cells_text(args)
    records = [simulate("tune", args.corner, text, args.limits, points=points) for points in args.points]
    reference = records[0]["figures"]
    codes = [f"f_code{code}_ghz" for code in range(resonance.CODES)]
    print(f"tune at {args.corner} against {args.points[0]} points; frequency differences in MHz")
    print(f"{'points':>6} {'step MHz':>9} {'f_top':>8} {'f_bottom':>8} {'worst code':>10} {'step_min':>9}")
    for record in records:
        figures = record["figures"]
        spacing = (high - low) / (record["points"] - 1) / 1e6
        worst = worst_difference(figures, reference, codes) * 1e3
        print(f"{record['points']:>6} {spacing:9g} {(figures['f_top_ghz'] - reference['f_top_ghz']) * 1e3:8.3f} "
              f"{(figures['f_bottom_ghz'] - reference['f_bottom_ghz']) * 1e3:8.3f} {worst:10.3f} "
              f"{figures['step_min_lsb'] - reference['step_min_lsb']:9.4f}")
    print()
    show_times(records)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extracted_stage.py",
                                     description="The stage schematic with every cell's extracted netlist, "
                                                 "under the committed benches.")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--layouts", type=Path, default=LAYOUTS)
    parser.add_argument("--stage", action="store_true",
                        help="the stage's own extraction in place of its schematic with extracted cells; "
                             "runs go under build/probes/stage")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("cells", help="the cells that the stage places")

    tune = commands.add_parser("tune", help="the tune bench at each corner")
    tune.add_argument("--corners", nargs="+", default=["slow", "tt", "fast"])
    tune.add_argument("--points", type=int)

    timed = commands.add_parser("time", help="the stage benches at one corner, timed")
    timed.add_argument("--corner", default="tt")
    timed.add_argument("--benches", nargs="+", choices=["drive", "ripple", "tune"],
                       default=["drive", "ripple", "tune"])
    timed.add_argument("--step", default="10p")
    timed.add_argument("--stop", help="end of the transient, for a short run")
    timed.add_argument("--start", help="start of the written window, for a short run")

    settle = commands.add_parser("settle", help="shortest settling that holds the lever's figure")
    settle.add_argument("bench", choices=sorted(LEVER_FIGURE))
    settle.add_argument("--corner", default="tt")
    settle.add_argument("--step", default="10p")
    settle.add_argument("--settle", nargs="+", default=["10n", "20n", "30n", "40n"])
    settle.add_argument("--later", default="40n")
    settle.add_argument("--limit", type=float, default=0.05)

    step = commands.add_parser("step", help="a longer maximum step against the first")
    step.add_argument("bench", choices=sorted(LEVER_FIGURE), nargs="?", default="ripple")
    step.add_argument("--corner", default="tt")
    step.add_argument("--steps", nargs="+", default=["10p", "20p"])
    step.add_argument("--limit", type=float, default=0.1)

    points = commands.add_parser("points", help="fewer tune points against the full sweep")
    points.add_argument("--corner", default="tt")
    points.add_argument("--points", nargs="+", type=int, default=[281, 141, 71, 57, 29])

    args = parser.parse_args(argv)
    if args.stage:
        global RUNS, NOTE
        RUNS, NOTE = RUNS / "stage", "the stage extracted whole"
    handler = {"cells": command_cells, "tune": command_tune, "time": command_time, "settle": command_settle,
               "step": command_step, "points": command_points}[args.command]
    try:
        return handler(args) or 0
    except ValueError as error:
        print(f"extracted_stage: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
