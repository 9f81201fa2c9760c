import klayout.db as kdb
import pytest

from bac import templates
from bac.cell import Cell
from bac.primitives import Floorplan, Size
from bac.primitives.mirror import Mirror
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


STACKS = [
    ("nmos", 54, 4.5, 6, 3, 1),
    ("nmos", 60, 1, 6, 3, 0),
    ("nmos", 15, 0.13, 3, 3, 1),
    ("pmos", 0.6, 0.13, 2, 2, 2),
    ("nmos", 3.005, 0.35, 1, 4, 0),
]


def boxes(template, layer):
    return sorted(box for name, box in template.shapes if name == layer)


@pytest.mark.parametrize("kind, w, l, fingers, series, dummies", STACKS)
def test_stack_on_grid(kind, w, l, fingers, series, dummies):
    template = templates.stack(kind, w, l, fingers, series, dummies)
    assert all(value % tech.GRID == 0 for value in edges(template))
    width, height = template.size
    assert width % template.pitch == 0 and height % tech.ROW == 0


@pytest.mark.parametrize("kind, w, l, fingers, series, dummies", STACKS)
def test_stack_chains(kind, w, l, fingers, series, dummies):
    template = templates.stack(kind, w, l, fingers, series, dummies)
    active = max(boxes(template, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))

    # gates cross the diffusion in chains, Gat.b apart inside a chain
    gates = [b for b in boxes(template, "GatPoly") if b[1] < active[1] and b[3] > active[3] and active[0] < b[0]
             and b[2] < active[2]]
    assert len(gates) == fingers * series
    assert all(b[2] - b[0] == tech.nm(l) for b in gates)
    gaps = [right[0] - left[2] for left, right in zip(gates, gates[1:])]
    inner = [gap for index, gap in enumerate(gaps) if (index + 1) % series]
    assert inner == [tech.rule("Gat.b")] * (fingers * (series - 1))

    # contact columns only at the chain ends
    columns = {b[0] for b in boxes(template, "Cont") if active[1] <= b[1] and b[3] <= active[3]}
    assert len(columns) == fingers + 1
    pairs = [pair for index, pair in enumerate(zip(gates, gates[1:])) if (index + 1) % series]
    assert not any(left[2] < x < right[0] for left, right in pairs for x in columns)


def test_stack_of_one_is_mos():
    assert templates.stack("nmos", 4, 0.5, 2, 1, 1).shapes == templates.mos("nmos", 4, 0.5, 2, 1).shapes


@pytest.mark.parametrize("kind, length", [("ptap", 0.3), ("ptap", 7.777), ("ntap", 2)])
def test_tap_on_grid(kind, length):
    assert all(value % tech.GRID == 0 for value in edges(templates.tap(kind, length)))


@pytest.mark.parametrize("cell", [UnitSource(dummies=2), Mirror()])
def test_instances_on_placement_grid(cell):
    plan = Floorplan("grid_check")
    cell.draw(plan)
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
    (lambda: templates.stack("nmos", 1, 0.13, series=0), "series"),
    (lambda: templates.stack("nmos", 1, 0.13, series=1.5), "series"),
    (lambda: templates.stack("nmos", 1, 0.13, series=True), "series"),
    (lambda: templates.stack("nmos", 1, 0.13, fingers=0, series=2), "fingers"),
    (lambda: templates.stack("nmos", 0.4, 0.13, fingers=3, series=2), "minimum finger width"),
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
