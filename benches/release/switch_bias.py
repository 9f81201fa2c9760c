#!/usr/bin/env python3
"""Common source of one release_unit against the high level of its switch gate, at ss.

    .venv/bin/python benches/release/switch_bias.py [--out build/release/switch_bias]

with PDK_ROOT set to the folder of the process kits.

The library's release_unit and mirror netlists are simulated at operating points with 20 uA into
IREF, OUTP at 0.57 V and OUTN at 0.60 V, the switch gates forced to the level under test and to 0 V,
so that the unit steers into OUTP. For each level the common source, the source's drain and the
current into OUTP are printed; the on switch leaves triode once the common source lies below its
gate less a threshold, and the level of the low-swing candidates of Release path, attempt 3,
comes from this run.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LEVELS = (1.08, 1.0, 0.95, 0.9, 0.85, 0.8)
VDD = 1.08  # ss
PRINTED = re.compile(r"^(v\(xu\.cs\)|v\(xu\.sd\)|i\(vp\)) = (\S+)$", re.M)


class BiasError(Exception):
    pass


def forced(unit):
    """release_unit's netlist as release_unit_forced, its switch gates on sources at vg and 0 V."""
    for old in ("XSWP OUTP GP cs", "XSWN OUTN GN cs", ".subckt release_unit ", ".ends release_unit"):
        if unit.count(old) != 1:
            raise BiasError(f"the release_unit netlist does not hold '{old.strip()}' once")
    text = unit.replace("XSWP OUTP GP cs", "XSWP OUTP GPF cs").replace("XSWN OUTN GN cs", "XSWN OUTN GNF cs")
    text = text.replace(".subckt release_unit ", ".subckt release_unit_forced ")
    return text.replace(".ends release_unit", "vgp GPF 0 {vg}\nvgn GNF 0 0\n.ends release_unit_forced")


def deck():
    return "\n".join([
        "switch bias against the gate level, ss, written by benches/release/switch_bias.py",
        ".lib cornerMOSlv.lib mos_ss", ".temp 85", ".include unit.spice", ".include mirror.spice",
        f".param vg={VDD}", f"vdd VDD 0 {VDD}", "vss VSS 0 0", "iref VDD IREF 20u", "xmir IREF VBN VCAS VDD VSS mirror",
        "vp OUTP 0 0.57", "vn OUTN 0 0.60", "vdb DB 0 0", "vph PH 0 0", f"vphb PHB 0 {VDD}",
        "xu DB PH PHB OUTP OUTN VBN VCAS VDD VSS release_unit_forced",
        ".control", "set num_threads=1",
        f"foreach g {' '.join(str(level) for level in LEVELS)}",
        "alterparam vg = $g", "reset", "op", "echo level $g", "print v(xu.cs) v(xu.sd) i(vp)", "end", ".endc", ".end", ""])


def parse(text):
    """[(level, cs, sd, unit current)] from the ngspice output; every level must be there."""
    blocks = re.split(r"^level ", text, flags=re.M)[1:]
    found = []
    for block in blocks:
        level = float(block.split()[0])
        values = dict(PRINTED.findall(block))
        if len(values) != 3:
            raise BiasError(f"level {level}: the run printed {sorted(values)}, not cs, sd and the current")
        found.append((level, float(values["v(xu.cs)"]), float(values["v(xu.sd)"]), -float(values["i(vp)"])))
    if [item[0] for item in found] != list(LEVELS):
        raise BiasError(f"the run gave the levels {[item[0] for item in found]}, not {list(LEVELS)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "release" / "switch_bias")
    args = parser.parse_args(argv)
    kit = os.environ.get("PDK_ROOT")
    try:
        if not kit:
            raise BiasError("PDK_ROOT is not set")
        sys.path.insert(0, str(ROOT))
        import bac

        lib = bac.open("sg13g2")
        args.out.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", args.out / ".spiceinit")
        (args.out / "unit.spice").write_text(forced(lib.cells()["release_unit"].netlist()))
        (args.out / "mirror.spice").write_text(lib.mirror().netlist())
        (args.out / "deck.sp").write_text(deck())
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=args.out, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
        (args.out / "deck.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BiasError(f"ngspice exited with {done.returncode}, see {args.out / 'deck.log'}")
        for level, cs, sd, current in parse(done.stdout):
            print(f"gate {level:.2f} V: cs = {cs:.3f} V, {0.57 - cs:.3f} V under the drain, sd = {sd:.3f} V, "
                  f"unit = {current * 1e6:.2f} uA")
    except BiasError as error:
        print(f"switch_bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
