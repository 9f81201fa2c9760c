import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases'
FIGURE = re.compile(r'^(\w+) = (\S+)$', re.M)


class DeckFailed(RuntimeError):
    pass


def run_deck(deck, cells, folder, vdd=1.2):
    """Run a bench deck on stand-in cells, as signoff would with its header after the title."""
    if shutil.which('ngspice') is None:
        raise DeckFailed('ngspice is not on PATH')
    title, body = Path(deck).read_text().split('\n', 1)
    text = '\n'.join([title, f'.param vdd={vdd}', f'.include {Path(cells).resolve()}', body])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / 'deck.sp').write_text(text)
    done = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / 'deck.log').write_text(done.stdout + done.stderr)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or 'error' in (done.stdout + done.stderr).lower() or not figures:
        raise DeckFailed(f'{deck} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}')
    return figures


@pytest.fixture
def deck_runner(tmp_path):
    return lambda deck, cells, **options: run_deck(ROOT / deck, CASES / cells, tmp_path / Path(cells).stem, **options)
