import pytest

from conftest import load_script
from test_release_edits import UNIT as EDITS_UNIT

study = load_script("benches/release/block_study.py")
edits = load_script("benches/release/edits.py")

# the unit of the edits' tests, named as the block, with the extraction's pieces on OUTN and VDD
UNIT = (EDITS_UNIT.replace("release_array", "bitwise_dac").replace("XSWN OUTN GN", "XSWN OUTN__2 GN")
        .replace("XMPOP GP XP VDD VDD", "XMPOP GP XP VDD__3 VDD"))


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_cascoded_puts_a_device_between_each_switch_and_its_output():
    after = devices(edits.cascoded(UNIT, units=1, cell="bitwise_dac", bias="0.79"))
    assert after["XSWP"][1] == "XSWP_drain" and after["XSWN"][1] == "XSWN_drain"
    assert after["XSWP_cascode"][:6] == ["XSWP_cascode", "OUTP", "cascode_bias", "XSWP_drain", "VSS", "sg13_lv_nmos"]
    # the output's piece is kept
    assert after["XSWN_cascode"][1] == "OUTN__2"
    assert "vcascode cascode_bias VSS 0.79" in edits.cascoded(UNIT, units=1, cell="bitwise_dac", bias="0.79")


def test_cascoded_of_a_missing_switch_fails():
    garbled = "\n".join(line for line in UNIT.splitlines() if not line.startswith("XSWN"))
    with pytest.raises(edits.EditError, match="1 switches found, where 1 units have 2"):
        edits.cascoded(garbled, units=1, cell="bitwise_dac")


def test_low_swing_with_a_source_keeps_the_ports():
    text = edits.low_swing(UNIT, units=1, cell="bitwise_dac", source="{vsw}")
    after = devices(text)
    assert after["XMPOP"][3] == "VSW" and after["XMNOP"][3] == "VSW" and after["XMPOP"][4] == "VDD"
    assert ".subckt bitwise_dac DB PH1 PH1B OUTP OUTN VBN VCAS VDD VSS\n" in text
    assert "vVSW VSW_source VSS {vsw}\nrVSW VSW_source VSW 1" in text


def test_edits_of_another_cell_fail():
    with pytest.raises(edits.EditError, match="no transistor of release_array"):
        edits.low_swing(UNIT, units=1)


def test_levels_name_every_corner_once():
    assert study.levels(["ss=0.9", "tt=0.8", "ff=0.72"]) == {"ss": 0.9, "tt": 0.8, "ff": 0.72}
    assert study.levels(None) == {}


@pytest.mark.parametrize("words", [["tt=0.8", "ss=0.9"], ["tt=0.8", "tt=0.8", "ff=0.7"], ["tt=0.8", "ss=x", "ff=0.7"],
                                   ["tt=0.8", "sf=0.9", "ff=0.7"]])
def test_levels_of_a_missing_repeated_garbled_or_unknown_corner_fail(words):
    with pytest.raises(ValueError):
        study.levels(words)


def test_a_candidate_without_its_levels_is_refused(capsys):
    assert study.main(["--candidates", "low_swing"]) == 2
    assert "needs --vsw" in capsys.readouterr().err


def test_deck_puts_the_parameters_ahead_of_the_bench_and_flattens_the_nodesets():
    text = study.deck("low", [".temp 85", ".param vdd=1.08"], {"vsw": 0.9})
    lines = text.splitlines()
    assert lines[0].startswith("bitwise_dac release timing at an end of the output range")
    assert lines[1:6] == [".temp 85", ".param vdd=1.08", ".include cells.spice", ".param vsw=0.9", ".param vout=0.43"]
    assert "v(xdac.xarray_xmirror_pbias)=0.6" in text and "xarray.xmirror" not in text


def test_header_without_the_netlist_include_fails(tmp_path):
    folder = tmp_path / "spec" / "timing" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt\n.temp 27\n.end\n")
    with pytest.raises(study.transient.Unreadable, match="no .include cells.spice"):
        study.header(tmp_path, "tt")
    with pytest.raises(study.transient.Unreadable):
        study.header(tmp_path, "ss")


@pytest.mark.parametrize("first, second", [((-5.0, 30.0), (-12.0, 20.0)), ((-12.0, 20.0), (-5.0, 30.0))])
def test_summary_takes_the_least_and_greatest_in_either_order(first, second):
    results = {}
    for key, (low, high) in (("a", first), ("b", second)):
        results[key] = {f"{group}_error_ps": [low + index, high - index] for index, group in enumerate(study.GROUPS)}
    assert study.summary(results) == (-12.0, 30.0)


def test_summary_of_no_run_fails():
    with pytest.raises(study.transient.Unreadable):
        study.summary({})


