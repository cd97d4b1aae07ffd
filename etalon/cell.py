from pathlib import Path

import klayout.db as kdb

from etalon import tech
from etalon.netlist import Subckt, write, write_cdl


class Cell:
    """A generated cell: its layout, its subcircuit and its ports, from one set of parameters."""

    def __init__(self, name, ports, source, drawn=True):
        self.name = name
        self.source = source
        self.drawn = drawn      # False for a cell that has only its netlist so far
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)
        self.subckt = Subckt(name, list(ports))
        self.labels = {}
        self.parts = []         # subcircuits of child cells, written ahead of this one
        self.cells = []         # subcircuits of placed cells that have views of their own; CDL only

    @property
    def ports(self):
        return self.subckt.ports

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1, cell=None):
        """Draw a rectangle in um; every edge must lie on the grid."""
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on layer {spec}: ({x0}, {y0}) to ({x1}, {y1})")
        target = cell if cell is not None else self.top
        box = kdb.Box(tech.dbu(x0), tech.dbu(y0), tech.dbu(x1), tech.dbu(y1))
        target.shapes(self.layer(spec)).insert(box)
        return (x0, y0, x1, y1)

    def label(self, net, metal, x0, y0, x1, y1):
        """Mark a port: a pin shape over drawn metal and a text at its centre, in the top cell."""
        if net not in self.ports:
            raise ValueError(f"{net} is not a port of {self.name}")
        self.box(tech.PIN_OF[metal], x0, y0, x1, y1)
        x = tech.snap((x0 + x1) / 2)
        y = tech.snap((y0 + y1) / 2)
        text = kdb.Text(net, kdb.Trans(tech.dbu(x), tech.dbu(y)))
        self.top.shapes(self.layer(tech.TEXT_OF[metal])).insert(text)
        self.labels[net] = (metal, (x0, y0, x1, y1))

    def text(self, spec, string, x, y):
        """A text that is no port, such as a recognition label of the kit's LVS."""
        self.top.shapes(self.layer(spec)).insert(kdb.Text(string, kdb.Trans(tech.dbu(x), tech.dbu(y))))

    def child(self, name):
        return self.layout.create_cell(name)

    def check_ports(self):
        missing = [net for net in self.ports if net not in self.labels]
        if missing:
            raise ValueError(f"{self.name}: ports without a label: {', '.join(missing)}")

    def write_gds(self, path):
        self.check_ports()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def adopt(self, part, own_views=False):
        """Copy another generated cell into this layout as a child, and keep its subcircuit.

        A part with views of its own (own_views) goes into the CDL view only, because the
        benches load its SPICE view beside this one."""
        child = self.layout.create_cell(part.name)
        child.copy_tree(part.top)
        kept = self.cells if own_views else self.parts
        kept += [subckt for subckt in [*part.parts, part.subckt] if subckt not in kept]
        self.cells += [subckt for subckt in part.cells if subckt not in self.cells]
        return child

    def place(self, child, x=0.0, y=0.0):
        self.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(tech.dbu(x), tech.dbu(y))))

    def write_spice(self, path):
        write(path, [*self.parts, self.subckt], self.source)

    def write_cdl(self, path):
        # The kit's LVS reads one file, so the CDL view carries the placed cells as well
        write_cdl(path, [*self.cells, *self.parts, self.subckt], self.source)
