"""The Floorplan router, which places rows of templates and joins their Metal2 straps on Metal3 and
Metal4, the wiring rules that it keeps, and Primitive, a cell drawn on a Floorplan."""

from collections import defaultdict

import klayout.db as kdb
from laygo2.object.database import Design

from .. import templates
from ..cell import Cell
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import snap_up

HALF_VIA = tech.rule("Vn.a") // 2
VIA_END = HALF_VIA + tech.rule("Mn.c1")
WIRE = tech.WIDTH["Metal3"]
SPACE = tech.rule("Mn.b")
SHORTEST = snap_up(tech.rule("Mn.d") / WIRE)


class Floorplan:
    """Rows of templates placed on their placement grids, centred over each other, and routed.

    Pins of the templates are Metal2 straps. A net is routed with Metal3 trunks on the
    Metal3 tracks, dropped onto each strap with a Via2, and trunks that cannot share a
    track are joined with a Metal4 wire from the routing grid. The track search is done
    here because laygo2's router only joins points of its own grid, and the straps lie
    where the device drawing puts them.
    """

    def __init__(self, name):
        self.name = name
        self.lib = templates.Templates()
        self.design = Design(name=name, libname=tech.NAME)
        self.rows = []
        self.flipped = set()
        self.inst = {}
        self.grid = tech.routing_grids()["routing_34"]
        self.m3 = defaultdict(list)
        self.m4 = defaultdict(list)
        self.nets = []
        for via in tech.VIAS:
            cell = self.lib.layout.create_cell(via.lower())
            half = tech.rule("Vn.a") // 2
            cell.shapes(self.lib.layout.layer(*tech.layer(via))).insert(kdb.Box(-half, -half, half, half))

    def mos(self, kind, size, dummies=0, tied=0):
        return self.lib.mos(kind, size.w, size.l, size.ng, dummies, tied)

    def stack(self, kind, size, series, dummies=0):
        return self.lib.stack(kind, size.w, size.l, size.ng, series, dummies)

    def row(self, *items, well=False, flip=False):
        """items are (instance name, template) pairs placed from left to right.

        A flipped row is mirrored about its middle, so its source straps face the row above.
        """
        if flip:
            self.flipped.add(len(self.rows))
        self.rows.append((items, well))

    def tap_row(self, name, kind):
        """A tap row that spans the widest row of devices."""
        self.rows.append((name, kind))

    def place(self):
        """Place the rows bottom to top."""
        widths = []
        for items, _ in self.rows:
            x = 0
            if isinstance(items, tuple):
                for _, template in items:
                    x = snap_up(x, template.pitch) + template.size[0]
            widths.append(x)
        width = max(widths)
        for index, (name, kind) in enumerate(self.rows):
            if isinstance(name, str):
                template = self.lib.tap(kind, (width - 2 * (tech.rule("pSD.c1") + templates.TAP_MARGIN)) / 1000)
                self.rows[index] = (((name, template),), kind == "ntap")
                widths[index] = template.size[0]
        y = 0
        wells = []
        for index, ((items, well), row_width) in enumerate(zip(self.rows, widths)):
            x = (width - row_width) // 2
            height = 0
            placed = []
            for name, template in items:
                x = snap_up(x, template.pitch)
                if index in self.flipped:
                    inst = template.generate(name, transform="MX")
                    self.design.place(inst, template.grid, [x // template.pitch, (y + template.size[1]) // tech.ROW])
                else:
                    inst = template.generate(name)
                    self.design.place(inst, template.grid, [x // template.pitch, y // tech.ROW])
                self.inst[name] = inst
                placed.append(inst)
                x += template.size[0]
                height = max(height, template.size[1])
            if well:
                wells += placed
            y += height
        self.size = (width, y)
        if wells:
            x0 = min(int(inst.bbox[0][0]) for inst in wells)
            y0 = min(int(inst.bbox[0][1]) for inst in wells)
            x1 = max(int(inst.bbox[1][0]) for inst in wells)
            y1 = max(int(inst.bbox[1][1]) for inst in wells)
            self.design.append(templates.rect("NWell", (x0, y0, x1, y1)))

    def strap(self, pin):
        name, key = pin.split(".")
        return tuple(int(v) for v in self.inst[name].pins[key].bbox.flatten())

    @staticmethod
    def _free(table, key, low, high, net):
        """Other nets keep Mn.b away; the same net either overlaps or keeps Mn.b too."""
        for a, b, other in table[key]:
            if other == net and a <= high and low <= b:
                continue
            if not (high + SPACE <= a or low >= b + SPACE):
                return False
        return True

    @staticmethod
    def _tracks(straps):
        """Metal3 tracks over every strap, nearest their middle first."""
        left = max(s[0] for s in straps) + VIA_END
        right = min(s[2] for s in straps) - VIA_END
        pitch = tech.PITCH["Metal3"]
        middle = (left + right) / 2
        return sorted(range(-(-left // pitch), right // pitch + 1), key=lambda m: abs(m * pitch - middle))

    @staticmethod
    def _span(ys):
        low, high = min(ys) - VIA_END, max(ys) + VIA_END
        if high - low < SHORTEST:
            grow = snap_up((SHORTEST - (high - low)) / 2)
            low, high = low - grow, high + grow
        return low, high

    def _groups(self, straps):
        ordered = sorted(straps, key=lambda s: (s[0] + s[2]) / 2)
        groups = [[ordered[0]]]
        for strap in ordered[1:]:
            trial = groups[-1] + [strap]
            if self._tracks(trial):
                groups[-1] = trial
            else:
                groups.append([strap])
        return groups

    def _trunks(self, net, groups, extra=(), width=1):
        found = []
        for group in groups:
            low, high = self._span([(s[1] + s[3]) // 2 for s in group] + list(extra))
            tracks = self._tracks(group)
            bundles = [[m + k for k in range(count)] for count in range(width, 0, -1) for m in tracks]
            bundle = next((b for b in bundles if all(m in tracks and self._free(self.m3, m, low, high, net) for m in b)),
                          None)
            if bundle is None:
                self._undo(found)
                return None
            for m in bundle:
                self.m3[m].append((low, high, net))
                found.append((m, low, high, group))
        return found

    def _undo(self, found):
        for m, low, high, _ in found:
            self.m3[m] = [entry for entry in self.m3[m] if entry[:2] != (low, high)]

    def _route(self, net, straps, width=1):
        pitch = tech.PITCH["Metal3"]
        for groups in (self._groups(straps), [[s] for s in straps]):
            if len(groups) == 1:
                trunks = self._trunks(net, groups, width=width)
                if trunks:
                    return trunks, None, None
                continue
            def reach(n):
                y = n * tech.PITCH["Metal4"]
                return sum(max(0, y - max(s[3] for s in g), min(s[1] for s in g) - y) for g in groups)

            for row in sorted(range(self.size[1] // tech.PITCH["Metal4"] + 1), key=reach):
                trunks = self._trunks(net, groups, extra=[row * tech.PITCH["Metal4"]], width=width)
                if trunks is None:
                    continue
                ms = sorted(t[0] for t in trunks)
                grow = max(VIA_END, snap_up((SHORTEST - (ms[-1] - ms[0]) * pitch) / 2))
                x0, x1 = ms[0] * pitch - grow, ms[-1] * pitch + grow
                if self._free(self.m4, row, x0, x1, net):
                    self.m4[row].append((x0, x1, net))
                    return trunks, row, grow
                self._undo(trunks)
        return None

    def connect(self, net, *pins, width=1):
        """Join the Metal2 straps of pins, given as 'instance.pin', when the cell is built.

        width is the number of side-by-side trunks, each with its Via2 on every strap,
        for wires that carry a bias current. Straps too narrow for them get fewer.
        """
        self.nets.append((net, [self.strap(pin) for pin in pins], width))

    def bridge(self, net, lower, upper):
        """Fill Metal1 and Metal2 between two facing straps over the width they share, a path of almost no resistance."""
        a, b = self.strap(lower), self.strap(upper)
        box = (max(a[0], b[0]), min(a[1], b[1]), min(a[2], b[2]), max(a[3], b[3]))
        if box[2] - box[0] < tech.WIDTH["Metal2"]:
            raise ValueError(f"{self.name}: {lower} and {upper} share too little width for a bridge")
        for layer in ("Metal1", "Metal2"):
            self.design.append(templates.rect(layer, box, net))

    def route(self):
        """Route the nets whose narrowest strap has the fewest tracks first."""
        for net, straps, width in sorted(self.nets, key=lambda item: min(len(self._tracks([s])) for s in item[1])):
            self._join(net, straps, width)

    def _join(self, net, straps, width=1):
        if len(straps) < 2:
            return
        routes = [self._route(net, straps, width)]
        if routes[0] is None:
            ordered = sorted(straps, key=lambda s: s[1])
            routes = [self._route(net, pair, width) for pair in zip(ordered, ordered[1:])]
        if None in routes:
            raise ValueError(f"{self.name}: no free Metal3 track for net {net}")
        for trunks, row, grow in routes:
            self._draw(net, trunks, row, grow)

    def _draw(self, net, trunks, row, grow):
        for m, low, high, group in trunks:
            x = m * tech.PITCH["Metal3"]
            self.design.append(templates.rect("Metal3", (x - WIRE // 2, low, x + WIRE // 2, high), net))
            for strap in group:
                y = (strap[1] + strap[3]) // 2
                self.design.append(templates.rect("Via2", (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA), net))
        if row is not None:
            ms = sorted(t[0] for t in trunks)
            wire = self.grid.route(mn=[[ms[0], row], [ms[-1], row]], via_tag=[True, True])
            wire += [self.grid.via(mn=[m, row]) for m in ms[1:-1]]
            for element in wire:
                if hasattr(element, "hextension"):
                    element.hextension = grow
                    element.netname = net
                self.design.append(element)

    def label(self, port, pin):
        self.design.append(templates.pin(port, "Metal2", self.strap(pin)))

    def build(self):
        self.route()
        return templates.export_alone(self.design, self.lib.layout, self.name)


class Primitive(Cell):
    def floorplan(self):
        """The placed floorplan, with its nets still to be routed by build()."""
        plan = Floorplan(self.name)
        self.draw(plan)
        return plan

    def layout(self):
        return self.floorplan().build()
