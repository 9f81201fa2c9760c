import math
import numbers

import klayout.db as kdb

from .. import templates
from ..cell import Cell
from ..primitives import HALF_VIA, VIA_END, WIRE
from ..primitives.bit_input import BitInput
from ..primitives.release_array import ReleaseArray
from ..tech import sg13g2 as tech
from ..tech.sg13g2 import snap, snap_up

BITS = 4
ROUTED_PHASES = 3
PROBE = "CS3"  # net label on the common source of one MSB unit
LOADS = {3: 26.9, 2: 16.4, 1: 12.2, 0: 8.0}  # um of NMOS: each data line's load over 10 fF (Release path)
GAP = 1000  # nm between the rows of wires above the array
STEP = 1000  # nm between the heights at which the data lines leave their lanes
SIDE_GAP = 2000  # nm between the lanes and the nearest inverter, and between inverters
PIN = 1000  # nm, length of a pin along its wire
RING_OVERLAP = 600  # nm of a VSS strap over the top edge of the array's guard ring


class BitwiseDac(Cell):
    """The 4-bit NRZ current-steering DAC whose bit groups are released at their own phases.

    release_array holds every unit with its own release stage, and each group's PH and PHB reach
    its units over balanced trees. Each bit has one input inverter above the array, which drives
    the bit's data line DB from D.

    The array's trees leave at its top edge as Metal5 lanes. The phase and output lanes run on up to
    the block's pins. Each data lane ends a height of its own above the array and turns on Metal4 to
    its inverter, bits 3 and 1 to the left of the lanes and bits 2 and 0 to the right, and rises on
    Metal3 to the inverter's output. The inverters' VSS straps reach down to the array's guard ring,
    and their VDD taps join a Metal4 rail that the array's VDD lanes beside the outputs reach.
    """

    def __init__(self, array, loads=LOADS, fs=400e6, groups=([3], [2], [1, 0]), phases=(0.25, 0.5, 0.75),
                 name="bitwise_dac"):
        self.groups = check_routed(groups)
        self.phases = check_phases(phases, self.groups)
        self.fs = check_rate(fs)
        if not isinstance(array, ReleaseArray):
            raise ValueError(f"the block's array is a ReleaseArray, not {type(array).__name__}")
        if sorted(array.units) != list(range(BITS)):
            raise ValueError(f"the block takes an array of bits 0 to {BITS - 1}, not {sorted(array.units)}")
        wanted = released_on(self.groups)
        if array.phases != wanted:
            raise ValueError(f"the array releases the bits on phases {array.phases}, not on those of groups "
                             f"{self.groups} ({wanted})")
        if not isinstance(loads, dict) or sorted(loads) != list(range(BITS)):
            raise ValueError(f"loads gives each of bits 0 to {BITS - 1} its inverter's NMOS width in um, not {loads!r}")
        self.array = array
        self.inputs = {bit: BitInput(loads[bit], name=f"bit_input_{bit}") for bit in reversed(range(BITS))}
        self.name = name
        self.ports = (*(f"D{bit}" for bit in reversed(range(BITS))), "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B",
                      "OUTP", "OUTN", "IREF", "VDD", "VSS")

    def netlist(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}",
                 f"XARRAY {' '.join(self.array.ports)} {self.array.name}"]
        for bit, cell in self.inputs.items():
            lines.append(f"XI{bit} D{bit} DB{bit} VDD VSS {cell.name}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines) + self.array.netlist() + "".join(cell.netlist() for cell in self.inputs.values())

    # layout

    def layout(self):
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        top = layout.create_cell(self.name)
        self.top, self.layout_ = top, layout
        source = self.array.layout()
        array = templates.adopt(layout, source, self.array.name)
        top.insert(kdb.CellInstArray(array.cell_index(), kdb.Trans()))
        pins = templates.pin_boxes(source, source.cell(self.array.name))
        edge = array.bbox().top
        lanes = {port: box for port, (metal, box) in pins.items() if metal == "Metal5"}
        vdd_lanes = self.vdd_lanes(layout, array, edge, lanes)

        # inverters: bits 3 and 1 left of the lanes, nearest first, bits 2 and 0 right of them
        built = {bit: cell.layout() for bit, cell in self.inputs.items()}
        cells = {bit: templates.adopt(layout, built[bit], cell.name) for bit, cell in self.inputs.items()}
        first = min(box.left for box in lanes.values())
        last = max(box.right for box in list(lanes.values()) + vdd_lanes)
        bottom = snap_up(edge + GAP + BITS * STEP + GAP, tech.GRID)
        placed = {}
        x = first - SIDE_GAP
        for bit in (3, 1):
            box = cells[bit].bbox()
            origin = (snap(x - box.right), bottom - box.bottom)
            placed[bit] = origin
            x = origin[0] + box.left - SIDE_GAP
        x = last + SIDE_GAP
        for bit in (2, 0):
            box = cells[bit].bbox()
            origin = (snap_up(x - box.left), bottom - box.bottom)
            placed[bit] = origin
            x = origin[0] + box.right + SIDE_GAP
        # the VSS straps land on the guard ring, so every inverter must lie over the array's width
        outline = array.bbox()
        for bit, (ox, oy) in placed.items():
            box = cells[bit].bbox().moved(ox, oy)
            if box.left < outline.left or box.right > outline.right:
                raise ValueError(f"the inverter of bit {bit}, {self.inputs[bit].nmos.w:g} um, reaches past the array's "
                                 f"guard ring, whose width is {outline.width() / 1000:g} um")
        for bit, (ox, oy) in placed.items():
            top.insert(kdb.CellInstArray(cells[bit].cell_index(), kdb.Trans(ox, oy)))
        inner = {bit: templates.pin_boxes(built[bit], built[bit].cell(self.inputs[bit].name)) for bit in placed}
        moved = {bit: {port: box.moved(*placed[bit]) for port, (_, box) in inner[bit].items()} for bit in placed}

        # data lines: each lane up to its own height, Metal4 to the inverter, Metal3 up to its output trunk
        for index, bit in enumerate(sorted(range(BITS), reverse=True)):
            lane = lanes[f"DB{bit}"]
            y = edge + GAP + index * STEP
            x_lane = lane.center().x
            self.box("Metal5", (lane.left, edge - WIRE, lane.right, y + VIA_END))
            self.via("Via4", x_lane, y)
            trunk = self.trunk(built[bit], self.inputs[bit].name).moved(*placed[bit])
            x_trunk = trunk.center().x
            low, high = sorted((x_lane, x_trunk))
            self.box("Metal4", (low - VIA_END, y - WIRE // 2, high + VIA_END, y + WIRE // 2))
            self.via("Via3", x_trunk, y)
            self.box("Metal3", (trunk.left, y - VIA_END, trunk.right, trunk.top))

        # VSS: straps from each inverter's bottom tap down onto the guard ring
        ring_top = self.ring_top(layout, array)
        for bit, ports in moved.items():
            tap = ports["VSS"]
            for left in (tap.left, tap.right - 2 * WIRE):
                self.box("Metal2", (left, ring_top - RING_OVERLAP, left + 2 * WIRE, tap.top))

        # VDD: a Metal4 rail over the inverters, down onto each top tap, and the array's VDD lanes up to it
        rail = snap_up(max(ports["VDD"].top for ports in moved.values()) + GAP + WIRE, tech.GRID)
        xs = [ports["VDD"].left for ports in moved.values()] + [ports["VDD"].right for ports in moved.values()]
        self.box("Metal4", (min(xs), rail - WIRE, max(xs), rail + WIRE))
        for bit, ports in moved.items():
            tap = ports["VDD"]
            for x in (tap.left + VIA_END + WIRE, tap.right - VIA_END - WIRE):
                y = tap.center().y
                self.via("Via2", x, y)
                self.box("Metal3", (x - WIRE // 2, y - VIA_END, x + WIRE // 2, rail + VIA_END))
                self.via("Via3", x, rail)
        for lane in vdd_lanes:
            self.box("Metal5", (lane.left, edge - WIRE, lane.right, rail + VIA_END))
            self.via("Via4", lane.center().x, rail)

        # pins: the phase and output lanes on up above the rail, each inverter's input, and the array's own
        pin_top = rail + WIRE + GAP + PIN
        for port in ("PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN"):
            lane = lanes[port]
            self.box("Metal5", (lane.left, edge - WIRE, lane.right, pin_top))
            self.pin(port, "Metal5", (lane.left, pin_top - PIN, lane.right, pin_top))
        for bit, ports in moved.items():
            box = ports["D"]
            self.pin(f"D{bit}", "Metal2", (box.left, box.bottom, box.right, box.top))
        for port in ("IREF", "VDD", "VSS"):
            metal, box = pins[port]
            self.pin(port, metal, (box.left, box.bottom, box.right, box.top))
        self.label_common_source()
        return layout

    def label_common_source(self):
        """Name the common source of one MSB unit CS3, on its Metal2 strap, so that benches can probe it.

        The eight MSB units are alike, so the extracted netlist gives their inner nets no name of the schematic's.
        """
        slot = min(slot for slot, bit in self.array.slots().items() if bit == BITS - 1)
        x, y = self.array.origin(slot)
        strap = self.array.units[BITS - 1].floorplan().strap("SWP.S")
        where = kdb.Trans(x + (strap[0] + strap[2]) // 2, y + (strap[1] + strap[3]) // 2)
        self.top.shapes(self.layout_.layer(*tech.layer("Metal2", tech.LABEL))).insert(kdb.Text(PROBE, where))

    def vdd_lanes(self, layout, array, edge, lanes):
        """The VDD lanes of Metal5 that reach the array's top edge beside the pins."""
        found = kdb.Region(array.begin_shapes_rec(layout.layer(*tech.layer("Metal5")))).merged()
        reach = [polygon.bbox() for polygon in found.each() if polygon.bbox().top == edge]
        taken = {(box.left, box.right) for box in lanes.values()}
        return [box for box in reach if (box.left, box.right) not in taken]

    def ring_top(self, layout, array):
        metal = kdb.Region(array.begin_shapes_rec(layout.layer(*tech.layer("Metal2")))).merged()
        return max(polygon.bbox().top for polygon in metal.each())

    def trunk(self, layout, name):
        """The Metal3 trunk of an inverter's output, the only Metal3 that it draws."""
        found = [polygon.bbox() for polygon in
                 kdb.Region(layout.cell(name).begin_shapes_rec(layout.layer(*tech.layer("Metal3")))).merged().each()]
        if len(found) != 1:
            raise ValueError(f"{name} has {len(found)} Metal3 shapes, where its output trunk should be the only one")
        return found[0]

    def box(self, layer, box):
        left, bottom, right, top = (int(v) for v in box)
        self.top.shapes(self.layout_.layer(*tech.layer(layer))).insert(kdb.Box(left, bottom, right, top))

    def via(self, layer, x, y):
        self.box(layer, (x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA))

    def pin(self, port, metal, box):
        templates.insert_pin(self.layout_, self.top, port, metal, kdb.Box(*(int(v) for v in box)))


def check_groups(groups):
    """Groups of bit numbers, MSB group first; every bit of the DAC exactly once."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups is a list of lists of bit numbers, not {groups!r}")
    seen = []
    for group in groups:
        if not isinstance(group, (list, tuple)) or not group:
            raise ValueError(f"group {group!r} is not a list of bit numbers")
        for bit in group:
            if not isinstance(bit, numbers.Integral) or isinstance(bit, bool) or not 0 <= bit < BITS:
                raise ValueError(f"bit {bit!r} is not one of the DAC's bits 0 to {BITS - 1}")
            if bit in seen:
                raise ValueError(f"groups {groups!r} name bit {bit} twice")
            seen.append(bit)
    missing = sorted(set(range(BITS)) - set(seen))
    if missing:
        raise ValueError(f"groups {groups!r} miss bit {', '.join(map(str, missing))}")
    return [list(group) for group in groups]


def check_routed(groups):
    """check_groups, and the three groups whose phase pins the layout routes."""
    checked = check_groups(groups)
    if len(checked) != ROUTED_PHASES:
        raise ValueError(f"groups {groups!r} form {len(checked)} groups, but the layout routes "
                         f"{ROUTED_PHASES} phase pins (PH1 to PH{ROUTED_PHASES}), so give {ROUTED_PHASES} groups")
    return checked


def released_on(groups):
    """{bit: the phase pin, 1 to 3, that releases it} of groups that check_routed accepts."""
    return {bit: index + 1 for index, group in enumerate(check_routed(groups)) for bit in group}


def check_phases(phases, groups):
    if not isinstance(phases, (list, tuple)) or len(phases) != len(groups):
        raise ValueError(f"phases {phases!r} must give one phase for each of the {len(groups)} groups")
    for phase in phases:
        if not isinstance(phase, numbers.Real) or isinstance(phase, bool) or not 0 < phase < 1:
            raise ValueError(f"phase {phase!r} is not a fraction of the period inside (0, 1)")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise ValueError(f"phases {list(phases)} do not increase from the MSB group to the LSB group")
    return list(phases)


def check_rate(fs):
    if not isinstance(fs, numbers.Real) or isinstance(fs, bool) or not math.isfinite(fs) or fs <= 0:
        raise ValueError(f"fs = {fs!r}: the sample rate is a finite frequency above zero")
    return float(fs)


