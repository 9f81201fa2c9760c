#!/usr/bin/env python3
"""Run the release-path benches at tt, ss and ff on the library's netlists and print their figures."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

CORNERS = {
    'tt': ('mos_tt', 1.2, 27),
    'ss': ('mos_ss', 1.08, 85),
    'ff': ('mos_ff', 1.32, -40),
}
TS = 2.5e-9
TARGET = {3: 0.25 * TS, 2: 0.5 * TS, 1: 0.75 * TS, 0: 0.75 * TS}
PHASE = {3: 'PH1', 2: 'PH2', 1: 'PH3', 0: 'PH3'}

# steps of release.sp: (frame, group, bits that toggle, direction)
STEPS = [(1, 'msb', (3,), 'rise'), (1, 'bit2', (2,), 'rise'), (1, 'lsb', (1, 0), 'rise'),
         (2, 'msb', (3,), 'fall'), (2, 'bit2', (2,), 'fall'), (2, 'lsb', (1, 0), 'fall'),
         (3, 'bit1', (1,), 'rise'), (4, 'bit1', (1,), 'fall'), (5, 'bit0', (0,), 'rise'), (6, 'bit0', (0,), 'fall')]


# setup.sp: bit 3 toggles in every frame, first late before PH1 rises (set-up), then after PH1 falls (hold)
SETUP_PS = [300, 60, 40, 30, 20, 10, 0, -10]
HOLD_PS = [-40, -20, 0, 20, 40, 80]
T1 = 0.25 * TS - 60e-12
WIDTH = 500e-12
EDGE = 30e-12


def bit_breakpoints(vdd):
    """The PWL of vd3 in setup.sp: frame k sets bit 3 to k % 2."""
    times = [T1 + k * TS - s * 1e-12 for k, s in enumerate(SETUP_PS, start=1)]
    first = len(SETUP_PS) + 1
    times += [T1 + (k - 1) * TS + WIDTH + h * 1e-12 for k, h in enumerate(HOLD_PS, start=first)]
    points = ['0 0']
    for k, t in enumerate(times, start=1):
        old, new = (k - 1) % 2 * vdd, k % 2 * vdd
        points += [f'{t - EDGE / 2:.4e} {old}', f'{t + EDGE / 2:.4e} {new}']
    return 'vd3 d3_in 0 pwl(' + ' '.join(points) + ')'


def spiceinit():
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        sys.exit('PDK_ROOT is not set')
    return Path(pdk_root) / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / '.spiceinit'


def cells():
    sys.path.insert(0, str(ROOT))
    import bac
    from bac.primitives.retiming_latch import LOADS, RetimingLatch

    lib = bac.open('sg13g2')
    return lib.unit_source().netlist() + lib.mirror().netlist() + ''.join(
        RetimingLatch(pairs).netlist() for pairs in LOADS)


def wrap(deck, corner, params):
    lib, vdd, temp = CORNERS[corner]
    title, body = deck.read_text().split('\n', 1)
    header = [title, f'.lib cornerMOSlv.lib {lib}', f'.temp {temp}', f'.param vdd={vdd}', '.include cells.sp']
    for key, value in params.items():
        body = body.replace(f'.param {key}=', f'.param {key}={value} unused_{key}=', 1)
    return '\n'.join(header) + '\n' + body


def simulate(folder, deck, text, netlist, init):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / '.spiceinit')
    (folder / 'cells.sp').write_text(netlist)
    (folder / deck.name).write_text(text)
    env = dict(os.environ, PDK='ihp-sg13g2')
    done = subprocess.run(['ngspice', '-b', deck.name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / (deck.stem + '.log')).write_text(done.stdout + done.stderr)
    data = folder / (deck.stem + '.dat')
    if done.returncode != 0 or not data.is_file():
        raise RuntimeError(f'{folder / deck.name} failed, see its .log')
    return read(data)


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
    values = np.loadtxt(path, skiprows=1)
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def crossing(t, y, level, after, rising=None):
    """First time after `after` at which y crosses level, linearly interpolated."""
    start = np.searchsorted(t, after)
    above = y[start:] > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    for index in change:
        if rising is None or above[index + 1] == rising:
            i = start + index
            return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    return float('nan')


def release_figures(w, vdd):
    t = w['time']
    figures = {}
    for frame, group, bits, direction in STEPS:
        phase = w[PHASE[bits[0]].lower()]
        ph = crossing(t, phase, vdd / 2, frame * TS, rising=True)
        clk = crossing(t, w['clk'], vdd / 2, frame * TS - 100e-12, rising=True)
        before = np.interp(ph - 20e-12, t, w['idiff'])
        after = np.interp(ph + 550e-12, t, w['idiff'])
        out = crossing(t, w['idiff'], (before + after) / 2, ph)
        figures[f'{group}.delay_{direction}_ps'] = (out - ph) * 1e12
        figures[f'{group}.error_{direction}_ps'] = (out - clk - TARGET[bits[0]]) * 1e12
        figures[f'{group}.step_ua'] = abs(after - before) * 1e6
        for bit in bits if len(bits) == 1 or group == 'lsb' else ():
            if group == 'lsb':
                continue
            gp, gn = w[f'gp{bit}'], w[f'gn{bit}']
            up, down = (gp, gn) if direction == 'rise' else (gn, gp)
            cross = crossing(t, gp - gn, 0, ph)
            figures[f'{group}.cross_{direction}_v'] = np.interp(cross, t, gp)
            figures[f'{group}.edge_up_{direction}_ps'] = (crossing(t, up, 0.9 * vdd, ph) - crossing(t, up, 0.1 * vdd, ph)) * 1e12
            figures[f'{group}.edge_down_{direction}_ps'] = (crossing(t, down, 0.1 * vdd, ph) - crossing(t, down, 0.9 * vdd, ph)) * 1e12
            if bit == 3:
                window = (t > ph) & (t < ph + 600e-12)
                figures[f'{group}.cs_min_{direction}_v'] = w['xu3_1.cs'][window].min()
    return figures


def setup_figures(w, vdd):
    t = w['time']
    figures = {}
    rises = [crossing(t, w['ph1'], vdd / 2, k * TS, rising=True) for k in range(len(SETUP_PS) + len(HOLD_PS) + 1)]
    falls = [crossing(t, w['ph1'], vdd / 2, r, rising=False) for r in rises]
    delays = []
    for k, _ in enumerate(SETUP_PS, start=1):
        data = crossing(t, w['d3'], vdd / 2, rises[k] - 400e-12)
        before = np.interp(min(rises[k], data) - 20e-12, t, w['idiff'])
        after = np.interp(rises[k] + 550e-12, t, w['idiff'])
        out = crossing(t, w['idiff'], (before + after) / 2, min(rises[k], data))
        delays.append(((rises[k] - data) * 1e12, (out - rises[k]) * 1e12))
    reference = delays[0][1]
    for offset, delay in delays:
        figures[f'setup_{offset:.0f}ps.delay_ps'] = delay
    figures['setup_ps'] = min(offset for offset, delay in delays if delay <= reference + 5)
    held = []
    for k, _ in enumerate(HOLD_PS, start=len(SETUP_PS) + 1):
        fall = falls[k - 1]
        data = crossing(t, w['d3'], vdd / 2, fall - 200e-12)
        window = (t > fall) & (t < rises[k] - 10e-12)
        level = (k - 1) % 2 * vdd
        glitch = max(np.abs(w['gp3'][window] - level).max(), np.abs(w['gn3'][window] - (vdd - level)).max())
        figures[f'hold_{(data - fall) * 1e12:.0f}ps.glitch_v'] = glitch
        held.append(((data - fall) * 1e12, glitch))
    figures['hold_ps'] = min(offset for offset, glitch in held if glitch < 0.1 * vdd)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('--corners', nargs='+', default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument('--jobs', type=int, default=3, help='ngspice runs at once, at most 3')
    args = parser.parse_args()

    init = spiceinit()
    netlist = cells()
    out = ROOT / 'build' / 'release'
    deck = HERE / 'release.sp'
    setup = HERE / 'setup.sp'
    jobs = [(corner, out / corner, deck, wrap(deck, corner, {})) for corner in args.corners]
    jobs += [(corner, out / f'{corner}_setup', setup,
              wrap(setup, corner, {}).replace('vd3 d3_in 0 pwl(0 0)', bit_breakpoints(CORNERS[corner][1])))
             for corner in args.corners]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        results = list(pool.map(lambda job: simulate(job[1], job[2], job[3], netlist, init), jobs))
    waves = results[:len(args.corners)]
    missing = []
    for (corner, *_), wave in zip(jobs[len(args.corners):], results[len(args.corners):]):
        for key, value in setup_figures(wave, CORNERS[corner][1]).items():
            print(f'{corner}.msb.{key} = {value:.4g}')
            missing += [f'{corner}.msb.{key}'] if np.isnan(value) else []

    delays = {}
    for (corner, *_), wave in zip(jobs, waves):
        figures = release_figures(wave, CORNERS[corner][1])
        for key, value in figures.items():
            print(f'{corner}.{key} = {value:.4g}')
            missing += [f'{corner}.{key}'] if np.isnan(value) else []
            if '.delay_' in key:
                delays[(corner, key)] = value
    extremes = [value for (corner, _), value in delays.items() if corner in ('ss', 'ff')]
    if len(extremes) > 1:
        lead = float(np.mean(extremes))
        print(f'lead_ps = {lead:.4g}')
        for corner in args.corners:
            errors = [value - lead for (c, _), value in delays.items() if c == corner]
            print(f'{corner}.worst_error_ps = {max(errors, key=abs):.4g}')
    if missing:
        print(f'no crossing found for {", ".join(missing)}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
