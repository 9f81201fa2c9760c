import pytest

import bac
from bac.cli import main


def test_unknown_kit_names_the_kits_on_hand():
    with pytest.raises(ValueError, match="nokit.*sg13g2"):
        bac.open("nokit")


@pytest.mark.parametrize("i", [0, -20e-6, 9.9e-6, 40.1e-6, "20u", True])
def test_current_the_unit_cannot_carry(i):
    with pytest.raises(ValueError):
        bac.open("sg13g2").unit_source(i=i)


@pytest.mark.parametrize("args", [("nmos", 0.14, 0.13, 1), ("nmos", 1, 0.13, 0), ("nmos", 1, 0.12, 1)])
def test_bad_device_is_refused(args):
    with pytest.raises(ValueError):
        bac.open("sg13g2").mos(*args)


def test_unit_current_scales_widths():
    lib = bac.open("sg13g2")
    unit, double = lib.unit_source(), lib.unit_source(i=40e-6)
    assert double.source.w == pytest.approx(2 * unit.source.w)
    assert double.source.l == unit.source.l
    assert double.switch.w == pytest.approx(2 * unit.switch.w)


def test_cli_unknown_kit_writes_nothing(tmp_path, capsys):
    assert main(["--kit", "nokit", "gds", "--out", str(tmp_path)]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not any(tmp_path.rglob("*"))


def test_cli_unknown_cell_writes_nothing(tmp_path, capsys):
    assert main(["gds", "nocell", "--out", str(tmp_path)]) != 0
    assert "nocell" in capsys.readouterr().err
    assert not any(tmp_path.rglob("*"))


def test_cli_builds_one_cell(tmp_path):
    assert main(["gds", "switch_pair", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["switch_pair.gds", "switch_pair.spice"]


@pytest.mark.parametrize("options", [{"series": 0}, {"parallel": 0}, {"series": 2.5}])
def test_mirror_of_no_reference_devices_is_refused(options):
    with pytest.raises(ValueError, match="whole number"):
        bac.open("sg13g2").mirror(**options)


def test_cells_hold_the_block_on_the_release_array():
    cells = bac.open("sg13g2").cells()
    assert cells["bitwise_dac"].array.name == "release_array"
    assert "release_array" in cells and "release_dac" not in cells
    assert not hasattr(bac.open("sg13g2"), "release_dac")
    assert not [name for name in cells if name.startswith("retiming_latch")]


@pytest.mark.parametrize("name", ["release_dac", "retiming_latch_8"])
def test_cli_refuses_the_cells_that_left_the_library(tmp_path, capsys, name):
    assert main(["gds", name, "--out", str(tmp_path)]) != 0
    assert name in capsys.readouterr().err
    assert not any(tmp_path.rglob("*"))
