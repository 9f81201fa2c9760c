import re

import pytest

import bac
from bac.blocks.bitwise_dac import LOADS, BitwiseDac
from bac.primitives.bit_input import BitInput

PORTS = ("D3", "D2", "D1", "D0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN", "IREF", "VDD", "VSS")
GROUP_OF_BIT = {3: 1, 2: 2, 1: 3, 0: 3}
SWAPPED = {3: 3, 2: 2, 1: 1, 0: 3}


@pytest.fixture(scope="module")
def lib():
    return bac.open("sg13g2")


def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell)])} of every subcircuit in a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], nodes[:-1], nodes[-1]))
    return found


def instances(found, name, nets=None, path=""):
    """(path, cell, {port: net of the top cell}) of every subcircuit instance under name, at any depth."""
    ports, body = found[name]
    nets = dict(zip(ports, ports)) if nets is None else nets
    for instance, nodes, cell in body:
        if cell not in found:
            continue
        inner = {port: nets.get(node, f"{path}{node}") for port, node in zip(found[cell][0], nodes)}
        yield f"{path}{instance}", cell, inner
        yield from instances(found, cell, inner, f"{path}{instance}.")


def wiring_faults(text, top="bitwise_dac"):
    """Every unit whose phase, complement or data line is not its bit's, each bit's inverter traced back to D."""
    placed = list(instances(subcircuits(text), top))
    inputs = {int(cell.rsplit("_", 1)[1]): nets for _, cell, nets in placed if re.fullmatch(r"bit_input_\d", cell)}
    drivers = {}
    for bit, nets in inputs.items():
        drivers.setdefault(nets["DB"], []).append(bit)
    faults = []
    for path, cell, nets in placed:
        if not re.fullmatch(r"release_unit_\d", cell):
            continue
        bit = int(cell.rsplit("_", 1)[1])
        group = GROUP_OF_BIT[bit]
        if (nets["PH"], nets["PHB"]) != (f"PH{group}", f"PH{group}B"):
            faults.append(f"{path} of bit {bit} takes {nets['PH']} and {nets['PHB']}")
        source = inputs.get(bit, {}).get("D")
        if drivers.get(nets["DB"]) != [bit] or source != f"D{bit}":
            faults.append(f"{path} of bit {bit} takes {nets['DB']}, driven by the inputs of bits "
                          f"{drivers.get(nets['DB'], [])}, and bit_input_{bit} reads {source}")
    return faults


def test_netlist_joins_each_inverter_to_its_own_data_line(lib):
    dac = lib.bitwise_dac()
    text = dac.netlist()
    assert f".subckt bitwise_dac {' '.join(PORTS)}" in text.splitlines()
    assert dac.ports == PORTS
    assert f"XARRAY {' '.join(dac.array.ports)} release_array" in text.splitlines()
    found = re.findall(r"^XI(\d) (\S+) (\S+) VDD VSS (\S+)$", text, re.M)
    assert sorted(found) == sorted((str(bit), f"D{bit}", f"DB{bit}", f"bit_input_{bit}") for bit in range(4))
    for bit in range(4):
        assert f".subckt bit_input_{bit} D DB VDD VSS" in text


def test_each_unit_takes_its_own_groups_phase_and_data_line(lib):
    text = lib.bitwise_dac().netlist()
    units = [cell for _, cell, _ in instances(subcircuits(text), "bitwise_dac") if cell.startswith("release_unit_")]
    assert sorted(units) == sorted(f"release_unit_{bit}" for bit in range(4) for _ in range(2 ** bit))
    assert wiring_faults(text) == []


def test_wiring_check_finds_an_array_on_swapped_phases(lib):
    # the block refuses this array, so it is put in after the block is made, to give the miswired netlist
    dac = lib.bitwise_dac()
    dac.array = lib.release_array(4, SWAPPED)
    faults = wiring_faults(dac.netlist())
    assert len(faults) == 8 + 2
    assert all(" of bit 3 takes PH3 and PH3B" in fault or " of bit 1 takes PH1 and PH1B" in fault for fault in faults)


@pytest.mark.parametrize("old, new, bits", [
    ("XI3 D3 DB3 ", "XI3 D3 DB2 ", {3, 2}),
    ("XI1 D1 DB1 ", "XI1 D0 DB1 ", {1}),
])
def test_wiring_check_finds_a_data_line_from_the_wrong_input(lib, old, new, bits):
    text = lib.bitwise_dac().netlist()
    assert old in text
    faults = wiring_faults(text.replace(old, new))
    assert {int(re.search(r" of bit (\d) ", fault).group(1)) for fault in faults} == bits


