import importlib.util

import pytest

from conftest import CASES, ROOT


def load_runner():
    spec = importlib.util.spec_from_file_location('sizing_run', ROOT / 'benches/sizing/run.py')
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_garbled_deck_fails(tmp_path):
    runner = load_runner()
    with pytest.raises(RuntimeError):
        runner.simulate(tmp_path, 'garbled.sp', (CASES / 'garbled_bench.sp').read_text())


def test_deck_without_figures_fails(tmp_path):
    runner = load_runner()
    with pytest.raises(RuntimeError):
        runner.simulate(tmp_path, 'quiet.sp', 'quiet deck\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n')


def test_header_follows_the_title_line():
    runner = load_runner()
    text = runner.wrap(ROOT / 'benches/unit_mismatch.sp', 'mos_ss_mismatch', 1.08, 85, seed=7)
    lines = text.split('\n')
    assert lines[0].startswith('unit cell current')
    assert lines[1:6] == ['.lib cornerMOSlv.lib mos_ss_mismatch', '.temp 85', '.param vdd=1.08',
                          '.option seed=7', '.include cells.sp']
