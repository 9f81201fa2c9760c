import klayout.db as kdb
import pytest

import bac
from bac import rules
from bac.blocks.bitwise_dac import BitwiseDac
from bac.primitives.retiming_latch import RetimingLatch

PORTS = ["OUTP", "OUTN", "D3", "D2", "D1", "D0", "PH1", "PH2", "PH3", "IREF", "VDD", "VSS"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    lib = bac.open("sg13g2")
    dac = BitwiseDac(lib.centroid_array(lib.unit_source()), {bit: RetimingLatch(2 ** bit) for bit in range(4)})
    gds, spice = dac.gds(tmp_path_factory.mktemp("block"))
    return dac, gds, spice.read_text()


def test_both_views_carry_the_ports_in_order(built):
    _, gds, text = built
    assert text.splitlines()[1] == f".subckt bitwise_dac {' '.join(PORTS)}"
    layout, top = rules.read(gds)
    labels = [shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()]
    # every port, and the probe label on one MSB pair's common source, which is no port
    assert sorted(labels) == sorted(PORTS + ["CS3"])
    assert "CS3" not in text.splitlines()[1]


def test_rings_close_around_the_array_and_the_latch_row(built):
    _, gds, _ = built
    assert rules.check(gds) == []
    layout, top = rules.read(gds)
    row = kdb.Box()
    for inst in top.each_inst():
        if inst.cell.name.startswith("retiming_latch"):
            row += inst.bbox()
    shapes = rules.Shapes(layout, top)
    assert rules.enclosing(shapes.region("Activ") & shapes.region("pSD"), row)


def test_gate_wires_share_one_length(built):
    dac = built[0]
    assert sorted(dac.lengths) == sorted(f"G{side}{bit}" for bit in range(4) for side in "PN")
    assert len(set(dac.lengths.values())) == 1

