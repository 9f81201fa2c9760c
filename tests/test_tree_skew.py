import contextlib
import io
import re

import pytest

from conftest import CASES, FIGURE, command_environment, load_script


tree_skew = load_script("benches/tree_skew.py")
TREES = tree_skew.PHASES + tree_skew.DATA
HEAD = ".subckt release_array DB3 DB2 DB1 DB0 PH1 PH1B PH2 PH2B PH3 PH3B OUTP OUTN IREF VDD VSS"
LN2 = 0.6931


def array(*lines):
    return "\n".join(["* release_array, extracted by Magic", HEAD, *lines, ".ends release_array", ""])


# gates

def test_gates_by_net_with_pieces():
    text = array("X0 a PH1__label3xt7 b VSS sg13_lv_nmos w=1u l=0.13u",
                 "X1 a ph2__a_5_6t1 b VDD sg13_lv_pmos w=4u l=0.13u",
                 "X2 c PH1__label3xt3 d VSS sg13_lv_nmos w=1u l=0.13u",
                 "X3 e PH1__label3xt7 f VSS sg13_lv_nmos w=1u l=0.13u",
                 "X4 PH2__a_1_1t0 net_1__a g VSS sg13_lv_nmos w=1u l=0.13u")
    found = tree_skew.gates(text, ("PH1", "PH2"))
    assert found == {"PH1": ["PH1__label3xt7", "PH1__label3xt3"], "PH2": ["ph2__a_5_6t1"]}


def test_gates_ignore_other_lines_and_subcircuits():
    text = "\n".join([".subckt other PH1 PH2 VSS", "X0 a PH1__z b VSS sg13_lv_nmos w=1u l=0.13u", ".ends other",
                      array("X0 a PH1__a b VSS sg13_lv_nmos w=1u l=0.13u",
                            "X1 a PH1__b VSS VSS rhigh w=0.5u l=2u",
                            "X2 a PH1__c b c latch",
                            "R0 PH1 PH1__d 2.1",
                            "C0 PH1__e VSS 1f",
                            "X3 a PH2__a b VSS sg13_lv_nmos w=1u l=0.13u")])
    assert tree_skew.gates(text, ("PH1", "PH2")) == {"PH1": ["PH1__a"], "PH2": ["PH2__a"]}


def test_gates_across_continuation_lines():
    text = array("X0 a", "+ PH1__a b VSS", "+ sg13_lv_nmos w=1u l=0.13u")
    assert tree_skew.gates(text, ("PH1",)) == {"PH1": ["PH1__a"]}


def test_tree_without_gate_fails():
    text = array("X0 a PH1__a b VSS sg13_lv_nmos w=1u l=0.13u", "R0 PH2 PH2__a 3")
    with pytest.raises(tree_skew.Unreadable, match="PH2"):
        tree_skew.gates(text, ("PH1", "PH2"))


def test_missing_subcircuit_fails():
    text = array("X0 a PH1__a b VSS sg13_lv_nmos w=1u l=0.13u").replace("release_array", "release_unit")
    with pytest.raises(tree_skew.Unreadable, match="release_array"):
        tree_skew.gates(text, ("PH1",))


# figures

def log(values):
    return "\n  Measurements for Transient Analysis\n\n" + "".join(f"{name:<20}=   {value:.5e}\n" for name, value in values.items())


@pytest.mark.parametrize("crossings", [(1.05e-9, 1.15e-9, 1.02e-9), (1.02e-9, 1.15e-9, 1.05e-9), (1.15e-9, 1.02e-9, 1.05e-9)])
def test_skew_and_delay_against_hand_calculation(crossings):
    # pin at 1.00 ns and gates at 1.02, 1.05 and 1.15 ns: skew 130 ps, delay 150 ps
    values = {"pin_ph1": 1.0e-9} | {f"at_ph1_{number}": time for number, time in enumerate(crossings)}
    result = tree_skew.figures(log(values), {"PH1": ["a", "b", "c"]})
    assert result["ph1_skew_ps"] == pytest.approx(130, abs=1e-3)
    assert result["ph1_delay_ps"] == pytest.approx(150, abs=1e-3)
    assert result["phase_skew_ps"] == pytest.approx(130, abs=1e-3)


