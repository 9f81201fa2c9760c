import numbers
import shutil
import subprocess
import tomllib
from pathlib import Path

CONFIG = Path("signoff") / "bitwise_dac.toml"


class Project:
    """The configuration of the project whose root a session runs in."""

    def __init__(self, root=None):
        self.root = Path.cwd() if root is None else Path(root)
        self.config = self.root / CONFIG
        if not self.config.is_file():
            raise ValueError(f"{self.root} has no {CONFIG}: run from the project's root")
        self.tables = self.read(self.config)

    def read(self, path):
        text = tomllib.loads(path.read_text())
        tables = [text]
        if "include" in text:
            tables = self.read(self.root / text["include"]) + tables
        return tables

    def entries(self, key):
        return [entry for table in self.tables for entry in table.get(key, [])]

    def corners(self):
        """{corner: supply} of the specification."""
        return {corner["name"]: corner["vdd"] for corner in self.entries("corner")}

    def benches(self):
        """{bench: the cells that its rows measure}."""
        found = {bench["name"]: set() for bench in self.entries("bench")}
        for row in self.entries("spec"):
            bench = row["figure"].split(".")[0]
            if bench in found and "cell" in row:
                found[bench].add(row["cell"])
        return found

    def sampled_benches(self):
        """Benches with a row that takes mismatch samples."""
        benches = self.benches()
        sampled = (row["figure"].split(".")[0] for row in self.entries("spec") if "samples" in row)
        return list(dict.fromkeys(bench for bench in sampled if bench in benches))

    def check_corner(self, corner):
        if corner not in self.corners():
            raise ValueError(f"unknown corner {corner!r}: corners are {', '.join(self.corners())}")
        return corner

    def check_bench(self, bench, cell=None):
        benches = self.benches()
        if bench not in benches:
            raise ValueError(f"unknown bench {bench!r}: benches are {', '.join(benches)}")
        if cell is not None and cell not in benches[bench]:
            measured = ", ".join(sorted(benches[bench])) or "no cell"
            raise ValueError(f"bench {bench} measures {measured}, not {cell}")
        return bench

    def check_supply(self, vdd):
        supplies = self.corners().values()
        low, high = min(supplies), max(supplies)
        if not isinstance(vdd, numbers.Real) or isinstance(vdd, bool) or not low <= vdd <= high:
            raise ValueError(f"vdd = {vdd!r} is outside the corners' {low:g} V to {high:g} V")
        return float(vdd)


def check_runs(runs):
    if not isinstance(runs, numbers.Integral) or isinstance(runs, bool) or runs < 1:
        raise ValueError(f"runs = {runs!r}: give a whole number of samples of at least 1")
    return int(runs)


def views(cell, project):
    """The cell's layout and netlist as gds() wrote them; both must be there."""
    gds = project.root / "build" / "gds" / f"{cell.name}.gds"
    spice = project.root / "build" / "netlists" / f"{cell.name}.spice"
    missing = [str(path.relative_to(project.root)) for path in (gds, spice) if not path.is_file()]
    if missing:
        raise ValueError(f"{cell.name} has no {' or '.join(missing)}: write its views with gds() first")
    return gds, spice


def cell_config(cell, project):
    """A configuration of the specification with this cell alone, for its partial runs."""
    path = project.root / "build" / "signoff" / f"{cell.name}.cell.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    limits = project.tables[-1].get("include")
    if limits is None:
        raise ValueError(f"{CONFIG} includes no limits file")
    path.write_text("\n".join([
        f'include = "{limits}"', f'name = "{cell.name}"', "", "[library]", f'cells = ["{cell.name}"]',
        'layout = "build/gds/{cell}.gds"', 'schematic = "build/netlists/{cell}.spice"', 'parasitics = "rc"', ""]))
    return path.relative_to(project.root)


def call(arguments, project):
    """Run signoff in the project's root, its output passed through; its exit status."""
    if shutil.which("signoff") is None:
        raise ValueError("signoff is not on PATH")
    return subprocess.run(["signoff", *map(str, arguments)], cwd=project.root).returncode


def lvs(cell, root=None):
    project = Project(root)
    views(cell, project)
    config = cell_config(cell, project)
    return call(["run", config, "--only", "lvs", "--out", f"build/signoff/{cell.name}.lvs"], project)


def pex(cell, root=None):
    project = Project(root)
    views(cell, project)
    config = cell_config(cell, project)
    return call(["extract", config, cell.name, "--out", f"build/signoff/{cell.name}.pex"], project)


def bench(cell, name, corner="tt", root=None):
    project = Project(root)
    project.check_bench(name, cell.name)
    project.check_corner(corner)
    views(cell, project)
    return call(["sim", CONFIG, name, "--corner", corner, "--out", f"build/signoff/{cell.name}.{name}.{corner}"],
                project)


def mc(cell, runs=40, vdd=1.08, name="linearity", root=None):
    project = Project(root)
    runs = check_runs(runs)
    vdd = project.check_supply(vdd)
    project.check_bench(name, cell.name)
    if name not in project.sampled_benches():
        raise ValueError(f"bench {name} has no row with mismatch samples")
    views(cell, project)
    return call(["sim", CONFIG, name, "--samples", runs, "--at", f"vdd={vdd:g}",
                 "--out", f"build/signoff/{cell.name}.{name}.mc"], project)
