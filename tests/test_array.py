import math
import re

import klayout.db as kdb
import pytest

import bac
from bac import rules
from bac.centroid import DUMMY
from bac.primitives.centroid_array import CentroidArray

WEIGHTS = [8, 4, 2, 1]


@pytest.fixture(scope="module")
def lib():
    return bac.open("sg13g2")


@pytest.fixture(scope="module")
def built(lib, tmp_path_factory):
    array = CentroidArray(lib.unit_source(), WEIGHTS, lib.mirror())
    gds, spice = array.gds(tmp_path_factory.mktemp("array"))
    return array, gds, spice.read_text()


def placed_units(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    return {(inst.trans.disp.x, inst.trans.disp.y): inst.cell.name for inst in top.each_inst()
            if inst.cell.name.startswith("unit_source")}


def test_groups_share_the_field_centre(built):
    array, gds, _ = built
    width, height = array.pitch
    placed = placed_units(gds)
    assert sorted(placed) == sorted((column * width, row * height)
                                    for row in range(array.side) for column in range(array.side))

    slots = array.slots()
    centre = (array.side - 1) / 2
    points = {}
    for (x, y), name in placed.items():
        group = slots[(y // height, x // width)]
        assert name == ("unit_source_dummy" if group == DUMMY else "unit_source")
        if group != DUMMY:
            points.setdefault(array.bit(group), []).append((x / width - centre, y / height - centre))
    assert {bit: len(found) for bit, found in points.items()} == {3: 8, 2: 4, 1: 2, 0: 1}
    for bit, found in points.items():
        offset = math.hypot(sum(p[0] for p in found) / len(found), sum(p[1] for p in found) / len(found))
        assert offset <= (1.0 if bit == 0 else 0.5), (bit, offset)


def test_netlist_units_and_dummies(built):
    _, _, text = built
    assert ".subckt centroid_array OUTP OUTN GP3 GN3 GP2 GN2 GP1 GN1 GP0 GN0 IREF VDD VSS" in text
    units = re.findall(r"^XU\S+ (.*) unit_source$", text, re.M)
    bits = [int(re.fullmatch(r"OUTP OUTN GP(\d) GN\1 VBN VCAS VSS", nets)[1]) for nets in units]
    assert sorted(bits) == [0, 1, 1, 2, 2, 2, 2] + [3] * 8
    assert len(re.findall(r"^XD\S+ VSS unit_source_dummy$", text, re.M)) == 36 - 15
    assert re.search(r"^XMIRROR IREF VBN VCAS VDD VSS mirror$", text, re.M)

    dummy = re.search(r"^\.subckt unit_source_dummy VSS\n(.*?)^\.ends", text, re.M | re.S)[1]
    devices = dummy.splitlines()
    assert len(devices) == 6 and all(line.split()[1:5] == ["VSS"] * 4 for line in devices)


@pytest.mark.parametrize("weights", [[8, 0, 2, 1], [8, 4.5, 2, 1], [1, 1, 1]])
def test_bad_weights_write_nothing(lib, tmp_path, weights):
    with pytest.raises(ValueError):
        CentroidArray(lib.unit_source(), weights, lib.mirror()).gds(tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_unit_must_be_a_unit_source(lib):
    with pytest.raises(ValueError, match="UnitSource"):
        CentroidArray(lib.switch_pair(), WEIGHTS, lib.mirror())


def test_ring_passes_the_own_rules(built):
    assert rules.check(built[1]) == []


def test_same_bytes_twice(built, lib, tmp_path):
    again, _ = CentroidArray(lib.unit_source(), WEIGHTS, lib.mirror()).gds(tmp_path)
    assert again.read_bytes() == built[1].read_bytes()
