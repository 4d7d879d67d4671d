# block_sta.py -- what the flow's sign-off STA applied, read back from the flow's own outputs, against the block's
# written spec (flow/blocks/<block>/constraints.md).  Shares no code with what applies the spec (flow/block.sdc,
# flow/block_spec.tcl) nor with the hook that writes the read-back (flow/platform/corners_sta.tcl).
#   python block_sta.py check  SPEC RB TOP [REPORT.md]   compare; exit 1 on any difference; REPORT.md: the timing
#                                                        summary (worst setup slack and path per corner)
#   python block_sta.py cases  SPEC RB                   the damage cases for RB, one a line: "CASE pass|fail"
#   python block_sta.py damage SPEC RB CASE OUT          a copy of RB with CASE applied
#   python block_sta.py suite  SPEC RB TOP OUTDIR        every case: its copy OUTDIR/<case>/ made and checked (its
#                                                        log OUTDIR/<case>.log), in this one process; a line per
#                                                        case "CASE want WANT got GOT: FIRST FAILED CHECK"; exit 1
#                                                        when a case gives other than it must
# RB, the read-back folder (signoff/block_sta.sh fills it from the flow's work folder):
#   corners.sdc   the constraints STA held at sign-off (write_sdc: reports/6_corners.sdc)
#   corners.rpt   the units; per corner one arc's delay calculation, every net's wire capacitance, the worst setup
#                 and hold slack, the worst setup path, the limit checks (reports/6_corners.rpt)
#   report.log    the final report's log: read_liberty -corner, extract_parasitics, write_spef, read_spef -corner
#   final.v       the flow's final netlist (its ports)
#   <corner>.spef the parasitics the flow wrote for each corner
# Compared with the spec: STA's units; the constraints STA held (nothing else: a command the spec does not give,
# a false path say, fails) -- the clock (virtual, its period), every input's delay and driving cell, every
# output's delay and load, the derates of cell and net delays, the design's max transition, capacitance and fanout
# (on the design only); the corners -- the flow's are the rows of char/corners.txt and the spec's, each read its
# own Liberty (STA's operating point of one arc at that corner is the row's supply and temperature), its parasitics
# extracted with the rule set the spec pairs with it, and STA's wire capacitance of every net at that corner is
# that corner's SPEF; the requirements -- worst setup and hold slack, each limit's worst pin within the limit STA
# held (no looser than the spec's), violators.
# Tolerances: half the last digit each read-back prints (write_sdc and the reports 4 decimals, wire capacitances 6).
# The damage cases (cases, suite): each constraint value one printed digit above and one below the spec must fail,
# every value moved up (and down) by less than half a digit must pass; wire capacitance, supply and temperature
# likewise; a slack one digit short of its requirement fails, exactly on it passes; a limit's worst pin one step
# past the limit STA held fails, on it passes; a limit held one step looser than the spec's fails, the spec's passes;
# names changed, lines missing or added, corners missing or exchanged fail.
import functools
import json
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import block_netlist  # noqa: E402  (port directions of the flow's netlist)

DIGITS = {'sdc': 4, 'rpt': 4, 'wirecap': 6}     # decimals the read-back prints
TOL = {k: 0.5 * 10 ** -d for k, d in DIGITS.items()}
EPS = 1e-12                                     # floating-point slack on a tolerance
UNIT = {'ns': ('time', '1ns'), 'pF': ('capacitance', '1pF')}
# the SDC commands the spec gives; any other in the read-back is a constraint the spec does not state
SDC_CMDS = {'current_design', 'create_clock', 'set_input_delay', 'set_output_delay', 'set_driving_cell', 'set_load',
            'set_timing_derate', 'set_max_transition', 'set_max_capacitance', 'set_max_fanout'}
LIMITS = (('max_transition', 'max slew'), ('max_capacitance', 'max capacitance'), ('max_fanout', 'max fanout'))


def die(msg):
    print('block_sta: ' + msg)
    sys.exit(2)


# ---- the spec: markdown tables named by their header's first cell ------------------------------------------------
def spec_table(path, first):
    rows, hdr = [], None
    for line in open(path):
        line = line.strip()
        if not (line.startswith('|') and line.endswith('|')):
            hdr = None
            continue
        cells = [c.strip() for c in line[1:-1].split('|')]
        if hdr is None:
            hdr = cells
        elif hdr[0] == first and not re.fullmatch(r'-+', cells[0]):
            rows.append(dict(zip(hdr, cells)))
    return rows


