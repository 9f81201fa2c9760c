import pytest

from conftest import load_script


lead = load_script("benches/lead.py")
# the steps of the timing deck, codes 0 15 0 2 0 1 2 1 0 8 0
GROUPS = ["msb", "bit2", "lsb", "msb", "bit2", "lsb", "lsb", "lsb", "lsb", "lsb", "lsb", "lsb", "msb", "msb"]


def write(folder, corner, delays):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    lines = []
    for group, delay in zip(GROUPS, delays):
        lines += [f"* {group} step", f"{group}_error_ps = {delay - 545:.2f}", f"{group}_delay_ps = {delay:.2f}"]
    (folder / corner / "post.log").write_text("\n".join(lines) + "\n")


def garbled(folder, corner, old, new):
    """Runs of 400 ps at every corner, with old replaced by new once in that corner's post.log."""
    for each in ("tt", "ss", "ff"):
        write(folder, each, [400] * 14)
    path = folder / corner / "post.log"
    path.write_text(path.read_text().replace(old, new, 1))


def runs(folder, tt, ss, ff):
    for corner, delays in (("tt", tt), ("ss", ss), ("ff", ff)):
        write(folder, corner, delays)
    return lead.read(folder)


def test_midpoint_of_the_extremes_against_hand_calculation(tmp_path):
    # least 380 ps (ff), greatest 620 ps (ss): lead (380 + 620) / 2 = 500 ps, which the mean of the
    # ss and ff delays, (13 * 600 + 620 + 13 * 400 + 380) / 28 = 500 ps, would not give with 610 at ss
    found = runs(tmp_path, [450] * 14, [600] * 13 + [620], [400] * 13 + [380])
    assert lead.lead(found) == pytest.approx((500, 380, 620))


def test_tt_takes_part(tmp_path):
    # the greatest delay is at tt: (300 + 700) / 2
    found = runs(tmp_path, [700] + [500] * 13, [500] * 14, [300] + [500] * 13)
    assert lead.lead(found) == pytest.approx((500, 300, 700))


@pytest.mark.parametrize("slow, fast", [(700, 250), (250, 700)])
def test_unequal_extremes_in_either_order(tmp_path, slow, fast):
    # the greatest lies 200 ps above the rest and the least 250 ps below, in either corner
    found = runs(tmp_path, [500] * 14, [slow] + [500] * 13, [500] * 13 + [fast])
    assert lead.lead(found) == pytest.approx((475, 250, 700))


def test_deadlines_against_hand_calculation():
    # msb: 0.25 * 2500 - 300 - 120 - 50 = 155 ps; bit2: 1250 - 470 = 780 ps; lsb: 1875 - 470 = 1405 ps
    assert lead.deadlines(300, 120) == pytest.approx({"msb": 155, "bit2": 780, "lsb": 1405})


def test_deadline_of_a_negative_setup_fails():
    with pytest.raises(ValueError, match="below zero"):
        lead.deadlines(300, -1)


def test_command_prints_the_lead_and_deadlines(tmp_path, capsys):
    runs(tmp_path, [450] * 14, [600] * 14, [400] * 14)
    assert lead.main([str(tmp_path), "--setup", "50"]) == 0  # 625 - 500 - 50 - 50 = 25 ps
    out = capsys.readouterr().out
    assert "lead_ps = 500.0" in out
    assert "worst_error_ps = 100.0" in out
    assert "msb.deadline_ps = 25.0" in out


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "ss", [600] * 14)
    write(tmp_path, "ff", [400] * 14)
    with pytest.raises(lead.Unreadable, match="tt"):
        lead.read(tmp_path)
    assert lead.main([str(tmp_path)]) == 1


def test_garbled_delay_fails(tmp_path):
    garbled(tmp_path, "ff", "lsb_delay_ps = 400.00", "lsb_delay_ps = 4x0")
    with pytest.raises(lead.Unreadable, match="not a number"):
        lead.read(tmp_path)


def test_unknown_group_fails(tmp_path):
    garbled(tmp_path, "tt", "bit2_delay_ps", "bit9_delay_ps")
    with pytest.raises(lead.Unreadable, match="bit9"):
        lead.read(tmp_path)


def test_missing_step_fails(tmp_path):
    write(tmp_path, "tt", [500] * 14)
    write(tmp_path, "ss", [600] * 13)
    write(tmp_path, "ff", [400] * 14)
    with pytest.raises(lead.Unreadable, match="13 delays"):
        lead.read(tmp_path)


