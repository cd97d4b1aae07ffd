import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk

from etalon import tech
from etalon.checks.gdsnets import PRECISION, read_top

ROOT = Path(__file__).resolve().parent.parent


def gate_sizes(gds):
    """Count of gates by (w, l) in um, read with gdstk from Activ under GatPoly."""
    top = read_top(gds)
    activ = [p for p in top.polygons if (p.layer, p.datatype) == tech.ACTIV]
    poly = [p for p in top.polygons if (p.layer, p.datatype) == tech.GATPOLY]
    found = Counter()
    for gate in gdstk.boolean(activ, poly, "and", precision=PRECISION):
        (x0, y0), (x1, y1) = gate.bounding_box()
        found[(round(y1 - y0, 4), round(x1 - x0, 4))] += 1     # fingers run along y
    return found


def measure(module, *args):
    """One of the etalon.measure commands as signoff's post runs it."""
    # -S leaves out site-packages, as the module runs under a bare python3
    return subprocess.run([sys.executable, "-S", "-m", f"etalon.measure.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    """The figures of a command that passed, each line 'name = number'."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def top_shapes(gds):
    """(library, top cell, its own labels) of a GDS file, read with gdstk."""
    library = gdstk.read_gds(str(gds))
    top, = library.top_level()
    return library, top, {label.text: label for label in top.labels}


def check_port_labels(gds, name, ports):
    """Every port labelled on a metal's text layer in the top cell name, and no placed cell
    labelled, since the kit's flat LVS would name the top cell's nets after those labels."""
    library, top, labels = top_shapes(gds)
    assert top.name == name
    assert sorted(labels) == sorted(ports)
    texts = set(tech.TEXT_OF.values())
    for port, label in labels.items():
        assert (label.layer, label.texttype) in texts, port
    assert [cell.name for cell in library.cells if cell.labels and cell.name != name] == []
