import re

import pytest

import bac
from bac import templates
from bac.blocks.release_dac import LOADS, ReleaseDac
from bac.primitives.bit_input import BitInput

PORTS = ("D3", "D2", "D1", "D0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN", "IREF", "VDD", "VSS")


@pytest.fixture(scope="module")
def lib():
    return bac.open("sg13g2")


@pytest.fixture(scope="module")
def built(lib):
    dac = lib.release_dac()
    return dac, dac.layout()


def test_netlist_joins_each_inverter_to_its_own_data_line(lib):
    dac = lib.release_dac()
    text = dac.netlist()
    assert f".subckt release_dac {' '.join(PORTS)}" in text.splitlines()
    assert f"XARRAY {' '.join(dac.array.ports)} release_array" in text.splitlines()
    found = re.findall(r"^XI(\d) (\S+) (\S+) VDD VSS (\S+)$", text, re.M)
    assert sorted(found) == sorted((str(bit), f"D{bit}", f"DB{bit}", f"bit_input_{bit}") for bit in range(4))
    for bit in range(4):
        assert f".subckt bit_input_{bit} D DB VDD VSS" in text


def test_inverters_are_sized_for_their_data_lines():
    # NMOS n um and PMOS 2n um, in fingers of at most 4 um
    for bit, n in LOADS.items():
        cell = BitInput(n, name=f"bit_input_{bit}")
        assert (cell.nmos.w, cell.pmos.w) == (n, round(2 * n, 3))
        assert cell.nmos.w / cell.nmos.ng <= 4 and cell.pmos.w / cell.pmos.ng <= 4
    assert LOADS[3] > LOADS[2] > LOADS[1] > LOADS[0]


def test_every_port_is_a_pin_and_the_inputs_lie_above_the_array(built):
    dac, layout = built
    pins = templates.pin_boxes(layout, layout.cell(dac.name))
    assert sorted(pins) == sorted(PORTS)
    edge = layout.cell("release_array").bbox().top
    for bit in range(4):
        assert pins[f"D{bit}"][1].bottom > edge
    tops = {pins[port][1].top for port in PORTS if port.startswith(("PH", "OUT"))}
    assert tops == {layout.cell(dac.name).bbox().top}
    assert {pins[port][0] for port in PORTS if port.startswith(("PH", "OUT"))} == {"Metal5"}


def test_bits_three_and_one_lie_left_of_the_lanes_and_two_and_zero_right(built):
    dac, layout = built
    pins = templates.pin_boxes(layout, layout.cell(dac.name))
    lanes = [pins[port][1] for port in PORTS if port.startswith(("PH", "OUT"))]
    left, right = min(box.left for box in lanes), max(box.right for box in lanes)
    assert pins["D3"][1].right < left and pins["D1"][1].right < pins["D3"][1].left
    assert pins["D2"][1].left > right and pins["D0"][1].left > pins["D2"][1].right


@pytest.mark.parametrize("array", ["release_array", None])
def test_a_block_needs_a_release_array(array):
    with pytest.raises(ValueError, match="ReleaseArray"):
        ReleaseDac(array)


def test_a_block_needs_all_four_bits(lib):
    array = lib.release_array()
    array.units = {bit: unit for bit, unit in array.units.items() if bit != 3}
    with pytest.raises(ValueError, match="bits 0 to 3"):
        ReleaseDac(array)


@pytest.mark.parametrize("n", [0, -1.0, float("inf"), float("nan"), "8", 0.1])
def test_bad_inverter_sizes(n):
    with pytest.raises(ValueError):
        BitInput(n)


@pytest.mark.parametrize("loads", [{3: 26.9, 2: 16.4, 1: 12.2}, [26.9, 16.4, 12.2, 8.0], {3: 26.9, 2: 16.4, 1: 12.2, 0: 8.0, 4: 1}])
def test_loads_name_every_bit(lib, loads):
    with pytest.raises(ValueError, match="loads"):
        ReleaseDac(lib.release_array(), loads=loads)


@pytest.mark.parametrize("bit1, fits", [(184, True), (188, False), (240, False)])
def test_inverters_past_the_guard_ring_are_refused(lib, bit1, fits):
    # their VSS straps would land beside the ring, and LVS finds them tied only through the substrate; with
    # the other loads as drawn, bit 1's inverter of 46 fingers of 4 um still fits left of bit 3's, and one of
    # 47 fingers does not
    dac = ReleaseDac(lib.release_array(), loads={3: 26.9, 2: 16.4, 1: bit1, 0: 8.0}, name="release_dac_wide")
    if fits:
        assert dac.layout().cell("release_dac_wide").bbox().left >= lib.release_array().layout().top_cell().bbox().left
    else:
        with pytest.raises(ValueError, match="reaches past the array's guard ring"):
            dac.layout()