KEYS = ('clock', 'clock_period', 'input_delay', 'output_delay', 'driving_cell', 'driving_pin',
        'driving_input_transition', 'output_load', 'derate_late', 'derate_early') + tuple(k for k, _ in LIMITS)
REQS = ('min_setup_slack', 'min_hold_slack', 'limit_violations')


def read_spec(path):
    """({key: (value, unit)}, {corner: row}, {requirement: (value, unit)}); each table with exactly its rows, once"""
    tables = {}
    for first, want in (('key', KEYS), ('corner', None), ('requirement', REQS)):
        rows = spec_table(path, first)
        names = [r[first] for r in rows]
        if not rows or len(set(names)) != len(names) or (want and sorted(names) != sorted(want)):
            die('%s: table "%s" has rows %s (want each of %s once)' % (path, first, names, want or 'the corners'))
        tables[first] = rows
    vals = {r['key']: (r['value'], r['unit']) for r in tables['key']}
    corners = {r['corner']: r for r in tables['corner']}
    reqs = {r['requirement']: (r['value'], r['unit']) for r in tables['requirement']}
    return vals, corners, reqs


@functools.lru_cache(maxsize=None)
def registry_corners():
    """{corner: {temp, vdd}} of the rows of char/corners.txt, in their order (scripts/registry.tcl json)"""
    reg = os.path.join(HERE, '..', 'scripts', 'registry.tcl')
    out = subprocess.run(['tclsh', reg, 'json'], check=True, capture_output=True, text=True).stdout
    return {c: {k: float(row[k]) for k in ('temp', 'vdd')} for c, row in json.loads(out)['corners'].items()}


# ---- the read-back ------------------------------------------------------------------------------------------------
def sdc_lines(path):
    return [ln.strip() for ln in open(path) if ln.strip() and not ln.startswith('#')]


def objs(line):
    """the object names of a line's [get_ports {x}] / [get_clocks {x}] ... arguments"""
    return [a or b for a, b in re.findall(r'\[get_\w+ (?:\{([^}]*)\}|([^\]\s]+))\]', line)]


def opt(line, name):
    m = re.search(r'(?:^|\s)%s\s+(\{[^}]*\}|\S+)' % re.escape(name), line)
    return m.group(1).strip('{}') if m else None


def rpt_sections(path):
    """{(what, corner): [lines]} of the sections '## lamx WHAT CORNER'"""
    secs, cur = {}, None
    for line in open(path):
        m = re.match(r'## lamx (\S+) (\S+)$', line.rstrip('\n'))
        if m:
            cur = secs.setdefault((m.group(1), m.group(2)), [])
        elif cur is not None:
            cur.append(line.rstrip('\n'))
    return secs


def log_corners(path):
    """{corner: [liberty files]} of read_liberty -corner, and {corner: (rules, spef)} of the chain extract_parasitics
    -> write_spef -> read_spef -corner"""
    libs, rc, written, rules = {}, {}, {}, None
    for line in open(path):
        t = line.split()
        if t[:2] == ['read_liberty', '-corner'] and len(t) == 4:
            libs.setdefault(t[2], []).append(t[3])
        elif t[:2] == ['extract_parasitics', '-ext_model_file'] and len(t) == 3:
            rules = t[2]
        elif t[:1] == ['write_spef'] and len(t) == 2:
            written[t[1]] = rules
        elif t[:2] == ['read_spef', '-corner'] and len(t) == 4:
            rc.setdefault(t[2], []).append((written.get(t[3]), t[3]))
    return libs, rc


def spef_caps(path):
    """{net: total capacitance in pF} of a SPEF's *D_NET lines"""
    text = open(path).read()
    m = re.search(r'^\*C_UNIT\s+([\d.]+)\s+(\w+)', text, re.M)
    scale = float(m.group(1)) * {'PF': 1.0, 'FF': 1e-3}[m.group(2).upper()]
    names = dict(re.findall(r'^(\*\d+)\s+(\S+)$', text, re.M))
    return {names.get(ref, ref).replace('\\', ''): float(val) * scale
            for ref, val in re.findall(r'^\*D_NET\s+(\S+)\s+(\S+)', text, re.M)}


def limit_rows(lines):
    """({check: (pin, limit, value, slack)} of the worst pin of each check, [violator lines]) of a limits section"""
    worst, viol, check, after = {}, [], None, False
    for ln in lines:
        s = ln.strip()
        if s == 'violators':
            after = True
        elif after:
            if '(VIOLATED)' in s:
                viol.append(s)
        elif s in [c for _, c in LIMITS]:
            check = s
        elif check and re.fullmatch(r'\S+\s+\S+\s+\S+\s+\S+\s+\((MET|VIOLATED)\)', s):
            t = s.split()
            worst[check] = (t[0], num(t[1]), num(t[2]), num(t[3]))
            check = None
    return worst, viol


