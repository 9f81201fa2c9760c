#!/usr/bin/env python3
"""Generates doc/attempt4.png and doc/attempt5.png from the runs of benches/release/block_study.py: every step's error from the
phase pins, for each candidate, corner and case, beside the window that one lead would leave it.

    python doc/attempt4_picture.py doc/attempt4.png drawn=build/release/attempt4_drawn/drawn \\
        low_swing=build/release/attempt4_fixed/low_swing ...
"""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WINDOW = 40  # ps either way of the lead, the timing rows' limit


def study():
    sys.path.insert(0, str(ROOT / "benches" / "release"))
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("block_study", ROOT / "benches" / "release" / "block_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def errors(module, folder):
    """{(case, corner): [pin errors in ps]} of the timing cases of one candidate's runs."""
    found = {}
    for case, (_, _, report) in module.CASES.items():
        if report not in ("timing", "range"):
            continue
        for corner in module.CORNERS:
            run = Path(folder) / case / corner
            figures = module.figures(run, case)
            found[(case, corner)] = [value for group in module.GROUPS for value in figures.get(f"{group}_error_ps", [])]
            if not found[(case, corner)]:
                raise module.transient.Unreadable(f"{run}: no step")
    return found


def draw(candidates, path):
    """One panel a candidate: its steps' errors at each corner and case, and the window of its best lead."""
    figure, axes = plt.subplots(len(candidates), 1, figsize=(8, 2.2 * len(candidates)), sharex=True, squeeze=False)
    for axis, (name, found) in zip(axes[:, 0], candidates.items()):
        keys = list(found)
        values = [value for key in keys for value in found[key]]
        middle = (min(values) + max(values)) / 2
        axis.axhspan(middle - WINDOW, middle + WINDOW, color="0.9")
        axis.axhline(0, color="0.5", linewidth=0.8)
        for index, key in enumerate(keys):
            axis.plot([index] * len(found[key]), found[key], "o", markersize=3, color="C0" if key[1] == "tt"
                      else "C3" if key[1] == "ss" else "C2")
        axis.set_ylabel("ps")
        axis.set_title(f"{name}: spread {max(values) - min(values):.1f} ps, grey: the lead {middle:+.1f} ps "
                       f"from today's, 40 ps either way", fontsize=9)
        axis.set_xticks(range(len(keys)))
        axis.set_xticklabels([f"{case}\n{corner}" for case, corner in keys], fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the picture of attempt 4 of Release path")
    parser.add_argument("out")
    parser.add_argument("candidates", nargs="+", help="NAME=FOLDER of one candidate's runs")
    args = parser.parse_args(argv)
    module = study()
    candidates = {}
    try:
        for word in args.candidates:
            name, _, folder = word.partition("=")
            if not name or not folder:
                raise module.transient.Unreadable(f"'{word}' is not NAME=FOLDER")
            candidates[name] = errors(module, folder)
    except (OSError, module.transient.Unreadable) as error:
        print(f"attempt4_picture: {error}", file=sys.stderr)
        return 1
    draw(candidates, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
