"""Edits of an extracted release_array netlist, for the candidates of attempt 3 of the release study.

Each edit changes devices of the extracted netlist and keeps every parasitic of the drawn layout, so a
candidate is judged on the wiring that it would have if it were drawn in the same place. An edit
finds the devices that it changes by their nets and fails unless it finds one set for every one of
the array's fifteen stages.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extracted import Unreadable, logical_lines, net  # noqa: E402
from wiring import VALUE, farads  # noqa: E402

CELL = "release_array"
UNITS = 15
PHASES = {"PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B"}
RAILS = {"VDD", "VSS"}
OUTPUTS = {"OUTP", "OUTN"}


class EditError(Exception):
    pass


class Device:
    """One transistor line of the extracted netlist: X name, drain, gate, source, bulk, model, parameters."""

    def __init__(self, index, words):
        if len(words) < 6 or not words[5].startswith("sg13_"):
            raise EditError(f"'{' '.join(words)}' is not a transistor line")
        self.index = index
        self.words = list(words)

    @property
    def gate(self):
        return net(self.words[2])

    @property
    def channel(self):
        return net(self.words[1]), net(self.words[3])

    def text(self):
        return " ".join(self.words)


def array_lines(lines, cell=CELL):
    """(index, words) of every line inside the subcircuit cell, the array's unless named."""
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside:
            yield index, words


def devices(lines, cell=CELL):
    """[Device] of every transistor line of the subcircuit cell, by its index in lines."""
    found = [Device(index, words) for index, words in array_lines(lines, cell) if words[0].lower().startswith("x")]
    if not found:
        raise EditError(f"no transistor of {cell} in the netlist")
    return found


def written(lines, changed):
    for device in changed:
        lines[device.index] = device.text()
    return "\n".join(lines) + "\n"


def stacks(found, units=UNITS):
    """[(clock device, data device)] of every stage's four stacks.

    A stage's stack is output, clock device, inner node, data device, rail; the inner node is the one
    that touches no other device, where the output also has a keeper and a driver's gate."""
    touching = {}
    for device in found:
        for node in device.channel:
            touching.setdefault(node, []).append(device)
    pairs = []
    for clock in [device for device in found if device.gate in PHASES]:
        inner = [node for node in clock.channel if node not in RAILS and len(touching[node]) == 2]
        partners = [other for node in inner for other in touching[node]
                    if other is not clock and other.gate not in PHASES and set(other.channel) & RAILS]
        if len(partners) != 1:
            raise EditError(f"{clock.words[0]} on {clock.gate} has {len(partners)} data devices beside it, not one")
        pairs.append((clock, partners[0]))
    if len(pairs) != 4 * units:
        raise EditError(f"{len(pairs)} stacks found, where {units} stages have {4 * units}")
    return pairs


def multiplied(device, factor):
    """device with factor times its copies in parallel (m)."""
    found = [index for index, word in enumerate(device.words) if index > 5 and word.lower().startswith("m=")]
    if not found:
        device.words.append(f"m={factor}")
        return device
    value = device.words[found[0]].split("=", 1)[1]
    try:
        device.words[found[0]] = f"m={int(value) * factor}"
    except ValueError:
        raise EditError(f"{device.words[0]} has the multiplier {value}, not a whole number")
    return device


def drivers(found, units=UNITS):
    """The devices that drive a switch gate: those, not switches, with a drain or source on a net that gates a
    switch, the switches being the devices with a drain or source on OUTP or OUTN."""
    switches = [device for device in found if set(device.channel) & OUTPUTS]
    gates = {device.gate for device in switches}
    if len(gates) != 2 * units:
        raise EditError(f"{len(gates)} nets gate the switches, where {units} units have {2 * units}")
    found = [device for device in found if device not in switches and set(device.channel) & gates]
    if len(found) != 4 * units:
        raise EditError(f"{len(found)} devices drive the switch gates, where {units} units have {4 * units}")
    return found


def fast(text, factor=2, units=UNITS):
    """Every stage's clock and data devices and every switch driver with factor times their copies (m)."""
    lines = logical_lines(text)
    found = devices(lines)
    changed = [device for pair in stacks(found, units) for device in pair] + drivers(found, units)
    return written(lines, [multiplied(device, factor) for device in changed])


def swapped(text, units=UNITS):
    """Each stage's clock devices at the rails and its data devices at the stage output.

    The edit swaps the gate net and the size (every parameter) of the two devices of each stack, so
    the device at the output takes the data and the one at the rail the phase, each with its own
    width, on the drawn diffusion and wiring."""
    lines = logical_lines(text)
    changed = []
    for clock, data in stacks(devices(lines), units):
        clock.words[2], data.words[2] = data.words[2], clock.words[2]
        clock.words[5:], data.words[5:] = data.words[5:], clock.words[5:]
        changed += [clock, data]
    return written(lines, changed)


