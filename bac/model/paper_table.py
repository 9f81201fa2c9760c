"""Table I of the bitwise ELD paper (Section IV-B) from the paper's text, as CSV.

Usage: python -m bac.model.paper_table REFERENCE [OUT]
"""
import re
import sys
from pathlib import Path

ROWS = (
    ("free", "ELD-free"),
    ("direct", "Direct Path (e.g. SAR CDAC)"),
    ("differentiator", "Digital Differentiator"),
    ("feed-in", "Capacitive Feed-In"),
    ("all", "Bitwise ELD cf. III-A"),
    ("inner", "Bitwise ELD cf. III-B"),
)
ORDERS = (2, 3, 4)
NUMBER = r"[-\u2212]?\d+(?:\.\d+)?"


def extract(text):
    """[(kind, label, order, dBFS)] of Table I, or a ValueError that names what is missing."""
    begin = text.find("TABLE I:")
    if begin < 0:
        raise ValueError("no TABLE I in the text")
    table = text[begin:]
    heads = re.findall(r"(\d)(?:nd|rd|th) order\s*\(dBFS\)", table[:600])
    if tuple(int(head) for head in heads) != ORDERS:
        raise ValueError(f"Table I names orders {heads}, not {', '.join(map(str, ORDERS))}")
    found = []
    for kind, label in ROWS:
        match = re.search(rf"^{re.escape(label)}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", table, re.M)
        if match is None:
            raise ValueError(f"Table I has no row '{label}' with three numbers")
        for order, value in zip(ORDERS, match.groups()):
            found.append((kind, label, order, float(value.replace("\u2212", "-"))))
    return found


def write(rows, out):
    lines = ["# made by bac/model/paper_table.py from the bitwise ELD paper, Section IV-B, Table I",
             "kind,label,order,dbfs"]
    lines += [f"{kind},{label},{order},{value:g}" for kind, label, order, value in rows]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    out = argv[1] if len(argv) == 2 else Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "paper_table_one.csv"
    try:
        write(extract(Path(argv[0]).read_text(encoding="utf-8")), out)
    except (OSError, ValueError) as error:
        print(f"paper_table: {error}", file=sys.stderr)
        return 2
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
