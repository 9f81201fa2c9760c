import pytest

from conftest import CASES, command_environment, load_script, run_command


array_dc = load_script("benches/array_dc.py")
IDEAL = CASES / "release_array_ideal.sp"
CAPACITORS = CASES / "release_array_capacitors.sp"
NAMES = {"inl_lsb", "dnl_lsb", "unit_ua", "sum_error_lsb"}


# capacitors

def test_capacitors_and_their_continuations_are_dropped():
    text = "\n".join(["* release_array, extracted", ".subckt release_array A B VSS", "R0 A a_1 2.1",
                      "C0 a_1 VSS 1.5f", "+ m=1", "c1 A", "+ B", "+ 2f", "X0 a_1", "+ B VSS VSS",
                      "+ sg13_lv_nmos w=1u l=0.13u", "r1 B VSS 5", "* C3 a_1 VSS 1f", ".ends release_array", ""])
    assert array_dc.without_capacitors(text).splitlines() == [
        "* release_array, extracted", ".subckt release_array A B VSS", "R0 A a_1 2.1", "X0 a_1", "+ B VSS VSS",
        "+ sg13_lv_nmos w=1u l=0.13u", "r1 B VSS 5", "* C3 a_1 VSS 1f", ".ends release_array"]


def test_netlist_without_capacitors_is_kept_whole():
    text = IDEAL.read_text()
    assert array_dc.without_capacitors(text) == text


def test_capacitor_stand_in_loses_only_its_capacitors():
    kept = array_dc.without_capacitors(CAPACITORS.read_text()).splitlines()
    assert kept[1:] == IDEAL.read_text().splitlines()[1:]


# deck

def levels(deck):
    """{code: {bit: level}} from the alter lines ahead of each operating point."""
    found, pending = {}, {}
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == ["alter"]:
            pending[int(words[1].removeprefix("vdb"))] = float(words[-1])
        elif words[:1] == ["echo"] and words[1].startswith("ip_"):
            found[int(words[1].removeprefix("ip_"))] = dict(pending)
    return found


def test_deck_drives_low_the_data_line_of_every_bit_set():
    found = levels(array_dc.deck("header.spice", "cells.spice", 1.08, set()))
    assert list(found) == [0, 1, 2, 4, 8, 15]
    assert found[4] == {0: 1.08, 1: 1.08, 2: 0.0, 3: 1.08}
    for code, bits in found.items():
        assert bits == {bit: 0.0 if code >> bit & 1 else 1.08 for bit in range(4)}


def test_deck_guesses_only_the_nets_that_the_netlist_holds():
    # vcas touches only a capacitor, which the deck leaves out
    known = array_dc.nets("R0 VBN xmirror_R1 2.1\nX0 a g b VSS sg13_lv_nmos w=1u l=0.13u\nC0 vcas VSS 1f\n")
    assert {"vbn", "xmirror_r1"} <= known and "vcas" not in known
    lines = array_dc.deck("header.spice", "cells.spice", 1.2, known).splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == [".nodeset v(xarr.xmirror_r1)=0.21 v(xarr.vbn)=0.36"]
    assert not any(line.startswith(".nodeset") for line in array_dc.deck("h", "c", 1.2, {"a"}).splitlines())


# reading the log

def measured(weights=(1, 2, 4, 8), unit=20.0, leak=0.5):
    """Currents in uA of the codes set: bit k sinks weights[k] units from OUTP when set and from OUTN when not, plus a leak into each."""
    full = sum(weights) * unit
    currents = {}
    for code in array_dc.SET:
        on = sum(weight * unit for bit, weight in enumerate(weights) if code >> bit & 1)
        currents[code] = (leak + on, leak + full - on)
    return currents


def printed(currents):
    """The log as ngspice writes it, with six significant digits."""
    lines = ["Note: No compatibility mode selected!", "Circuit: dc linearity of release_array"]
    for code, (outp, outn) in currents.items():
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1",
                  f"ip_{code} = {outp:.6G}", f"in_{code} = {outn:.6G}"]
    return "\n".join(lines) + "\n"


