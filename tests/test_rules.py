import klayout.db as kdb
import pytest

from bac import rules
from bac.cli import main
from bac.tech import sg13g2 as tech


def ring_boxes(inner, width):
    x0, y0, x1, y1 = inner
    return [kdb.Box(x0 - width, y0 - width, x1 + width, y0), kdb.Box(x0 - width, y1, x1 + width, y1 + width),
            kdb.Box(x0 - width, y0, x0, y1), kdb.Box(x1, y0, x1 + width, y1)]


def build(path, ring=True, gap=None, metal_gap=False, contacts=True, label="VSS", unit=True, well=None, pitch=500):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("array")
    layer = {name: layout.layer(*tech.layer(name)) for name in ("Activ", "pSD", "Cont", "Metal1", "NWell")}
    if unit:
        cell = layout.create_cell("unit_source")
        cell.shapes(layer["Activ"]).insert(kdb.Box(0, 0, 2000, 1000))
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(1000, 1000)))
    inner = (0, 0, 4000, 3000)
    if ring:
        for box in ring_boxes(inner, 600):
            for name in ("Activ", "pSD"):
                top.shapes(layer[name]).insert(box)
            if not metal_gap:
                top.shapes(layer["Metal1"]).insert(box)
        if metal_gap:
            for box in ring_boxes(inner, 600)[1:]:
                top.shapes(layer["Metal1"]).insert(box)
            top.shapes(layer["Metal1"]).insert(kdb.Box(-600, -600, 1000, 0))
            top.shapes(layer["Metal1"]).insert(kdb.Box(1500, -600, 4600, 0))
        if gap:
            for name in ("Activ", "pSD"):
                top.shapes(layer[name]).insert(kdb.Box(-600, -600, 4600, 0))
                region = kdb.Region(top.begin_shapes_rec(layer[name])) - kdb.Region(kdb.Box(*gap))
                top.shapes(layer[name]).clear()
                top.shapes(layer[name]).insert(region)
        for x in range(-500, 4500, pitch):
            for y in (-380, 3220):
                if contacts or not 500 <= x <= 3000:
                    top.shapes(layer["Cont"]).insert(kdb.Box(x, y, x + 160, y + 160))
        for y in range(0, 3000, pitch):
            for x in (-380, 4220):
                top.shapes(layer["Cont"]).insert(kdb.Box(x, y, x + 160, y + 160))
        if label:
            top.shapes(layout.layer(*tech.layer("Metal1", tech.LABEL))).insert(kdb.Text(label, kdb.Trans(2000, 3300)))
    if well:
        top.shapes(layer["NWell"]).insert(kdb.Box(10000, 0, 14000, 3000))
        if well == "tapped":
            top.shapes(layer["Activ"]).insert(kdb.Box(11000, 1000, 12000, 1400))
            top.shapes(layer["Cont"]).insert(kdb.Box(11200, 1120, 11360, 1280))
    layout.write(str(path))
    return path


def test_whole_ring_passes(tmp_path):
    assert rules.check(build(tmp_path / "a.gds")) == []


@pytest.mark.parametrize("options, words", [
    ({"ring": False}, "no closed p+ ring"),
    ({"gap": (1800, -700, 2000, 100)}, "no closed p+ ring"),
    ({"metal_gap": True}, "Metal1 is not a closed loop"),
    ({"contacts": False}, "without contacts"),
    ({"label": "VDD"}, "not connected to a VSS label"),
    ({"label": None}, "not connected to a VSS label"),
    ({"unit": False}, "holds no unit array"),
])
def test_broken_ring_fails(tmp_path, options, words):
    failures = rules.check(build(tmp_path / "a.gds", **options))
    assert any(words in line and line.startswith("guard ring") for line in failures), failures


# contacts 160 nm wide: 2000 nm between them is the most that passes
@pytest.mark.parametrize("space, clean", [(1990, True), (2010, False)])
def test_contact_space_just_inside_and_past_the_limit(tmp_path, space, clean):
    failures = rules.check(build(tmp_path / "a.gds", pitch=160 + space))
    assert (failures == []) == clean, failures


def test_well_without_tap_fails(tmp_path):
    assert rules.check(build(tmp_path / "a.gds", well="tapped")) == []
    assert any("n-well tap" in line for line in rules.check(build(tmp_path / "b.gds", well="bare")))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a gds at all")
    assert rules.check(garbled)
    assert rules.check(tmp_path / "missing.gds")


def test_command_prints_each_failure_and_exits_non_zero(tmp_path, capsys):
    assert main(["rules", str(build(tmp_path / "a.gds"))]) == 0
    assert main(["rules", str(build(tmp_path / "b.gds", ring=False))]) != 0
    assert "guard ring" in capsys.readouterr().out