# ---- the comparison -----------------------------------------------------------------------------------------------
class Check:
    def __init__(self):
        self.bad = 0

    def __call__(self, ok, what):
        print('block_sta: %s: %s' % (what, 'ok' if ok else 'FAIL'))
        if not ok:
            self.bad += 1
        return ok


def num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def same(a, b, tol=TOL['sdc']):
    a, b = num(a), num(b)
    return a is not None and b is not None and abs(a - b) <= tol + EPS


def derates(lines):
    """{(early|late, cell_delay|net_delay, data|clock, rise|fall): factor}; a global line without a type flag sets
    cell and net delays, without -data/-clock both, without -rise/-fall both (OpenSTA's set_timing_derate); and the
    lines on single objects"""
    d, other = {}, []
    for ln in lines:
        if not ln.startswith('set_timing_derate'):
            continue
        if objs(ln):
            other.append(ln)
            continue
        t = ln.split()[1:]
        val = [x for x in t if not x.startswith('-')]
        els = [x[1:] for x in t if x in ('-early', '-late')] or ['early', 'late']
        types = [x[1:] for x in t if x in ('-cell_delay', '-net_delay', '-cell_check')] or ['cell_delay', 'net_delay']
        paths = [x[1:] for x in t if x in ('-data', '-clock')] or ['data', 'clock']
        rfs = [x[1:] for x in t if x in ('-rise', '-fall')] or ['rise', 'fall']
        for e in els:
            for ty in types:
                for p in paths:
                    for rf in rfs:
                        d[(e, ty, p, rf)] = num(val[0]) if len(val) == 1 else None
    return d, other


def per_port(lines, cmd, ports, chk, what, test):
    """every port of PORTS has at least one CMD line, each of its CMD lines passes TEST(line), and no CMD line names
    anything else"""
    seen, stray = {}, []
    for ln in lines:
        if ln.startswith(cmd + ' '):
            names = objs(ln)
            for o in names:
                if o in ports:
                    seen.setdefault(o, []).append(ln)
            if not [o for o in names if o in ports]:
                stray.append(ln)
    miss = sorted(set(ports) - set(seen))
    wrong = sorted(p for p, ls in seen.items() if not all(test(ln) for ln in ls))
    chk(not miss and not wrong and not stray, '%s on all %d ports%s%s%s' % (
        what, len(ports), (' (missing on %s)' % ' '.join(miss)) if miss else '',
        (' (differs on %s)' % ' '.join(wrong)) if wrong else '', (' (also %s)' % stray[0]) if stray else ''))


