#!/usr/bin/env python3
"""Run the sizing decks and the unit benches at tt, ss and ff on the library's netlists."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent
ROOT = BENCHES.parent

CORNERS = {
    'tt': ('mos_tt', 1.2, 27),
    'ss': ('mos_ss', 1.08, 85),
    'ff': ('mos_ff', 1.32, -40),
}
MISMATCH_VDD = 1.08

DECKS = [HERE / 'op.sp', HERE / 'reference_scaled.sp', BENCHES / 'unit_compliance.sp']
MISMATCH_DECK = BENCHES / 'unit_mismatch.sp'

FIGURE = re.compile(r'^(\w+) = (\S+)$', re.M)


def spiceinit():
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        sys.exit('PDK_ROOT is not set')
    path = Path(pdk_root) / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / '.spiceinit'
    if not path.is_file():
        sys.exit(f'no .spiceinit at {path}')
    return path


def cells():
    """The unit and mirror subcircuits exactly as bac gds writes them."""
    sys.path.insert(0, str(ROOT))
    import bac

    lib = bac.open('sg13g2')
    return lib.unit_source().netlist() + lib.mirror().netlist()


def prepare(folder, init, netlist):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / '.spiceinit')
    (folder / 'cells.sp').write_text(netlist)


def wrap(deck, lib, vdd, temp, seed=None):
    title, body = deck.read_text().split('\n', 1)
    header = [title, f'.lib cornerMOSlv.lib {lib}', f'.temp {temp}', f'.param vdd={vdd}']
    if seed is not None:
        header.append(f'.option seed={seed}')
    header.append('.include cells.sp')
    return '\n'.join(header) + '\n' + body


def simulate(folder, name, text):
    (folder / name).write_text(text)
    env = dict(os.environ, PDK='ihp-sg13g2')
    start = time.monotonic()
    done = subprocess.run(['ngspice', '-b', name], cwd=folder, env=env,
                          capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / (name[:-3] + '.log')).write_text(done.stdout + done.stderr)
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or not figures:
        raise RuntimeError(f'{folder / name} failed, see its .log')
    return figures, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('--samples', type=int, default=40, help='mismatch samples per corner')
    parser.add_argument('--first-seed', type=int, default=1)
    parser.add_argument('--jobs', type=int, default=4, help='ngspice runs at once, at most 4')
    parser.add_argument('--corners', nargs='+', default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()

    init = spiceinit()
    netlist = cells()
    out = ROOT / 'build' / 'sizing'
    jobs = []
    for corner in args.corners:
        lib, vdd, temp = CORNERS[corner]
        for deck in DECKS:
            folder = out / corner / deck.stem
            prepare(folder, init, netlist)
            jobs.append((corner, deck.stem, folder, deck.name, wrap(deck, lib, vdd, temp)))
        for seed in range(args.first_seed, args.first_seed + args.samples):
            folder = out / f'{corner}_mismatch' / f'seed{seed}'
            prepare(folder, init, netlist)
            text = wrap(MISMATCH_DECK, lib + '_mismatch', MISMATCH_VDD, temp, seed)
            jobs.append((corner, 'mismatch', folder, 'unit_mismatch.sp', text))

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 4))) as pool:
        results = list(pool.map(lambda job: simulate(*job[2:]), jobs))

    for corner in args.corners:
        print(f'corner = {corner}')
        samples, seconds = [], []
        for job, (figures, elapsed) in zip(jobs, results):
            if job[0] != corner:
                continue
            if job[1] == 'mismatch':
                samples.append(figures['unit_ua'])
                seconds.append(elapsed)
                continue
            for key, value in figures.items():
                print(f'{corner}.{job[1]}.{key} = {value:.6g}')
        if len(samples) > 1:
            mean = statistics.mean(samples)
            print(f'{corner}.mismatch.samples = {len(samples)}')
            print(f'{corner}.mismatch.mean_ua = {mean:.6g}')
            print(f'{corner}.mismatch.sigma_pct = {statistics.stdev(samples) / mean * 100:.4g}')
            print(f'{corner}.mismatch.seconds_per_sample = {statistics.mean(seconds):.3g}')


if __name__ == '__main__':
    main()
