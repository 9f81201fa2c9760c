import numbers

import klayout.db as kdb

from .. import templates
from ..cell import Cell
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import rule
from . import Primitive

SUPPLY = {"ptap": "VSS", "ntap": "VDD"}
RING = 600  # width of a guard ring's diffusion and metals, nm
BRIDGE_REACH = 1000  # how far inside its edge a cell's supply pin may lie for the ring to be tied to it, nm


def check_kind(kind):
    if kind not in SUPPLY:
        raise ValueError(f"unknown tap kind {kind!r}: use ptap or ntap")
    return SUPPLY[kind]


class TapRow(Primitive):
    """A substrate (ptap) row tied to VSS or an n-well (ntap) row tied to VDD, length um long."""

    def __init__(self, length=10, kind="ptap", name=None):
        self.length = length
        self.kind = kind
        self.net = check_kind(kind)
        self.ports = (self.net,)
        self.name = name or f"{kind}_row"
        templates.tap(kind, length)  # checks the input before anything is drawn

    def devices(self):
        return []

    def draw(self, plan):
        template = plan.lib.tap(self.kind, self.length)
        plan.row(("TAP", template), well=self.kind == "ntap")
        plan.place()
        plan.label(self.net, "TAP.T")


def ring_shapes(kind, inner, width=RING):
    """(layer, box) of a closed ptap or ntap ring of width nm around the box inner, with contacts and Via1 on pitch."""
    check_kind(kind)
    x0, y0, x1, y1 = inner
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    shapes = []
    for index, (a, b, c, d) in enumerate(sides):
        shapes += [(layer, (a, b, c, d)) for layer in ("Activ", "Metal1", "Metal2")]
        grow = rule("pSD.c1") if kind == "ptap" else rule("NW.e")
        shapes.append(("pSD" if kind == "ptap" else "NWell", (a - grow, b - grow, c + grow, d + grow)))
        horizontal = index < 2
        start, length = (a, c - a) if horizontal else (b, d - b)
        across = (b + d) // 2 if horizontal else (a + c) // 2
        for cut, size, space, enclosure in (("Cont", templates.CONT, templates.CONT_SPACE, templates.CONT_ENCLOSURE),
                                            ("Via1", templates.VIA, templates.VIA_SPACE, rule("V1.c1"))):
            for along in templates._row(start, length, size, space, enclosure):
                low = across - size // 2
                shapes.append((cut, (along, low, along + size, low + size) if horizontal else (low, along, low + size, along + size)))
    return shapes


class GuardRing(Cell):
    """cell inside a closed ptap ring tied to VSS or ntap ring tied to VDD, clearance um away from its edge."""

    def __init__(self, cell, kind="ptap", clearance=1.0, name=None):
        if not isinstance(cell, Cell):
            raise ValueError(f"guard_ring takes a cell of the library, not {type(cell).__name__}")
        self.net = check_kind(kind)
        if not isinstance(clearance, numbers.Real) or isinstance(clearance, bool) or clearance < 0.5:
            raise ValueError(f"clearance is at least 0.5 um, not {clearance!r}")
        self.cell = cell
        self.kind = kind
        self.clearance = tech.nm(clearance)
        self.name = name or f"{cell.name}_{kind}_ring"
        self.ports = tuple(cell.ports) + ((self.net,) if self.net not in cell.ports else ())

    def netlist(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}",
                 f"X{self.cell.name} {' '.join(self.cell.ports)} {self.cell.name}", f".ends {self.name}", ""]
        return "\n".join(lines) + self.cell.netlist()

    def layout(self):
        source = self.cell.layout()
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        inner = templates.adopt(layout, source, self.cell.name)
        top = layout.create_cell(self.name)
        top.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))

        # ports of the cell again in the top cell
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype in (tech.PIN, tech.LABEL):
                top.shapes(index).insert(inner.shapes(index))

        box = inner.bbox().enlarged(self.clearance)
        for layer, shape in ring_shapes(self.kind, (box.left, box.bottom, box.right, box.top)):
            top.shapes(layout.layer(*tech.layer(layer))).insert(kdb.Box(*shape))
        if self.net in self.cell.ports:
            self.tie(layout, top, inner, box)
        else:
            side = kdb.Box(box.left, box.bottom - RING, box.right, box.bottom)
            top.shapes(layout.layer(*tech.layer("Metal2", tech.PIN))).insert(side)
            top.shapes(layout.layer(*tech.layer("Metal2", tech.LABEL))).insert(kdb.Text(self.net, kdb.Trans(side.center())))
        return layout

    def tie(self, layout, top, inner, ring):
        """Join the ring to the cell's own supply pin, which must lie at the cell's edge."""
        edge = inner.bbox()
        metal, box = templates.pin_boxes(layout, inner).get(self.net, (None, None))
        if metal in ("Metal1", "Metal2"):
            gaps = {"bottom": box.bottom - edge.bottom, "top": edge.top - box.top,
                    "left": box.left - edge.left, "right": edge.right - box.right}
            side = min(gaps, key=gaps.get)
            if gaps[side] <= BRIDGE_REACH:
                bridge = {"bottom": kdb.Box(box.left, ring.bottom, box.right, box.bottom),
                          "top": kdb.Box(box.left, box.top, box.right, ring.top),
                          "left": kdb.Box(ring.left, box.bottom, box.left, box.top),
                          "right": kdb.Box(box.right, box.bottom, ring.right, box.top)}[side]
                top.shapes(layout.layer(*tech.layer(metal))).insert(bridge)
                return
        raise ValueError(f"{self.cell.name} has no {self.net} pin on Metal1 or Metal2 at its edge to tie the ring to")