def check_sdc(v, vals, sdc, ins, outs, chk):
    """the constraints STA held against the spec's key table; each line in the one form write_sdc gives the spec's
    constraint (another option on it, -clock_fall or -max say, is another constraint and fails)"""
    other = sorted({ln.split()[0] for ln in sdc} - SDC_CMDS)
    chk(not other, 'no constraint the spec does not give%s' % ((' (flow: %s)' % ' '.join(other)) if other else ''))
    clocks = [ln for ln in sdc if ln.startswith('create_clock')]
    m = re.fullmatch(r'create_clock -name (\S+) -period (\S+)', clocks[0]) if len(clocks) == 1 else None
    chk(m is not None and m.group(1) == v['clock'] and same(m.group(2), v['clock_period']),
        'clock %s virtual, period %s ns (flow: %s)' % (v['clock'], v['clock_period'], clocks))
    port = r' \[get_ports \{[^}]*\}\]'
    clk = r' -clock \[get_clocks \{%s\}\] -add_delay' % re.escape(v['clock'])

    def form(pattern, *keys):
        """a test: the line is PATTERN exactly (the port aside) and its groups are the spec's values of KEYS"""
        def test(ln):
            mm = re.fullmatch(pattern + port, ln)
            return mm is not None and all(same(g, v[k]) for g, k in zip(mm.groups(), keys))
        return test
    per_port(sdc, 'set_input_delay', ins, chk, 'input delay %s ns after %s' % (v['input_delay'], v['clock']),
             form(r'set_input_delay (\S+)' + clk, 'input_delay'))
    per_port(sdc, 'set_output_delay', outs, chk, 'output delay %s ns before %s' % (v['output_delay'], v['clock']),
             form(r'set_output_delay (\S+)' + clk, 'output_delay'))
    per_port(sdc, 'set_driving_cell', ins, chk, 'driving cell %s/%s, input transition %s ns' % (
        v['driving_cell'], v['driving_pin'], v['driving_input_transition']),
        form(r'set_driving_cell -lib_cell %s -pin \{%s\} -input_transition_rise (\S+) -input_transition_fall (\S+)' % (
            re.escape(v['driving_cell']), re.escape(v['driving_pin'])), 'driving_input_transition', 'driving_input_transition'))
    per_port(sdc, 'set_load', outs, chk, 'output load %s pF' % v['output_load'],
             form(r'set_load -pin_load (\S+)', 'output_load'))
    d, single = derates(sdc)
    for el in ('late', 'early'):
        keys = [(el, ty, p, rf) for ty in ('cell_delay', 'net_delay') for p in ('data', 'clock') for rf in ('rise', 'fall')]
        got = sorted({d.get(k, 1.0) for k in keys} | {f for k, f in d.items() if k[0] == el}, key=str)
        chk(len(got) == 1 and same(got[0], v['derate_' + el]),
            'derate %s %s on cell and net delays, every derate %s (flow: %s)' % (
                el, v['derate_' + el], el, ' '.join(str(g) for g in got)))
    chk(not single, 'no derate on single objects%s' % ((' (flow: %s)' % single) if single else ''))
    for key, cmd in (('max_transition', 'set_max_transition'), ('max_capacitance', 'set_max_capacitance'),
                     ('max_fanout', 'set_max_fanout')):
        ls = [ln for ln in sdc if ln.startswith(cmd + ' ')]
        m = re.fullmatch(cmd + r' (\S+) \[current_design\]', ls[0]) if len(ls) == 1 else None
        chk(m is not None and same(m.group(1), v[key]),
            '%s %s %s on the design, nowhere else (flow: %s)' % (key, v[key], vals[key][1], ls))


def check_corner(c, row, reg, libs, rc, secs, rb, chk):
    """corner C: its own Liberty at its own operating point, its parasitics extracted with the spec's rule set"""
    pdk = os.environ.get('PDK', '')
    lib = libs.get(c, [])
    chk(len(lib) == 1 and os.path.basename(lib[0]) == row['liberty'] + '.lib',
        'corner %s reads Liberty %s.lib only (flow: %s)' % (c, row['liberty'], ' '.join(lib)))
    pvt = [ln for ln in secs.get(('dcalc', c), []) if ln.startswith('P = ')]
    m = [re.match(r'P = \S+ V = (\S+) T = (\S+)$', ln) for ln in pvt]
    vt = sorted({(x.group(1), x.group(2)) for x in m if x}) if all(m) else []
    want = reg.get(c, {})
    chk(pvt and len(vt) == 1 and want and same(vt[0][0], want['vdd'], TOL['rpt']) and same(vt[0][1], want['temp'], TOL['rpt']),
        'corner %s: STA delay calculation at V T %s (char/corners.txt: %s V, %s C)' % (
            c, ' '.join('/'.join(x) for x in vt), want.get('vdd'), want.get('temp')))
    chain = rc.get(c, [])
    rules = os.path.join(os.environ.get('PDK_ROOT', ''), pdk, 'libs.tech', 'openlane',
                         'rules.openrcx.%s.%s.calibre' % (pdk, row['rc']))
    chk(len(chain) == 1 and chain[0][0] == rules,
        'corner %s parasitics extracted with the %s rule set (flow: %s)' % (c, row['rc'], chain))
    spef = chain[0][1] if len(chain) == 1 else None
    sp = os.path.join(rb, '%s.spef' % c)
    chk(spef is not None and os.path.basename(spef) == '6_final_%s.spef' % c and os.path.isfile(sp),
        'corner %s reads its own SPEF (flow: %s)' % (c, spef))
    caps = spef_caps(sp) if os.path.isfile(sp) else {}
    wc = {}
    for ln in secs.get(('wirecap', c), []):
        t = ln.split()
        if len(t) == 2:
            wc[t[0]] = num(t[1])
    off = sorted(n for n in wc if not same(wc[n], caps.get(n, 0.0), TOL['wirecap']))
    chk(wc and caps and not off and set(caps) <= set(wc),
        'corner %s: STA wire capacitance of all %d nets = its SPEF (%d nets in SPEF%s)' % (
            c, len(wc), len(caps), (', differ: %s' % ' '.join(off[:5])) if off else ''))