def test_every_code_is_read():
    currents = measured(weights=(1, 2, 4, 8.06))
    found = array_dc.read(printed(currents))
    assert list(found) == [0, 1, 2, 4, 8, 15]
    for code, pair in currents.items():
        assert found[code] == pytest.approx(pair, rel=1e-9)


@pytest.mark.parametrize("name", ["ip_0", "in_8", "ip_15"])
def test_missing_code_fails(name):
    text = "".join(line for line in printed(measured()).splitlines(keepends=True) if not line.startswith(f"{name} ="))
    with pytest.raises(array_dc.Unreadable, match=name):
        array_dc.read(text)


def test_code_printed_twice_fails():
    with pytest.raises(array_dc.Unreadable, match="twice"):
        array_dc.read(printed(measured()) + "in_4 = 220.5\n")


@pytest.mark.parametrize("value", ["8o.5", "80.5uA", "1.2.3", "nan"])
def test_value_that_is_not_a_number_fails(value):
    text = printed(measured()).replace("ip_4 = 80.5\n", f"ip_4 = {value}\n")
    assert f"ip_4 = {value}\n" in text
    with pytest.raises(array_dc.Unreadable):
        array_dc.read(text)


def test_empty_value_of_a_failed_operating_point_fails():
    # ngspice echoes the name alone when the operating point did not converge
    text = printed(measured()).replace("ip_4 = 80.5\n", "ip_4 =\n")
    with pytest.raises(array_dc.Unreadable, match="ip_4"):
        array_dc.read(text)


# table and figures

def test_codes_are_built_as_code_0_plus_the_steps_of_their_bits():
    # bit 3 sinks 161.2 uA, so the full scale is 301.2 uA, and every current carries the 0.5 uA leak once
    built, error = array_dc.table(measured(weights=(1, 2, 4, 8.06)))
    assert built[0] == pytest.approx((0.5, 301.7), abs=1e-9)
    assert built[13] == pytest.approx((0.5 + 161.2 + 80 + 20, 0.5 + 40), abs=1e-9)
    assert built[15] == pytest.approx((301.7, 0.5), abs=1e-9)
    weights = (20, 40, 80, 161.2)
    for code in range(16):
        on = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        assert built[code] == pytest.approx((0.5 + on, 0.5 + 301.2 - on), abs=1e-9)
    assert error == pytest.approx(0, abs=1e-12)


def test_figures_against_hand_calculation():
    # the differential span is 602.4 uA, so 1 LSB is 40.16 uA; codes 7 and 8 sit 1.12 uA either side of the
    # line, and the step between them is 42.4 uA
    found = array_dc.figures(printed(measured(weights=(1, 2, 4, 8.06))))
    assert set(found) == NAMES
    assert found["inl_lsb"] == pytest.approx(1.12 / 40.16, rel=1e-4)
    assert found["dnl_lsb"] == pytest.approx(42.4 / 40.16 - 1, rel=1e-4)
    assert found["unit_ua"] == pytest.approx(20, rel=1e-9)
    assert found["sum_error_lsb"] == pytest.approx(0, abs=1e-9)


def off_sum(offset):
    """Ideal currents with code 15's differential current moved by offset LSB of 40 uA from the sum of its bits."""
    currents = measured()
    outp, outn = currents[15]
    currents[15] = (outp + offset * 20, outn - offset * 20)
    return currents


@pytest.mark.parametrize("sign", [1, -1])
def test_code_15_just_inside_the_sum_limit_passes(sign):
    assert array_dc.SUM_LIMIT == 0.01
    found = array_dc.figures(printed(off_sum(sign * 0.0099)))
    assert found["sum_error_lsb"] == pytest.approx(0.0099, rel=1e-3)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_code_15_just_outside_the_sum_limit_fails(sign):
    with pytest.raises(array_dc.Unreadable, match="code 15"):
        array_dc.figures(printed(off_sum(sign * 0.0101)))


