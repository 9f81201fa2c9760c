import pytest

from conftest import load_script
from test_transient import waves, write

picture = load_script("doc/attempt4_picture.py")


def runs(folder, delay):
    """One run's waveform, on a 1 ps step, in the folder of every case and corner."""
    folder.mkdir(parents=True)
    made = write(waves([0, 8, 0], delay=delay, lead=150e-12, step=1e-12), folder / "transient.dat")
    for case in ("timing", "low", "high"):
        for corner in ("tt", "ss", "ff"):
            (folder / case / corner).mkdir(parents=True)
            (folder / case / corner / "transient.dat").symlink_to(made)
    return folder


@pytest.fixture(scope="module")
def candidate(tmp_path_factory):
    return runs(tmp_path_factory.mktemp("attempt4") / "a", 50e-12)


def test_picture_of_two_candidates(tmp_path, candidate):
    out = tmp_path / "attempt4.png"
    assert picture.main([str(out), f"one={candidate}", f"two={candidate}"]) == 0
    assert out.stat().st_size > 1000


def test_errors_are_the_pin_errors_of_every_step(candidate):
    # a step 50 ps after its target with tau 20 ps crosses 50% 63.9 ps late, from the pins as from the clock
    found = picture.errors(picture.study(), candidate)
    assert len(found) == 9
    for values in found.values():
        assert values == [pytest.approx(63.86, abs=0.3)] * 2


@pytest.mark.parametrize("word", ["nofolder", "=x"])
def test_a_missing_or_garbled_candidate_fails(tmp_path, word, capsys):
    assert picture.main([str(tmp_path / "p.png"), word if word != "nofolder" else f"x={tmp_path / 'none'}"]) == 1
    assert "attempt4_picture:" in capsys.readouterr().err