def test_inverters_are_sized_for_their_data_lines():
    # NMOS n um and PMOS 2n um, in fingers of at most 4 um
    for bit, n in LOADS.items():
        cell = BitInput(n, name=f"bit_input_{bit}")
        assert (cell.nmos.w, cell.pmos.w) == (n, round(2 * n, 3))
        assert cell.nmos.w / cell.nmos.ng <= 4 and cell.pmos.w / cell.pmos.ng <= 4
    assert LOADS[3] > LOADS[2] > LOADS[1] > LOADS[0]


@pytest.mark.parametrize("array", ["release_array", None])
def test_a_block_needs_a_release_array(array):
    with pytest.raises(ValueError, match="ReleaseArray"):
        BitwiseDac(array)


def test_a_block_needs_all_four_bits(lib):
    array = lib.release_array()
    array.units = {bit: unit for bit, unit in array.units.items() if bit != 3}
    with pytest.raises(ValueError, match="bits 0 to 3"):
        BitwiseDac(array)


@pytest.mark.parametrize("n", [0, -1.0, float("inf"), float("nan"), "8", 0.1])
def test_bad_inverter_sizes(n):
    with pytest.raises(ValueError):
        BitInput(n)


@pytest.mark.parametrize("loads", [{3: 26.9, 2: 16.4, 1: 12.2}, [26.9, 16.4, 12.2, 8.0],
                                   {3: 26.9, 2: 16.4, 1: 12.2, 0: 8.0, 4: 1}])
def test_loads_name_every_bit(lib, loads):
    with pytest.raises(ValueError, match="loads"):
        BitwiseDac(lib.release_array(), loads=loads)


@pytest.mark.parametrize("phases, groups", [
    (SWAPPED, [[3], [2], [1, 0]]),
    ({3: 1, 2: 2, 1: 3, 0: 3}, [[3], [1, 0], [2]]),
    ({3: 1, 2: 2, 1: 3, 0: 3}, [[3], [2, 1], [0]]),
    ({3: 1, 2: 3, 1: 2, 0: 3}, [[3], [2], [1, 0]]),
])
def test_groups_other_than_the_arrays_phases_are_refused(lib, phases, groups):
    with pytest.raises(ValueError, match="releases the bits on phases"):
        BitwiseDac(lib.release_array(4, phases), groups=groups)


def test_four_groups_are_refused_because_the_layout_routes_three_phases(lib):
    with pytest.raises(ValueError, match="routes 3 phase pins"):
        lib.bitwise_dac(groups=[[3], [2], [1], [0]], phases=[0.2, 0.4, 0.6, 0.8])
    with pytest.raises(ValueError, match="routes 3 phase pins"):
        BitwiseDac(lib.release_array(), groups=[[3], [2], [1], [0]], phases=[0.2, 0.4, 0.6, 0.8])


@pytest.mark.parametrize("route", ["library", "array"])
@pytest.mark.parametrize("options, words", [
    ({"groups": [[3], [2], [1]]}, "miss bit 0"),
    ({"groups": [[3], [2, 3], [1, 0]]}, "bit 3 twice"),
    ({"groups": [[3], [2], [1, 4]]}, "not one of"),
    ({"groups": [[3], [], [1, 0]]}, "not a list"),
    ({"phases": [0.25, 0.5]}, "one phase for each"),
    ({"phases": [0.5, 0.25, 0.75]}, "do not increase"),
    ({"phases": [0.25, 0.5, 0.5]}, "do not increase"),
    ({"phases": [0, 0.5, 0.75]}, "inside (0, 1)"),
    ({"phases": [0.25, 0.5, 1.0]}, "inside (0, 1)"),
    ({"fs": 0}, "above zero"),
    ({"fs": -400e6}, "above zero"),
    ({"fs": float("nan")}, "finite frequency"),
    ({"fs": float("inf")}, "finite frequency"),
    ({"groups": [[3], [2, 1, 0]]}, "so give 3 groups"),
])
def test_bad_arguments_are_refused(lib, route, options, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        if route == "library":
            lib.bitwise_dac(**options)
        else:
            BitwiseDac(lib.release_array(), **options)


@pytest.mark.parametrize("groups", [[[3, 2], [1], [0]], [[3], [2, 1], [0]]])
def test_groups_whose_trees_cannot_be_ordered_are_refused(lib, groups):
    with pytest.raises(ValueError, match="no order of the trees"):
        lib.bitwise_dac(groups=groups)
