import re
from dataclasses import replace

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
    for prefix, size in (("RW", SIZES.switch), ("RC", SIZES.cascode), ("RS", SIZES.source)):
        for k in (1, 2, 3):
            check(found[f"{prefix}{k}"], "sg13_lv_nmos", size)
            assert found[f"{prefix}{k}"][2]["m"] == "3"
    check(found["MP1"], "sg13_lv_pmos", SIZES.bias_pmos)
    check(found["MB2"], "sg13_lv_nmos", SIZES.bias_diode)
    assert found["MB2"][0][:2] == ["VCAS", "VCAS"]

    # IREF through the switch string to VBN, the cascode string to r1, the source string to VSS
    assert found["RW1"][0][:3] == ["IREF", "VDD", "w1"] and found["RW3"][0][2] == "VBN"
    assert found["RC1"][0][:3] == ["VBN", "VCAS", "c1"] and found["RC3"][0][2] == "r1"
    assert found["RS1"][0][:3] == ["r1", "VBN", "s1"] and found["RS3"][0][2] == "VSS"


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
