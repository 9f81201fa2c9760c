import ast
import re
from dataclasses import replace
from pathlib import Path

import pytest

from bac.primitives import SIZES, Size
from bac.primitives.mirror import Mirror
from bac.primitives.switch_pair import SwitchPair
from bac.primitives.taps import TapRow
from bac.primitives.unit_source import UnitSource


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0][1:]] = (words[1:5], words[5], sizes)
    return found


def um(text):
    return float(text.rstrip("u"))


def check(entry, model, size):
    nets, found_model, sizes = entry
    assert found_model == model
    assert um(sizes["w"]) == pytest.approx(size.drawn_w) and um(sizes["l"]) == pytest.approx(size.l)
    assert int(sizes["ng"]) == size.ng


def test_switch_pair_netlist():
    size = Size(3, 0.2, 3)
    text = SwitchPair(size).netlist()
    assert ".subckt switch_pair OUTP OUTN GP GN CS VSS" in text
    found = devices(text)
    assert found["SWP"][0] == ["OUTP", "GP", "CS", "VSS"] and found["SWN"][0] == ["OUTN", "GN", "CS", "VSS"]
    for name in ("SWP", "SWN"):
        check(found[name], "sg13_lv_nmos", size)


@pytest.mark.parametrize("dummies", [0, 2])
def test_unit_source_netlist(dummies):
    sizes = replace(SIZES, source=Size(24, 2.5, 2), cascode=Size(8, 0.4, 1))
    text = UnitSource(sizes, dummies=dummies).netlist()
    assert ".subckt unit_source OUTP OUTN GP GN VBN VCAS VSS" in text
    found = devices(text)
    assert found["MS"][0] == ["sd", "VBN", "VSS", "VSS"] and found["MC"][0] == ["cs", "VCAS", "sd", "VSS"]
    check(found["MS"], "sg13_lv_nmos", sizes.source)
    check(found["MC"], "sg13_lv_nmos", sizes.cascode)
    check(found["SWP"], "sg13_lv_nmos", sizes.switch)
    assert ("MSDL" in found) == bool(dummies)


def test_mirror_netlist():
    text = Mirror().netlist()
    assert ".subckt mirror IREF VBN VCAS VDD VSS" in text
    found = devices(text)
    check(found["MP1"], "sg13_lv_pmos", SIZES.bias_pmos)
    check(found["MB2"], "sg13_lv_nmos", SIZES.bias_diode)
    assert found["MB2"][0][:2] == ["VCAS", "VCAS"]
    assert found["MB1"][0][:3] == ["pbias", "VBN", "VSS"]


def walk(found, prefix, chain, top):
    """Nets of one chain from its top net down, with the size of each device."""
    nets, sizes, k = [top], set(), 1
    while f"{prefix}{k}_{chain}" in found:
        (d, g, s, b), model, size = found[f"{prefix}{k}_{chain}"]
        assert d == nets[-1] and b == "VSS" and model == "sg13_lv_nmos"
        nets.append(s)
        sizes.add((round(um(size["w"]), 4), um(size["l"]), size["ng"], size["m"]))
        k += 1
    return nets, sizes


@pytest.mark.parametrize("series, parallel", [(3, 3), (2, 1), (1, 2)])
def test_mirror_chains(series, parallel):
    sizes = replace(SIZES, reference_series=series, reference_parallel=parallel)
    found = devices(Mirror(sizes).netlist())

    # IREF through the switch string to VBN, the cascode string to r1, the source string to VSS
    strings = [("RW", sizes.switch, "VDD", "IREF", "w", "VBN"), ("RC", sizes.cascode, "VCAS", "VBN", "c", "r1"),
               ("RS", sizes.source, "VBN", "r1", "s", "VSS")]
    for prefix, size, gate, top, letter, bottom in strings:
        chains = parallel * size.ng
        assert not any(name.startswith(f"{prefix}1_{chains + 1}") for name in found)
        for chain in range(1, chains + 1):
            nets, kinds = walk(found, prefix, chain, top)
            assert nets == [top] + [f"{letter}{k}_{chain}" for k in range(1, series)] + [bottom]
            assert kinds == {(round(size.drawn_w / size.ng, 4), size.l, "1", "1")}
            assert all(found[f"{prefix}{k}_{chain}"][0][1] == gate for k in range(1, series + 1))

    # the chains together have the unit's W/L at series times parallel unit areas
    width = sum(um(entry[2]["w"]) for name, entry in found.items() if name.startswith("RS"))
    assert width == pytest.approx(series * parallel * sizes.source.drawn_w)


def test_mirror_layout_builds():
    layout = Mirror().layout()
    assert [cell.name for cell in layout.top_cells()] == ["mirror"]


@pytest.mark.parametrize("make", [lambda: SwitchPair(Size(0.1, 0.13, 1)), lambda: UnitSource(dummies=-1),
                                  lambda: Mirror(replace(SIZES, bias_diode=Size(0.5, 0.1, 1))),
                                  lambda: Mirror(replace(SIZES, reference_series=0)),
                                  lambda: UnitSource(replace(SIZES, source=Size(20, 3, 0))),
                                  lambda: TapRow(1, "xtap")])
def test_bad_sizes(make):
    with pytest.raises(ValueError):
        make()


def test_tap_row_writes_both_views(tmp_path):
    gds, spice = TapRow(5).gds(tmp_path)
    assert gds.stat().st_size > 0
    assert re.search(r"^\.subckt ptap_row VSS$", spice.read_text(), re.M)


def test_the_package_face_only_hands_on_names():
    import bac.primitives as face

    tree = ast.parse(Path(face.__file__).read_text())
    assert {type(node).__name__ for node in tree.body} <= {"Expr", "ImportFrom", "Assign"}
    assert [target.id for node in tree.body if isinstance(node, ast.Assign) for target in node.targets] == ["__all__"]
    for name in face.__all__:
        value = getattr(face, name)
        assert name.isupper() or value.__module__.startswith("bac.primitives.")