def check_requirements(c, v, reqs, secs, chk):
    """corner C's worst slacks and limit checks against the spec's requirements and limits; (slack, path, viol)"""
    sl = {k: [ln.split()[1] for ln in secs.get(('slack', c), []) if ln.startswith('worst_%s_slack ' % k)]
          for k in ('setup', 'hold')}
    path = secs.get(('path', c), [])
    ps = [ln.split()[0] for ln in path if re.search(r'slack \((MET|VIOLATED)\)$', ln.strip())]
    chk(len(sl['setup']) == 1 and len(ps) == 1 and same(sl['setup'][0], ps[0], TOL['rpt'])
        and [ln for ln in path if ln.startswith('Corner:')] == ['Corner: %s' % c],
        'corner %s: worst setup slack %s ns = its worst path\'s (%s)' % (c, sl['setup'], ps))
    for k in ('setup', 'hold'):
        lim = reqs['min_%s_slack' % k][0]
        chk(len(sl[k]) == 1 and num(sl[k][0]) is not None and num(sl[k][0]) >= float(lim) - EPS,
            'corner %s: worst %s slack %s ns >= %s ns' % (c, k, sl[k], lim))
    worst, viol = limit_rows(secs.get(('limits', c), []))
    for key, name in LIMITS:
        w = worst.get(name)
        ok = w is not None and None not in w[1:] and w[1] <= float(v[key]) + TOL['rpt'] + EPS \
            and w[2] <= w[1] + EPS and same(w[3], w[1] - w[2], 1.5 * TOL['rpt'])
        chk(ok, 'corner %s: %s worst pin within the limit STA held, no looser than the spec\'s %s (flow: %s)' % (
            c, name, v[key], ' '.join(str(x) for x in w) if w else None))
    chk(len(viol) <= int(reqs['limit_violations'][0]), 'corner %s: %d max transition/capacitance/fanout violators '
        '(spec at most %s)%s' % (c, len(viol), reqs['limit_violations'][0], (': ' + '; '.join(viol[:3])) if viol else ''))
    return (sl['setup'][0] if sl['setup'] else '?', sl['hold'][0] if sl['hold'] else '?', path, viol)


def check(spec, rb, top, report=None):
    vals, corners, reqs = read_spec(spec)
    v = {k: x[0] for k, x in vals.items()}
    chk = Check()
    sdc = sdc_lines(os.path.join(rb, 'corners.sdc'))
    secs = rpt_sections(os.path.join(rb, 'corners.rpt'))
    bits = block_netlist.port_bits(os.path.join(rb, 'final.v'), top)
    ins = [p for p, d in bits.items() if d == 'input']
    outs = [p for p, d in bits.items() if d == 'output']

    units = dict(ln.split()[:2] for ln in secs.get(('units', 'all'), []) if len(ln.split()) >= 2)
    used = sorted(({u for _, u in vals.values()} | {u for _, u in reqs.values()}) - {'-'})
    chk(all(u in UNIT and units.get(UNIT[u][0]) == UNIT[u][1] for u in used),
        'units: STA time %s, capacitance %s; spec %s' % (units.get('time'), units.get('capacitance'), ' '.join(used)))
    check_sdc(v, vals, sdc, ins, outs, chk)

    reg = registry_corners()
    libs, rc = log_corners(os.path.join(rb, 'report.log'))
    chk(list(libs) == list(reg) and sorted(rc) == sorted(reg) and sorted(corners) == sorted(reg),
        'corners: the flow\'s %s, its parasitics\' %s, the spec\'s %s = char/corners.txt %s' % (
            ' '.join(libs), ' '.join(sorted(rc)), ' '.join(corners), ' '.join(reg)))
    summary = []
    for c in reg:
        row = corners.get(c)
        if row is None:
            continue
        check_corner(c, row, reg, libs, rc, secs, rb, chk)
        summary.append((c,) + check_requirements(c, v, reqs, secs, chk))
    if report:
        write_report(report, spec, summary)
    print('block_sta: %s: %s' % (top, 'PASS' if not chk.bad else 'FAIL (%d)' % chk.bad))
    return 0 if not chk.bad else 1


def write_report(out, spec, summary):
    lines = ['# Worst setup paths at every corner', '',
             'Written by signoff/block_sta.sh from the flow\'s sign-off STA (flow/platform/corners_sta.tcl: each '
             'corner with its own Liberty and its own extracted parasitics; constraints from %s, as the flow applied '
             'them).' % spec, '',
             '| corner | worst setup slack (ns) | worst hold slack (ns) | startpoint | endpoint | data arrival (ns) '
             '| limit violators |', '|---|---|---|---|---|---|---|']
    for c, su, ho, path, viol in summary:
        lines.append('| %s | %s | %s | %s | %s | %s | %d |' % (c, su, ho, head(path, 'Startpoint'), head(path, 'Endpoint'),
                                                            arrival(path), len(viol)))
    for c, su, ho, path, viol in summary:
        lines += ['', '## %s' % c, '', '```'] + [ln for ln in path if ln.strip()] + ['```']
    open(out, 'w').write('\n'.join(lines) + '\n')