def strong(text, factor=2, units=UNITS):
    """Every switch driver of the array with factor times its copies in parallel (m)."""
    lines = logical_lines(text)
    return written(lines, [multiplied(device, factor) for device in drivers(devices(lines), units)])


def low_swing(text, units=UNITS, supply="VSW", cell=CELL, source=None, port=True):
    """The switch drivers' PMOS sources on a supply of their own, so that the switch gates swing from 0 to
    that supply instead of VDD; each PMOS keeps its n-well on VDD.

    The supply is a new port of the cell, or with source (a SPICE value) a source inside the cell from
    VSS through 1 ohm, for a cell whose ports a bench fixes; without port and source it is left for the
    caller to drive."""
    lines = logical_lines(text)
    pulls = [device for device in drivers(devices(lines, cell), units) if device.words[5].endswith("pmos")]
    if len(pulls) != 2 * units:
        raise EditError(f"{len(pulls)} PMOS drive the switch gates, where {units} units have {2 * units}")
    for device in pulls:
        ends = [index for index in (1, 3) if net(device.words[index]) == "VDD"]
        if len(ends) != 1:
            raise EditError(f"{device.words[0]} has {len(ends)} ends on VDD, not one")
        device.words[ends[0]] = supply
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            if supply in words:
                raise EditError(f"{cell} already has a port {supply}")
            if source is not None:
                lines[index] = f"{line}\nv{supply} {supply}_source VSS {source}\nr{supply} {supply}_source {supply} 1"
            elif port:
                lines[index] = line + " " + supply
    return written(lines, pulls)


def cascoded(text, units=UNITS, cell=CELL, bias="{vco}", size="w=5u l=0.13u"):
    """An NMOS of size between every switch and its output, its gate on a source of bias inside the cell,
    so that each switch's drain sits at a level set by the bias instead of following the output."""
    lines = logical_lines(text)
    switches = [device for device in devices(lines, cell) if set(device.channel) & OUTPUTS]
    if len(switches) != 2 * units:
        raise EditError(f"{len(switches)} switches found, where {units} units have {2 * units}")
    for device in switches:
        end = 1 if net(device.words[1]) in OUTPUTS else 3
        name, output, bulk, model = device.words[0], device.words[end], device.words[4], device.words[5]
        device.words[end] = f"{name}_drain"
        lines[device.index] = f"{device.text()}\n{name}_cascode {output} cascode_bias {name}_drain {bulk} {model} {size}"
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            lines[index] = f"{line}\nvcascode cascode_bias VSS {bias}"
    return "\n".join(lines) + "\n"


def kept(text, bleed, units=UNITS, cell=CELL, bias="{vco}", size="w=5u l=0.13u"):
    """As cascoded, with a current of bleed from every cascode's source to VSS, so that the cascode of the
    switch that is off keeps conducting and its source stays down."""
    lines = logical_lines(cascoded(text, units, cell, bias, size))
    added = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 3 and words[0].endswith("_cascode") and words[3].endswith("_drain"):
            lines[index] = f"{line}\ni{words[0]} {words[3]} VSS {bleed}"
            added += 1
    if added != 2 * units:
        raise EditError(f"{added} cascodes found, where {units} units have {2 * units}")
    return "\n".join(lines) + "\n"


def narrowed(text, factor, units=UNITS, cell=CELL):
    """Every switch at its width divided by factor, with its drain and source areas divided alike, so that
    the common source carries less diffusion and the switch needs a larger gate-source voltage."""
    if not factor > 0:
        raise EditError(f"a width divided by {factor} is no width")
    lines = logical_lines(text)
    switches = [device for device in devices(lines, cell) if set(device.channel) & OUTPUTS]
    if len(switches) != 2 * units:
        raise EditError(f"{len(switches)} switches found, where {units} units have {2 * units}")
    for device in switches:
        for key in ("w", "ad", "as"):
            found = [index for index, word in enumerate(device.words) if index > 5 and word.lower().startswith(key + "=")]
            # a schematic netlist gives no areas, an extracted one gives each once
            if len(found) != 1 and (key == "w" or found):
                raise EditError(f"{device.words[0]} has {len(found)} values of {key}, not one")
            if not found:
                continue
            value = device.words[found[0]].split("=", 1)[1]
            match = VALUE.match(value)
            # wiring's values may end in F, for farads; a width or an area may not
            if not match or value != match.group(1) + match.group(2):
                raise EditError(f"{device.words[0]} has {key}={value}, not a number")
            device.words[found[0]] = f"{key}={float(match.group(1)) / factor:.6g}{match.group(2)}"
    return written(lines, switches)


