import pytest

import bac
from bac import rules
from bac.primitives.taps import GuardRing, TapRow, ring_shapes


@pytest.fixture(scope="module")
def lib():
    return bac.open("sg13g2")


def test_ptap_ring_around_a_unit_is_closed_and_tied(lib, tmp_path):
    gds, spice = lib.guard_ring(lib.unit_source(), "ptap").gds(tmp_path)
    assert rules.check(gds) == []
    assert ".subckt unit_source_ptap_ring OUTP OUTN GP GN VBN VCAS VSS" in spice.read_text()


def test_ntap_ring_adds_its_supply_port(lib):
    ring = lib.guard_ring(lib.switch_pair(), "ntap")
    assert ring.ports == ("OUTP", "OUTN", "GP", "GN", "CS", "VSS", "VDD")


def test_ring_shapes_close_around_the_box():
    shapes = ring_shapes("ptap", (0, 0, 10000, 8000))
    activ = [box for layer, box in shapes if layer == "Activ"]
    assert len(activ) == 4
    assert min(b[0] for b in activ) == -600 and max(b[2] for b in activ) == 10600
    assert any(layer == "pSD" for layer, _ in shapes) and not any(layer == "NWell" for layer, _ in shapes)
    assert any(layer == "NWell" for layer, _ in ring_shapes("ntap", (0, 0, 10000, 8000)))


@pytest.mark.parametrize("make", [lambda lib: lib.guard_ring(lib.unit_source(), "xtap"),
                                  lambda lib: lib.guard_ring("unit_source", "ptap"),
                                  lambda lib: GuardRing(lib.unit_source(), "ptap", clearance=0.4),
                                  lambda lib: lib.tap_row(0.1, "ptap"),
                                  lambda lib: lib.tap_row(5, "xtap")])
def test_bad_input_is_refused(lib, make, tmp_path):
    with pytest.raises(ValueError):
        make(lib).gds(tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_tap_row_of_each_kind(lib, tmp_path):
    for kind, net in (("ptap", "VSS"), ("ntap", "VDD")):
        row = lib.tap_row(5, kind)
        assert isinstance(row, TapRow) and row.ports == (net,)