def two_trees(first, second):
    found = {"PH1": ["a", "b"], "PH2B": ["a", "b"], "DB0": ["a", "b"]}
    values = {"pin_ph1": 1.0e-9, "at_ph1_0": 1.0e-9, "at_ph1_1": 1.0e-9 + first,
              "pin_ph2b": 4.0e-9, "at_ph2b_0": 4.0e-9 + second, "at_ph2b_1": 4.0e-9,
              "pin_db0": 10.0e-9, "at_db0_0": 10.0e-9, "at_db0_1": 10.3e-9}
    return tree_skew.figures(log(values), found)


@pytest.mark.parametrize("first, second", [(40e-12, 90e-12), (90e-12, 40e-12)])
def test_phase_skew_is_the_worst_tree_in_either_order(first, second):
    result = two_trees(first, second)
    assert result["phase_skew_ps"] == pytest.approx(90, abs=1e-3)
    assert result["data_skew_ps"] == pytest.approx(300, abs=1e-3)


@pytest.mark.parametrize("name", ["pin_ph1", "at_ph1_1"])
def test_missing_measure_fails(name):
    values = {"pin_ph1": 1.0e-9, "at_ph1_0": 1.02e-9, "at_ph1_1": 1.1e-9}
    del values[name]
    with pytest.raises(tree_skew.Unreadable, match=name):
        tree_skew.figures(log(values), {"PH1": ["a", "b"]})


def test_failed_measure_fails():
    text = log({"pin_ph1": 1.0e-9, "at_ph1_0": 1.02e-9}) + "at_ph1_1            =   failed\n"
    with pytest.raises(tree_skew.Unreadable, match="at_ph1_1"):
        tree_skew.figures(text, {"PH1": ["a", "b"]})


# main on a stand-in array with the kit's devices

@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """The bench run once on tree_skew_rc.spice: its exit code, printed figures and measured crossings."""
    folder = tmp_path_factory.mktemp("tree_skew_rc")
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as monkeypatch, contextlib.redirect_stdout(printed):
        command_environment(monkeypatch, folder, CASES / "tree_skew_rc.spice")
        code = tree_skew.main()
    figures = {name: float(value) for name, value in FIGURE.findall(printed.getvalue())}
    text = (folder / "skew.log").read_text() if (folder / "skew.log").exists() else ""
    crossings = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+e[-+]\d+)$", text, re.M)}
    return code, figures, crossings


def test_stand_in_runs(stand_in):
    code, figures, _ = stand_in
    assert code == 0
    assert set(figures) == ({f"{tree.lower()}_{kind}_ps" for tree in TREES for kind in ("skew", "delay")}
                            | {"phase_skew_ps", "data_skew_ps"} | {f"{tree.lower()}_resistance_spread_ohm" for tree in TREES})


def test_resistance_spread_against_hand_calculation(stand_in):
    _, figures, _ = stand_in
    assert figures["ph1_resistance_spread_ohm"] == pytest.approx(1999, rel=1e-3)


def test_resistances_by_hand():
    text = "\n".join([".subckt release_array PH1 VSS", "r1 PH1 PH1__a 100", "r2 PH1__a PH1__b 50", "r3 PH1__a PH1__c 1k",
                      "r4 PH1__b PH1__c 50", "r5 PH1__c VSS 1", ".ends"])
    near, far = tree_skew.resistances(text, "PH1", ["PH1__b", "PH1__c"])
    assert near == pytest.approx(100 + 50 * 1050 / 1100, rel=1e-9)
    assert far == pytest.approx(100 + 100 * 1000 / 1100, rel=1e-9)
    assert tree_skew.resistances(text, "PH1", ["PH1__c", "PH1__b"]) == [far, near]
    assert tree_skew.resistances(text, "PH1", ["PH1"]) == [0.0]


@pytest.mark.parametrize("line", ["r9 PH1__d PH1__e 10", "r9 PH1__a PH1__b ten", "r9 PH1__a PH1__b 0"])
def test_resistances_refuse_a_broken_network(line):
    text = "\n".join([".subckt release_array PH1", "r1 PH1 PH1__a 100", "r2 PH1__a PH1__b 50", line, ".ends"])
    with pytest.raises(tree_skew.Unreadable):
        tree_skew.resistances(text, "PH1", ["PH1__b", "PH1__e"] if "PH1__d" in line else ["PH1__b"])