def direct(text, units=UNITS, cell=CELL, ohms=1):
    """Every switch gate driven straight from a stage output, without the static drivers.

    A driver inverts its rail's stage output, and the two stage outputs of a unit are complementary, so
    each gate line takes the other rail's stage output: the edit removes the four drivers of every unit
    and joins, through ohms, the node where each gate line met its driver's drain to the node where the
    other rail's stage output met its driver's gate. The gate lines and stage outputs keep their drawn
    wiring."""
    lines = logical_lines(text)
    found = devices(lines, cell)
    switches = [device for device in found if set(device.channel) & OUTPUTS]
    gates = {device.gate for device in switches}
    gone = drivers(found, units)
    # the stage output and the node of each gate line at its drivers
    behind, ends = {}, {}
    for device in gone:
        line = [index for index in (1, 3) if net(device.words[index]) in gates]
        if len(line) != 1:
            raise EditError(f"{device.words[0]} has {len(line)} ends on a switch gate, not one")
        gate_line = net(device.words[line[0]])
        behind.setdefault(gate_line, device.words[2])
        if net(behind[gate_line]) != device.gate:
            raise EditError(f"the drivers of {gate_line} have their gates on two nets")
        ends.setdefault(gate_line, device.words[line[0]])
    pairs = {}
    for device in switches:
        source = [node for node in device.channel if node not in OUTPUTS]
        if len(source) != 1:
            raise EditError(f"{device.words[0]} has {len(source)} ends off the outputs, not one")
        pairs.setdefault(source[0], []).append(device.gate)
    if len(pairs) != units or any(len(set(pair)) != 2 for pair in pairs.values()):
        raise EditError(f"{len(pairs)} switch pairs with two gate lines found, where the block has {units}")
    joins = []
    for first, second in pairs.values():
        for gate_line, other in ((first, second), (second, first)):
            if gate_line not in ends or other not in behind:
                raise EditError(f"{gate_line} has no driver")
            joins.append(f"rdirect{len(joins)} {ends[gate_line]} {behind[other]} {ohms}")
    for device in gone:
        lines[device.index] = f"* removed driver {device.words[0]}"
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            lines[index] = "\n".join([line] + joins)
    return "\n".join(lines) + "\n"


# a regulator of the low-swing supply from the unit-source bias: a PMOS copy of a unit sink's current into
# a strong-inversion NMOS diode gives the reference, which tracks the corner (0.79 V at tt, 0.90 V at ss,
# 0.68 V at ff); a symmetric OTA compares VSW with it, and its output, through a lag network and a follower,
# pulls on the diode that the pass PMOS mirrors (name, kind, drain or first end, gate or second end, source,
# size); a MOS bulk is its rail
REGULATOR = (
    ("weaks", "nmos", "weak", "bias", "VSS", "w=2.25u l=4.5u"),
    ("weakd", "pmos", "weak", "weak", "VDD", "w=4u l=2u m=4"),
    ("refp", "pmos", "vref", "weak", "VDD", "w=4u l=2u m=8"),
    ("refn", "nmos", "vref", "vref", "VSS", "w=0.3u l=4u"),
    ("tail", "nmos", "tail", "bias", "VSS", "w=2.25u l=4.5u m=3"),
    ("ina", "nmos", "sense", "vref", "tail", "w=2u l=0.3u"),
    ("inb", "nmos", "other", "VSW", "tail", "w=2u l=0.3u"),
    ("lda", "pmos", "sense", "sense", "VDD", "w=2u l=0.3u"),
    ("ldb", "pmos", "other", "other", "VDD", "w=2u l=0.3u"),
    ("push", "pmos", "drive", "sense", "VDD", "w=2u l=0.3u"),
    ("cross", "pmos", "fold", "other", "VDD", "w=2u l=0.3u"),
    ("foldd", "nmos", "fold", "fold", "VSS", "w=1u l=1u"),
    ("pull", "nmos", "drive", "fold", "VSS", "w=1u l=1u"),
    ("ry", "rhigh", "drive", "lag", "VSS", "w=0.5e-6 l=45e-6"),
    ("lagc", "nmos", "VSS", "lag", "VSS", "w=10u l=5u m=2"),
    ("cff", "cap_cmim", "VSW", "sense", None, "w=14u l=14u"),
    ("follow", "nmos", "VDD", "drive", "shifted", "w=0.5u l=1u"),
    ("fsink", "nmos", "shifted", "bias", "VSS", "w=2.25u l=4.5u"),
    ("drv", "nmos", "gate", "shifted", "VSS", "w=2u l=0.2u"),
    ("diode", "pmos", "gate", "gate", "VDD", "w=1u l=0.13u"),
    ("pass", "pmos", "VSW", "gate", "VDD", "w=8u l=0.13u m=2"),
    ("bleed", "nmos", "VSW", "bias", "VSS", "w=2.25u l=4.5u m=4"),
    ("dec", "nmos", "VSS", "VSW", "VSS", "w=10u l=5u m=29"),
)
RAIL_NETS = {"VSW", "VDD", "VSS"}