def head(path, key):
    """the value of a path report's KEY: line"""
    return next((ln.split(':', 1)[1].strip() for ln in path if ln.startswith(key + ':')), '?')


def arrival(path):
    return next((ln.split()[0] for ln in path if ln.strip().endswith('data arrival time')), '?')


# ---- damaged copies of the read-back ------------------------------------------------------------------------------
NUMERIC = {   # spec key -> the read-back line holding it (group 1: the value)
    'clock_period': r'^create_clock .*-period (\S+)',
    'input_delay': r'^set_input_delay (\S+)',
    'output_delay': r'^set_output_delay (\S+)',
    'driving_input_transition': r'^set_driving_cell .*-input_transition_rise (\S+)',
    'output_load': r'^set_load -pin_load (\S+)',
    'derate_late': r'^set_timing_derate -late.* (\S+)$',
    'derate_early': r'^set_timing_derate -early.* (\S+)$',
    'max_transition': r'^set_max_transition (\S+)',
    'max_capacitance': r'^set_max_capacitance (\S+)',
    'max_fanout': r'^set_max_fanout (\S+)',
}
LIMIT_ROW = r'^(## lamx limits %s\n(?:.*\n)*?%s\n(?:.*\n)*?)(\S+)([ \t]+)(\S+)([ \t]+)(\S+)([ \t]+)(\S+)( \((?:MET|VIOLATED)\))'


def moved(text, pattern, delta, digits, count=1):
    """TEXT with the number in group 1 of the first COUNT (0: all) matches of PATTERN moved by DELTA, printed
    with DIGITS decimals"""
    def f(m):
        return m.group(0)[:m.start(1) - m.start(0)] + ('%.*f' % (digits, float(m.group(1)) + delta)) + \
            m.group(0)[m.end(1) - m.start(0):]
    new, n = re.subn(pattern, f, text, count=count, flags=re.M)
    if n == 0:
        die('damage: no match for %r' % pattern)
    return new


def cases(spec, rb):
    """[(case, pass|fail)]: each value one printed digit past the spec on either side fails, moved by less than
    half a digit passes; the requirements met exactly pass, one digit short fail"""
    vals, corners, reqs = read_spec(spec)
    named = {'clock', 'driving_cell', 'driving_pin'}     # the keys that are names: other:KEY below
    if set(NUMERIC) | named != set(KEYS):
        die('cases: spec keys without a damage case: %s' % ' '.join(sorted(set(KEYS) - set(NUMERIC) - named)))
    r = [('control:+', 'pass'), ('control:-', 'pass')]
    r += [('past:%s:%s' % (k, s), 'fail') for k in NUMERIC for s in '+-']
    r += [(x, 'fail') for x in ('other:clock', 'other:driving_cell', 'other:driving_pin', 'missing:input_delay',
                                'missing:output_load', 'extra:false_path', 'extra:port_limit', 'extra:net_derate',
                                'extra:clock_fall', 'extra:cell_check_derate', 'extra:max_delay_only',
                                'other:units', 'missing:corner', 'swap:liberty', 'swap:rc')]
    r += [('%s:%s:%s' % (k, w, s), 'fail' if k == 'past' else 'pass') for k in ('past', 'inside')
          for w in ('wirecap', 'voltage', 'temperature') for s in '+-']
    for k in ('setup', 'hold'):
        r += [('past:min_%s_slack' % k, 'fail'), ('inside:min_%s_slack' % k, 'pass')]
    for key, _ in LIMITS:
        r += [('past:worst_%s' % key, 'fail'), ('inside:worst_%s' % key, 'pass'),
              ('past:held_%s' % key, 'fail'), ('inside:held_%s' % key, 'pass')]
    r.append(('past:limit_violations', 'fail'))
    if len(corners) < 2:
        r = [x for x in r if not x[0].startswith('swap:')]
    return r


