#!/usr/bin/env python3
"""Find the tx_driver codes for 50 ohm at each corner from the current of each leg group."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / 'signoff' / 'toggletx.limits.toml'
DOC = ROOT / 'doc' / 'driver_codes.md'
NETLISTS = ['build/cells/predriver.spice', 'build/cells/sst_segment.spice', 'spice/driver.sp']
TARGET_OHM = 50.0
CODES = 128
GROUP_CODES = [1 << bit for bit in range(7)]
CHECK_CODES = [85, 127]
SUM_TOLERANCE = 1e-3

# With the other side's code at zero and S_P high, 11 of the 14 half-slices of an
# enabled unit drive the pad, so the whole unit set is 11/14 of what we measure.
# The pad sits on a source, so the groups do not interact and each code's current
# is the sum of its groups. We simulate each group alone and check the sum at two codes.
# Every deck also carries the leakage of the disabled groups (slvt, hot at ss), so the
# code-0 current is taken off each group and added back once.
ACTIVE_SHARE = 11 / 14


def corners():
    with open(LIMITS, 'rb') as handle:
        return {c['name']: c for c in tomllib.load(handle)['corner']}


def sweep_commands(vdd, source):
    commands = []
    for code in [0] + GROUP_CODES + CHECK_CODES:
        for bit in range(7):
            commands.append(f'alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}')
        commands += ['op', f'let current = i({source})', f'echo row {code} $&current', 'destroy all']
    return commands


def deck(corner, side):
    """Deck for one side. Two drivers in one deck lose the operating point, so each side runs alone."""
    pdk = os.environ.get('PDK_ROOT', '/opt/pdk')
    params = dict(corner['params'], vdd=corner['vdd'])
    codes = ' '.join(f'code{b}' for b in range(7))
    zeros = ' '.join(['0'] * 7)
    pcode, ncode = (codes, zeros) if side == 'pullup' else (zeros, codes)
    # S_P high: txp is pulled up by pcode legs, txn pulled down by ncode legs
    measured = 'txp' if side == 'pullup' else 'txn'
    other = 'txn' if side == 'pullup' else 'txp'
    lines = [
        f'* tx_driver {side} code sweep',
        f'.include {pdk}/asap7/models/ngspice/7nm_{corner["process"].upper()}.pm',
        f'.temp {corner["temp"]}',
        '* the floating thermal nodes of the BSIM-CMG cards need a shunt for the op',
        '.option rshunt=1e9',
        '.param ' + ' '.join(f'{k}={v}' for k, v in params.items()),
        *[f'.include {ROOT / n}' for n in NETLISTS],
        'vdd vdd 0 {vdd}',
        'vsp sp 0 {vdd}',
        'vsn sn 0 0',
        *[f'vcode{b} code{b} 0 0' for b in range(7)],
        f'xdriver vdd 0 sp sn {pcode} {ncode} txp txn tx_driver',
        '',
        '* pads held at the calibration point',
        f'vmeasure {measured} 0 {{vdd/2}}',
        f'vother {other} 0 {{vdd/2}}',
        '',
        '.control',
        *sweep_commands(corner['vdd'], 'vmeasure'),
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def code_currents(measured):
    """Current of every code from the code-0 run and the runs of each group alone."""
    missing = [code for code in [0] + GROUP_CODES if code not in measured]
    if missing:
        raise ValueError(f'no current for codes {missing}')
    leakage = measured[0]
    return [leakage + sum(measured[1 << bit] - leakage for bit in range(7) if code >> bit & 1)
            for code in range(CODES)]


def run_side(corner, side):
    with tempfile.TemporaryDirectory() as work:
        work = pathlib.Path(work)
        pdk = os.environ.get('PDK_ROOT', '/opt/pdk')
        (work / '.spiceinit').write_text(f'set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n')
        (work / 'sweep.sp').write_text(deck(corner, side))
        run = subprocess.run(['ngspice', '-b', 'sweep.sp'], cwd=work, capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith('row ')]
    if run.returncode != 0 or len(rows) != len([0] + GROUP_CODES + CHECK_CODES):
        sys.exit(f'{corner["name"]} {side}: ngspice failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}')

    # the source current is positive when the driver pushes into the pad
    sign = 1 if side == 'pullup' else -1
    measured = {int(row[1]): sign * float(row[2]) for row in rows}
    current = code_currents(measured)
    for code in CHECK_CODES:
        error = abs(current[code] / measured[code] - 1)
        if error > SUM_TOLERANCE:
            sys.exit(f'{corner["name"]} {side}: groups do not add up at code {code} ({100 * error:.3f}%)')

    half = corner['vdd'] / 2
    return [half / i * ACTIVE_SHARE if i > 0 else float('inf') for i in current]


def simulate(corner):
    return run_side(corner, 'pullup'), run_side(corner, 'pulldown')


def nearest(resistance):
    """Code whose resistance is nearest the target, as the up/down search settles."""
    return min(range(1, len(resistance)), key=lambda code: abs(resistance[code] - TARGET_OHM))


def step_pct(resistance, code):
    return 100 * (resistance[code - 1] - resistance[code]) / resistance[code]


def report(results):
    lines = [
        '| Corner | pcode | Pull-up (ohm) | Step (%) | ncode | Pull-down (ohm) | Step (%) | Code 127 up / down (ohm) |',
        '|---|---|---|---|---|---|---|---|',
    ]
    for name, (pullup, pulldown) in results.items():
        p, n = nearest(pullup), nearest(pulldown)
        lines.append(
            f'| {name} | {p} | {pullup[p]:.1f} | {step_pct(pullup, p):.2f} | {n} | {pulldown[n]:.1f} '
            f'| {step_pct(pulldown, n):.2f} | {pullup[127]:.1f} / {pulldown[127]:.1f} |')
    if 'tt' in results:
        pullup, pulldown = results['tt']
        lines += ['', 'Resistance against code at tt:', '',
                  '| Code | Pull-up (ohm) | Pull-down (ohm) |', '|---|---|---|']
        for code in range(64, 100, 4):
            lines.append(f'| {code} | {pullup[code]:.1f} | {pulldown[code]:.1f} |')
    return '\n'.join(lines)


def write_doc(table):
    text = DOC.read_text()
    begin, end = '<!-- sweep begin -->', '<!-- sweep end -->'
    pattern = re.compile(re.escape(begin) + '.*?' + re.escape(end), re.S)
    if not pattern.search(text):
        sys.exit(f'{DOC}: sweep markers not found')
    DOC.write_text(pattern.sub(lambda _: f'{begin}\n{table}\n{end}', text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--corner', action='append', help='corner name, repeatable (default: all)')
    parser.add_argument('--write', action='store_true', help='update the table in doc/driver_codes.md')
    args = parser.parse_args()

    for netlist in NETLISTS:
        if not (ROOT / netlist).exists():
            sys.exit(f'{netlist} is missing, build the cells first')
    known = corners()
    names = args.corner or list(known)
    results = {name: simulate(known[name]) for name in names}
    table = report(results)
    print(table)
    if args.write:
        write_doc(table)


if __name__ == '__main__':
    main()
