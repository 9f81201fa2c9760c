import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "release"))

import variant  # noqa: E402
from bac.primitives.release_pair import RELEASE_SIZES  # noqa: E402


def test_settings_change_only_their_widths():
    sizes = variant.sizes(["clock_n=3", "finger=6"])
    assert (sizes.clock_n, sizes.finger) == (3.0, 6.0)
    assert sizes.data_p == RELEASE_SIZES.data_p


@pytest.mark.parametrize("settings", [["clock=3"], ["clock_n"], ["clock_n=three"], ["clock_n=3", "clock_n=4"],
                                      ["length=0.2"]])
def test_bad_settings(settings):
    with pytest.raises(variant.VariantError):
        variant.sizes(settings)


def test_nothing_is_written_for_a_stage_that_does_not_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    with pytest.raises(variant.VariantError):
        variant.write("trial", ["clock_p=80"])
    assert not (tmp_path / "trial").exists()


def test_a_path_outside_the_project_is_refused(tmp_path):
    with pytest.raises(variant.VariantError):
        variant.write(tmp_path / "trial", [])


def test_the_library_stage_writes_three_cells_and_a_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    assert variant.main(["variant.py", "build/trial"]) == 0
    out = tmp_path / "build" / "trial"
    assert sorted(path.name for path in (out / "gds").iterdir()) == [f"{cell}.gds" for cell in sorted(variant.CELLS)]
    config = (out / "stage_trial.toml").read_text()
    assert 'layout = "build/trial/gds/{cell}.gds"' in config
    assert 'include = "signoff/bitwise_dac.limits.toml"' in config


@pytest.mark.parametrize("setting", ["finger=0.0004", "finger=inf", "clock_n=inf", "clock_n=nan"])
def test_a_width_that_cannot_be_drawn_is_reported(tmp_path, monkeypatch, capsys, setting):
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    assert variant.main(["variant.py", "build/trial", setting]) == 1
    assert capsys.readouterr().err.startswith("variant: ")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("out", [".", "build", "build/."])
def test_the_project_s_own_views_are_never_a_trial_s_folder(tmp_path, monkeypatch, out):
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    with pytest.raises(variant.VariantError):
        variant.write(out, [])
