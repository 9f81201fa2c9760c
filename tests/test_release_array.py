import importlib.util
import re
from collections import Counter
from dataclasses import replace

import pytest

import bac
from bac import templates
from bac.primitives import SIZES, Size
from bac.primitives.release_array import MAP, ReleaseArray, check_map
from bac.primitives.release_unit import DECAP, ReleaseDummy, ReleaseUnit
from conftest import ROOT

PORTS = "DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS".split()
PHASE = {3: 1, 2: 2, 1: 3, 0: 3}
BITS = [3, 2, 1, 0]


@pytest.fixture(scope="module")
def lib():
    return bac.open("sg13g2")


@pytest.fixture(scope="module")
def built(lib):
    array = lib.release_array()
    return array, array.layout()


def study_map():
    path = ROOT / "benches" / "release" / "floorplan.py"
    spec = importlib.util.spec_from_file_location("release_floorplan", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.MAP


def units(lib, names=None):
    names = names or {bit: f"release_unit_{bit}" for bit in BITS}
    return {bit: lib.release_unit(name=names[bit]) for bit in BITS}


def nets_of(bit):
    return {f"DB{bit}", f"PH{PHASE[bit]}", f"PH{PHASE[bit]}B"}


def core_leaves(net):
    """(row, column) of the units on net, rows counted from the bottom of the map."""
    side = len(MAP)
    return {(side - 1 - row, column) for row, line in enumerate(MAP) for column, mark in enumerate(line)
            if mark != "x" and net in nets_of(int(mark))}


def path_lengths(segments, root):
    """{leaf point: Manhattan wire length from root} of a tree given as parent-to-child segments."""
    assert all(a[0] == b[0] or a[1] == b[1] for a, b in segments)
    assert len({child for _, child in segments}) == len(segments)
    children = {}
    for parent, child in segments:
        children.setdefault(parent, []).append(child)
    found = {}

    def walk(point, length):
        if point not in children:
            found[point] = length
        for child in children.get(point, []):
            walk(child, length + abs(child[0] - point[0]) + abs(child[1] - point[1]))

    walk(root, 0)
    return found


# netlist

def test_netlist_ports_units_and_dummies(built):
    array, _ = built
    text = array.netlist()
    assert f".subckt release_array {' '.join(PORTS)}" in text.splitlines()

    found = re.findall(r"^XU\S+ (.*) (\S+)$", text, re.M)
    assert len(found) == 15
    data = Counter()
    for nets, cell in found:
        db, ph, phb, *rest = nets.split()
        bit = int(re.fullmatch(r"DB(\d)", db)[1])
        assert (ph, phb) == (f"PH{PHASE[bit]}", f"PH{PHASE[bit]}B")
        assert rest == ["OUTP", "OUTN", "VBN", "VCAS", "VDD", "VSS"]
        assert cell == array.units[bit].name
        data[bit] += 1
    assert data == {bit: 2 ** bit for bit in BITS}

    dummies = re.findall(r"^XD(\d+)_(\d+) VDD VSS release_array_dummy$", text, re.M)
    assert len(dummies) == len(re.findall(r"^XD", text, re.M)) == 21
    edge = {0, array.side - 1}
    ring = [slot for slot in dummies if {int(slot[0]), int(slot[1])} & edge]
    assert len(ring) == 20 and set(dummies) - set(ring) == {("3", "3")}
    assert re.search(r"^XMCAP VSS VDD VSS VSS sg13_lv_nmos w=63u l=2u ng=7 m=1$", text, re.M)

    cells = re.findall(r"^\.subckt (\S+) DB PH PHB OUTP OUTN VBN VCAS VDD VSS$", text, re.M)
    assert len(cells) == len(set(cells)) == 4
    assert re.search(r"^XMIRROR IREF VBN VCAS VDD VSS mirror$", text, re.M)


# map

def test_map_is_the_study_map(built):
    array, _ = built
    assert tuple(study_map()) == MAP == array.grid


def test_every_centroid_within_half_a_pitch(built):
    array, _ = built
    centre = (array.side - 1) / 2
    points = {}
    for (row, column), bit in array.slots().items():
        if bit is not None:
            points.setdefault(bit, []).append((row, column))
    assert {bit: len(found) for bit, found in points.items()} == {bit: 2 ** bit for bit in BITS}
    for bit, found in points.items():
        row = sum(p[0] for p in found) / len(found)
        column = sum(p[1] for p in found) / len(found)
        assert abs(row - centre) <= 0.5 and abs(column - centre) <= 0.5, bit


OFF_CENTRE = ("3231",
              "23x3",
              "3132",
              "0323")


@pytest.mark.parametrize("grid", [MAP[:3], ("3231", "23x3", "3032", "132"), ("3231", "23y3", "3032", "1323"),
                                  ("3231", "23x3", "3032", "1x23"), ("3231", "2323", "3032", "1323"), "".join(MAP),
                                  None, list(MAP[:2]) + [3032, 1323]])
def test_bad_maps_are_refused(grid):
    with pytest.raises(ValueError):
        check_map(grid, BITS)


def test_off_centre_bit_is_refused():
    check_map(MAP, BITS)
    with pytest.raises(ValueError, match="bit 0"):
        check_map(OFF_CENTRE, BITS)


def test_bad_units_are_refused(lib):
    with pytest.raises(ValueError, match="ReleaseUnit"):
        ReleaseArray({**units(lib), 2: lib.unit_source()}, lib.mirror())
    with pytest.raises(ValueError, match="name"):
        ReleaseArray(units(lib, {bit: "release_unit" for bit in BITS}), lib.mirror())
    with pytest.raises(ValueError, match="Mirror"):
        ReleaseArray(units(lib), lib.unit_source())


@pytest.mark.parametrize("phases", [{3: 1, 2: 2, 1: 3}, {3: 1, 2: 2, 1: 3, 0: 3, 4: 1}, {}])
def test_phases_must_name_the_bits(lib, phases):
    with pytest.raises(ValueError, match="phases"):
        ReleaseArray(units(lib), lib.mirror(), phases=phases)


# trees

def test_trees_are_balanced_and_reach_their_units(built):
    array, _ = built
    assert sorted(array.trees) == sorted(PORTS[:10])
    for net in array.trees:
        leaves = core_leaves(net)
        segments, root = array.tree(net, leaves)
        lengths = path_lengths(segments, root)
        assert set(lengths) == {array.leaf(net, row, column) for row, column in leaves}, net
        assert len(set(lengths.values())) == 1, (net, lengths)


@pytest.mark.parametrize("leaves", [{(0, 0)}, {(3, 3)}, {(0, 0), (3, 3)}, {(0, 3), (3, 0)},
                                    {(0, 0), (0, 1), (1, 0), (3, 3)}])
def test_pruning_keeps_lengths_equal(built, leaves):
    array, _ = built
    for net in ("PH1", "DB0"):
        full = path_lengths(*array.tree(net, {(row, column) for row in range(4) for column in range(4)}))
        lengths = path_lengths(*array.tree(net, leaves))
        assert set(lengths) == {array.leaf(net, row, column) for row, column in leaves}
        assert set(lengths.values()) == set(full.values()) and len(set(full.values())) == 1


# layout

def test_pins_are_the_ports(built):
    array, layout = built
    pins = templates.pin_boxes(layout, layout.cell(array.name))
    assert sorted(pins) == sorted(PORTS)
    for net in array.trees + ["OUTP", "OUTN"]:
        metal, box = pins[net]
        assert metal == "Metal5" and box.bottom >= array.outer[3], net


def test_cell_holds_units_and_dummies(built):
    array, layout = built
    placed = Counter(inst.cell.name for inst in layout.cell(array.name).each_inst())
    assert {name: count for name, count in placed.items() if name.startswith("release_unit")} == \
        {array.units[bit].name: 2 ** bit for bit in BITS}
    assert sum(placed[array.units[bit].name] for bit in BITS) == 15
    assert placed["release_array_dummy"] == 21 and placed["mirror"] == 1 and len(placed) == 6


# dummy

@pytest.mark.parametrize("unit", [ReleaseUnit(), ReleaseUnit(replace(SIZES, source=Size(12, 4.5, 2)))])
def test_dummy_is_all_vss_in_the_unit_outline(unit):
    dummy = ReleaseDummy(unit)
    lines = dummy.netlist().splitlines()
    assert f".subckt {dummy.name} VSS" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert devices and all(fields[1:5] == ["VSS"] * 4 for fields in devices)
    assert dummy.floorplan().size == unit.floorplan().size


# shielding of the outputs and the units' analog nets

def shapes(array, layer, net=None):
    return [tuple(int(v) for v in rect.xy.flatten()) for rect in array.design.rects.values()
            if rect.layer[0] == layer and (net is None or rect.netname == net)]


def test_tree_lanes_keep_off_the_cascode_switches_and_output_risers(built):
    array, _ = built
    width, _ = array.pitch
    for net in array.trees:
        for x0, y0, x1, y1 in shapes(array, "Metal5", net):
            if x1 - x0 < y1 - y0:
                local = (x0 % width, x1 % width)
                assert local[0] > array.access[3]["OUTN"][0] + 500 and local[1] > local[0], (net, local)


def test_tree_wires_over_a_source_row_lie_over_its_vss_plate(built):
    array, _ = built
    width, height = array.pitch
    plates = shapes(array, "Metal3", "VSS")
    crossing = 0
    for net in array.trees:
        for x0, y0, x1, y1 in shapes(array, "Metal4", net):
            if y1 - y0 > x1 - x0 or (y0 % height) > array.track["VDD_TREES"]:
                continue
            crossing += 1
            middle = (y0 + y1) // 2
            covered = [plate for plate in plates if plate[1] <= middle <= plate[3]]
            assert covered, (net, x0, y0)
    assert crossing > 0


def test_output_spines_are_shielded_up_to_the_pins(built):
    array, _ = built
    shields = [shape for shape in shapes(array, "Metal5", "VDD") if shape[3] >= array.top - 500]
    lefts = sorted(shape[0] for shape in shields)
    for net in ("OUTP", "OUTN"):
        x = array.output_x[net]
        assert any(left < x for left in lefts) and any(left > x for left in lefts), net
    trunk = max(root[0] for root in array.roots.values())
    assert trunk < min(left for left in lefts if left < array.output_x["OUTP"])


def test_every_dummy_decoupling_reaches_vdd(built):
    array, _ = built
    width, height = array.pitch
    gate = array.decap_gate
    vias = shapes(array, "Via2", "VDD")
    assert len(array.dummy_slots()) == 21
    for row, column in array.dummy_slots():
        y = row * height + (gate[1] + gate[3]) // 2
        found = [v for v in vias if column * width + gate[0] <= (v[0] + v[2]) // 2 <= column * width + gate[2]
                 and abs((v[1] + v[3]) // 2 - y) <= 5]
        assert len(found) == 3, (row, column)


def test_no_data_line_lies_beside_a_phase_of_its_own_group(built):
    array, _ = built
    assert len(array.trees) == 10
    for a, b in zip(array.trees, array.trees[1:]):
        pair = {a, b}
        data = [net for net in pair if net.startswith("DB")]
        for net in data:
            own = f"PH{PHASE[int(net[2:])]}"
            assert not pair & {own, own + "B"}, (a, b)
        assert not (a.rstrip("B") == b.rstrip("B") and a.startswith("PH") and b.startswith("PH")), (a, b)


def test_order_with_no_room_for_the_data_lines_is_refused(lib):
    with pytest.raises(ValueError, match="no order of the trees"):
        ReleaseArray(units(lib), lib.mirror(), phases={3: 1, 2: 1, 1: 1, 0: 1})


def test_dummy_with_decoupling_keeps_the_outline(unit=ReleaseUnit()):
    dummy = ReleaseDummy(unit, decap=DECAP)
    lines = dummy.netlist().splitlines()
    assert f".subckt {dummy.name} VDD VSS" in lines
    caps = [line.split() for line in lines if line.startswith("XMCAP")]
    assert caps == [["XMCAP", "VSS", "VDD", "VSS", "VSS", "sg13_lv_nmos", "w=63u", "l=2u", "ng=7", "m=1"]]
    others = [line.split() for line in lines if line.startswith("X") and not line.startswith("XMCAP")]
    assert others and all(fields[1:5] == ["VSS"] * 4 for fields in others)
    assert dummy.floorplan().size == unit.floorplan().size


@pytest.mark.parametrize("decap, message", [(Size(120, 2, 7), "does not fit"),
                                            ((63, 2, 7), "is a Size")])
def test_bad_decoupling_is_refused(decap, message):
    with pytest.raises(ValueError, match=message):
        ReleaseDummy(ReleaseUnit(), decap=decap).floorplan()


def test_vdd_enters_on_the_wide_bus_and_spines(built):
    array, layout = built
    pins = templates.pin_boxes(layout, layout.cell(array.name))
    metal, pin = pins["VDD"]
    assert metal == "Metal4" and pin.height() == 3000 and pin.top <= array.outer[1] + array.side * array.pitch[1]
    assert abs((pin.bottom + pin.top) // 2 - array.buses["VDD"]) <= 5
    spines = [shape for shape in shapes(array, "Metal5", "VDD") if shape[2] - shape[0] == 3000]
    assert len(spines) == 2
    vias = [v for v in shapes(array, "Via4", "VDD") if spines[0][0] <= v[0] and v[2] <= spines[0][2]]
    assert len(vias) > 4 * (array.side - 2)


def test_every_unit_feeds_its_stage_over_six_risers(built):
    array, _ = built
    width, height = array.pitch
    vias = shapes(array, "Via2", "VDD")
    for (row, column), bit in array.slots().items():
        if bit is None:
            continue
        tap = array.access[bit]["VDD1"][1]
        found = {(v[0] + v[2]) // 2 - column * width for v in vias
                 if abs((v[1] + v[3]) // 2 - (row * height + tap)) <= 5 and 0 <= v[0] - column * width < width}
        assert len(found) == 6 and min(b - a for a, b in zip(sorted(found), sorted(found)[1:])) > 1000, (row, column)
