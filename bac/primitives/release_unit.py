import numbers

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Text

from .. import templates
from ..cell import Device
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import snap, snap_up
from . import SIZES, Floorplan, Primitive, Size
from .release_pair import RELEASE_SIZES, ReleasePair
from .unit_source import UnitSource, check_dummies

SOURCE_LIMIT = 24.0  # um, the widest source that the source row is drawn for
SOURCE_LENGTH = 4.5
SOURCE_FINGERS = 2
WELL_CLEARANCE = tech.rule("NW.d") - templates.MARGIN  # from an n-well to a neighbour's footprint
VBN_PIN = 2000  # nm, width of the VBN pin, centred on the source row
DECAP = Size(63, 2, 7)  # the drawn decoupling of a dummy, gate on VDD, in the band that units give their stage
FINE = PlacementGrid(name="fine", vgrid=OneDimGrid(name="x", scope=[0, tech.GRID], elements=[0]),
                     hgrid=OneDimGrid(name="y", scope=[0, tech.GRID], elements=[0]))


def check_source(size):
    w, fingers = size.w, size.ng
    if not isinstance(w, numbers.Real) or isinstance(w, bool):
        raise ValueError(f"the source width is a number in um, not {w!r}")
    if w <= 0:
        raise ValueError(f"the source width must be above zero, not {w} um")
    if w > SOURCE_LIMIT:
        raise ValueError(f"a source of {w} um is wider than the {SOURCE_LIMIT} um that release_unit is drawn for")
    if size.l != SOURCE_LENGTH:
        raise ValueError(f"the source row of release_unit is drawn for l = {SOURCE_LENGTH} um, not {size.l} um")
    templates.check_whole("source fingers", fingers, 1)
    if abs(templates.finger_width(w, fingers) * fingers - w * 1000) > 1e-6:
        raise ValueError(f"a source of {w} um does not split into {fingers} fingers on the {tech.GRID} nm grid")
    size.check()
    return size


def footprint(template):
    """Drawn shapes of an NMOS template and the margin around them, in its own coordinates."""
    return templates.extent(template.shapes, templates.MARGIN)


