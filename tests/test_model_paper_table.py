from pathlib import Path

import pytest

from bac.model import paper_table

FIXTURES = Path(__file__).parent / "fixtures"
EXCERPT = FIXTURES / "paper_table_one.txt"
FIXTURE = FIXTURES / "paper_table_one.csv"


def test_excerpt_gives_the_committed_fixture(tmp_path):
    out = tmp_path / "table.csv"
    assert paper_table.main([str(EXCERPT), str(out)]) == 0
    assert out.read_text() == FIXTURE.read_text()


def test_fixture_names_the_script_that_made_it():
    assert FIXTURE.read_text().startswith("# made by bac/model/paper_table.py")


def test_minus_signs_and_whole_numbers_are_read():
    rows = paper_table.extract((EXCERPT).read_text())
    assert ("direct", "Direct Path (e.g. SAR CDAC)", 4, -13.0) in rows
    assert ("free", "ELD-free", 2, -1.55) in rows
    assert len(rows) == 18


@pytest.mark.parametrize("old, new, text", [
    ("TABLE I:", "TABLE 1:", "no TABLE I"),
    ("Capacitive Feed-In \u22125 \u22127.45 \u22128.45", "Capacitive Feed-In \u22125 \u22127.45", "Capacitive Feed-In"),
    ("\u22126.1 \u22129.7", "\u22126.1 x9.7", "Digital Differentiator"),
    ("4th order", "5th order", "names orders"),
])
def test_garbled_excerpt_fails(old, new, text):
    excerpt = (EXCERPT).read_text()
    assert old in excerpt
    with pytest.raises(ValueError, match=text):
        paper_table.extract(excerpt.replace(old, new))


def test_missing_reference_fails(tmp_path, capsys):
    assert paper_table.main([str(tmp_path / "none.txt"), str(tmp_path / "out.csv")]) == 2
    assert not (tmp_path / "out.csv").exists()
    assert paper_table.main([]) == 2