def damage(spec, rb, case, out):
    vals, corners, reqs = read_spec(spec)
    if os.path.exists(out):
        shutil.rmtree(out)
    shutil.copytree(rb, out)
    kind, _, rest = case.partition(':')
    key, _, side = rest.partition(':')
    sign = -1.0 if side == '-' else 1.0
    fname = 'corners.sdc' if key in NUMERIC or kind in ('control', 'other', 'missing', 'extra') else 'corners.rpt'
    if key in ('liberty', 'rc', 'corner'):
        fname = 'report.log'
    if case == 'other:units':
        fname = 'corners.rpt'
    path = os.path.join(out, fname)
    text = open(path).read()
    d, tol = 10 ** -DIGITS['sdc'], TOL['sdc']
    first = list(corners)[0]
    if kind == 'control':            # every spec value moved by less than half the read-back's last digit
        for pat in NUMERIC.values():
            text = moved(text, pat, sign * 0.8 * tol, DIGITS['sdc'] + 1, count=0)
    elif kind == 'past' and key in NUMERIC:      # one value one printed digit past the spec
        text = moved(text, NUMERIC[key], sign * d, DIGITS['sdc'])
    elif key == 'wirecap':           # the first corner's first net: one printed digit past its SPEF, or inside
        m = re.search(r'^## lamx wirecap (\S+)\n(\S+) (\S+)$', text, re.M)
        ref = spef_caps(os.path.join(out, '%s.spef' % m.group(1)))[m.group(2)]
        dd = 10 ** -DIGITS['wirecap'] * (1.0 if kind == 'past' else 0.4)
        text = text[:m.start(3)] + '%.*f' % (DIGITS['wirecap'] + 1, ref + sign * dd) + text[m.end(3):]
    elif key in ('voltage', 'temperature'):      # the first corner's operating point: one digit past or inside
        pat = r'^P = \S+ V = (\S+) T = \S+$' if key == 'voltage' else r'^P = \S+ V = \S+ T = (\S+)$'
        sec = re.search(r'^## lamx dcalc %s\n(?:.*\n)*?(?=## lamx )' % re.escape(first), text, re.M)
        body = moved(sec.group(0), pat, sign * (10 ** -DIGITS['rpt'] if kind == 'past' else 0.4 * 10 ** -DIGITS['rpt']),
                     DIGITS['rpt'] + (0 if kind == 'past' else 1), count=0)
        text = text[:sec.start()] + body + text[sec.end():]
    elif key in ('min_setup_slack', 'min_hold_slack'):   # the first corner's worst slack on the spec, or a digit short
        k = key.split('_')[1]
        val = float(reqs[key][0]) - (10 ** -DIGITS['rpt'] if kind == 'past' else 0.0)
        sec = re.search(r'^## lamx slack %s\n(?:.*\n)*?(?=## lamx )' % re.escape(first), text, re.M)
        body = re.sub(r'^worst_%s_slack \S+' % k, 'worst_%s_slack %.4f' % (k, val), sec.group(0), flags=re.M)
        text = text[:sec.start()] + body + text[sec.end():]
        if k == 'setup':             # and its worst path's slack with it
            sec = re.search(r'^## lamx path %s\n(?:.*\n)*?(?=## lamx )' % re.escape(first), text, re.M)
            body = re.sub(r'^(\s*)\S+(\s+)slack \((?:MET|VIOLATED)\)$', lambda m: '%s%.4f%sslack (%s)' % (
                m.group(1), val, m.group(2), 'MET' if val >= 0 else 'VIOLATED'), sec.group(0), flags=re.M)
            text = text[:sec.start()] + body + text[sec.end():]
    elif key.startswith('worst_') or key.startswith('held_'):
        lk = key.split('_', 1)[1]
        name = dict(LIMITS)[lk]
        m = re.search(LIMIT_ROW % (re.escape(first), re.escape(name)), text, re.M)
        lim, val = float(m.group(4)), float(m.group(6))
        step = 1.0 if lk == 'max_fanout' else 10 ** -DIGITS['rpt']
        fmt = '%d' if lk == 'max_fanout' else '%.4f'
        if key.startswith('worst_'):     # the worst pin one step past the limit STA held, or on it
            lim2, val2 = lim, lim + (step if kind == 'past' else 0.0)
        else:                            # the limit STA held one step looser than the spec's, or the spec's
            lim2 = float(vals[lk][0]) + (step if kind == 'past' else 0.0)
            val2 = min(val, lim2)
        text = text[:m.start(4)] + fmt % lim2 + m.group(5) + fmt % val2 + m.group(7) + fmt % (lim2 - val2) + \
            text[m.end(8):]
    elif case == 'past:limit_violations':
        text = re.sub(r'^(## lamx limits %s\n(?:.*\n)*?violators\n)' % re.escape(first),
                      r'\1damaged/Y  0.0300  0.0301  -0.0001 (VIOLATED)\n', text, count=1, flags=re.M)
    elif case == 'other:units':
        text = re.sub(r'^(\s*time )1ns', r'\g<1>1ps', text, count=1, flags=re.M)
    elif case == 'other:clock':
        text = re.sub(r'^(create_clock -name )(\S+)', r'\1\2_other', text, count=1, flags=re.M)
    elif case == 'other:driving_cell':
        text = re.sub(r'^(set_driving_cell -lib_cell )(\S+)', r'\1\2_other', text, count=1, flags=re.M)
    elif case == 'other:driving_pin':
        text = re.sub(r'^(set_driving_cell .*-pin )(\{?\w+\}?)', r'\1{other}', text, count=1, flags=re.M)
    elif case == 'missing:input_delay':
        text = re.sub(r'^set_input_delay .*\n', '', text, count=1, flags=re.M)
    elif case == 'missing:output_load':
        text = re.sub(r'^set_load .*\n', '', text, count=1, flags=re.M)
    elif case == 'extra:false_path':
        port = re.search(r'^set_input_delay .*\[get_ports \{([^}]*)\}\]', text, re.M).group(1)
        text += 'set_false_path -from [get_ports {%s}]\n' % port
    elif case == 'extra:port_limit':
        port = re.search(r'^set_load .*\[get_ports \{([^}]*)\}\]', text, re.M).group(1)
        text += 'set_max_transition %s [get_ports {%s}]\n' % (vals['max_transition'][0], port)
    elif case == 'extra:clock_fall':     # one input's delay taken from the clock's falling edge
        text = re.sub(r'^(set_input_delay \S+ -clock \[get_clocks \{[^}]*\}\])', r'\1 -clock_fall', text, count=1, flags=re.M)
    elif case == 'extra:cell_check_derate':
        text += 'set_timing_derate -late -cell_check 1.0000\n'
    elif case == 'extra:max_delay_only':   # one output's delay given for setup (-max) only
        text = re.sub(r'^(set_output_delay \S+)', r'\1 -max', text, count=1, flags=re.M)
    elif case == 'extra:net_derate':
        text += 'set_timing_derate -late 1.0000 [get_cells {damaged}]\n'
    elif case == 'missing:corner':   # the last corner read no Liberty and no parasitics
        last = list(corners)[-1]
        text = re.sub(r'^read_(?:liberty|spef) -corner %s .*\n' % re.escape(last), '', text, flags=re.M)
    elif case in ('swap:liberty', 'swap:rc'):   # the first two corners exchange their Liberty files / rule sets
        pat = r'^read_liberty -corner \S+ (\S+)$' if key == 'liberty' else r'^extract_parasitics -ext_model_file (\S+)$'
        a, b = re.findall(pat, text, re.M)[:2]
        text = text.replace(a, '\0').replace(b, a).replace('\0', b)
    else:
        die('unknown damage case %s' % case)
    open(path, 'w').write(text)
    print('block_sta: %s: %s applied to %s' % (out, case, fname))
    return 0


