import pytest

from bac.primitives.retiming_latch import LOADS, RetimingLatch


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0][1:]] = (words[1:5], words[5], dict(word.split("=") for word in words[6:]))
    return found


@pytest.mark.parametrize("pairs", LOADS)
def test_netlist(pairs):
    cell = RetimingLatch(pairs)
    text = cell.netlist()
    assert f".subckt retiming_latch_{pairs} D PH GP GN VDD VSS" in text
    found = devices(text)
    assert len(found) == 20
    assert found["MPON"][0] == ["GP", "xp", "VSS", "VSS"] and found["MPOP"][0] == ["GP", "xp", "VDD", "VDD"]
    assert found["MNON"][0] == ["GN", "xn", "VSS", "VSS"] and found["MNOP"][0] == ["GN", "xn", "VDD", "VDD"]
    assert found["MPCN"][0] == ["xp", "PH", "ap", "VSS"] and found["MPCP"][0] == ["xp", "PHB", "bp", "VDD"]
    assert found["MNSN"][0][1] == "DB" and found["MPSN"][0][1] == "D"
    assert all(model == ("sg13_lv_pmos" if name.endswith("P") else "sg13_lv_nmos")
               for name, (_, model, _) in found.items())
    driver = float(found["MPOP"][2]["w"].rstrip("u"))
    assert driver == pytest.approx(cell.sizes.driver_p * pairs, rel=0.01)


@pytest.mark.parametrize("pairs", [0, -1, 2.5, True, 9])
def test_bad_pairs(pairs):
    with pytest.raises(ValueError):
        RetimingLatch(pairs)


def test_both_views_write(tmp_path):
    gds, spice = RetimingLatch(1).gds(tmp_path)
    assert gds.is_file() and gds.stat().st_size > 0
    assert spice.read_text().startswith("* retiming_latch_1")


def load_release():
    import importlib.util

    from conftest import ROOT
    spec = importlib.util.spec_from_file_location("release_run", ROOT / "benches/release/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_crossing_of_a_ramp_against_hand_calculation():
    import numpy as np
    release = load_release()
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    y = np.array([0.0, 0.0, 1.2, 1.2])
    # the ramp from 1 ns to 2 ns reaches 0.6 V halfway, at 1.5 ns; 0.3 V a quarter of the way in
    assert release.crossing(t, y, 0.6, 0) == pytest.approx(1.5e-9)
    assert release.crossing(t, y, 0.3, 0) == pytest.approx(1.25e-9)


@pytest.mark.parametrize("rising, expected", [(True, 3.5e-9), (False, 1.5e-9)])
def test_crossing_picks_the_asked_edge_in_either_order(rising, expected):
    import numpy as np
    release = load_release()
    t = np.arange(6) * 1e-9
    y = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert release.crossing(t, y, 0.6, 0, rising=rising) == pytest.approx(expected)
    assert release.crossing(t, 1.2 - y, 0.6, 0, rising=not rising) == pytest.approx(expected)


def test_no_crossing_is_not_a_number():
    import math

    import numpy as np
    release = load_release()
    t = np.arange(4) * 1e-9
    assert math.isnan(release.crossing(t, np.zeros(4), 0.6, 0))