def place(plan, name, template, x, y):
    inst = template.generate(name)
    plan.design.place(inst, FINE, [x // tech.GRID, y // tech.GRID])
    plan.inst[name] = inst


class Region:
    """Rows that another primitive places on its own, moved by offset into plan.

    Labels of the nets in internal become bare texts, which name the net without making it a port.
    """

    def __init__(self, plan, offset=(0, 0), internal=()):
        self.plan = plan
        self.offset = offset
        self.internal = internal
        self.local = Floorplan(plan.name)
        self.local.lib = plan.lib
        self.local.design = Design(name=plan.name, libname=tech.NAME)

    def __getattr__(self, name):
        return getattr(self.plan, name)

    def row(self, *items, **options):
        self.local.row(*items, **options)

    def tap_row(self, name, kind):
        self.local.tap_row(name, kind)

    def place(self):
        self.local.place()
        dx, dy = self.offset
        for name, inst in self.local.inst.items():
            inst.xy = inst.xy + [dx, dy]
            self.plan.design.append(inst)
            self.plan.inst[name] = inst
        for rect in self.local.design.rects.values():
            (x0, y0), (x1, y1) = rect.xy
            self.plan.design.append(templates.rect(rect.layer[0], (x0 + dx, y0 + dy, x1 + dx, y1 + dy), rect.netname))

    def label(self, port, pin):
        if port in self.internal:
            box = self.plan.strap(pin)
            self.plan.design.append(Text(xy=[(box[0] + box[2]) // 2, (box[1] + box[3]) // 2], layer=["Metal2", "label"],
                                         text=port))
        else:
            self.plan.label(port, pin)

    def footprint(self):
        """Box of the placed rows and their margins, with room for NW.d around the n-well, before the move."""
        shapes = []
        for inst in self.local.inst.values():
            x, y = (int(v) for v in inst.xy)
            template = self.local.lib.made[inst.cellname]
            if template.kind in templates.TAPS:
                shapes.append(("", (x, y, x + template.size[0], y + template.size[1])))
            elif inst.transform == "MX":
                shapes += [(layer, (b[0] + x, y - b[3], b[2] + x, y - b[1])) for layer, b in template.shapes]
            else:
                shapes += [(layer, (b[0] + x, b[1] + y, b[2] + x, b[3] + y)) for layer, b in template.shapes]
        box = templates.extent(shapes, templates.MARGIN)
        wells = [rect.xy for rect in self.local.design.rects.values() if rect.layer[0] == "NWell"]
        for (x0, y0), (x1, y1) in wells:
            box = (min(box[0], x0 - WELL_CLEARANCE), min(box[1], y0 - WELL_CLEARANCE),
                   max(box[2], x1 + WELL_CLEARANCE), max(box[3], y1 + WELL_CLEARANCE))
        return tuple(int(v) for v in box)


class ReleaseUnit(Primitive):
    """One current-steering unit and the release stage that drives its switch gates GP and GN, in one cell.

    The source row is drawn for a source of SOURCE_LIMIT um over SOURCE_FINGERS fingers, and
    a narrower source is placed with its drain and gate straps where the widest one has them,
    so the outline, pins and wiring do not follow the source width.
    """

    name = "release_unit"
    ports = ("DB", "PH", "PHB", "OUTP", "OUTN", "VBN", "VCAS", "VDD", "VSS")

    def __init__(self, sizes=SIZES, release=RELEASE_SIZES, dummies=1, name=None):
        self.source = check_source(sizes.source)
        self.dummies = check_dummies(dummies)
        self.unit = UnitSource(sizes, dummies)
        self.stage = ReleasePair(release)
        if name:
            self.name = name
        slot = templates.mos("nmos", SOURCE_LIMIT, SOURCE_LENGTH, SOURCE_FINGERS, tied=self.dummies)
        drawn = templates.mos("nmos", self.source.w, self.source.l, self.source.ng, tied=self.dummies)
        room, need = templates.extent(slot.shapes), templates.extent(drawn.shapes)
        if need[2] - need[0] > room[2] - room[0] or need[3] - need[1] > room[3] - room[1]:
            raise ValueError(f"a source of {self.source.w} um over {self.source.ng} fingers does not fit the source "
                             f"row, drawn for {SOURCE_LIMIT} um over {SOURCE_FINGERS} fingers")

    def devices(self):
        return self.unit.devices() + self.stage.devices()

    def frame(self, plan, band=True):
        """Place the bottom tap, the source and, with band, the cascode and switches; set plan.size.

        Returns the offset of the release stage.
        """
        unit = self.unit
        slot = plan.mos("nmos", Size(SOURCE_LIMIT, SOURCE_LENGTH, SOURCE_FINGERS), tied=self.dummies)
        source = plan.mos("nmos", unit.source, tied=self.dummies)
        cascode = plan.mos("nmos", unit.cascode)
        switch = plan.mos("nmos", unit.switch)

        # band above the source row: cascode, switches, then the release stage
        scratch = Region(Floorplan(self.stage.name))
        self.stage.draw(scratch)
        stage_box = scratch.footprint()
        devices = [(name, template, footprint(template)) for name, template in (("MC", cascode), ("SWP", switch),
                                                                                ("SWN", switch))]
        slot_box = footprint(slot)
        tap_height = plan.lib.tap("ptap", 1).size[1]
        bottom = tap_height + slot_box[3] - slot_box[1]
        self.band = bottom
        x = 0
        for name, template, box in devices:
            if band:
                place(plan, name, template, x - box[0], bottom - box[1])
            x += box[2] - box[0]
        pitch = tech.PITCH["Metal3"]
        offset = (snap_up(x - stage_box[0], pitch), bottom - stage_box[1])
        width = max(offset[0] + stage_box[2], slot_box[2] - slot_box[0])
        height = max([offset[1] + stage_box[3]] + [bottom + box[3] - box[1] for _, _, box in devices])
        plan.size = (width, height)

        # bottom tap and the source, its straps at the widest source's height
        tap = plan.lib.tap("ptap", (width - 2 * (tech.rule("pSD.c1") + templates.TAP_MARGIN)) / 1000)
        place(plan, "TAP", tap, 0, 0)
        left = (width - (slot_box[2] - slot_box[0])) // 2 - slot_box[0]
        gate_top = tap_height - slot_box[1] + slot.pins["G"][1][3]
        drawn = templates.extent(source.shapes)
        self.middle = left + (slot_box[0] + slot_box[2]) // 2
        place(plan, "MS", source, snap(self.middle - (drawn[0] + drawn[2]) / 2), gate_top - source.pins["G"][1][3])
        return offset

    def draw(self, plan):
        offset = self.frame(plan)
        middle = self.middle

        # the stage's own nets are routed first, as the stage alone routes them
        self.stage.draw(Region(plan, offset, internal=("GP", "GN")))
        plan.route()
        plan.nets.clear()

        # the source drain next, so that it gets all three trunks before cs passes over the cascode
        plan.connect("sd", "MS.D", "MC.S", width=3)
        plan.route()
        plan.nets.clear()

        plan.bridge("VSS", "TAP.T", "MS.S")
        plan.connect("VSS", "TAP.T", "TAPB.T")
        plan.connect("cs", "MC.D", "SWP.S", "SWN.S", width=3)
        plan.connect("GP", "MPON.D", "SWP.G")
        plan.connect("GN", "MNON.D", "SWN.G")
        for port, pin in (("OUTP", "SWP.D"), ("OUTN", "SWN.D"), ("VCAS", "MC.G")):
            plan.label(port, pin)
        gate = plan.strap("MS.G")
        pin = (middle - VBN_PIN // 2, gate[1], middle + VBN_PIN // 2, gate[3])
        plan.design.append(templates.pin("VBN", "Metal2", pin))


class ReleaseDummy(Primitive):
    """The source row of unit and its bottom tap in unit's outline, every terminal of the source on VSS.

    The array's ring of dummies is made of this cell, which gives the outer units' sources
    neighbours of the same kind; it has no cascode, switches or stage. With decap, an NMOS
    capacitor from VDD to VSS fills the band where a unit has its stage, its gate strap is the
    VDD pin, and Metal3 trunks in the middle of the cell tie its source and drain to VSS.
    """

    def __init__(self, unit, name=None, decap=None):
        if not isinstance(unit, ReleaseUnit):
            raise ValueError(f"a release dummy copies a ReleaseUnit, not {type(unit).__name__}")
        if decap is not None and not isinstance(decap, Size):
            raise ValueError(f"decap is a Size, not {decap!r}")
        self.unit = unit
        self.decap = None if decap is None else decap.check("nmos")
        self.name = name or f"{unit.name}_{'decap' if decap else 'dummy'}"
        self.ports = ("VDD", "VSS") if decap else ("VSS",)

    def devices(self):
        found = [Device(entry.name, entry.kind, "VSS", "VSS", "VSS", "VSS", entry.w, entry.l, entry.ng, entry.m)
                 for entry in self.unit.unit.devices() if entry.name == "MS" or entry.name.startswith("MSD")]
        if self.decap:
            size = self.decap
            found.append(Device("MCAP", "nmos", "VSS", "VDD", "VSS", "VSS", size.drawn_w, size.l, size.ng))
        return found

    def draw(self, plan):
        self.unit.frame(plan, band=False)
        source, gate = plan.strap("MS.S"), plan.strap("MS.G")
        left = source[0] + templates.CONT_ENCLOSURE + templates.CONT // 2 - templates.STRIP // 2
        plan.design.append(templates.rect("Metal2", (left, source[1], left + templates.STRIP, gate[3]), "VSS"))
        plan.bridge("VSS", "TAP.T", "MS.S")
        plan.label("VSS", "TAP.T")
        if not self.decap:
            return

        # decoupling above the source row, clear of the next row's tap
        cap = plan.mos("nmos", self.decap)
        box = footprint(cap)
        bottom = self.unit.band
        if bottom + box[3] - box[1] > plan.size[1]:
            raise ValueError(f"a decap of {self.decap.w} um by {self.decap.l} um does not fit the band of {self.unit.name}")
        middle = plan.size[0] // 2
        place(plan, "MCAP", cap, snap(middle - (box[0] + box[2]) / 2), bottom - box[1])
        plan.connect("VSS", "MCAP.S", "MCAP.D", "MS.S", width=3)
        plan.label("VDD", "MCAP.G")
