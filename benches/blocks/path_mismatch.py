#!/usr/bin/env python3
"""Phase path edge skew under threshold mismatch, 32 fixed seeds.

Usage: path_mismatch.py [corner] [frequency_ghz] [edge_ps]

Without edge_ps the inputs are sinusoids of the ring's 0.29 V swing, whose 20 to 80% edge at
4 GHz (51 ps) is close to the ring's own 48 ps; with it they are trapezoids of that edge.
"""
import math
import os
import random
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
CELLS = ['clock_converter', 'phase_gate', 'phase_buffer', 'phase_path']
SEEDS = [11, 23, 37, 41, 53, 67, 79, 97, 101, 103, 107, 109, 113, 127, 131, 137,
         139, 149, 151, 157, 163, 167, 173, 179, 181, 191, 193, 197, 199, 211, 223, 227]
SWING = 0.29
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
    for cell in CELLS + ['sa_flop']:
        with open(os.path.join(ROOT, 'analog', cell + '.sp')) as handle:
            text += handle.read()
    return text


def drive(edge_ps):
    """Complementary input sources, sinusoids of the ring's swing or trapezoids of a given edge."""
    if edge_ps is None:
        return ['.param swing=%g' % SWING,
                'vpdrive pdrive 0 sin({vdd-swing/2} {swing/2} {1/period})',
                'vndrive ndrive 0 sin({vdd-swing/2} {-swing/2} {1/period})']
    return ['.param ramp=%gp' % (edge_ps / 0.6),
            '.param low={vdd-%g}' % SWING,
            'vpdrive pdrive 0 pulse({low} {vdd} 0 {ramp} {ramp} {period/2-ramp} {period})',
            'vndrive ndrive 0 pulse({vdd} {low} 0 {ramp} {ramp} {period/2-ramp} {period})']


def deck(frequency_ghz, edge_ps):
    period = 1e3 / frequency_ghz
    cycles = int(10000 / period)
    names = ['nominal'] + ['seed%d' % seed for seed in SEEDS]
    cells = ['phase_path'] + ['phase_path_%d' % seed for seed in SEEDS]
    lines = [
        'phase path mismatch',
        '.include header.spice',
        '.include cells.spice',
        '.param period=%gp' % period,
        # the latches of 33 paths and samplers leave no reliable operating point, so the run powers
        # up from zero as the clocking decks do
        'vsupply vdd 0 pwl(0 0 100p {vdd})',
    ] + drive(edge_ps) + [
        'bdiff diff 0 v=v(inp_nominal)-v(inn_nominal)',
        '* receiver samplers, data held just above its threshold',
        'rdata_top vdd data_p 5k', 'rdata_bottom data_p 0 5k',
        'rdata_ref_top vdd data_n 5.1k', 'rdata_ref_bottom data_n 0 4.9k',
    ]
    for name, cell in zip(names, cells):
        lines += [
            'rp_%s pdrive inp_%s 1k' % (name, name),
            'rn_%s ndrive inn_%s 1k' % (name, name),
            'x%s inp_%s inn_%s vdd out_%s vdd 0 %s' % (name, name, name, name, cell),
            'croute_%s out_%s 0 1f' % (name, name),
            'xsampler_%s out_%s data_p data_n sample_%s sampleb_%s vdd 0 sa_flop' % (name, name, name, name),
        ]
    start = (cycles - 2) * period
    lines += ['.tran 1p %gp uic' % (cycles * period), '.control', 'run', 'set measoutfile=/dev/null',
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
    edge_ps = float(sys.argv[3]) if len(sys.argv) > 3 else None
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
    period = 1e-9 / frequency_ghz
    duties = [100 * ((fall - rise) % period) / period for rise, fall in zip(rises, falls)]
    print('path_delay_ps = %.3f' % (rises[0] * 1e12))
    print('edge_skew_sigma_ps = %.3f' % (sigma * 1e12))
    print('edge_skew_worst_ps = %.3f' % (max(abs(skew) for skew in skews) * 1e12))
    # an adjacent spacing is the difference of two independent paths
    print('spacing_sigma_ps = %.3f' % (math.sqrt(2) * sigma * 1e12))
    print('duty_pct_min = %.2f' % min(duties))
    print('duty_pct_max = %.2f' % max(duties))
    return 0


if __name__ == '__main__':
    sys.exit(main())
