import pytest

from conftest import CASES, load_script


wiring = load_script("benches/wiring.py")
SMALL = CASES / "wiring_small.spice"


def test_sums_against_hand_calculation():
    # A: 2 f + 1.5 f + 0.25 p to B + 7 f between its own pieces; B: 0.25 p + 4e-15 + 0.5 f; VSS: 2 + 1.5 + 4 + 0.5 fF
    found = wiring.capacitances(SMALL.read_text(), "wiring_small")
    assert found == pytest.approx({"A": 260.5e-15, "B": 254.5e-15, "VSS": 8e-15}, rel=1e-9)


def test_main_prints_femtofarads(capsys):
    assert wiring.main([str(SMALL), "A", "b"]) == 0
    assert capsys.readouterr().out == "A = 260.5 fF\nb = 254.5 fF\n"


def test_main_prints_every_net_without_names(capsys):
    assert wiring.main([str(SMALL)]) == 0
    assert capsys.readouterr().out.splitlines() == ["A = 260.5 fF", "B = 254.5 fF", "VSS = 8.0 fF"]


@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("0.25p", 0.25e-12), ("4e-15", 4e-15), ("1.5fF", 1.5e-15),
                                         (".5p", 0.5e-12), ("3E-16", 3e-16)])
def test_units(text, value):
    assert wiring.farads(text) == pytest.approx(value, rel=1e-12)


def test_pieces_belong_to_their_net():
    assert wiring.net("A__a") == "A" and wiring.net("net_27_72__a_5544_8624t3") == "NET_27_72"


def test_capacitor_between_pieces_of_one_net_counts_once():
    text = ".subckt cell A VSS\nC0 A__a A__b 7f\n.ends cell\n"
    assert wiring.capacitances(text, "cell") == pytest.approx({"A": 7e-15})


def test_other_subcircuits_are_ignored():
    found = wiring.capacitances(SMALL.read_text(), "other")
    assert found == pytest.approx({"A": 1.003e-12, "B": 1e-12, "VSS": 3e-15})
    text = "C9 A VSS 1p\n" + SMALL.read_text()
    assert wiring.capacitances(text, "wiring_small")["A"] == pytest.approx(260.5e-15)


def test_continuation_line_carries_the_value():
    text = ".subckt cell A VSS\nC0 A\n+ VSS\n+ 3p\n.ends cell\n"
    assert wiring.capacitances(text, "cell") == pytest.approx({"A": 3e-12, "VSS": 3e-12})


def test_missing_subcircuit_fails(capsys):
    with pytest.raises(wiring.Unreadable, match="absent"):
        wiring.capacitances(SMALL.read_text(), "absent")
    assert wiring.main([str(SMALL), "--cell", "absent"]) == 1


@pytest.mark.parametrize("line", ["C9 A VSS", "C9 A VSS big", "C9 A VSS 1.2.3f", "C9 A VSS 2x"])
def test_garbled_capacitor_fails(tmp_path, line):
    text = SMALL.read_text().replace(".ends wiring_small", f"{line}\n.ends wiring_small")
    with pytest.raises(wiring.Unreadable):
        wiring.capacitances(text, "wiring_small")
    path = tmp_path / "wiring_small.spice"
    path.write_text(text)
    assert wiring.main([str(path), "A"]) == 1


def test_missing_file_fails(tmp_path):
    assert wiring.main([str(tmp_path / "wiring_small.spice"), "A"]) == 1


def test_net_without_capacitor_fails(capsys):
    assert wiring.main([str(SMALL), "A", "PH1"]) == 1
    assert "PH1" in capsys.readouterr().err


def test_between_against_hand_calculation(capsys):
    text = SMALL.read_text()
    assert wiring.between(text, "wiring_small", "A", "B") == pytest.approx(0.25e-12, rel=1e-12)
    assert wiring.between(text, "wiring_small", "b", "a") == pytest.approx(0.25e-12, rel=1e-12)
    assert wiring.between(text, "wiring_small", "B", "VSS") == pytest.approx(4.5e-15, rel=1e-12)
    assert wiring.main([str(SMALL), "--between", "A", "B"]) == 0
    assert capsys.readouterr().out == "A to B = 250.00 fF\n"


@pytest.mark.parametrize("first, second", [("A", "a"), ("A", "A")])
def test_between_one_net_fails(first, second):
    with pytest.raises(wiring.Unreadable):
        wiring.between(SMALL.read_text(), "wiring_small", first, second)


def test_between_on_a_missing_cell_fails():
    with pytest.raises(wiring.Unreadable):
        wiring.between(SMALL.read_text(), "absent", "A", "B")


# resistance from the port

NETWORK = """.subckt cell VDD VSS
R1 VDD VDD__a 10
R2 VDD__a VDD__b 20
R3 VDD VDD__b 30
R4 VSS VSS__c 5
C1 VDD__a VSS 1f
.ends cell
"""


def test_resistance_against_hand_calculation():
    # a: 10 ohm direct, or 20 + 30 round the loop, so 10 || 50; b: 30 || (20 + 10)
    found = wiring.resistances(NETWORK, "cell", "vdd")
    assert wiring.resistances(NETWORK.replace(" 30\n", " 0.03k\n"), "cell", "VDD") == pytest.approx(found, rel=1e-9)
    assert found == pytest.approx({"VDD__a": 10 * 50 / 60, "VDD__b": 15.0}, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_median_and_largest_in_either_order(tmp_path, capsys, order):
    lines = NETWORK.splitlines()
    body = [lines[1 + index] for index in order]
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([lines[0], *body, *lines[4:]]) + "\n")
    assert wiring.main([str(path), "--resistance", "VDD"]) == 0
    assert capsys.readouterr().out == ("VDD from its port: 2 pieces, least 8.33 ohm, median 11.67 ohm, "
                                       "largest 15.00 ohm\n")


@pytest.mark.parametrize("text, message", [
    (".subckt cell VDD\nR1 VDD__a VDD__b 10\n.ends cell\n", "reaches its port"),
    (".subckt cell VDD\nR1 VDD VDD__a 10\nR2 VDD__b VDD__c 10\n.ends cell\n", "no resistor path"),
    (".subckt cell VDD\nR1 VDD VDD__a ten\n.ends cell\n", "has no value"),
    (".subckt cell VDD\nR1 VDD VDD__a\n.ends cell\n", "reaches its port"),
    (".subckt cell VDD\nR1 VDD VDD__a 0\n.ends cell\n", "0.0 ohm"),
    (".subckt cell VDD\nR1 VDD VDD__a nan\n.ends cell\n", "has no value"),
    (".subckt other VDD\nR1 VDD VDD__a 10\n.ends other\n", "no subcircuit cell"),
])
def test_bad_networks_fail(text, message):
    with pytest.raises(wiring.Unreadable, match=message):
        wiring.resistances(text, "cell", "VDD")


def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "cell.spice"), "--resistance", "VDD"]) == 1
    assert "wiring:" in capsys.readouterr().err