def test_code_15_that_is_not_a_number_fails():
    text = printed(measured()).replace("ip_15 = 300.5\n", "ip_15 = nan\n")
    assert "ip_15 = nan\n" in text
    with pytest.raises(array_dc.Unreadable):
        array_dc.figures(text)


def test_falling_differential_current_fails():
    currents = {code: (outn, outp) for code, (outp, outn) in measured().items()}
    with pytest.raises(array_dc.Unreadable, match="does not rise"):
        array_dc.figures(printed(currents))


# main on stand-in arrays

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return (*run_command(array_dc, folder, IDEAL), folder)


def test_ideal_array_runs(ideal):
    code, figures, errors, _ = ideal
    assert code == 0, errors
    assert set(figures) == NAMES


def test_ideal_array_currents_against_hand_calculation(ideal):
    # bit k of 2^k units of 20 uA into OUTP, the rest of 300 uA into OUTN
    *_, folder = ideal
    currents = array_dc.read((folder / "dc.log").read_text())
    expected = {0: (0, 300), 1: (20, 280), 2: (40, 260), 4: (80, 220), 8: (160, 140), 15: (300, 0)}
    for code, pair in expected.items():
        assert currents[code] == pytest.approx(pair, abs=1e-6)


def test_ideal_array_figures_against_hand_calculation(ideal):
    _, figures, _, _ = ideal
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["unit_ua"] == pytest.approx(20, rel=1e-6)
    assert figures["sum_error_lsb"] == pytest.approx(0, abs=1e-6)


def test_capacitors_are_dropped_and_figures_unchanged(ideal, tmp_path):
    code, figures, errors = run_command(array_dc, tmp_path, CAPACITORS)
    assert code == 0, errors
    assert figures == pytest.approx(ideal[1], abs=1e-9)
    simulated = (tmp_path / "dc_cells.spice").read_text().splitlines()
    assert not [line for line in simulated if line[:1] in ("C", "c", "+")]
    assert "dc_cells.spice" in (tmp_path / "dc.sp").read_text()


def test_opposite_steering_sense_fails(tmp_path):
    text = IDEAL.read_text()
    assert ".param steer_high=0\n" in text
    netlist = tmp_path / "release_array_inverted.sp"
    netlist.write_text(text.replace(".param steer_high=0\n", ".param steer_high=1\n"))
    code, figures, errors = run_command(array_dc, tmp_path, netlist)
    assert code == 1
    assert figures == {}
    assert "does not rise" in errors


# incomplete inputs

@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", None), ("SIGNOFF_VDD", "high"), ("SIGNOFF_HEADER", None),
                                         ("SIGNOFF_NETLIST", None)])
def test_incomplete_environment_fails(tmp_path, monkeypatch, name, value):
    command_environment(monkeypatch, tmp_path, IDEAL)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert array_dc.main() == 1
    assert not (tmp_path / "dc.sp").exists()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    command_environment(monkeypatch, tmp_path, tmp_path / "release_array.spice")
    assert array_dc.main() == 1
    assert not (tmp_path / "dc.sp").exists()


def test_netlist_without_release_array_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "release_unit.sp"
    netlist.write_text(IDEAL.read_text().replace("release_array", "release_unit"))
    command_environment(monkeypatch, tmp_path, netlist)
    assert array_dc.main() == 1
    assert "release_array" in capsys.readouterr().err
    assert not (tmp_path / "dc.sp").exists()


def test_missing_header_fails(tmp_path, monkeypatch):
    command_environment(monkeypatch, tmp_path, IDEAL)
    (tmp_path / "header.spice").unlink()
    assert array_dc.main() == 1
    assert (tmp_path / "dc.sp").exists()
