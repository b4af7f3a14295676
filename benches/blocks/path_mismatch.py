#!/usr/bin/env python3
"""Phase path edge skew under threshold mismatch, 8 fixed seeds.

Usage: path_mismatch.py [corner] [frequency_ghz] [edge_ps]
"""
import math
import os
import random
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
CELLS = ['clock_converter', 'phase_gate', 'phase_buffer', 'phase_path']
SEEDS = [11, 23, 37, 41, 53, 67, 79, 97]
SIGMA_VT = 0.015


def mismatched_cells(seed):
    generator = random.Random(seed)
    text = ''
    for cell in CELLS:
        with open(os.path.join(ROOT, 'analog', cell + '.sp')) as handle:
            body = handle.read()
        lines = []
        for line in body.splitlines():
            words = line.split()
            if words and words[0][0] in 'Nn' and len(words) >= 6:
                line = '%s delvtrand=%.6f' % (line, generator.gauss(0.0, SIGMA_VT))
            lines.append(line)
        body = '\n'.join(lines) + '\n'
        # every copy gets its own cell names
        for name in CELLS:
            body = re.sub(r'\b%s\b' % name, '%s_%d' % (name, seed), body)
        text += body
    return text


def nominal_cells():
    text = ''
    for cell in CELLS:
        with open(os.path.join(ROOT, 'analog', cell + '.sp')) as handle:
            text += handle.read()
    return text


def deck(frequency_ghz, edge_ps):
    period = 1e3 / frequency_ghz
    ramp = edge_ps / 0.6
    cycles = int(8000 / period)
    names = ['nominal'] + ['seed%d' % seed for seed in SEEDS]
    cells = ['phase_path'] + ['phase_path_%d' % seed for seed in SEEDS]
    lines = [
        'phase path mismatch',
        '.include header.spice',
        '.include cells.spice',
        '.param period=%gp' % period,
        '.param ramp=%gp' % ramp,
        '.param low={vdd-0.3}',
        'vsupply vdd 0 {vdd}',
        'vpdrive pdrive 0 pulse({low} {vdd} 0 {ramp} {ramp} {period/2-ramp} {period})',
        'vndrive ndrive 0 pulse({vdd} {low} 0 {ramp} {ramp} {period/2-ramp} {period})',
        'bdiff diff 0 v=v(inp_nominal)-v(inn_nominal)',
    ]
    for name, cell in zip(names, cells):
        lines += [
            'rp_%s pdrive inp_%s 1k' % (name, name),
            'rn_%s ndrive inn_%s 1k' % (name, name),
            'x%s inp_%s inn_%s vdd out_%s vdd 0 %s' % (name, name, name, name, cell),
            'cload_%s out_%s 0 1f' % (name, name),
        ]
    start = (cycles - 2) * period
    lines += ['.tran 1p %gp' % (cycles * period), '.control', 'run', 'set measoutfile=/dev/null',
              'let half = 0.5*v(vdd)[length(time)-1]',
              'meas tran cross when v(diff)=0 rise=1 td=%gp' % start]
    for name in names:
        lines += ['meas tran rise_%s when v(out_%s)=$&half rise=1 td=$&cross' % (name, name),
                  'meas tran fall_%s when v(out_%s)=$&half fall=1 td=$&cross' % (name, name)]
    lines += ['echo "result" $&cross ' + ' '.join('$&rise_%s $&fall_%s' % (n, n) for n in names),
              '.endc', '.end']
    return '\n'.join(lines) + '\n'


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else 'tt'
    frequency_ghz = float(sys.argv[2]) if len(sys.argv) > 2 else 4.0
    edge_ps = float(sys.argv[3]) if len(sys.argv) > 3 else 24.0
    run = os.path.join(ROOT, 'build', 'blocks', 'path_mismatch', corner)
    os.makedirs(run, exist_ok=True)
    header = subprocess.run([os.path.join(ROOT, 'benches', 'header.sh'), corner],
                            check=True, capture_output=True, text=True).stdout
    with open(os.path.join(run, 'header.spice'), 'w') as handle:
        handle.write(header)
    with open(os.path.join(run, 'cells.spice'), 'w') as handle:
        handle.write(nominal_cells() + ''.join(mismatched_cells(seed) for seed in SEEDS))
    with open(os.path.join(run, 'deck.sp'), 'w') as handle:
        handle.write(deck(frequency_ghz, edge_ps))
    with open(os.path.join(run, '.spiceinit'), 'w') as handle:
        handle.write('set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n'
                     'osdi %s/asap7/models/osdi/bsimcmg.osdi\n' % os.environ.get('PDK_ROOT', '/opt/pdk'))
    with open(os.path.join(run, 'ngspice.log'), 'w') as log:
        status = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(run, 'ngspice.log')) as handle:
        text = handle.read()
    found = [line for line in text.splitlines() if line.startswith('result')]
    if status or not found or re.search(r'^error|timestep too small', text, re.I | re.M):
        print('path mismatch run failed at %s, see %s/ngspice.log' % (corner, run), file=sys.stderr)
        return 1
    values = [float(word) for word in found[-1].split()[1:]]
    cross = values[0]
    rises = [value - cross for value in values[1::2]]
    falls = [value - cross for value in values[2::2]]
    skews = [rise - rises[0] for rise in rises[1:]]
    mean = sum(skews) / len(skews)
    sigma = math.sqrt(sum((skew - mean) ** 2 for skew in skews) / (len(skews) - 1))
    duties = [100 * (fall - rise) / (1e-9 / frequency_ghz) for rise, fall in zip(rises, falls)]
    print('path_delay_ps = %.3f' % (rises[0] * 1e12))
    print('edge_skew_sigma_ps = %.3f' % (sigma * 1e12))
    print('edge_skew_worst_ps = %.3f' % (max(abs(skew) for skew in skews) * 1e12))
    print('duty_pct_min = %.2f' % min(duties))
    print('duty_pct_max = %.2f' % max(duties))
    return 0


if __name__ == '__main__':
    sys.exit(main())
