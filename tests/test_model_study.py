import pytest

from bac.cli import main
from bac.model import study


@pytest.fixture(scope="module")
def swept():
    return study.swing_study(256)


def test_swing_command_prints_every_case_and_writes_histograms(tmp_path, capsys):
    assert main(["model", "swing", "--frames", "256", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ("ELD-free", "direct path 0.8 Ts", "bitwise III-A 0.2/0.4/0.6/0.8 Ts", "bitwise III-B 0.25/0.5/0.75 Ts",
                 "paper (comparison only)", "-40 % vs direct path"):
        assert name in printed
    for integrator in (1, 2):
        assert (tmp_path / f"integrator{integrator}_swing.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("frames", ["1000", "0", "-256"])
def test_swing_command_refuses_bad_frames_and_writes_nothing(tmp_path, capsys, frames):
    assert main(["model", "swing", "--frames", frames, "--out", str(tmp_path / "model")]) == 2
    assert "frames" in capsys.readouterr().err
    assert not (tmp_path / "model").exists()


def test_swing_command_refuses_garbled_frames(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["model", "swing", "--frames", "abc", "--out", str(tmp_path)])
    assert stop.value.code == 2


def test_reference_is_the_direct_path_at_the_same_largest_delay(swept):
    _, _, cases = swept
    for order in (cases, cases[::-1]):
        for case in order:
            if case.kind in ("all", "inner"):
                base = study.reference(order, case)
                assert base.kind == "direct" and base.largest_delay == case.largest_delay


def test_reference_missing_is_an_error(swept):
    _, _, cases = swept
    with pytest.raises(ValueError, match="no direct-path case"):
        study.reference([case for case in cases if case.kind != "direct"], cases[2])


@pytest.mark.parametrize("value, base, text", [(0.6, 1.0, "-40 %"), (1.0, 0.6, "+67 %"), (0.9999, 1.0, "+0 %")])
def test_change_reads_in_both_orders(value, base, text):
    assert study.change(value, base) == text
