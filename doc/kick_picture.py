#!/usr/bin/env python3
"""Generates doc/array_kick.png from the array_kick runs of a sign-off run, and prints the datasheet's kick table.

    python doc/kick_picture.py build/signoff/bitwise_dac "CI run of commit abc1234" doc/array_kick.png
"""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


def bench():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("array_kick", ROOT / "benches" / "array_kick.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def traces(kick, text):
    """{code: (times in ns from the code's first release, deviations in uA from its held level)}."""
    points = kick.waveform(text)
    found = {}
    for code, _, release in kick.segments():
        level = kick.held(points, release)
        end = release + len(kick.GROUPS) * (kick.PULSE + kick.GAP)
        window = kick.between(points, release - kick.EDGE_BEFORE, end)
        found[code] = ([(at - release) * 1e9 for at, _ in window], [value - level for _, value in window])
    return found


def table(kick, run):
    """The datasheet's table: for each edge and corner the largest kick over the codes, its code, the longest
    tail and the range of the net charge."""
    rows = {}
    for corner in CORNERS:
        points = kick.waveform((Path(run) / "spec" / "array_kick" / corner / "kick.txt").read_text())
        for code, group, sense, _, peak, tail, bound, charge in kick.edge_kicks(points)[0]:
            rows.setdefault((group, sense), {}).setdefault(corner, []).append((peak, code, tail, bound, charge))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Edge"]
    lines += [f"     - {corner}: kick (code), tail, charge" for corner in CORNERS]
    for (group, sense), cells in rows.items():
        lines.append(f"   * - PH{group} {'rising' if sense == 'rise' else 'falling'}")
        for corner in CORNERS:
            found = cells[corner]
            peak, code = max((item[0], item[1]) for item in found)
            tail = max(found, key=lambda item: item[2])
            charges = [item[4] for item in found]
            more = " or more" if tail[3] else ""
            lines.append(f"     - {peak:.2f} uA ({code}), {tail[2] * 1e12:.0f} ps{more}, "
                         f"{min(charges):+.2f} to {max(charges):+.2f} fC")
    return "\n".join(lines)


def draw(kick, run, title, png):
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(10, 8), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        path = Path(run) / "spec" / "array_kick" / corner / "kick.txt"
        if not path.is_file():
            raise FileNotFoundError(f"no array_kick waveform at {path}")
        for code, (times, values) in traces(kick, path.read_text()).items():
            axis.plot(times, values, linewidth=0.8, label=f"code {code}")
        axis.axhspan(-kick.BAND, kick.BAND, color="0.85", zorder=0)
        for index, group in enumerate(kick.GROUPS):
            rise = index * (kick.PULSE + kick.GAP) * 1e9
            for at, sense in ((rise, "rise"), (rise + kick.PULSE * 1e9, "fall")):
                axis.axvline(at, color="0.5", linewidth=0.5, linestyle=":")
                axis.text(at, 1.0, f" PH{group} {sense}", transform=axis.get_xaxis_transform(), fontsize=7,
                          va="bottom")
        axis.set_ylabel(f"{corner}: change (uA)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, ncol=6, loc="lower right")
    axes[-1].set_xlabel("time from the code's first release (ns)")
    figure.suptitle(f"release_array output kick with the bits held, band 0.4 uA shaded ({title})", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="PNG of the array_kick waveforms of a sign-off run")
    parser.add_argument("run", help="folder of the sign-off run, such as build/signoff/bitwise_dac")
    parser.add_argument("title", help="the run's name, printed on the picture")
    parser.add_argument("png")
    args = parser.parse_args()
    kick = bench()
    try:
        draw(kick, args.run, args.title, args.png)
        print(table(kick, args.run))
    except (OSError, ValueError, kick.Unreadable) as error:
        sys.exit(f"kick_picture: {error}")


if __name__ == "__main__":
    main()
