import numbers

import klayout.db as kdb
import numpy as np

from laygo2.object.physical import Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from .tech import sg13g2 as tech
from .tech.sg13g2 import rule, snap, snap_up

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TAPS = ("ptap", "ntap")

# fixed steps of the device drawing, in nm
CONT = rule("Cnt.a")
CONT_SPACE = rule("Cnt.b")
CONT_ENCLOSURE = rule("Cnt.c")
VIA = rule("V1.a")
VIA_SPACE = rule("V1.b")
STRIP = VIA + 2 * rule("V1.c")  # Metal1 over a contact column, wide enough for a Via1
BAR = VIA + 2 * rule("V1.c1")  # horizontal Metal1 and Metal2 bars that hold a row of vias
BAR_GAP = 240  # between the S/D strips and the source or gate bar, above M1.b and Mn.b
MARGIN = 110  # from drawn shapes to the template edge, half of Act.b and Mn.b rounded up
TAP_MARGIN = 160  # from a tap's pSD to its edge, so that abutted taps keep pSD.b
MIN_TAP = CONT + 2 * CONT_ENCLOSURE


def _count(length, size, space, enclosure):
    return max(1, (length - 2 * enclosure + space) // (size + space))


def _row(start, length, size, space, enclosure):
    """Positions of the lower edges of a centred row of cuts along length."""
    count = _count(length, size, space, enclosure)
    span = count * size + (count - 1) * space
    first = start + ((length - span) // (2 * tech.GRID)) * tech.GRID
    return [first + index * (size + space) for index in range(count)]


def finger_width(w, fingers):
    """Width of one finger in nm, on the manufacturing grid."""
    return snap(tech.nm(w) / fingers)


def check_whole(name, value, low, high=None):
    """value, when it is a whole number from low up (to high); a ValueError that names it otherwise."""
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < low or (high is not None and value > high):
        reach = f"from {low} to {high}" if high is not None else f"of at least {low}"
        raise ValueError(f"{name} must be a whole number {reach}, not {value!r}")
    return value


def check_mos(kind, w, l, fingers, dummies=0, tied=0):
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}: use one of {', '.join(KINDS)}")
    check_whole("fingers", fingers, 1)
    check_whole("dummies", dummies, 0)
    check_whole("tied", tied, 0)
    if not isinstance(w, numbers.Real) or not isinstance(l, numbers.Real):
        raise ValueError("w and l are numbers in um")
    if tech.nm(l) < tech.MIN_LENGTH:
        raise ValueError(f"l = {l} um is below the minimum length of {tech.MIN_LENGTH / 1000} um")
    if finger_width(w, fingers) < tech.MIN_FINGER_WIDTH:
        raise ValueError(f"w = {w} um over {fingers} fingers is below the minimum finger width of "
                         f"{tech.MIN_FINGER_WIDTH / 1000} um")


class Drawing:
    """Shapes of one template in nm, before they are moved onto its origin."""

    def __init__(self):
        self.shapes = []

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def cuts(self, layer, xs, ys, size):
        for x in xs:
            for y in ys:
                self.box(layer, x, y, x + size, y + size)

    def extent(self, layers=None):
        return extent([(layer, box) for layer, box in self.shapes if layers is None or layer in layers])


def extent(shapes, grow=0):
    """Box around (layer, box) shapes, grown by grow on every side."""
    boxes = [box for _, box in shapes]
    return (min(b[0] for b in boxes) - grow, min(b[1] for b in boxes) - grow,
            max(b[2] for b in boxes) + grow, max(b[3] for b in boxes) + grow)


class Template:
    """A drawn device or tap: its klayout cell, its laygo2 template and its placement grid."""

    def __init__(self, name, kind, params, drawing, pins, pitch, outer, wells=()):
        self.name = name
        self.kind = kind
        self.params = params
        self.pitch = pitch
        x0, y0, x1, y1 = outer
        width = snap_up(x1 - x0, pitch)
        height = snap_up(y1 - y0, tech.ROW)
        dx = snap((width - (x1 - x0)) / 2) - x0
        dy = snap((height - (y1 - y0)) / 2) - y0
        self.size = (width, height)
        self.shapes = [(layer, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for layer, b in drawing.shapes]
        self.pins = {key: (layer, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for key, (layer, b) in pins.items()}
        self.grid = tech.placement_grid(pitch)
        laygo_pins = {key: Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[layer, "drawing"], netname=key)
                      for key, (layer, b) in self.pins.items()}
        self.native = NativeInstanceTemplate(libname=tech.NAME, cellname=name,
                                             bbox=np.array([[0, 0], [width, height]]), pins=laygo_pins)

    def draw(self, layout):
        cell = layout.cell(self.name)
        if cell is not None:
            return cell
        cell = layout.create_cell(self.name)
        for name, box in self.shapes:
            cell.shapes(layout.layer(*tech.layer(name))).insert(kdb.Box(*box))
        return cell

    def generate(self, name, transform="R0"):
        return self.native.generate(name=name, transform=transform)


def mos(kind, w, l, fingers=1, dummies=0, tied=0):
    """sg13_lv_nmos or sg13_lv_pmos with S/D and gate contacts, pins S, D and G on Metal2.

    dummies are floating poly lines beyond the diffusion on each side. tied are dummy
    fingers of the same diffusion on each side, with gate and S/D on the source bar.
    """
    check_mos(kind, w, l, fingers, dummies, tied)
    finger = finger_width(w, fingers)
    name = f"{kind}_w{finger * fingers}_l{tech.nm(l)}_f{fingers}_d{dummies}_t{tied}"
    params = {"w": finger * fingers / 1000, "l": tech.nm(l) / 1000, "fingers": fingers, "dummies": dummies,
              "tied": tied}
    return _transistor(name, kind, params, finger, tech.nm(l), fingers, 1, dummies, tied)


def check_stack(kind, w, l, fingers, series, dummies=0):
    check_mos(kind, w, l, fingers, dummies)
    check_whole("series", series, 1)


def stack(kind, w, l, fingers=1, series=2, dummies=0):
    """fingers chains of series gates in one diffusion, as mos draws fingers of one gate.

    The diffusion between the gates of a chain has no contact, so a chain is series
    devices of one finger's width in series, and only the chain ends reach S and D.
    """
    check_stack(kind, w, l, fingers, series, dummies)
    finger = finger_width(w, fingers)
    name = f"{kind}_w{finger * fingers}_l{tech.nm(l)}_f{fingers}_s{series}_d{dummies}"
    params = {"w": finger * fingers / 1000, "l": tech.nm(l) / 1000, "fingers": fingers, "series": series,
              "dummies": dummies}
    return _transistor(name, kind, params, finger, tech.nm(l), fingers, series, dummies, 0)


def _transistor(name, kind, params, finger, length, fingers, series, dummies, tied):
    real = range(tied, tied + fingers)
    total = fingers + 2 * tied
    pad = CONT + 2 * CONT_ENCLOSURE
    dogbone = finger < pad  # narrow fingers get contact pads wider than the channel
    poly_cont = rule("Cnt.f") if not dogbone else rule("Gat.d") + CONT_ENCLOSURE
    between = 2 * poly_cont + CONT
    end = CONT_ENCLOSURE + CONT + poly_cont
    gate_pitch = length + rule("Gat.b")
    chain = series * length + (series - 1) * rule("Gat.b")
    pitch = chain + between
    active = 2 * end + total * chain + (total - 1) * between
    middle = (finger // (2 * tech.GRID)) * tech.GRID
    d = Drawing()

    # diffusion and S/D contacts
    d.box("Activ", 0, 0, active, finger)
    columns = [CONT_ENCLOSURE + index * pitch for index in range(total + 1)]
    if dogbone:
        rows = [middle - CONT // 2]
        bottom, top = middle - pad // 2, middle + pad // 2
        for x in columns:
            d.box("Activ", x - CONT_ENCLOSURE, bottom, x + CONT + CONT_ENCLOSURE, top)
    else:
        rows = _row(0, finger, CONT, CONT_SPACE, CONT_ENCLOSURE)
        bottom, top = 0, finger
    d.cuts("Cont", columns, rows, CONT)

    # source bar below the diffusion, drain bar above it and the gate bar above that
    half = snap_up(rule("M1.d") / STRIP / 2)
    low, high = min(bottom, middle - half), max(top, middle + half)
    source_top = low - BAR_GAP
    source_bottom = source_top - BAR
    drain_bottom = high + BAR_GAP
    drain_top = drain_bottom + BAR
    gate_bottom = drain_top + BAR_GAP
    gate_top = gate_bottom + BAR

    # S/D strips of Metal1 and Metal2, with Via1s all along
    strip_vias = _row(bottom, top - bottom, VIA, VIA_SPACE, rule("V1.c1"))
    for index, x in enumerate(columns):
        centre = x + CONT // 2
        x0, x1 = centre - STRIP // 2, centre + STRIP // 2
        if not tied <= index <= tied + fingers or (index - tied) % 2 == 0:
            strip = (x0, source_bottom, x1, high)
        else:
            strip = (x0, low, x1, drain_top)
        d.box("Metal1", *strip)
        d.box("Metal2", *strip)
        d.cuts("Via1", [centre - VIA // 2], strip_vias, VIA)

    # source and drain bars on both metals
    bar_vias = _row(0, active, VIA, VIA_SPACE, rule("V1.c1"))
    source = d.box("Metal1", 0, source_bottom, active, source_top)
    d.box("Metal2", *source)
    d.cuts("Via1", bar_vias, [source_bottom + rule("V1.c1")], VIA)
    drain = d.box("Metal1", 0, drain_bottom, active, drain_top)
    d.box("Metal2", *drain)
    d.cuts("Via1", bar_vias, [drain_bottom + rule("V1.c1")], VIA)

    # gates, under the drain bar up to the gate bar
    poly_bottom = -rule("Gat.c")
    poly_top = gate_top + rule("Cnt.d") - (BAR - CONT) // 2
    starts = [end + index * pitch + step * gate_pitch for index in real for step in range(series)]
    for x in starts:
        d.box("GatPoly", x, poly_bottom, x + length, poly_top)

    # tied dummy fingers reach down to a contact under the source bar
    source_middle = source_bottom + BAR // 2
    for index in [index for index in range(total) if index not in real]:
        x = end + index * pitch
        d.box("GatPoly", x, source_middle - pad // 2, x + length, finger + rule("Gat.c"))
        if length < pad:
            grow = snap_up((pad - length) / 2)
            d.box("GatPoly", x - grow, source_middle - pad // 2, x + length + grow, source_middle + pad // 2)
        centre = x + (length // (2 * tech.GRID)) * tech.GRID
        d.box("Cont", centre - CONT // 2, source_middle - CONT // 2, centre + CONT // 2, source_middle + CONT // 2)
    bar_left, bar_right = starts[0], starts[-1] + length
    shortest = max(pad, snap_up(rule("M1.d") / BAR))
    if bar_right - bar_left < shortest:
        grow = snap_up((shortest - (bar_right - bar_left)) / 2)
        bar_left, bar_right = bar_left - grow, bar_right + grow
    d.box("GatPoly", bar_left, gate_bottom - (poly_top - gate_top), bar_right, poly_top)
    contacts = _row(bar_left, bar_right - bar_left, CONT, CONT_SPACE, CONT_ENCLOSURE)
    d.cuts("Cont", contacts, [gate_bottom + (BAR - CONT) // 2], CONT)
    d.box("Metal1", bar_left, gate_bottom, bar_right, gate_top)
    vias = _row(bar_left, bar_right - bar_left, VIA, VIA_SPACE, rule("V1.c1"))
    d.cuts("Via1", vias, [gate_bottom + rule("V1.c1")], VIA)
    gate = d.box("Metal2", 0, gate_bottom, active, gate_top)

    # poly dummies, the first one Gat.d clear of the diffusion
    first = min(end - between, -rule("Gat.d"))
    for index in range(dummies):
        right = first - index * (length + between)
        d.box("GatPoly", right - length, poly_bottom, right, poly_top)
        left = active - right
        d.box("GatPoly", left, poly_bottom, left + length, poly_top)

    x0, y0, x1, y1 = d.extent()
    outer = (x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN)
    if kind == "pmos":
        active_bottom, active_top = min(0, bottom), max(finger, top)
        d.box("pSD", -rule("pSD.c"), min(-rule("pSD.i"), active_bottom - rule("pSD.c")),
              active + rule("pSD.c"), max(finger + rule("pSD.i"), active_top + rule("pSD.c")))
        well = d.box("NWell", -rule("NW.c"), active_bottom - rule("NW.c"), active + rule("NW.c"), active_top + rule("NW.c"))
        outer = (min(outer[0], well[0]), min(outer[1], well[1]), max(outer[2], well[2]), max(outer[3], well[3]))
    pins = {"S": ("Metal2", source), "D": ("Metal2", drain), "G": ("Metal2", gate)}
    placement = length + between if series == 1 else gate_pitch
    return Template(name, kind, params, d, pins, placement, outer)


def tap(kind, length):
    """Substrate (ptap) or n-well (ntap) tap row of length um, with contacts, Metal1, Via1 and a Metal2 strap, pin T."""
    if kind not in TAPS:
        raise ValueError(f"unknown tap kind {kind!r}: use one of {', '.join(TAPS)}")
    if not isinstance(length, numbers.Real) or tech.nm(length) < MIN_TAP:
        raise ValueError(f"a tap is at least {MIN_TAP / 1000} um long, not {length!r}")
    size = tech.nm(length)
    height = CONT + 2 * CONT_ENCLOSURE
    d = Drawing()
    d.box("Activ", 0, 0, size, height)
    d.cuts("Cont", _row(0, size, CONT, CONT_SPACE, CONT_ENCLOSURE), [CONT_ENCLOSURE], CONT)
    d.box("Metal1", 0, 0, size, height)
    d.cuts("Via1", _row(0, size, VIA, VIA_SPACE, rule("V1.c1")), [(height - VIA) // 2], VIA)
    strap = d.box("Metal2", 0, (height - BAR) // 2, size, (height + BAR) // 2)
    if kind == "ptap":
        implant = rule("pSD.c1")
        outer = d.box("pSD", -implant, -implant, size + implant, height + implant)
        outer = (outer[0] - TAP_MARGIN, outer[1] - TAP_MARGIN, outer[2] + TAP_MARGIN, outer[3] + TAP_MARGIN)
    else:
        well = rule("NW.e")
        outer = d.box("NWell", -well, -well, size + well, height + well)
    return Template(f"{kind}_{size}", kind, {"length": size / 1000}, d, {"T": ("Metal2", strap)}, tech.GRID, outer)


class Templates:
    """Templates drawn into one klayout layout, each once."""

    def __init__(self, layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = tech.DBU
        self.layout = layout
        self.made = {}

    def _keep(self, template):
        template = self.made.setdefault(template.name, template)
        template.draw(self.layout)
        return template

    def mos(self, kind, w, l, fingers=1, dummies=0, tied=0):
        return self._keep(mos(kind, w, l, fingers, dummies, tied))

    def stack(self, kind, w, l, fingers=1, series=2, dummies=0):
        return self._keep(stack(kind, w, l, fingers, series, dummies))

    def tap(self, kind, length):
        return self._keep(tap(kind, length))


# laygo2 transforms as klayout rotations and mirrors
TRANSFORMS = {"R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
              "MX": kdb.Trans.M0, "MY": kdb.Trans.M90}
PURPOSES = {"drawing": 0, "pin": tech.PIN, "label": tech.LABEL}


def export(design, layout, name):
    """Turn a placed laygo2 design into a klayout cell of layout.

    Instances become cell references, rects become boxes, and each pin becomes a
    box of its metal, a box of the pin purpose and a text of the label purpose.
    """
    top = layout.create_cell(name)

    def index(layer, purpose):
        return layout.layer(tech.LAYERS[layer][0], PURPOSES[purpose])

    for inst in design.instances.values():
        cell = layout.cell(inst.cellname)
        if cell is None:
            raise ValueError(f"no cell {inst.cellname} for instance {inst.name}")
        x, y = (int(v) for v in inst.xy)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(TRANSFORMS[inst.transform], x, y)))
    for rect in design.rects.values():
        (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy, dtype=int), axis=0)
        dx, dy = int(rect.hextension), int(rect.vextension)
        top.shapes(index(*rect.layer)).insert(kdb.Box(int(x0) - dx, int(y0) - dy, int(x1) + dx, int(y1) + dy))
    for pin in design.pins.values():
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy, dtype=int), axis=0)
        insert_pin(layout, top, pin.netname, str(pin.layer[0]), kdb.Box(int(x0), int(y0), int(x1), int(y1)))
    for text in design.texts.values():
        top.shapes(index(*text.layer)).insert(kdb.Text(text.text, kdb.Trans(*(int(v) for v in text.xy))))
    return top


def insert_pin(layout, cell, port, metal, box):
    """A pin of cell: box on the metal's drawing and pin purposes, and the port's text on its label purpose."""
    for purpose in ("drawing", "pin"):
        cell.shapes(layout.layer(tech.LAYERS[metal][0], PURPOSES[purpose])).insert(box)
    cell.shapes(layout.layer(tech.LAYERS[metal][0], PURPOSES["label"])).insert(kdb.Text(port, kdb.Trans(box.center())))


def adopt(layout, source, name):
    """Copy cell name of source and the cells under it into layout, reusing cells that layout already has by name.

    Template and via cells are named after their parameters, so two cells of one name are the same drawing.
    """
    top = source.cell(name)
    wanted = set(top.called_cells()) | {top.cell_index()}
    mapping = {}
    for index in source.each_cell_bottom_up():
        if index not in wanted:
            continue
        cell = source.cell(index)
        target = layout.cell(cell.name)
        if target is None:
            target = layout.create_cell(cell.name)
            for layer in source.layer_indexes():
                shapes = cell.shapes(layer)
                if not shapes.is_empty():
                    target.shapes(layout.layer(source.get_info(layer))).insert(shapes)
            for inst in cell.each_inst():
                array = inst.cell_inst.dup()
                array.cell_index = mapping[inst.cell_index]
                target.insert(array)
        mapping[index] = target.cell_index()
    return layout.cell(mapping[top.cell_index()])


def pin_boxes(layout, cell):
    """{port: (metal, kdb.Box)} of the labelled pins in cell's own shapes."""
    found = {}
    for metal in tech.METALS:
        labels = layout.find_layer(*tech.layer(metal, tech.LABEL))
        pins = layout.find_layer(*tech.layer(metal, tech.PIN))
        if labels is None or pins is None:
            continue
        boxes = [shape.bbox() for shape in cell.shapes(pins).each() if not shape.is_text()]
        for shape in cell.shapes(labels).each():
            if shape.is_text():
                point = shape.text.trans.disp
                box = next((box for box in boxes if box.contains(kdb.Point(point.x, point.y))), None)
                if box is not None:
                    found[shape.text_string] = (metal, box)
    return found


def region(layout, cell, name):
    found = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    return found.merged()


def export_alone(design, layout, name):
    """export(), then drop every other top cell, so that the layout holds this cell and what it calls."""
    top = export(design, layout, name)
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    return layout


def rect(layer, box, netname=None):
    return Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"], netname=netname)


def pin(name, layer, box):
    return Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"], netname=name, name=name)

