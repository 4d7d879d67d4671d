# block_netlist.py -- the handed-in structural netlist of a block, read without the flow's tools.
#   python block_netlist.py keep  HANDED.v FINAL.v TOP REGISTRY.json
#       every instance of the handed-in netlist is in the flow's final netlist, by name and cell type; counts by
#       cell type are printed side by side.  An instance missing, of another type, or an extra instance of a logic
#       cell fails (exit 1); extra instances of physical cells (kind tap or fill in the registry) are the flow's.
#   python block_netlist.py power HANDED.v CONNECT.tcl TOP CELLDIR OUT.v
#       the handed-in netlist with the power pins connected as the flow connects them: the global connections
#       (add_global_connection -net N -inst_pattern {.*} -pin_pattern {^P$}) of the platform's global_connect.tcl, applied to
#       each instance's power pins (the ports of its schematic CELLDIR/<cell>/<cell>.spice); the nets become inout
#       ports of TOP, as in the flow's power-aware netlist (openroad write_verilog -include_pwr_gnd).
#   python block_netlist.py swap  HANDED.v TOP INSTANCE P Q OUT.v
#       the handed-in netlist with the nets on pins P and Q of INSTANCE exchanged (the netlist a pin-swapped layout
#       must match: flow/damage_route.sh)
#   python block_netlist.py drop  FINAL.v TOP CELL|none OUT.v
#       a copy of FINAL.v with the first CELL instance (by name) deleted, its text only (none: the copy unchanged,
#       the control); prints the instance deleted
# The parser reads structural Verilog only (module, port and wire declarations, named-port instances; escaped
# identifiers); anything else in the module (assign, always, positional connections) is refused.
import json
import re
import sys

KEYWORDS = {'input', 'output', 'inout', 'wire', 'tri', 'supply0', 'supply1'}


def die(msg):
    print('block_netlist: ' + msg)
    sys.exit(1)


def strip_comments(text):
    text = re.sub(r'/\*.*?\*/', ' ', text, flags=re.S)
    return re.sub(r'//[^\n]*', ' ', text)


def read(path, top):
    """(port declarations, other declarations, instances {name: (cell, [(pin, net)])}) of module TOP"""
    text = strip_comments(open(path).read())
    m = re.search(r'\bmodule\s+\\?%s\s*\((.*?)\)\s*;(.*?)\bendmodule\b' % re.escape(top), text, re.S)
    if not m:
        die('%s: no module %s' % (path, top))
    ports = [p.strip() for p in m.group(1).split(',') if p.strip()]
    decls, insts = [], {}
    for stmt in m.group(2).split(';'):
        s = ' '.join(stmt.split())
        if not s:
            continue
        word = s.split()[0]
        if word in KEYWORDS:
            decls.append(s)
            continue
        im = re.fullmatch(r'(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)', s)
        if not im:
            die('%s: not a structural statement: %r' % (path, s[:80]))
        cell, name, body = im.groups()
        conns = []
        for pm in re.finditer(r'\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)', body):
            conns.append((pm.group(1), pm.group(2)))
        rest = re.sub(r'\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)', '', body).strip()
        if rest:
            die('%s: instance %s: positional or unreadable connections %r' % (path, name, rest[:60]))
        name = name.lstrip('\\')
        if name in insts:
            die('%s: instance %s twice' % (path, name))
        insts[name] = (cell.lstrip('\\'), conns)
    return ports, decls, insts


def port_bits(path, top):
    """{port bit name: input|output|inout} of module TOP (a bus a[3:0] as a[3] ... a[0])"""
    ports, decls, _ = read(path, top)
    bits = {}
    for d in decls:
        m = re.fullmatch(r'(input|output|inout)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)', d)
        if not m:
            continue
        for name in (n.strip().lstrip('\\') for n in m.group(4).split(',')):
            if m.group(2) is None:
                bits[name] = m.group(1)
            else:
                hi, lo = int(m.group(2)), int(m.group(3))
                for i in range(min(hi, lo), max(hi, lo) + 1):
                    bits['%s[%d]' % (name, i)] = m.group(1)
    missing = [p for p in ports if p.lstrip('\\') not in {b.split('[')[0] for b in bits}]
    if missing:
        die('%s: ports without a direction: %s' % (path, missing))
    return bits


def keep(handed, final, top, reg):
    kinds = {c: d['kind'] for c, d in json.load(open(reg))['cells'].items()}
    _, _, h = read(handed, top)
    _, _, f = read(final, top)
    bad = []
    for name, (cell, _) in sorted(h.items()):
        if name not in f:
            bad.append('missing: %s (%s)' % (name, cell))
        elif f[name][0] != cell:
            bad.append('changed: %s is %s in the final netlist, %s handed in' % (name, f[name][0], cell))
    for name, (cell, _) in sorted(f.items()):
        if name not in h and kinds.get(cell) not in ('tap', 'fill'):
            bad.append('extra: %s (%s) is not in the handed-in netlist' % (name, cell))
    types = sorted({c for c, _ in h.values()} | {c for c, _ in f.values()})
    print('%-24s %7s %7s' % ('cell', 'handed', 'final'))
    for c in types:
        nh = sum(1 for x, _ in h.values() if x == c)
        nf = sum(1 for x, _ in f.values() if x == c)
        note = '' if nh == nf else ('  (physical cells placed by the flow)' if kinds.get(c) in ('tap', 'fill') else '  DIFFERS')
        print('%-24s %7d %7d%s' % (c, nh, nf, note))
    for b in bad:
        print('block_netlist: ' + b)
    print('block_netlist: keep %s: %s (%d handed-in instances)' % (top, 'FAIL (%d)' % len(bad) if bad else 'PASS', len(h)))
    return 0 if not bad else 1