def regulator_lines(bias, prefix="xreg"):
    """The regulator's lines, its inner nets prefixed, bias the node of the unit sources' gate."""
    named = lambda node: bias if node == "bias" else node if node in RAIL_NETS else f"{prefix}_{node}"
    lines = []
    for name, kind, first, second, third, size in REGULATOR:
        if kind in ("nmos", "pmos"):
            bulk = "VSS" if kind == "nmos" else "VDD"
            lines.append(f"{prefix}{name} {named(first)} {named(second)} {named(third)} {bulk} sg13_lv_{kind} {size}")
        elif kind == "rhigh":
            lines.append(f"{prefix}{name} {named(first)} {named(second)} {named(third)} rhigh {size}")
        else:
            lines.append(f"{prefix}{name} {named(first)} {named(second)} {kind} {size}")
    return lines


def regulated(text, units=UNITS, cell=CELL, bias="XARRAY_VBN"):
    """The switch drivers' PMOS on VSW, held by REGULATOR inside the cell, fed from a node of net bias."""
    edited = logical_lines(low_swing(text, units, "VSW", cell, port=False))
    found = sorted({device.words[2] for device in devices(edited, cell) if device.gate == bias})
    if not found:
        raise EditError(f"no device of {cell} has its gate on {bias}")
    for index, line in enumerate(edited):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            edited[index] = "\n".join([line] + regulator_lines(found[0]))
    return "\n".join(edited) + "\n"


def swapped_strong(text):
    """Both edits: clock devices at the rails and drivers of twice the width."""
    return strong(swapped(text))


def swapped_low_swing(text):
    """Clock devices at the rails and the switch drivers on a supply of their own."""
    return low_swing(swapped(text))


def scaled(lines, nets, factor, cell, what):
    """The netlist of lines with every capacitor of cell that has an end on one of nets scaled by factor;
    what names those nets in the error when there is none."""
    count = 0
    for index, words in array_lines(lines, cell):
        if words[0].lower().startswith("c") and {net(word) for word in words[1:3]} & nets:
            if len(words) < 4:
                raise EditError(f"capacitor line '{lines[index]}' has no value")
            words[3] = f"{farads(words[3]) * factor:.6g}"
            lines[index] = " ".join(words)
            count += 1
    if not count:
        raise EditError(f"no capacitor on {what}")
    return "\n".join(lines) + "\n"


def short_outputs(text, factor=0.5, units=UNITS):
    """Every capacitor with an end on a stage output (the clock devices' node that is not the inner one)
    scaled by factor, for a stage drawn with shorter XP and XN lines; the devices stay as drawn."""
    lines = logical_lines(text)
    found = devices(lines)
    outputs = set()
    for clock, data in stacks(found, units):
        outputs |= set(clock.channel) - set(data.channel) - RAILS
    if len(outputs) != 2 * units:
        raise EditError(f"{len(outputs)} stage outputs found, where {units} stages have {2 * units}")
    return scaled(lines, outputs, factor, CELL, "a stage output")


def drained(text, factor=0.1, units=UNITS, cell=CELL):
    """Every capacitor with an end on a switch's drain scaled by factor, for the drawing of attempt 6
    (benches/release/attempt6.patch), whose output cascodes stand between the switches and the outputs,
    so that the drains are the output cascodes' other channel ends; the devices stay as drawn."""
    if not factor > 0:
        raise EditError(f"the factor must be above zero, not {factor}")
    lines = logical_lines(text)
    drains = set()
    for device in devices(lines, cell):
        ends = set(device.channel)
        if ends & OUTPUTS:
            drains |= ends - OUTPUTS
    if len(drains) != 2 * units:
        raise EditError(f"{len(drains)} switch drains found beside the outputs, where {units} units have {2 * units}")
    return scaled(lines, drains, factor, cell, "a switch drain")


def fast_low_swing(text):
    """Stages and drivers of twice the width, with the switch drivers on a supply of their own."""
    return low_swing(fast(text))


EDITS = {"swapped": swapped, "strong": strong, "swapped_strong": swapped_strong, "fast": fast, "low_swing": low_swing,
         "swapped_low_swing": swapped_low_swing, "fast_low_swing": fast_low_swing, "short_outputs": short_outputs}


def main(argv):
    if len(argv) != 3 or argv[1] not in EDITS:
        print(f"usage: edits.py {'|'.join(EDITS)} NETLIST > EDITED", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(EDITS[argv[1]](Path(argv[2]).read_text()))
    except (OSError, EditError, Unreadable) as error:
        print(f"edits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
