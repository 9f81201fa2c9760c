#!/usr/bin/env python3
"""Draw release_pair, release_unit and release_array with other stage sizes, for a trial of Release path.

    .venv/bin/python benches/release/variant.py OUT clock_n=3 data_n=1.5 ... finger=6

writes OUT/gds and OUT/netlists for the three cells, and OUT/stage_NAME.toml, NAME being OUT's last
part, a signoff configuration that includes the specification and lists them, for

    signoff run OUT/stage_NAME.toml --only drc,lvs,pex

which leaves its extraction in build/signoff/stage_NAME/netlists, where study.py reads release_array
with --array. Each KEY=VALUE sets one width of ReleaseSizes in um, or the longest finger; the others
keep the library's. Nothing is written unless every cell is drawn.
"""

import dataclasses
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

import bac  # noqa: E402
from bac.primitives import SIZES  # noqa: E402
from bac.primitives.release_array import ReleaseArray  # noqa: E402
from bac.primitives.release_pair import RELEASE_SIZES, SCALED, ReleasePair  # noqa: E402
from bac.primitives.release_unit import ReleaseUnit  # noqa: E402

KEYS = SCALED + ("finger",)
CELLS = ("release_pair", "release_unit", "release_array")
CONFIG = """include = "signoff/bitwise_dac.limits.toml"

[library]
cells = ["release_pair", "release_unit", "release_array"]
layout = "{out}/gds/{{cell}}.gds"
schematic = "{out}/netlists/{{cell}}.spice"
parasitics = "rc"

[spice]
include = ["benches/clock.sp"]
"""


class VariantError(Exception):
    pass


def sizes(settings):
    """RELEASE_SIZES with each 'key=value' of settings set, in um."""
    found = {}
    for setting in settings:
        key, sep, text = setting.partition("=")
        if not sep or key not in KEYS:
            raise VariantError(f"'{setting}' is not KEY=VALUE with KEY one of {', '.join(KEYS)}")
        if key in found:
            raise VariantError(f"{key} is set twice")
        try:
            found[key] = float(text)
        except ValueError:
            raise VariantError(f"{key} = '{text}' is not a number of um")
    return dataclasses.replace(RELEASE_SIZES, **found)


def cells(release):
    mirror = bac.open("sg13g2").mirror()
    units = {bit: ReleaseUnit(SIZES, release=release, name=f"release_unit_{bit}") for bit in reversed(range(4))}
    return [ReleasePair(release), ReleaseUnit(SIZES, release=release), ReleaseArray(units, mirror)]


def write(out, settings):
    """Draw the three cells into out, or raise and leave out as it was."""
    out = Path(out)
    if out.is_absolute() or ".." in out.parts:
        raise VariantError(f"{out} must be a folder under the project's root, as signoff reads it from there")
    if (ROOT / out).resolve() in ((ROOT).resolve(), (ROOT / "build").resolve()):
        raise VariantError(f"{out} holds the project's own gds and netlists: name a folder of the trial")
    release = sizes(settings)
    with tempfile.TemporaryDirectory() as scratch:
        try:
            for cell in cells(release):
                cell.gds(scratch)
        except ValueError as error:
            raise VariantError(f"{error}")
        (ROOT / out).mkdir(parents=True, exist_ok=True)
        for folder in ("gds", "netlists"):
            shutil.copytree(Path(scratch) / folder, ROOT / out / folder, dirs_exist_ok=True)
    (ROOT / out / f"stage_{out.name}.toml").write_text(CONFIG.format(out=out.as_posix()))
    return release


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        release = write(argv[1], argv[2:])
    except VariantError as error:
        print(f"variant: {error}", file=sys.stderr)
        return 1
    print(release)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
