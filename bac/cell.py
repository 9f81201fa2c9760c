from dataclasses import dataclass
from pathlib import Path

from . import gdsio
from .templates import KINDS


@dataclass
class Device:
    """One kit transistor of a netlist: nets in the order d, g, s, b, sizes in um."""

    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    def line(self):
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {KINDS[self.kind]} "
                f"w={self.w:.6g}u l={self.l:.6g}u ng={self.ng} m={self.m}")


def subcircuit(name, ports, devices):
    lines = [f"* {name}", f".subckt {name} {' '.join(ports)}"]
    lines += [device.line() for device in devices]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


class Cell:
    """A cell with two views drawn by separate code: layout() and netlist()."""

    name = "cell"
    ports = ()

    def layout(self):
        """klayout.db.Layout whose only top cell is this cell."""
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def netlist(self):
        return subcircuit(self.name, self.ports, self.devices())

    def gds(self, out_dir="build"):
        """Write out_dir/gds/NAME.gds and out_dir/netlists/NAME.spice, and return both paths."""
        layout = self.layout()
        text = self.netlist()
        out = Path(out_dir)
        gds = gdsio.write_gds(layout, out / "gds" / f"{self.name}.gds")
        spice = gdsio.write_text(out / "netlists" / f"{self.name}.spice", text)
        return gds, spice
