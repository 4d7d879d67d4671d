#!/usr/bin/env python3
"""deck_values.py MAGIC_TECH KLAYOUT_DECK KIND MAGIC_TAG KLAYOUT_RULE : the rule value (um) in both kit decks.
KIND = width | spacing. Magic: the drc-section `width` / `spacing` statement (continuation lines joined) whose message
says width / spacing and ends with "(MAGIC_TAG)"; its value is in drc units = lambda (cifoutput "scalefactor N
nanometers") / drc "scalefactor M". KLayout: the one line with .width( / .space( ... .output("KLAYOUT_RULE".
Every match must give the same value. Prints "MAGIC_UM KLAYOUT_UM"; exit 2 when a rule is missing or ambiguous."""
import re, sys


def fail(msg):
    print(f"deck_values: ERROR: {msg}", file=sys.stderr)
    sys.exit(2)


def magic_value(path, kind, tag):
    """rule value in um from the Magic tech file"""
    text = open(path).read().replace("\\\n", " ")
    lam = re.search(r"^\s*scalefactor\s+(\d+)\s+nanometers", text, re.M)
    m = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.M | re.S)
    if not lam or not m:
        fail(f"{path}: no cifoutput scalefactor or no drc section")
    sec = m.group(1)
    sf = re.search(r"^\s*scalefactor\s+(\d+)\s*$", sec, re.M)
    unit_nm = int(lam.group(1)) / (int(sf.group(1)) if sf else 1)
    vals = set()
    for st in sec.splitlines():
        w = st.split()
        q = re.search(r'"([^"]*)\(([^()]*)\)"\s*$', st)
        if w and w[0] == kind and q and q.group(2) == tag and kind in q.group(1):
            nums = [t for t in st[:q.start()].split()[1:] if t.isdigit()]
            if not nums:
                fail(f"{path}: no value in: {st.strip()}")
            vals.add(int(nums[-1]) * unit_nm / 1000.0)
    if len(vals) != 1:
        fail(f"{path}: {kind} rule ({tag}): {len(vals)} distinct values {sorted(vals)}")
    return vals.pop()


def klayout_value(path, kind, rule):
    """rule value in um from the KLayout deck"""
    fn = {"width": "width", "spacing": "space"}[kind]
    vals = set()
    for line in open(path):
        if f'.output("{rule}"' in line:
            m = re.search(r"\." + fn + r"\(([\d.]+)", line)
            if not m:
                fail(f"{path}: rule {rule} is not a .{fn}() check: {line.strip()}")
            vals.add(float(m.group(1)))
    if len(vals) != 1:
        fail(f"{path}: rule {rule}: {len(vals)} distinct values {sorted(vals)}")
    return vals.pop()


if len(sys.argv) != 6 or sys.argv[3] not in ("width", "spacing"):
    print("usage: deck_values.py MAGIC_TECH KLAYOUT_DECK width|spacing MAGIC_TAG KLAYOUT_RULE", file=sys.stderr)
    sys.exit(2)
tech, deck, kind, mtag, krule = sys.argv[1:]
for f in (tech, deck):
    try:
        open(f).close()
    except OSError as e:
        fail(f"cannot read {f}: {e}")
print(f"{magic_value(tech, kind, mtag):.3f} {klayout_value(deck, kind, krule):.3f}")
