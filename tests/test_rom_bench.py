import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from etalon import netlist
from etalon.blocks import rom

ROOT = Path(__file__).resolve().parent.parent
DESIGN = tomllib.loads((ROOT / "design" / "rom.toml").read_text())
FAULTS = ROOT / "tests" / "faults"


def simulate(root, out, corner="tt", schematic=False):
    """The ROM bench as signoff runs it, one run at the corner; the figures that it printed."""
    if not shutil.which("signoff"):
        raise AssertionError("no signoff on PATH")
    command = ["signoff", "sim", "signoff/tile.toml", "rom", "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command + (["--schematic"] if schematic else []), cwd=root, capture_output=True, text=True)
    # signoff sim exits 1 on a missed row, which a planted fault must give
    log = Path(out) / "spec" / "rom" / corner / "post.log"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), flags=re.M)) if log.is_file() else {}
    if result.returncode not in (0, 1) or not {"read_errors", "read_ns"} <= set(figures):
        raise AssertionError(f"signoff sim failed in {root}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def planted(tmp_path, patch):
    """A copy of the project with a fault patch applied and the ROM cells built again from it."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-m", "etalon.build", *rom.CELLS], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def word(cell, index):
    return rom.words(cell, DESIGN)[index]


# PLANTED FAULTS

def test_one_flipped_via_reads_one_error(tmp_path):
    copy = planted(tmp_path, "rom_flip_via.patch")
    drains = {e.name: e.nets[0] for e in netlist.read(copy / "netlist" / "rom.spice")["rom"].elements}
    assert (drains["XMBIT0_3"], word("rom", 0) >> 3 & 1) == ("D0_3", 0)      # the patch took in the copy
    figures = simulate(copy, tmp_path / "run", schematic=True)
    assert figures["read_errors"] == 1


def test_swapped_word_selects_read_twice_their_distance(tmp_path):
    # words 1 and 2 of rom are codes 5 and 7: 1010 0101 and 1000 0111 differ in bits 1 and 5
    assert (word("rom", 1), word("rom", 2)) == (0b10100101, 0b10000111)
    copy = planted(tmp_path, "rom_swap_selects.patch")
    figures = simulate(copy, tmp_path / "run", schematic=True)
    assert figures["read_errors"] == 2 * 2


# READ TIME BY HAND

# ss at 125 C and 1.08 V, one op of the kit's models for each (doc/rom.md, Sizing)
CELL_CURRENT = 128.5e-6         # A, bit cell with its gate at VDD and its drain at VDD/2
KEEPER_CURRENT = 5.3e-6         # A, keeper on with the bitline at VDD/2

# From the kit's sg13_lv model card, at zero bias: toxo 2.24 nm (Cox 15.4 fF/um2), cjorbot
# 0.98 fF/um2, cjorsti 0.025 fF/um and the overlap lov of 29 nm (0.45 fF/um of width).
COX = 15.4e-15                  # F/um2
CJ = 0.98e-15                   # F/um2
CJSW = 0.025e-15                # F/um
COV = 0.45e-15                  # F/um


def device_capacitance(design):
    """Bitline capacitance of its devices with a via in every word, by hand, in F."""
    bit, pre, keeper, sense = design["bit"], design["precharge"], design["keeper"], design["sense"]
    extension = 0.34                                        # drain past the gate, um

    def drain(w):
        return CJ * extension * w + CJSW * 2 * (extension + w) + COV * w

    drains = rom.WORDS * drain(bit["w"]) + drain(pre["w"]) + drain(keeper["w"])
    gates = (sense["wp"] + sense["wn"]) * (COX * sense["l"] + 2 * COV)
    return drains + gates


def wiring_capacitance(spice, cell, net):
    """Extracted capacitance of every piece of a net, coupling included, in F."""
    total = 0.0
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            if any(re.fullmatch(rf"{net}(__\w+)?", node, flags=re.I) for node in words[1:3]):
                total += netlist.spice_number(words[3])
    return total


def test_bitline_time_against_hand(tmp_path):
    figures = simulate(ROOT, tmp_path / "run", corner="slow")
    extracted = tmp_path / "run" / "netlists" / "rom_zeros.spice"
    wiring = max(wiring_capacitance(extracted, "rom_zeros", f"bl{bit}") for bit in range(rom.BITS))
    assert 10e-15 < wiring < 40e-15
    capacitance = wiring + device_capacitance(DESIGN)
    hand = capacitance * (1.08 / 2) / (CELL_CURRENT - KEEPER_CURRENT) * 1e9

    # The word line is still rising as the bitline falls, which the hand figure leaves out
    assert 0.75 < figures["bitline_ns"] / hand < 1.5, (figures["bitline_ns"], hand)
    assert figures["bitline_ns"] < figures["read_ns"] < 5
    assert figures["read_errors"] == 0
