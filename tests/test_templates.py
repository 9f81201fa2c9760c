import klayout.db as kdb
import pytest

from bac import templates
from bac.cell import Cell
from bac.primitives import Floorplan, Size
from bac.primitives.unit_source import UnitSource
from bac.tech import sg13g2 as tech

DEVICES = [
    ("nmos", 4, 0.13, 2, 0, 0),
    ("nmos", 0.15, 0.13, 1, 2, 1),
    ("nmos", 20, 3, 4, 1, 2),
    ("pmos", 4, 1, 1, 0, 1),
    ("pmos", 0.8, 0.13, 4, 2, 0),
    ("nmos", 10.005, 0.485, 2, 0, 2),
]


def edges(template):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = template.draw(layout)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            yield from (box.left, box.bottom, box.right, box.top)


@pytest.mark.parametrize("kind, w, l, fingers, dummies, tied", DEVICES)
def test_mos_on_grid(kind, w, l, fingers, dummies, tied):
    template = templates.mos(kind, w, l, fingers, dummies, tied)
    assert all(value % tech.GRID == 0 for value in edges(template))
    width, height = template.size
    assert width % template.pitch == 0 and height % tech.ROW == 0
    assert template.pitch == tech.nm(l) + (380 if template.params["w"] / fingers >= 0.3 else 440)


@pytest.mark.parametrize("kind, length", [("ptap", 0.3), ("ptap", 7.777), ("ntap", 2)])
def test_tap_on_grid(kind, length):
    assert all(value % tech.GRID == 0 for value in edges(templates.tap(kind, length)))


def test_instances_on_placement_grid():
    plan = Floorplan("grid_check")
    UnitSource(dummies=2).draw(plan)
    for inst in plan.inst.values():
        template = plan.lib.made[inst.cellname]
        x, y = (int(value) for value in inst.xy)
        assert x % template.pitch == 0 and y % tech.ROW == 0, inst.name


@pytest.mark.parametrize("call, words", [
    (lambda: templates.mos("nmos", 0.1, 0.13), "minimum finger width"),
    (lambda: templates.mos("nmos", 0.4, 0.13, fingers=3), "minimum finger width"),
    (lambda: templates.mos("nmos", 1, 0.1), "minimum length"),
    (lambda: templates.mos("nmos", 1, 0.13, fingers=0), "fingers"),
    (lambda: templates.mos("nmos", 1, 0.13, dummies=-1), "dummies"),
    (lambda: templates.mos("nmos", 1, 0.13, tied=1.5), "tied"),
    (lambda: templates.mos("nfet", 1, 0.13), "unknown device kind"),
    (lambda: templates.tap("ptap", 0.2), "tap"),
    (lambda: templates.tap("ring", 1), "unknown tap kind"),
])
def test_bad_input(call, words):
    with pytest.raises(ValueError, match=words):
        call()


class Single(Cell):
    ports = ("D", "G", "S", "VSS")

    def __init__(self, kind, w, l, fingers):
        self.name = "single"
        self.args = (kind, w, l, fingers)

    def layout(self):
        lib = templates.Templates()
        lib.mos(*self.args)
        return lib.layout

    def devices(self):
        return []


@pytest.mark.parametrize("args", [("nmos", 0.1, 0.13, 1), ("nmos", 1, 0.13, 0), ("nmos", 1, 0.12, 1), ("xmos", 1, 1, 1)])
def test_bad_input_writes_nothing(tmp_path, args):
    with pytest.raises(ValueError):
        Single(*args).gds(tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_gds_same_bytes(tmp_path):
    cell = Single("nmos", 2, 0.13, 2)
    first, _ = cell.gds(tmp_path / "a")
    second, _ = cell.gds(tmp_path / "b")
    assert first.read_bytes() == second.read_bytes()
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["single.gds"] * 2 + ["single.spice"] * 2


def test_parallel_size_keeps_finger():
    size = Size(18, 4.5, 2).parallel(3)
    assert (size.w, size.l, size.ng) == (54, 4.5, 6)
    assert size.drawn_w / size.ng == pytest.approx(Size(18, 4.5, 2).drawn_w / 2)