def test_regulated_feeds_the_drivers_from_the_regulator():
    text = edits.regulated(UNIT, units=1, cell="bitwise_dac", bias="VBN")
    after = devices(text)
    assert after["XMPOP"][3] == "VSW" and after["XMNOP"][3] == "VSW"
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("xreg")}
    assert len(lines) == len(edits.REGULATOR)
    assert lines["xregpass"][1:6] == ["VSW", "xreg_gate", "VDD", "VDD", "sg13_lv_pmos"]
    assert lines["xreginb"][2] == "VSW" and lines["xregina"][2] == "xreg_vref"
    assert lines["xregtail"][2] == "VBN" and lines["xregry"][4] == "rhigh"
    assert ".subckt bitwise_dac DB PH1 PH1B OUTP OUTN VBN VCAS VDD VSS\n" in text


def test_regulated_without_the_bias_net_fails():
    with pytest.raises(edits.EditError, match="no device of bitwise_dac has its gate on XARRAY_VBN"):
        edits.regulated(UNIT, units=1, cell="bitwise_dac")


def test_a_supplied_candidate_prints_its_supply_in_a_dc_deck_only():
    dc = study.deck("fullscale", [], {}, supply=True)
    lines = dc.splitlines()
    assert lines[-1] == ".end" and lines[-5:-1] == [".control", "let vsw_v = v(xdac.VSW)", "print vsw_v", ".endc"]
    assert "vsw_v" not in study.deck("timing", [], {}, supply=True)
    assert "vsw_v" not in study.deck("fullscale", [], {})


def test_figures_of_a_dc_deck_come_from_its_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\nifs_ua = 2.98700e+02\nvsw_v = 7.9e-01\n")
    assert study.figures(tmp_path, "fullscale") == {"ifs_ua": [298.7], "vsw_v": [0.79]}
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(study.transient.Unreadable, match="no figure"):
        study.figures(tmp_path, "fullscale")


def test_narrowed_divides_each_switch_width_and_area_alone():
    text = UNIT.replace("XSWP OUTP GP cs VSS sg13_lv_nmos w=5u", "XSWP OUTP GP cs VSS sg13_lv_nmos ad=1.2p as=0.9p w=5u")
    before, after = devices(text), devices(edits.narrowed(text, 4, units=1, cell="bitwise_dac"))
    assert "w=1.25u" in after["XSWP"] and "ad=0.3p" in after["XSWP"] and "as=0.225p" in after["XSWP"]
    assert "w=1.25u" in after["XSWN"] and "l=0.13u" in after["XSWN"]
    assert {name: words for name, words in after.items() if not name.startswith("XSW")} == \
        {name: words for name, words in before.items() if not name.startswith("XSW")}


def test_narrow_candidates_divide_by_2_and_by_4(monkeypatch):
    seen = []
    monkeypatch.setattr(study.edits, "narrowed", lambda text, factor, cell: seen.append((factor, cell)) or text)
    study.CANDIDATES["narrow2"][0]("", None)
    study.CANDIDATES["narrow4"][0]("", None)
    assert seen == [(2, "bitwise_dac"), (4, "bitwise_dac")]


@pytest.mark.parametrize("old, new, message", [
    ("XSWN OUTN__2 GN cs VSS sg13_lv_nmos w=5u", "XSWN OUTN__2 GN cs VSS sg13_lv_nmos", "0 values of w"),
    ("XSWN OUTN__2 GN cs VSS sg13_lv_nmos w=5u", "XSWN OUTN__2 GN cs VSS sg13_lv_nmos w=5u w=5u", "2 values of w"),
    ("XSWN OUTN__2 GN cs VSS sg13_lv_nmos w=5u", "XSWN OUTN__2 GN cs VSS sg13_lv_nmos w=five", "not a number"),
    ("XSWN OUTN__2 GN cs VSS sg13_lv_nmos w=5u", "XSWN OUTN__2 GN cs VSS sg13_lv_nmos w=5uF", "not a number"),
])
def test_narrowed_of_a_missing_or_garbled_width_fails(old, new, message):
    assert old in UNIT
    with pytest.raises(edits.EditError, match=message):
        edits.narrowed(UNIT.replace(old, new), 2, units=1, cell="bitwise_dac")


@pytest.mark.parametrize("factor", [0, -2, float("nan")])
def test_narrowed_by_no_factor_fails(factor):
    with pytest.raises(edits.EditError, match="no width"):
        edits.narrowed(UNIT, factor, units=1, cell="bitwise_dac")


def test_narrowed_of_a_missing_switch_fails():
    garbled = "\n".join(line for line in UNIT.splitlines() if not line.startswith("XSWP"))
    with pytest.raises(edits.EditError, match="1 switches found, where 1 units have 2"):
        edits.narrowed(garbled, 2, units=1, cell="bitwise_dac")


