import pytest

from conftest import load_script


picture = load_script("doc/kick_picture.py")
kick = picture.bench()
OUTP, OUTN = 0.58, 0.59


def wrdata(kicks):
    """Rows on a 1 ps grid; kicks maps (code, group, sense) to a rectangle of that many uA for 40 ps after the edge."""
    at = {(code, group, sense): time for time, code, group, sense, _ in kick.edges()}
    rows = []
    for index in range(round(kick.stop() / 1e-12) + 1):
        time = index * 1e-12 + 0.5e-12
        volts = sum(height * 100e-6 for key, height in kicks.items() if at[key] <= time < at[key] + 40e-12)
        rows.append(f"{time:.12e} {OUTP - volts:.12e} {time:.12e} {OUTN:.12e}")
    return "\n".join(rows) + "\n"


def run(tmp_path, kicks, corners=picture.CORNERS):
    for corner in corners:
        folder = tmp_path / "spec" / "array_kick" / corner
        folder.mkdir(parents=True)
        (folder / "kick.txt").write_text(wrdata(kicks))
    return tmp_path


def cell(text, edge, corner):
    lines = text.splitlines()
    row = lines.index(f"   * - {edge}")
    return lines[row + 1 + picture.CORNERS.index(corner)].strip()


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_largest_kick_of_an_edge_and_its_code_in_either_order(tmp_path, first, second):
    text = picture.table(kick, run(tmp_path, {(8, 1, "fall"): first, (4, 1, "fall"): second}))
    code = 8 if first > second else 4
    # 3 uA for 40 ps is 0.12 fC, on the trapezoid of a 1 ps grid 39 ps of it
    assert cell(text, "PH1 falling", "tt") == f"- 3.00 uA ({code}), 40 ps, +0.00 to +0.12 fC"
    quiet = cell(text, "PH2 rising", "ss")
    assert quiet.startswith("- 0.00 uA (") and ", 0 ps, " in quiet


def test_missing_corner_fails(tmp_path):
    with pytest.raises(OSError):
        picture.table(kick, run(tmp_path, {}, corners=("tt", "ss")))


def test_picture_is_written(tmp_path):
    png = tmp_path / "kick.png"
    picture.draw(kick, run(tmp_path, {(0, 3, "rise"): 2.0}), "a test run", png)
    assert png.stat().st_size > 10000