def subckt_ports(celldir, cell):
    path = '%s/%s/%s.spice' % (celldir, cell, cell)
    try:
        text = open(path).read()
    except OSError:
        die('no schematic %s for cell %s' % (path, cell))
    m = re.search(r'^\.subckt\s+%s\s+(.*)$' % re.escape(cell), text, re.M | re.I)
    if not m:
        die('%s: no .subckt %s' % (path, cell))
    return m.group(1).split()


def power(handed, connect, top, celldir, out):
    rules = re.findall(r'add_global_connection\s+-net\s+\{?(\w+)\}?\s+-inst_pattern\s+\{\.\*\}\s+-pin_pattern\s+\{\^?(\w+)\$?\}',
                       open(connect).read())
    if not rules:
        die('%s: no add_global_connection rule' % connect)
    ports, decls, insts = read(handed, top)
    nets = []
    for n, _ in rules:
        if n not in nets:
            nets.append(n)
    clash = [n for n in nets if n in ports]
    if clash:
        die('%s already has ports %s' % (top, clash))
    for name, (cell, conns) in insts.items():
        have = {p for p, _ in conns}
        for net, pin in rules:
            if pin in subckt_ports(celldir, cell) and pin not in have:
                conns.append((pin, net))
    write(out, '%s with power pins as the flow connects them (%s)' % (handed, connect), top, ports + nets,
          decls + ['inout %s' % n for n in nets], insts)
    print('block_netlist: %s: %d instances, power pins %s' % (out, len(insts), ' '.join('%s->%s' % (p, n) for n, p in rules)))
    return 0


def write(out, what, top, ports, decls, insts):
    lines = ['// %s, written by signoff/block_netlist.py' % what, 'module %s (%s);' % (top, ', '.join(ports))]
    lines += ['  %s;' % d for d in decls]
    for name, (cell, conns) in insts.items():
        cs = ', '.join('.%s(%s)' % (p, n) for p, n in conns)
        lines.append('  %s %s (%s);' % (cell, name if re.fullmatch(r'[A-Za-z_]\w*', name) else '\\' + name + ' ', cs))
    lines.append('endmodule')
    open(out, 'w').write('\n'.join(lines) + '\n')


def swap(handed, top, inst, p, q, out):
    ports, decls, insts = read(handed, top)
    if inst not in insts:
        die('%s: no instance %s' % (handed, inst))
    cell, conns = insts[inst]
    d = dict(conns)
    if p not in d or q not in d:
        die('%s: instance %s has no connection on %s or %s' % (handed, inst, p, q))
    insts[inst] = (cell, [(x, d[q] if x == p else d[p] if x == q else n) for x, n in conns])
    write(out, '%s with the nets of %s pins %s and %s exchanged' % (handed, inst, p, q), top, ports, decls, insts)
    print('block_netlist: %s: %s.%s on %s, %s.%s on %s' % (out, inst, p, d[q], inst, q, d[p]))
    return 0


def drop(final, top, cell, out):
    text = open(final).read()
    if cell != 'none':
        _, _, insts = read(final, top)
        names = sorted(n for n, (c, _) in insts.items() if c == cell)
        if not names:
            die('%s: no instance of %s' % (final, cell))
        name = names[0]
        pat = re.compile(r'^[ \t]*\\?%s[ \t]+\\?%s[ \t]*\(.*?\)[ \t]*;[ \t]*\n' % (re.escape(cell), re.escape(name)), re.S | re.M)
        text, n = pat.subn('', text, count=1)
        if n != 1:
            die('%s: instance %s of %s not found as text' % (final, name, cell))
        print('block_netlist: %s: instance %s (%s) deleted' % (out, name, cell))
    else:
        print('block_netlist: %s: unchanged copy' % out)
    open(out, 'w').write(text)
    return 0


if __name__ == '__main__':
    a = sys.argv[1:]
    if a[:1] == ['keep'] and len(a) == 5:
        sys.exit(keep(*a[1:]))
    if a[:1] == ['power'] and len(a) == 6:
        sys.exit(power(*a[1:]))
    if a[:1] == ['swap'] and len(a) == 7:
        sys.exit(swap(*a[1:]))
    if a[:1] == ['drop'] and len(a) == 5:
        sys.exit(drop(*a[1:]))
    die('usage: block_netlist.py keep HANDED.v FINAL.v TOP REGISTRY.json | power HANDED.v CONNECT.tcl TOP CELLDIR OUT.v'
        ' | swap HANDED.v TOP INSTANCE P Q OUT.v | drop FINAL.v TOP CELL|none OUT.v')