def suite(spec, rb, top, outdir):
    import contextlib
    import io
    os.makedirs(outdir, exist_ok=True)
    bad = 0
    for case, want in cases(spec, rb):
        out = os.path.join(outdir, case)
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            damage(spec, rb, case, out)
            got = 'pass' if check(spec, out, top) == 0 else 'fail'
        open(out + '.log', 'w').write(buf.getvalue())
        first = next((ln[len('block_sta: '):-len(': FAIL')] for ln in buf.getvalue().splitlines()
                      if ln.endswith(': FAIL')), '')
        print('%s want %s got %s: %s' % (case, want, got, first))
        bad += got != want
    return 1 if bad else 0


if __name__ == '__main__':
    a = sys.argv[1:]
    if a[:1] == ['check'] and len(a) in (4, 5):
        sys.exit(check(*a[1:]))
    if a[:1] == ['cases'] and len(a) == 3:
        print('\n'.join('%s %s' % x for x in cases(*a[1:])))
        sys.exit(0)
    if a[:1] == ['damage'] and len(a) == 5:
        sys.exit(damage(*a[1:]))
    if a[:1] == ['suite'] and len(a) == 5:
        sys.exit(suite(*a[1:]))
    die('usage: block_sta.py check SPEC RB TOP [REPORT.md] | cases SPEC RB | damage SPEC RB CASE OUT | '
        'suite SPEC RB TOP OUTDIR')