def test_skew_against_hand_calculation(stand_in):
    # the far gate of PH1 sits behind 2 kohm and 100 fF, so it crosses 50% about 0.69 RC = 139 ps after the near one
    _, figures, _ = stand_in
    assert figures["ph1_skew_ps"] == pytest.approx(LN2 * 2e3 * 100e-15 * 1e12, rel=0.2)
    assert figures["ph1_delay_ps"] == pytest.approx(figures["ph1_skew_ps"], abs=1)


def test_skew_with_the_far_gate_listed_first(stand_in):
    _, figures, _ = stand_in
    assert figures["ph2_skew_ps"] == pytest.approx(figures["ph1_skew_ps"], abs=0.1)
    assert figures["db2_skew_ps"] == pytest.approx(figures["db3_skew_ps"], abs=0.1)


def test_worst_trees_against_hand_calculation(stand_in):
    # PH3 has 3 kohm and DB0 1.5 kohm, the greatest of the phase and of the data trees
    _, figures, _ = stand_in
    assert figures["phase_skew_ps"] == figures["ph3_skew_ps"]
    assert figures["phase_skew_ps"] == pytest.approx(LN2 * 3e3 * 100e-15 * 1e12, rel=0.2)
    assert figures["data_skew_ps"] == figures["db0_skew_ps"]
    assert figures["data_skew_ps"] == pytest.approx(LN2 * 1.5e3 * 100e-15 * 1e12, rel=0.2)


def test_falling_tree_crosses_on_its_falling_edge(stand_in):
    # PH1B's far gate idles at 0.9 V behind 2 kohm with 6 kohm to VSS, so tau is 1.5 kohm times 100 fF; falling
    # from 0.9 V it passes 0.6 V after tau ln 1.5 = 61 ps, where a rising edge would take tau ln 3 = 165 ps
    _, figures, crossings = stand_in
    edge = tree_skew.edge_time(1)
    assert edge < crossings["pin_ph1b"] < edge + 100e-12
    assert figures["ph1b_skew_ps"] == pytest.approx(1.5e3 * 100e-15 * 0.4055 * 1e12, rel=0.2)
    assert crossings["at_ph1b_1"] - crossings["pin_ph1b"] == pytest.approx(figures["ph1b_delay_ps"] * 1e-12, abs=1e-14)


# main on a gate that lies on the pin itself, with ideal devices

IDEAL = """* ideal clock driver and gate
.subckt clock_driver IN OUT VDR VSS
rout IN OUT 10
.ends clock_driver
.subckt ideal_mos D G S B
cgate G S 2f
.ends ideal_mos
"""


def test_gate_on_the_pin_is_measured(tmp_path, monkeypatch, capsys):
    # with no wiring between pin and gate, every skew is zero
    netlist = tmp_path / "release_array.spice"
    netlist.write_text(array("riref IREF VSS 10k", *(f"X{number} VSS {tree} VSS VSS ideal_mos" for number, tree in enumerate(TREES))))
    command_environment(monkeypatch, tmp_path, netlist, header=IDEAL)
    assert tree_skew.main() == 0, capsys.readouterr().err
    assert dict(FIGURE.findall(capsys.readouterr().out))["phase_skew_ps"] == "0.000"


# incomplete inputs

@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", None), ("SIGNOFF_VDD", "high"), ("SIGNOFF_HEADER", None),
                                         ("SIGNOFF_NETLIST", None)])
def test_incomplete_environment_fails(tmp_path, monkeypatch, name, value):
    command_environment(monkeypatch, tmp_path, CASES / "tree_skew_rc.spice")
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert tree_skew.main() == 1
    assert not (tmp_path / "skew.sp").exists()


def test_netlist_without_release_array_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "release_unit.spice"
    netlist.write_text((CASES / "tree_skew_rc.spice").read_text().replace("release_array", "release_unit"))
    command_environment(monkeypatch, tmp_path, netlist)
    assert tree_skew.main() == 1
    assert "release_array" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch):
    command_environment(monkeypatch, tmp_path, tmp_path / "release_array.spice")
    assert tree_skew.main() == 1