def test_direct_drives_each_gate_line_from_the_other_rails_stage_output():
    text = edits.direct(UNIT, units=1, cell="bitwise_dac")
    after = devices(text)
    assert not {"XMPON", "XMPOP", "XMNON", "XMNOP"} & set(after)
    # GP followed XP through an inverter, so it takes XN; the driver's pieces are kept
    assert "rdirect0 GP XN 1" in text and "rdirect1 GN XP 1" in text
    assert after["XSWP"][2] == "GP" and after["XMPKP"][:3] == ["XMPKP", "XP", "XN"]


def test_direct_of_a_missing_driver_or_switch_fails():
    garbled = "\n".join(line for line in UNIT.splitlines() if not line.startswith("XMNON"))
    with pytest.raises(edits.EditError, match="3 devices drive the switch gates, where 1 units have 4"):
        edits.direct(garbled, units=1, cell="bitwise_dac")
    garbled = "\n".join(line for line in UNIT.splitlines() if not line.startswith("XSWN"))
    with pytest.raises(edits.EditError, match="1 nets gate the switches, where 1 units have 2"):
        edits.direct(garbled, units=1, cell="bitwise_dac")


def test_direct_of_drivers_on_two_stage_outputs_fails():
    garbled = UNIT.replace("XMPOP GP XP", "XMPOP GP XN")
    with pytest.raises(edits.EditError, match="the drivers of GP have their gates on two nets"):
        edits.direct(garbled, units=1, cell="bitwise_dac")


def test_kept_bleeds_each_cascodes_source():
    text = edits.kept(UNIT, "0.5u", units=1, cell="bitwise_dac", bias="0.79")
    assert "iXSWP_cascode XSWP_drain VSS 0.5u" in text and "iXSWN_cascode XSWN_drain VSS 0.5u" in text
    assert devices(text)["XSWP_cascode"][1:4] == ["OUTP", "cascode_bias", "XSWP_drain"]


def test_kept_of_a_missing_switch_fails():
    garbled = "\n".join(line for line in UNIT.splitlines() if not line.startswith("XSWP"))
    with pytest.raises(edits.EditError, match="1 switches found, where 1 units have 2"):
        edits.kept(garbled, "1u", units=1, cell="bitwise_dac")


def test_kept_candidates_bleed_the_currents_that_attempt_6_names(monkeypatch):
    seen = []
    monkeypatch.setattr(study.edits, "kept", lambda text, bleed, cell, bias: seen.append((text, bleed)) or text)
    monkeypatch.setattr(study.edits, "direct", lambda text, cell: "direct " + text)
    for name in ("kept1", "kept3", "direct_kept1", "direct_kept05"):
        study.CANDIDATES[name][0]("unit", None)
    assert seen == [("unit", "1u"), ("unit", "3u"), ("direct unit", "1u"), ("direct unit", "0.5u")]


def test_figures_of_a_settle_run_print_every_name(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study, "prepare", lambda *args: None)
    monkeypatch.setattr(study, "simulate", lambda *args: None)
    monkeypatch.setattr(study, "figures", lambda folder, case: {"t1pct_ps": [418.0, 300.5], "cs_min_v": [0.25]})
    assert study.main(["--cases", "settle", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "drawn.settle.ss.t1pct_ps = 300.5 .. 418" in out and "spread" not in out


# attempt 6's drawing, as the cascoded edit gives it, with wiring on each switch drain, a common source and
# an output
CASCODED = edits.cascoded(UNIT, units=1, cell="bitwise_dac", bias="0.79").replace(
    ".ends bitwise_dac", "C1 XSWP_drain__a VSS 10f\nC2 XSWN_drain OUTN__2 4f\nC3 cs VSS 8f\n.ends bitwise_dac")


def capacitors(text):
    return {line.split()[0]: edits.farads(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def test_drained_scales_the_wiring_on_each_switch_drain_alone():
    after = capacitors(edits.drained(CASCODED, 0.1, units=1, cell="bitwise_dac"))
    assert after["C1"] == pytest.approx(1e-15) and after["C2"] == pytest.approx(4e-16)
    assert after["C3"] == pytest.approx(8e-15)


def test_drained_of_the_block_without_output_cascodes_fails():
    # there the switches hold the outputs, and their other ends are one common source
    text = UNIT.replace(".ends bitwise_dac", "C1 cs VSS 8f\n.ends bitwise_dac")
    with pytest.raises(edits.EditError, match="1 switch drains found beside the outputs, where 1 units have 2"):
        edits.drained(text, 0.1, units=1, cell="bitwise_dac")


def test_drained_without_a_capacitor_or_factor_fails():
    bare = edits.cascoded(UNIT, units=1, cell="bitwise_dac", bias="0.79")
    with pytest.raises(edits.EditError, match="no capacitor on a switch drain"):
        edits.drained(bare, 0.1, units=1, cell="bitwise_dac")
    for factor in (0, -0.1):
        with pytest.raises(edits.EditError, match="above zero"):
            edits.drained(CASCODED, factor, units=1, cell="bitwise_dac")
