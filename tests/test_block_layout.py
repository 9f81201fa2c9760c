import pytest

import bac
from bac import rules, templates
from bac.blocks.bitwise_dac import BitwiseDac
from bac.tech import sg13g2 as tech

PORTS = ("D3", "D2", "D1", "D0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN", "IREF", "VDD", "VSS")


@pytest.fixture(scope="module")
def lib():
    return bac.open("sg13g2")


@pytest.fixture(scope="module")
def built(lib, tmp_path_factory):
    dac = lib.bitwise_dac()
    gds, spice = dac.gds(tmp_path_factory.mktemp("block"))
    return dac, gds, spice.read_text()


def top_labels(gds):
    layout, top = rules.read(gds)
    return {shape.text_string: (index, shape.text.trans.disp) for index in layout.layer_indexes()
            for shape in top.shapes(index).each() if shape.is_text()}


def test_both_views_carry_the_ports_in_order(built):
    _, gds, text = built
    assert text.splitlines()[1] == f".subckt bitwise_dac {' '.join(PORTS)}"
    # every port, and the probe label on one MSB unit's common source, which is no port
    assert sorted(top_labels(gds)) == sorted(PORTS + ("CS3",))
    assert "CS3" not in text.splitlines()[1].split()


def test_probe_label_lies_on_the_metal2_of_an_msb_unit(built):
    _, gds, _ = built
    layout, top = rules.read(gds)
    index, point = top_labels(gds)["CS3"]
    assert (layout.get_info(index).layer, layout.get_info(index).datatype) == tech.layer("Metal2", tech.LABEL)
    under = set()
    for found in top.begin_shapes_rec(layout.find_layer(*tech.layer("Metal2"))).each():
        if found.shape().bbox().transformed(found.trans()).contains(point):
            under |= {element.inst().cell.name for element in found.path()}
    assert "release_unit_3" in under


def test_rules_are_clean(built):
    _, gds, _ = built
    assert rules.check(gds) == []


def test_every_port_is_a_pin_and_the_inputs_lie_above_the_array(built):
    dac, gds, _ = built
    layout, _ = rules.read(gds)
    pins = templates.pin_boxes(layout, layout.cell(dac.name))
    assert sorted(pins) == sorted(PORTS)
    edge = layout.cell("release_array").bbox().top
    for bit in range(4):
        assert pins[f"D{bit}"][1].bottom > edge
    tops = {pins[port][1].top for port in PORTS if port.startswith(("PH", "OUT"))}
    assert tops == {layout.cell(dac.name).bbox().top}
    assert {pins[port][0] for port in PORTS if port.startswith(("PH", "OUT"))} == {"Metal5"}


def test_bits_three_and_one_lie_left_of_the_lanes_and_two_and_zero_right(built):
    dac, gds, _ = built
    layout, _ = rules.read(gds)
    pins = templates.pin_boxes(layout, layout.cell(dac.name))
    lanes = [pins[port][1] for port in PORTS if port.startswith(("PH", "OUT"))]
    left, right = min(box.left for box in lanes), max(box.right for box in lanes)
    assert pins["D3"][1].right < left and pins["D1"][1].right < pins["D3"][1].left
    assert pins["D2"][1].left > right and pins["D0"][1].left > pins["D2"][1].right


@pytest.mark.parametrize("bit1, fits", [(184, True), (188, False), (240, False)])
def test_inverters_past_the_guard_ring_are_refused(lib, bit1, fits):
    # their VSS straps would land beside the ring, and LVS finds them tied only through the substrate; with
    # the other loads as drawn, bit 1's inverter of 46 fingers of 4 um still fits left of bit 3's, and one of
    # 47 fingers does not
    dac = BitwiseDac(lib.release_array(), loads={3: 26.9, 2: 16.4, 1: bit1, 0: 8.0}, name="bitwise_dac_wide")
    if fits:
        assert dac.layout().cell("bitwise_dac_wide").bbox().left >= lib.release_array().layout().top_cell().bbox().left
    else:
        with pytest.raises(ValueError, match="reaches past the array's guard ring"):
            dac.layout()
