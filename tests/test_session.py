import shutil

import pytest

import bac
from bac.cli import main
from conftest import ROOT


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the configuration and benches, and a full run's folder to keep."""
    (tmp_path / "signoff").mkdir()
    for name in ("bitwise_dac.toml", "bitwise_dac.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    full = tmp_path / "build" / "signoff" / "bitwise_dac" / "spec"
    full.mkdir(parents=True)
    (full / "values.csv").write_text("row,where,value,unit,netlist\ntiming,tt,1,ps,layout\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_session_on_the_unit_keeps_the_full_run(project):
    full = project / "build" / "signoff" / "bitwise_dac"
    before = snapshot(full)
    lib = bac.open("sg13g2")
    unit = lib.release_unit()
    unit.gds()
    lib.mirror().gds()
    assert unit.lvs() == 0
    assert unit.pex() == 0
    assert (project / "build" / "extracted" / "release_unit.spice").is_file()
    assert unit.bench("unit_compliance", corner="ss") == 0
    assert snapshot(full) == before


def test_session_cells_of_the_typed_form_are_made():
    lib = bac.open("sg13g2")
    cs = lib.unit_source(i=20e-6, dummies=2)
    arr = lib.centroid_array(cs, weights=[8, 4, 2, 1])
    ring = lib.guard_ring(arr, kind="ptap")
    dac = lib.bitwise_dac(fs=400e6, groups=[[3], [2], [1, 0]], phases=[0.25, 0.5, 0.75])
    assert ring.ports[-1] == "VSS" and "centroid_array" in ring.netlist()
    assert dac.ports == ("D3", "D2", "D1", "D0", "PH1", "PH1B", "PH2", "PH2B", "PH3", "PH3B", "OUTP", "OUTN",
                         "IREF", "VDD", "VSS")
    assert dac.array.name == "release_array" and dac.array.phases == {3: 1, 2: 2, 1: 3, 0: 3}


def test_four_groups_are_refused_with_the_reason(tmp_path):
    with pytest.raises(ValueError, match="routes 3 phase pins"):
        bac.open("sg13g2").bitwise_dac(groups=[[3], [2], [1], [0]], phases=[0.2, 0.4, 0.6, 0.8])


def test_views_must_be_written_first(project):
    with pytest.raises(ValueError, match="gds\\(\\) first"):
        bac.open("sg13g2").switch_pair().lvs()
    assert not (project / "build" / "signoff" / "switch_pair.lvs").exists()


def test_session_outside_a_project_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="project's root"):
        bac.open("sg13g2").unit_source().pex()


@pytest.mark.parametrize("call, message", [
    (lambda cell: cell.bench("nobench", corner="tt"), "unknown bench"),
    (lambda cell: cell.bench("unit_compliance", corner="xx"), "unknown corner"),
    (lambda cell: cell.bench("settle", corner="tt"), "measures bitwise_dac, not release_unit"),
    (lambda cell: cell.mc(runs=0, vdd=1.08, bench="unit_mismatch"), "runs = 0"),
    (lambda cell: cell.mc(runs=-3, vdd=1.08, bench="unit_mismatch"), "runs = -3"),
    (lambda cell: cell.mc(runs=2, vdd=1.07, bench="unit_mismatch"), "1.08 V to 1.32 V"),
    (lambda cell: cell.mc(runs=2, vdd=1.33, bench="unit_mismatch"), "1.08 V to 1.32 V"),
    (lambda cell: cell.mc(runs=2, vdd=1.2, bench="unit_compliance"), "no row with mismatch samples"),
])
def test_bad_library_arguments_write_nothing(project, call, message):
    cell = bac.open("sg13g2").release_unit()
    with pytest.raises(ValueError, match=message):
        call(cell)
    assert sorted(path.name for path in (project / "build" / "signoff").iterdir()) == ["bitwise_dac"]


@pytest.mark.parametrize("args, message", [
    (["--kit", "nokit", "lvs"], "nokit"),
    (["lvs", "nocell"], "unknown cell"),
    (["bench", "nobench"], "unknown bench"),
    (["bench", "settle", "--corner", "xx"], "unknown corner"),
    (["mc", "--runs", "0", "--bench", "unit_mismatch"], "runs = 0"),
    (["mc", "--runs", "-1", "--bench", "unit_mismatch"], "runs = -1"),
    (["mc", "--runs", "2", "--vdd", "1.5", "--bench", "unit_mismatch"], "1.08 V to 1.32 V"),
    (["mc", "--runs", "2", "--bench", "fullscale"], "mismatch samples"),
])
def test_bad_command_lines_write_nothing(project, capsys, args, message):
    assert main(args) == 2
    assert message in capsys.readouterr().err
    assert sorted(path.name for path in (project / "build" / "signoff").iterdir()) == ["bitwise_dac"]
    assert not (project / "build" / "gds").exists()


def test_failed_write_leaves_the_previous_views_whole(tmp_path, monkeypatch):
    import klayout.db as kdb

    cell = bac.open("sg13g2").switch_pair()
    gds, spice = cell.gds(tmp_path)
    before = gds.read_bytes(), spice.read_bytes()

    def broken(self, name, options):
        open(name, "wb").write(b"half a file")
        raise OSError("disk full")

    monkeypatch.setattr(kdb.Layout, "write", broken)
    with pytest.raises(OSError, match="disk full"):
        cell.gds(tmp_path)
    assert (gds.read_bytes(), spice.read_bytes()) == before
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["switch_pair.gds", "switch_pair.spice"]
