import os
from pathlib import Path

import numpy as np
import pytest

from bac.cli import main
from bac.model import cifb, delays
from bac.model.ntf import synthesize_ntf

FIXTURE = Path(__file__).parent / "fixtures" / "values_timing.csv"


@pytest.fixture
def files(tmp_path):
    """A copy of the fixture and a GDS that is one second older."""
    values = tmp_path / "values.csv"
    values.write_text(FIXTURE.read_text())
    gds = tmp_path / "bitwise_dac.gds"
    gds.write_bytes(b"")
    stamp = values.stat().st_mtime
    os.utime(gds, (stamp - 1, stamp - 1))
    return values, gds


def edited(path, keep=lambda line: True, change=lambda line: line):
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [change(line) for line in lines[1:] if keep(line)]) + "\n")
    return path


def test_fixture_gives_every_group_at_every_corner(files):
    timings = delays.read_timing(*files)
    assert sorted(timings) == ["ff", "ss", "tt"]
    msb, bit2, lsb = timings["tt"]
    assert (msb.row, msb.target, len(msb.errors)) == ("phase_msb", 0.25, 2)
    assert msb.mean == pytest.approx((-42.78 - 53.31) / 2)
    assert len(lsb.errors) == 6 and lsb.worst == -128.15
    assert timings["ff"][2].worst == -189.31
    assert lsb.delay(lsb.mean) == pytest.approx(0.75 + lsb.mean / 2500)


@pytest.mark.parametrize("errors, worst", [((-50.0, 40.0), -50.0), ((40.0, -50.0), -50.0), ((50.0, -50.0), 50.0),
                                          ((-50.0, 50.0), 50.0), ((-10.0,), -10.0)])
def test_worst_is_the_error_farthest_from_the_target(errors, worst):
    assert delays.Timing("phase_msb", "tt", 0.25, errors).worst == worst


def test_missing_file_names_the_command(tmp_path):
    with pytest.raises(ValueError, match="missing: run make signoff"):
        delays.read_timing(tmp_path / "values.csv")


def test_missing_gds_names_the_command(files, tmp_path):
    with pytest.raises(ValueError, match="missing: run make signoff"):
        delays.read_timing(files[0], tmp_path / "other.gds")


def test_file_older_than_the_gds_names_the_command(files):
    values, gds = files
    stamp = gds.stat().st_mtime
    os.utime(values, (stamp - 0.01, stamp - 0.01))
    with pytest.raises(ValueError, match="older than .*run make signoff"):
        delays.read_timing(values, gds)
    os.utime(values, (stamp, stamp))
    assert delays.read_timing(values, gds)


@pytest.mark.parametrize("change, text", [
    (lambda line: line.replace(",ps,", ",ps,x,") if line.startswith("phase_msb,ss") else line, "6 fields"),
    (lambda line: line.replace("-42.78", "abc"), "garbled"),
    (lambda line: line.replace("-76.25", "nan"), "garbled"),
    (lambda line: line.replace("-60.39,ps", "-60.39,ns"), "garbled"),
    (lambda line: line.replace("79.79,ps,layout", "79.79,ps,schematic"), "garbled"),
    (lambda line: line.replace("300.89544634,uA", "300.89544634"), "4 fields"),
])
def test_garbled_file_fails(files, change, text):
    with pytest.raises(ValueError, match=text):
        delays.read_timing(edited(files[0], change=change), files[1])


def test_wrong_header_fails(files):
    values, gds = files
    values.write_text(values.read_text().replace("row,where,value", "row,corner,value"))
    with pytest.raises(ValueError, match="header"):
        delays.read_timing(values, gds)


def test_file_without_timing_rows_fails(files):
    values = edited(files[0], keep=lambda line: not line.startswith("phase_"))
    with pytest.raises(ValueError, match="no timing row phase_msb at tt, phase_msb at ss"):
        delays.read_timing(values, files[1])


def test_one_missing_corner_is_named(files):
    values = edited(files[0], keep=lambda line: not line.startswith("phase_lsb,ff"))
    with pytest.raises(ValueError, match="no timing row phase_lsb at ff$"):
        delays.read_timing(values, files[1])


@pytest.mark.parametrize("groups, text", [((0.25, 0.5, 0.75), ""), ((1e-9, 0.5, 1 - 1e-9), ""),
                                          ((0.0, 0.5, 0.75), "outside"), ((0.25, 0.5, 1.0), "outside"),
                                          ((0.5, 0.5, 0.75), "must increase"), ((0.25, 0.76, 0.75), "must increase")])
def test_delays_out_of_range_or_order_are_faults(groups, text):
    assert (text in delays.fault(groups)) and (bool(delays.fault(groups)) == bool(text))


def test_cases_take_the_targets_then_mean_and_worst_of_every_corner(files):
    found = list(delays.cases(delays.read_timing(*files)))
    assert found[0] == ("target", "", (0.25, 0.5, 0.75))
    assert [(corner, combined) for corner, combined, _ in found[1:]] == [
        (corner, combined) for corner in ("tt", "ss", "ff") for combined in ("mean", "worst")]
    assert found[6][2][2] == pytest.approx(0.75 - 189.31 / 2500)


@pytest.mark.parametrize("paths", ["all", "inner"])
def test_mistimed_loop_keeps_the_coefficients_and_moves_every_edge(paths):
    coefficients = cifb.cifb_coefficients(synthesize_ntf(2, 16, 3.5))
    loop = cifb.bitwise(coefficients, delays.GROUPS, [0.25, 0.5, 0.75], paths)
    moved = delays.mistimed(loop, (0.25, 0.5, 0.75), (0.2, 0.55, 0.7))
    assert np.array_equal(moved.coefficients, loop.coefficients)
    expected = {"all": [[0.2, 0.55, 0.7]] * 3, "inner": [[0.2, 0.55, 0.7]] * 2 + [[0.7, 0.7, 0.7]]}[paths]
    assert np.array_equal(moved.delays, expected)


def test_delays_command_reports_a_fault_plainly(files, capsys):
    values, gds = files
    # the ff LSB group 800 ps late leaves Ts
    edited(values, change=lambda line: line.replace("-189.31,", "800,"))
    stamp = values.stat().st_mtime
    os.utime(gds, (stamp - 1, stamp - 1))
    status = main(["model", "delays", "--values", str(values), "--gds", str(gds), "--frames", "512",
                   "--msa-frames", "512", "--lowest", "-8"])
    printed = capsys.readouterr().out
    assert status == 1
    assert "ff      worst     III-A  0.1996/0.4822/1.0700  not run" in printed
    assert "delay 1.07 Ts lies outside (0, 1) Ts" in printed
    assert "tt      mean      III-B  0.2308/0.4718/0.7203" in printed


def test_delays_command_refuses_a_stale_file(files, capsys):
    values, gds = files
    stamp = values.stat().st_mtime
    os.utime(gds, (stamp + 1, stamp + 1))
    assert main(["model", "delays", "--values", str(values), "--gds", str(gds)]) == 2
    error = capsys.readouterr().err
    assert "older than" in error and "run make signoff" in error
