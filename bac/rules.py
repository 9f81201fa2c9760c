from pathlib import Path

import klayout.db as kdb

from .tech import sg13g2 as tech

UNIT_CELLS = ("unit_source", "release_unit")
CONTACT_REACH = 1000  # nm either side of a ring contact, so a gap of 2 um fails
METALS = tech.METALS
CUTS = tuple(tech.VIAS)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: the GDS cannot be read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: the GDS has {len(tops)} top cells, not one")
    return layout, tops[0]


class RuleError(Exception):
    pass


class Shapes:
    """Merged regions and labels of one top cell, in nm."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cache = {}

    def region(self, name, purposes=(0,)):
        key = (name, purposes)
        if key not in self.cache:
            region = kdb.Region()
            for purpose in purposes:
                index = self.layout.find_layer(*tech.layer(name, purpose))
                if index is not None:
                    region += kdb.Region(self.top.begin_shapes_rec(index))
            self.cache[key] = region.merged()
        return self.cache[key]

    def labels(self, name):
        found = []
        for purpose in (0, tech.PIN, tech.LABEL):
            index = self.layout.find_layer(*tech.layer(name, purpose))
            if index is None:
                continue
            iterator = self.top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    found.append((shape.text_string, shape.text.transformed(iterator.trans()).position()))
                iterator.next()
        return found


def unit_box(layout, top):
    """Bounding box of every placed unit cell, or None."""
    box = kdb.Box()
    iterator = kdb.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(UNIT_CELLS):
            box += cell.bbox().transformed(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return None if box.empty() else box


def enclosing(region, box):
    """The polygons of region with a hole that holds box, as (ring, hull) pairs."""
    found = []
    inside = kdb.Region(box)
    for polygon in region.each():
        for number in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(number))))
            if (inside - hole).is_empty():
                found.append((kdb.Region(polygon), kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))), hole))
    return found


def net_names(shapes, region):
    """Names that labels give to the net of the Metal1 shapes of region."""
    layout, top = shapes.layout, shapes.top
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in METALS + CUTS:
        index = layout.find_layer(*tech.layer(name))
        layers[name] = l2n.make_polygon_layer(index, name) if index is not None else l2n.make_layer(name)
        l2n.connect(layers[name])
    for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for name in METALS:
        for purpose in (0, tech.PIN, tech.LABEL):
            index = layout.find_layer(*tech.layer(name, purpose))
            if index is not None:
                text = l2n.make_text_layer(index, f"{name}_{purpose}")
                l2n.connect(layers[name], text)
    l2n.extract_netlist()
    names = set()
    for polygon in region.each():
        for inner in kdb.Region(polygon).sized(-2).each():
            net = l2n.probe_net(layers["Metal1"], next(inner.each_point_hull()))
            if net is not None:
                names.update(net.expanded_name().split(","))
            break
    return names


def guard_ring(shapes, box):
    """Failures of the p+ ring around the unit array."""
    pdiff = shapes.region("Activ") & shapes.region("pSD")
    rings = enclosing(pdiff, box)
    if not rings:
        return [f"guard ring: no closed p+ ring (Activ with pSD) encloses the unit array at {box}"]
    failures = []
    for ring, hull, hole in rings:
        metal = [m for m, _, _ in enclosing(shapes.region("Metal1"), box) if not (m & ring).is_empty()]
        if not metal:
            failures.append("guard ring: its Metal1 is not a closed loop around the unit array")
            continue
        inner = hole.sized(1) - hole
        outer = hull - hull.sized(-1)
        uncovered = ring - shapes.region("Cont").sized(CONTACT_REACH)
        gaps = uncovered.interacting(inner).interacting(outer)
        if gaps.count():
            failures.append(f"guard ring: {gaps.count()} part(s) of the ring without contacts, within {gaps.bbox()}")
        if "VSS" not in net_names(shapes, metal[0]):
            failures.append("guard ring: it is not connected to a VSS label")
        if not failures:
            return []
    return failures


def well_taps(shapes):
    ntap = (shapes.region("Activ") - shapes.region("pSD")).interacting(shapes.region("Cont"))
    failures = []
    for well in shapes.region("NWell").each():
        if (ntap & kdb.Region(well)).is_empty():
            failures.append(f"n-well tap: the n-well at {well.bbox()} has no tap")
    return failures


def check(path):
    """Every failure of the library's own rules in one GDS, as lines."""
    try:
        layout, top = read(path)
    except RuleError as error:
        return [str(error)]
    shapes = Shapes(layout, top)
    box = unit_box(layout, top)
    failures = [f"guard ring: {path} holds no unit array (no {' or '.join(UNIT_CELLS)} cell)"] if box is None else guard_ring(shapes, box)
    return failures + well_taps(shapes)
