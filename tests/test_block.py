import pytest

from bac.blocks.bitwise_dac import BitwiseDac


class Stub:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports

    def netlist(self):
        return f".subckt {self.name} {' '.join(self.ports)}\n.ends {self.name}\n"


ARRAY = Stub("centroid_array", ("OUTP", "OUTN", "GP3", "GN3", "GP2", "GN2", "GP1", "GN1", "GP0", "GN0", "IREF", "VDD", "VSS"))
LATCHES = {bit: Stub(f"retiming_latch_{2 ** bit}", ("D", "PH", "GP", "GN", "VDD", "VSS")) for bit in range(4)}


def block(**options):
    return BitwiseDac(ARRAY, LATCHES, **options)


def test_each_bit_has_its_own_latch_on_its_groups_phase():
    lines = block().netlist().splitlines()
    assert lines[1] == ".subckt bitwise_dac OUTP OUTN D3 D2 D1 D0 PH1 PH2 PH3 IREF VDD VSS"
    latches = [line for line in lines if line.startswith("XL")]
    assert latches == ["XL3 D3 PH1 GP3 GN3 VDD VSS retiming_latch_8", "XL2 D2 PH2 GP2 GN2 VDD VSS retiming_latch_4",
                       "XL1 D1 PH3 GP1 GN1 VDD VSS retiming_latch_2", "XL0 D0 PH3 GP0 GN0 VDD VSS retiming_latch_1"]


def test_four_groups_are_refused_because_the_layout_routes_three_phases():
    with pytest.raises(ValueError, match="routes 3 phase pins"):
        block(groups=[[3], [2], [1], [0]], phases=[0.2, 0.4, 0.6, 0.8])


@pytest.mark.parametrize("options, words", [
    ({"groups": [[3], [2], [1]]}, "miss bit 0"),
    ({"groups": [[3], [2, 3], [1, 0]]}, "bit 3 twice"),
    ({"groups": [[3], [2], [1, 4]]}, "not one of"),
    ({"groups": [[3], [], [1, 0]]}, "not a list"),
    ({"phases": [0.25, 0.5]}, "one phase for each"),
    ({"phases": [0.5, 0.25, 0.75]}, "do not increase"),
    ({"phases": [0.25, 0.5, 0.5]}, "do not increase"),
    ({"phases": [0, 0.5, 0.75]}, "inside (0, 1)"),
    ({"phases": [0.25, 0.5, 1.0]}, "inside (0, 1)"),
    ({"fs": 0}, "above zero"),
    ({"fs": -400e6}, "above zero"),
])
def test_bad_arguments_are_refused(options, words):
    with pytest.raises(ValueError, match=words.replace("(", r"\(").replace(")", r"\)")):
        block(**options)
