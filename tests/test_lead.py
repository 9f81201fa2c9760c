import pytest

from conftest import load_script


lead = load_script("benches/lead.py")
GROUPS = ["msb", "bit2", "lsb", "msb", "bit2", "lsb", "lsb", "lsb", "lsb", "lsb"]


def write(folder, corner, delays):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    lines = []
    for group, delay in zip(GROUPS, delays):
        lines += [f"* {group} step", f"{group}_error_ps = {delay - 545:.2f}", f"{group}_delay_ps = {delay:.2f}"]
    (folder / corner / "post.log").write_text("\n".join(lines) + "\n")


def test_mean_of_both_corners_against_hand_calculation(tmp_path):
    # ss at 600 ps and ff at 400 ps, one ff step at 500 ps: (10 * 600 + 9 * 400 + 500) / 20 = 505 ps
    write(tmp_path, "ss", [600] * 10)
    write(tmp_path, "ff", [400] * 9 + [500])
    mean, least, greatest = lead.lead(tmp_path)
    assert mean == pytest.approx(505)
    assert (least, greatest) == (400, 600)


@pytest.mark.parametrize("slow, fast", [(700, 300), (300, 700)])
def test_spread_in_either_order(tmp_path, slow, fast):
    write(tmp_path, "ss", [slow] + [500] * 9)
    write(tmp_path, "ff", [fast] + [500] * 9)
    assert lead.lead(tmp_path)[1:] == (300, 700)


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "ss", [600] * 10)
    with pytest.raises(lead.Unreadable, match="ff"):
        lead.lead(tmp_path)


def test_garbled_delay_fails(tmp_path):
    write(tmp_path, "ss", [600] * 10)
    write(tmp_path, "ff", [400] * 10)
    path = tmp_path / "ff" / "post.log"
    path.write_text(path.read_text().replace("lsb_delay_ps = 400.00", "lsb_delay_ps = 4x0", 1))
    with pytest.raises(lead.Unreadable, match="not a number"):
        lead.lead(tmp_path)


def test_missing_step_fails(tmp_path):
    write(tmp_path, "ss", [600] * 9)
    write(tmp_path, "ff", [400] * 10)
    with pytest.raises(lead.Unreadable, match="9 delays"):
        lead.lead(tmp_path)
