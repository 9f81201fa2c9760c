from dataclasses import dataclass
from pathlib import Path

from . import gdsio, signoff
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

    # signoff calls, from the project's root; each returns signoff's exit status

    def lvs(self, root=None):
        """LVS of the views that gds() wrote, into build/signoff/NAME.lvs."""
        return signoff.lvs(self, root)

    def pex(self, root=None):
        """Extraction of the views that gds() wrote, into build/extracted/NAME.spice."""
        return signoff.pex(self, root)

    def bench(self, name, corner="tt", root=None):
        """One bench of the configuration at one corner, into build/signoff/NAME.BENCH.CORNER."""
        return signoff.bench(self, name, corner, root)

    def mc(self, runs=40, vdd=1.08, bench="linearity", root=None):
        """A bench's mismatch samples at one supply, into build/signoff/NAME.BENCH.mc."""
        return signoff.mc(self, runs, vdd, bench, root)
