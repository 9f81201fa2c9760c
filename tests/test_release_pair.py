import math
import re
from collections import Counter
from dataclasses import replace

import klayout.db as kdb
import pytest

import bac
from bac.primitives import Size
from bac.primitives.release_pair import RELEASE_SIZES, ReleasePair
from conftest import ROOT

STAGES = ROOT / "benches/release/stages.sp"
# internal nets of the study's stages under the names the cell gives them
RENAMED = {"XSP.UP": "UP_P", "XSP.DN": "DN_P", "XSN.UP": "UP_N", "XSN.DN": "DN_N"}


def value(text, scope):
    text = re.sub(r"(\d+(?:\.\d+)?)u\b", r"(\1e-6)", text.strip("{}"))
    return eval(text, {"max": max, "ceil": math.ceil}, dict(scope))


def read_deck(path):
    params, subckts, body = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".param":
            params.update(word.split("=") for word in words[1:])
        elif words[0] == ".subckt":
            body = []
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=") for word in words[2:] if "=" in word)
            subckts[words[1]] = (ports, defaults, body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return params, subckts


def flatten(subckts, name, scope, nets, prefix=""):
    ports, defaults, body = subckts[name]
    scope = {**scope, **{key: value(text, scope) for key, text in defaults.items() if key not in scope}}
    found = []
    for words in body:
        pins = [word for word in words[1:] if "=" not in word]
        options = {key: value(text, scope) for key, text in (word.split("=") for word in words[1:] if "=" in word)}
        model, pins = pins[-1], [nets.get(pin, prefix + pin) for pin in pins[:-1]]
        if model.startswith("sg13_"):
            found.append((model, *pins, round(options["w"] * 1e6, 4), round(options["l"] * 1e6, 4),
                          options.get("ng", 1)))
        else:
            inner = dict(zip(subckts[model][0], pins))
            found += flatten(subckts, model, {**scope, **options}, inner, f"{prefix}{words[0]}.")
    return found


def study_devices(s=1, sdrv=1, **overrides):
    params, subckts = read_deck(STAGES)
    scope = {}
    for key, text in params.items():
        scope[key] = value(text, scope)
    scope.update(s=s, sdrv=sdrv, **overrides)
    ports = subckts["release_pair_driven"][0]
    found = flatten(subckts, "release_pair_driven", scope, {port: port for port in ports})
    return Counter((model, *(RENAMED.get(net.upper(), net.upper()) for net in nets), w, l, ng)
                   for model, *nets, w, l, ng in found)


def cell_devices(text):
    found = Counter()
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=") for word in words[6:])
            found[(words[5], *(net.upper() for net in words[1:5]), float(sizes["w"].rstrip("u")),
                   float(sizes["l"].rstrip("u")), int(sizes["ng"]))] += 1
    return found


def test_netlist_matches_the_study():
    # the study's stage at twice its width with fingers of up to 8 um, whose local inverter keeps its 2 um NMOS
    text = ReleasePair().netlist()
    assert ".subckt release_pair DB PH PHB GP GN VDD VSS" in text
    study = study_devices(s=2, finger=8e-6, wln=1e-6)
    assert sum(study.values()) == 18
    assert cell_devices(text) == study


def test_attempt_2_sizes_match_the_study():
    sizes = replace(RELEASE_SIZES, local_p=4.0, data_n=1.0, data_p=4.0, clock_n=2.0, clock_p=4.0, driver_n=1.0,
                    driver_p=4.0, finger=4.0)
    assert cell_devices(ReleasePair(sizes).netlist()) == study_devices()


def test_gate_lines_follow_the_data():
    found = cell_devices(ReleasePair().netlist())
    assert ("sg13_lv_pmos", "GP", "XP", "VDD", "VDD", 8.0, 0.13, 1) in found
    assert ("sg13_lv_pmos", "UP_P", "D", "VDD", "VDD", 8.0, 0.13, 1) in found
    assert ("sg13_lv_nmos", "D", "DB", "VSS", "VSS", 2.0, 0.13, 1) in found


def test_library_writes_both_views(tmp_path):
    cell = bac.open("sg13g2").cells()["release_pair"]
    gds, spice = cell.gds(tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    assert [top.name for top in layout.top_cells()] == ["release_pair"]
    assert spice.read_text().startswith("* release_pair")


@pytest.mark.parametrize("sizes", ["release", replace(RELEASE_SIZES, data_n=0.1), replace(RELEASE_SIZES, length=0.1),
                                   replace(RELEASE_SIZES, clock_p="4"), replace(RELEASE_SIZES, keeper_p=Size(0.1, 0.5))])
def test_bad_sizes(sizes):
    with pytest.raises(ValueError):
        ReleasePair(sizes)


def test_fingers_split_only_past_the_longest():
    sizes = replace(RELEASE_SIZES, clock_p=6.0, driver_p=6.005, data_p=4.0, finger=6.0)
    pair = ReleasePair(sizes)
    assert (pair.size["clock_p"].w, pair.size["clock_p"].ng) == (6.0, 1)
    assert (pair.size["driver_p"].w, pair.size["driver_p"].ng) == (6.005, 2)
    assert pair.size["data_p"].ng == 1


@pytest.mark.parametrize("finger", [0, -4.0, "4", True, None, 0.0004, float("inf"), float("nan")])
def test_bad_finger(finger):
    with pytest.raises(ValueError):
        ReleasePair(replace(RELEASE_SIZES, finger=finger))


@pytest.mark.parametrize("width", [float("inf"), float("nan"), 0.0004])
def test_bad_width(width):
    with pytest.raises(ValueError):
        ReleasePair(replace(RELEASE_SIZES, clock_n=width))
