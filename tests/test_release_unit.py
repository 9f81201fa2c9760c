from dataclasses import replace

import pytest

import bac
from bac import templates
from bac.primitives import SIZES, Size
from bac.primitives.release_pair import ReleasePair
from bac.primitives.release_unit import SOURCE_LIMIT, ReleaseUnit
from bac.primitives.unit_source import UnitSource


def source(w, fingers=2):
    return replace(SIZES, source=Size(w, 4.5, fingers))


def outline(cell):
    layout = cell.layout()
    top = layout.cell(cell.name)
    pins = {name: (metal, box.to_s()) for name, (metal, box) in templates.pin_boxes(layout, top).items()}
    return top.bbox().to_s(), pins


def test_netlist_holds_both_cells():
    text = ReleaseUnit().netlist()
    assert ".subckt release_unit DB PH PHB OUTP OUTN VBN VCAS VDD VSS" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    wanted = [device.line() for device in UnitSource(SIZES, dummies=1).devices() + ReleasePair().devices()]
    assert sorted(lines) == sorted(wanted) and len(lines) == 24
    gates = {line.split()[0]: line.split()[1:3] for line in lines}
    assert gates["XSWP"][1] == "GP" == gates["XMPON"][0] and gates["XSWN"][1] == "GN" == gates["XMNON"][0]


def test_library_writes_both_views(tmp_path):
    gds, spice = bac.open("sg13g2").cells()["release_unit"].gds(tmp_path)
    assert gds.is_file() and spice.read_text().startswith("* release_unit")


@pytest.mark.parametrize("narrow", [source(12), source(10, 1)])
def test_outline_does_not_follow_the_source(narrow):
    wide, other = outline(ReleaseUnit(source(SOURCE_LIMIT))), outline(ReleaseUnit(narrow))
    assert wide == other
    assert set(wide[1]) == set(ReleaseUnit.ports)


@pytest.mark.parametrize("sizes", [source(SOURCE_LIMIT + 0.005), source(0), source(-4), source(18, 7), source(18, 3),
                                   source(18, 0), replace(SIZES, source=Size(18, 2, 2))])
def test_bad_sources_are_refused(sizes, tmp_path):
    with pytest.raises(ValueError):
        ReleaseUnit(sizes).gds(tmp_path)
    assert not any(tmp_path.iterdir())
