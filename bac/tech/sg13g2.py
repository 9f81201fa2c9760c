from dataclasses import dataclass

import numpy as np

from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

NAME = "sg13g2"
DBU = 0.001  # um per database unit, so coordinates are integer nm
GRID = 5  # manufacturing grid in nm, section 3.1

# gds layer and datatype of the drawing purpose
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TEXT": (63, 0),
}
PIN = 2
LABEL = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}


def layer(name, purpose=0):
    return (LAYERS[name][0], purpose)


@dataclass(frozen=True)
class Rule:
    value: int  # nm, or nm2 for areas
    name: str
    section: str


# SG13G2 layout rules, rev 0.4
RULES = {rule.name: rule for rule in (
    Rule(620, "NW.a", "5.1"),
    Rule(620, "NW.b", "5.1"),
    Rule(310, "NW.c", "5.1"),
    Rule(310, "NW.d", "5.1"),
    Rule(240, "NW.e", "5.1"),
    Rule(240, "NW.f", "5.1"),
    Rule(150, "Act.a", "5.5"),
    Rule(210, "Act.b", "5.5"),
    Rule(230, "Act.c", "5.5"),
    Rule(122000, "Act.d", "5.5"),
    Rule(130, "Gat.a", "5.8"),
    Rule(180, "Gat.b", "5.8"),
    Rule(180, "Gat.c", "5.8"),
    Rule(70, "Gat.d", "5.8"),
    Rule(90000, "Gat.e", "5.8"),
    Rule(310, "pSD.a", "5.10"),
    Rule(310, "pSD.b", "5.10"),
    Rule(180, "pSD.c", "5.10"),
    Rule(30, "pSD.c1", "5.10"),
    Rule(180, "pSD.d", "5.10"),
    Rule(300, "pSD.i", "5.10"),
    Rule(300, "pSD.j", "5.10"),
    Rule(160, "Cnt.a", "5.14"),
    Rule(180, "Cnt.b", "5.14"),
    Rule(70, "Cnt.c", "5.14"),
    Rule(70, "Cnt.d", "5.14"),
    Rule(140, "Cnt.e", "5.14"),
    Rule(110, "Cnt.f", "5.14"),
    Rule(160, "M1.a", "5.16"),
    Rule(180, "M1.b", "5.16"),
    Rule(50, "M1.c1", "5.16"),
    Rule(90000, "M1.d", "5.16"),
    Rule(200, "Mn.a", "5.17"),
    Rule(210, "Mn.b", "5.17"),
    Rule(50, "Mn.c1", "5.17"),
    Rule(144000, "Mn.d", "5.17"),
    Rule(240, "Mn.e", "5.17"),  # beside a line wider than 0.195 um over a parallel run above 1 um
    Rule(190, "V1.a", "5.19"),
    Rule(220, "V1.b", "5.19"),
    Rule(10, "V1.c", "5.19"),
    Rule(50, "V1.c1", "5.19"),
    Rule(190, "Vn.a", "5.20"),
    Rule(220, "Vn.b", "5.20"),
    Rule(5, "Vn.c", "5.20"),
    Rule(50, "Vn.c1", "5.20"),
)}


def rule(name):
    return RULES[name].value


# device limits of sg13_lv_nmos and sg13_lv_pmos, in nm
MIN_FINGER_WIDTH = 150
MIN_LENGTH = 130

# wire widths and pitches of the routing layers
WIDTH = {"Metal1": rule("M1.a"), "Metal2": rule("Mn.a"), "Metal3": rule("Mn.a"), "Metal4": rule("Mn.a"),
         "Metal5": rule("Mn.a")}
PITCH = {
    "Metal1": rule("M1.a") + rule("M1.b"),
    "Metal2": rule("Mn.a") + rule("Mn.b"),
    "Metal3": rule("Mn.a") + rule("Mn.b"),
    "Metal4": rule("Mn.a") + rule("Mn.b"),
    "Metal5": rule("Mn.a") + rule("Mn.b"),
}

# rows of a placement grid are one Metal2 pitch apart
ROW = PITCH["Metal2"]


def snap(value, step=GRID):
    return int(round(value / step)) * step


def snap_up(value, step=GRID):
    return int(np.ceil(value / step - 1e-9)) * step


def nm(um):
    return snap(um * 1000)


def placement_grid(pitch, name=None):
    vertical = OneDimGrid(name="x", scope=[0, pitch], elements=[0])
    horizontal = OneDimGrid(name="y", scope=[0, ROW], elements=[0])
    return PlacementGrid(name=name or f"placement_{pitch}", vgrid=vertical, hgrid=horizontal)


def _via_template(name):
    return NativeInstanceTemplate(libname=NAME, cellname=name.lower())


def routing_grid(vertical, horizontal, via):
    """Grid with wires of vertical on its x tracks and of horizontal on its y tracks."""
    xgrid = OneDimGrid(name=vertical, scope=[0, PITCH[vertical]], elements=[0])
    ygrid = OneDimGrid(name=horizontal, scope=[0, PITCH[horizontal]], elements=[0])
    return RoutingGrid(
        name=f"routing_{vertical}_{horizontal}",
        vgrid=xgrid,
        hgrid=ygrid,
        vwidth=CircularMapping([WIDTH[vertical]]),
        hwidth=CircularMapping([WIDTH[horizontal]]),
        vextension=CircularMapping([rule("Mn.c1") + WIDTH[vertical] // 2]),
        hextension=CircularMapping([rule("Mn.c1") + WIDTH[horizontal] // 2]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=[[_via_template(via)]], dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal",
    )


def routing_grids():
    return {
        "routing_12": routing_grid("Metal1", "Metal2", "Via1"),
        "routing_23": routing_grid("Metal3", "Metal2", "Via2"),
        "routing_34": routing_grid("Metal3", "Metal4", "Via3"),
    }