def test_no_delays_fail():
    with pytest.raises(lead.Unreadable, match="no delays"):
        lead.lead({})


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_delay_that_is_not_finite_fails(tmp_path, value):
    garbled(tmp_path, "ss", "msb_delay_ps = 400.00", f"msb_delay_ps = {value}")
    with pytest.raises(lead.Unreadable, match="not a finite number"):
        lead.read(tmp_path)


def test_centred_lead_against_hand_calculation(tmp_path):
    # write() puts each error 545 ps under its delay, so the errors run from 400 - 545 = -145 ps to
    # 620 - 545 = +75 ps at a lead of 300 ps: the centred lead is 300 + (-145 + 75) / 2 = 265 ps
    runs(tmp_path, [450] * 14, [600] * 13 + [620], [400] * 14)
    errors = lead.read(tmp_path, lead.ERROR, "error")
    assert lead.centred(300, errors) == pytest.approx((265, -145, 75))


@pytest.mark.parametrize("slow, fast", [(700, 250), (250, 700)])
def test_centred_lead_with_unequal_extremes_in_either_order(tmp_path, slow, fast):
    runs(tmp_path, [500] * 14, [slow] + [500] * 13, [500] * 13 + [fast])
    errors = lead.read(tmp_path, lead.ERROR, "error")
    # errors from 250 - 545 = -295 ps to 700 - 545 = +155 ps
    assert lead.centred(300, errors) == pytest.approx((230, -295, 155))


def test_command_centres_the_errors_of_the_runs_lead(tmp_path, capsys):
    # pin delays 400 to 600 ps and one step's error 10 ps later than its delay gives: the centred
    # lead follows the errors, -145 ps to +65 ps, not the delays
    runs(tmp_path, [450] * 14, [600] * 14, [400] * 14)
    path = tmp_path / "ss" / "post.log"
    path.write_text(path.read_text().replace("msb_error_ps = 55.00", "msb_error_ps = 65.00", 1))
    assert lead.main([str(tmp_path), "--ran-at", "300", "--setup", "50"]) == 0
    out = capsys.readouterr().out
    assert "lead_ps = 260.0 (centres the errors)" in out  # 300 + (-145 + 65) / 2
    assert "worst_error_ps = 105.0" in out
    assert "msb.deadline_ps = 265.0" in out  # 625 - 260 - 50 - 50


def test_garbled_error_fails(tmp_path):
    garbled(tmp_path, "tt", "bit2_error_ps = -145.00", "bit2_error_ps = x")
    with pytest.raises(lead.Unreadable, match="bit2_error_ps = x is not a number"):
        lead.read(tmp_path, lead.ERROR, "error")
    assert lead.main([str(tmp_path), "--ran-at", "300"]) == 1


@pytest.mark.parametrize("ran_at", [0, -300, float("nan")])
def test_runs_lead_that_is_no_lead_fails(tmp_path, ran_at):
    runs(tmp_path, [450] * 14, [600] * 14, [400] * 14)
    with pytest.raises(ValueError, match="not a lead"):
        lead.centred(ran_at, lead.read(tmp_path, lead.ERROR, "error"))


def test_clock_errors_are_not_read_as_a_group(tmp_path):
    # transient.py prints msb_clock_error_ps beside each step's error from the pins; the lead takes
    # only the errors from the pins, so a clock error far off moves nothing
    runs(tmp_path, [450] * 14, [600] * 14, [400] * 14)
    path = tmp_path / "tt" / "post.log"
    path.write_text(path.read_text().replace("* msb step\n", "* msb step\nmsb_clock_error_ps = 900.00\n"))
    errors = lead.read(tmp_path, lead.ERROR, "error")
    assert lead.centred(300, errors) == pytest.approx((300 + (-145 + 55) / 2, -145, 55))


def test_a_step_too_many_fails(tmp_path):
    # fifteen steps at ss, one past the timing deck's fourteen
    for corner in ("tt", "ff"):
        write(tmp_path, corner, [500] * 14)
    write(tmp_path, "ss", [600] * 14)
    path = tmp_path / "ss" / "post.log"
    path.write_text(path.read_text() + "* lsb step\nlsb_error_ps = 55.00\nlsb_delay_ps = 600.00\n")
    with pytest.raises(lead.Unreadable, match="15 delays"):
        lead.read(tmp_path)
