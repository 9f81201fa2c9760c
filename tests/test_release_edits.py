import pytest

from conftest import load_script

edits = load_script("benches/release/edits.py")

# one unit of release_unit's schematic netlist as the library writes it, named as the array
UNIT = """* release_array of one unit
.subckt release_array DB PH1 PH1B OUTP OUTN VBN VCAS VDD VSS
XMS sd VBN VSS VSS sg13_lv_nmos w=18u l=4.5u ng=2 m=1
XMC cs VCAS sd VSS sg13_lv_nmos w=20u l=1u ng=2 m=1
XSWP OUTP GP cs VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XSWN OUTN GN cs VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMLN D DB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMLP D DB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMPDP up_p D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMPCP XP PH1B up_p VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMPCN XP PH1 dn_p VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMPDN dn_p D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPKP XP XN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMPKN XP XN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMPON GP XP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPOP GP XP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNDP up_n DB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNCP XN PH1B up_n VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNCN XN PH1 dn_n VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMNDN dn_n DB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNKP XN XP VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMNKN XN XP VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMNON GN XN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNOP GN XN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends release_array
"""


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_swapped_puts_each_clock_device_at_the_rail_with_its_own_width():
    before, after = lines_of(UNIT), lines_of(edits.swapped(UNIT, units=1))
    # the device at XP now takes D with the data device's 1 um, the one at VSS takes PH with 2 um
    assert after["XMPCN"] == ["XMPCN", "XP", "D", "dn_p", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u", "ng=1", "m=1"]
    assert after["XMPDN"] == ["XMPDN", "dn_p", "PH1", "VSS", "VSS", "sg13_lv_nmos", "w=2u", "l=0.13u", "ng=1", "m=1"]
    assert after["XMNCP"][2] == "DB" and after["XMNDP"][2] == "PH1B"
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {"XMPCP", "XMPDP", "XMPCN", "XMPDN", "XMNCP", "XMNDP", "XMNCN", "XMNDN"}


def test_swapped_of_a_missing_stage_fails():
    with pytest.raises(edits.EditError, match="4 stacks found, where 2 stages have 8"):
        edits.swapped(UNIT, units=2)


def test_swapped_of_a_clock_device_without_its_data_device_fails():
    garbled = "\n".join(line for line in UNIT.splitlines() if not line.startswith("XMPDN"))
    with pytest.raises(edits.EditError, match="XMPCN on PH1 has 0 data devices"):
        edits.swapped(garbled, units=1)


def test_strong_doubles_the_drivers_alone():
    before, after = lines_of(UNIT), lines_of(edits.strong(UNIT, units=1))
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {"XMPON", "XMPOP", "XMNON", "XMNOP"}
    assert after["XMPOP"][-1] == "m=2"


def test_strong_adds_a_multiplier_where_the_extraction_gives_none():
    bare = UNIT.replace(" m=1", "")
    assert lines_of(edits.strong(bare, factor=3, units=1))["XMNON"][-1] == "m=3"


def test_strong_of_a_missing_unit_fails():
    with pytest.raises(edits.EditError, match="2 nets gate the switches, where 2 units have 4"):
        edits.strong(UNIT, units=2)


def test_a_netlist_without_the_array_fails():
    with pytest.raises(edits.EditError, match="no transistor of release_array"):
        edits.swapped(UNIT.replace("release_array", "release_unit"), units=1)


def test_command_of_an_unknown_edit_or_a_missing_file_fails(tmp_path):
    assert edits.main(["edits.py", "wider", str(tmp_path / "a.spice")]) == 2
    assert edits.main(["edits.py", "swapped", str(tmp_path / "a.spice")]) == 1


def test_fast_doubles_every_stack_and_driver_alone():
    before, after = lines_of(UNIT), lines_of(edits.fast(UNIT, units=1))
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {"XMPCP", "XMPDP", "XMPCN", "XMPDN", "XMNCP", "XMNDP", "XMNCN", "XMNDN", "XMPON", "XMPOP",
                       "XMNON", "XMNOP"}
    assert all(after[name][-1] == "m=2" for name in changed)


def test_low_swing_puts_the_drivers_pmos_on_their_own_supply():
    text = edits.low_swing(UNIT, units=1)
    after = lines_of(text)
    assert after["XMPOP"] == ["XMPOP", "GP", "XP", "VSW", "VDD", "sg13_lv_pmos", "w=4u", "l=0.13u", "ng=1", "m=1"]
    assert after["XMNOP"][3] == "VSW" and after["XMNON"][3] == "VSS" and after["XMLP"][3] == "VDD"
    assert ".subckt release_array DB PH1 PH1B OUTP OUTN VBN VCAS VDD VSS VSW" in text
    with pytest.raises(edits.EditError, match="already has a port VSW"):
        edits.low_swing(text.replace(" VSW VDD", " VDD VDD"), units=1)


def test_short_outputs_halves_the_capacitors_on_the_stage_outputs_alone():
    wired = UNIT.replace(".ends release_array", "C1 XP VSS 10f\nC2 XN__a_1t0 GN 4e-15\nC3 GP VSS 6f\nC4 dn_p VSS 2f\n"
                         ".ends release_array")
    text = edits.short_outputs(wired, units=1)
    caps = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("C")}
    assert float(caps["C1"]) == pytest.approx(5e-15) and float(caps["C2"]) == pytest.approx(2e-15)
    assert caps["C3"] == "6f" and caps["C4"] == "2f"


def test_short_outputs_without_a_capacitor_on_them_fails():
    with pytest.raises(edits.EditError, match="no capacitor on a stage output"):
        edits.short_outputs(UNIT, units=1)


def test_short_outputs_of_a_garbled_capacitor_fails():
    wired = UNIT.replace(".ends release_array", "C1 XP VSS 1x0f\n.ends release_array")
    with pytest.raises(edits.Unreadable, match="not a capacitance"):
        edits.short_outputs(wired, units=1)
