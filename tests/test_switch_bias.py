import pytest

from conftest import load_script

bias = load_script("benches/release/switch_bias.py")

UNIT = """.subckt release_unit DB PH PHB OUTP OUTN VBN VCAS VDD VSS
XSWP OUTP GP cs VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XSWN OUTN GN cs VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends release_unit
"""


def output(levels):
    return "".join(f"level {level}\nv(xu.cs) = 4.0e-01\nv(xu.sd) = 2.5e-01\ni(vp) = -2.0e-05\n" for level in levels)


def test_forced_unit_takes_its_switch_gates_from_the_sources():
    text = bias.forced(UNIT)
    assert "XSWP OUTP GPF cs" in text and "XSWN OUTN GNF cs" in text and "vgp GPF 0 {vg}" in text
    assert text.startswith(".subckt release_unit_forced ")


def test_forced_unit_without_its_switch_fails():
    with pytest.raises(bias.BiasError, match="XSWN"):
        bias.forced(UNIT.replace("XSWN OUTN GN cs", "XSWN OUTN GN sd"))


def test_parse_reads_every_level():
    found = bias.parse(output(bias.LEVELS))
    assert [item[0] for item in found] == list(bias.LEVELS)
    assert found[0][1:] == pytest.approx((0.4, 0.25, 20e-6))


def test_parse_of_a_missing_level_or_value_fails():
    with pytest.raises(bias.BiasError, match="levels"):
        bias.parse(output(bias.LEVELS[:-1]))
    with pytest.raises(bias.BiasError, match="not cs, sd and the current"):
        bias.parse(output(bias.LEVELS).replace("v(xu.sd) = 2.5e-01\n", "", 1))
