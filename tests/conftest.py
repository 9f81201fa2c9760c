import contextlib
import importlib.util
import io
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases'
FIGURE = re.compile(r'^(\w+) = (\S+)$', re.M)


class DeckFailed(RuntimeError):
    pass


def load_script(path):
    """A script of the project, such as a bench's post, imported as a module."""
    path = ROOT / path
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    # a bench script imports its sibling modules, as it does when run from its folder
    sys.path.insert(0, str(path.parent))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(path.parent))
    return module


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


CONFIG = ROOT / 'signoff' / 'bitwise_dac.toml'
MODELS = 'ihp-sg13g2/libs.tech/ngspice'
CLOCK = 'benches/clock.sp'


def kit_header(vdd, clock=None):
    """What signoff puts ahead of a deck at tt: the kit's models, the supply and the configuration's includes.

    clock, if given, is included in place of benches/clock.sp."""
    kit = os.environ.get('PDK_ROOT')
    if not kit or not (Path(kit) / MODELS).is_dir():
        raise DeckFailed(f'PDK_ROOT does not hold {MODELS}')
    models = Path(kit) / MODELS
    includes = tomllib.loads(CONFIG.read_text()).get('spice', {}).get('include', [])
    if clock and CLOCK not in includes:
        raise DeckFailed(f'{CONFIG.name} does not include {CLOCK}')
    lines = [f'.lib {models}/models/cornerMOSlv.lib mos_tt', '.temp 27', f'.param vdd={vdd}']
    lines += [f'.include {clock if clock and path == CLOCK else ROOT / path}' for path in includes]
    init = ['set num_threads=1', 'set ng_nomodcheck'] + [f'osdi {models}/osdi/{name}.osdi' for name in ('psp103', 'psp103_nqs')]
    return lines, '\n'.join(init) + '\n'


def unloaded_clock(folder):
    """A copy of benches/clock.sp in folder whose phase drivers carry no dummy load."""
    lines = (ROOT / CLOCK).read_text().splitlines(keepends=True)
    zeroed = 0
    for index, line in enumerate(lines):
        if line.startswith('.param'):
            lines[index], count = re.subn(r'\b(dummy\w*)=\S+', r'\1=0', line)
            zeroed += count
    if not zeroed:
        raise DeckFailed(f'{CLOCK} sets no dummy load')
    path = folder / 'clock.sp'
    path.write_text(''.join(lines))
    return path


def run_transient(deck, cells, folder, bench, vdd=1.2, dummies=True):
    """Run a transient bench deck on stand-in cells with the kit's drivers, then its post script.

    With dummies false the phase drivers carry no dummy load, for hand calculations on unloaded drivers."""
    if shutil.which('ngspice') is None:
        raise DeckFailed('ngspice is not on PATH')
    folder.mkdir(parents=True, exist_ok=True)
    header, init = kit_header(vdd, None if dummies else unloaded_clock(folder))
    title, body = Path(deck).read_text().split('\n', 1)
    (folder / '.spiceinit').write_text(init)
    (folder / 'deck.sp').write_text('\n'.join([title, *header, f'.include {Path(cells).resolve()}', body]))
    done = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / 'deck.log').write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r'^error', done.stdout + done.stderr, re.I | re.M):
        raise DeckFailed(f'{deck} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}')
    post = subprocess.run([sys.executable, str(ROOT / 'benches' / 'transient.py'), bench], cwd=ROOT,
                          env={**os.environ, 'SIGNOFF_DIR': str(folder)}, capture_output=True, text=True, timeout=60)
    if post.returncode != 0:
        raise DeckFailed(f'transient.py {bench} failed: {post.stderr}')
    figures = {}
    for name, value in FIGURE.findall(post.stdout):
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.fixture(scope="module")
def ntf():
    """NTF of the paper's modulator: order 2, OSR 16, |H_inf| 3.5."""
    from bac.model.ntf import synthesize_ntf
    return synthesize_ntf(2, 16, 3.5)


@pytest.fixture(scope="module")
def coefficients(ntf):
    from bac.model import cifb
    return cifb.cifb_coefficients(ntf)


def command_environment(monkeypatch, folder, netlist, vdd=1.2, header=None):
    """What signoff sets for a command bench, with the kit's header and .spiceinit, or header, written into folder."""
    if header is None:
        lines, init = kit_header(vdd)
        header = "\n".join(lines) + "\n"
        (folder / ".spiceinit").write_text(init)
    (folder / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))


def run_command(script, folder, netlist):
    """A command bench's main() as signoff runs it, with the kit's header: exit code, figures and error text."""
    output, errors = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as monkeypatch, contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        command_environment(monkeypatch, folder, netlist)
        code = script.main()
    figures = {name: float(value) for name, value in FIGURE.findall(output.getvalue())}
    return code, figures, errors.getvalue()
