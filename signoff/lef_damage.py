#!/usr/bin/env python3
"""lef_damage.py IN OUT KIND [ARG...] : a copy of a LEF with one fault a LEF writer bug could leave.

The first target in file order is damaged (macros in file order, pins in file order); the line changed is
printed. Kinds (NM = nanometres per side, LAYER = a LEF layer name):
  none                 unchanged copy written the same way (the control)
  pin-moved            first RECT of the first USE SIGNAL pin moved +1 um in x
  dir-input [PIN]      first DIRECTION INPUT  -> OUTPUT (of a pin named PIN if given; so for all below)
  dir-output [PIN]     first DIRECTION OUTPUT -> INOUT
  dir-supply [PIN]     DIRECTION INOUT -> INPUT on the first USE POWER/GROUND pin
  dir-missing [PIN]    DIRECTION line of the first USE SIGNAL pin deleted
  use-signal [PIN]     first USE SIGNAL -> CLOCK
  use-power [PIN]      first USE POWER  -> GROUND
  use-ground [PIN]     first USE GROUND -> POWER
  use-missing [PIN]    first USE POWER line deleted
  obs-removed          the whole OBS block of the first macro that has one deleted
  obs-shrink LAYER NM  first OBS RECT on LAYER shrunk by NM on each side
  obs-grow LAYER NM    first OBS RECT on LAYER grown by NM on each side
  obs-drop LAYER       first OBS RECT on LAYER deleted
  obs-over-pin         an OBS RECT equal to the first USE SIGNAL pin's first RECT added (same layer)
Exit 0 written, 2 usage error or no target for KIND (nothing written).
"""
import sys, os, re

RECT = re.compile(r"^(\s*RECT\s+)(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)(\s*;.*)$")


def fail(msg):
    print(f"lef_damage: ERROR: {msg}", file=sys.stderr)
    sys.exit(2)


def index(lines):
    """Per line: dict(macro, pin, obs, layer); per pin: dict(dir, use, use_line, dir_line, rects)."""
    info, pins, macro, pin, obs, layer = [], {}, None, None, False, None
    for n, line in enumerate(lines):
        w = line.split()
        if w[:1] == ["MACRO"]:
            macro, pin, obs = w[1], None, False
        elif macro and w[:1] == ["PIN"]:
            pin = w[1]
            pins[(macro, pin)] = {"dir": None, "use": None, "dir_line": None, "use_line": None, "rects": []}
        elif macro and pin and w == ["END", pin]:
            pin = None
        elif macro and w == ["OBS"]:
            obs, layer = True, None
        elif obs and w == ["END"]:
            obs = False
        elif macro and w == ["END", macro]:
            macro = None
        if w[:1] == ["LAYER"]:
            layer = w[1]
        p = pins.get((macro, pin)) if pin else None
        if p is not None and w[:1] == ["DIRECTION"]:
            p["dir"], p["dir_line"] = w[1], n
        if p is not None and w[:1] == ["USE"]:
            p["use"], p["use_line"] = w[1], n
        if p is not None and RECT.match(line):
            p["rects"].append((n, layer))
        info.append({"macro": macro, "pin": pin if p is not None else None, "obs": obs, "layer": layer})
    return info, pins


def rect_line(line, d):
    """The RECT line grown by d um on each side (shrunk for d < 0), coordinates to 1 nm."""
    m = RECT.match(line)
    x1, y1, x2, y2 = (float(v) for v in m.group(2, 3, 4, 5))
    return f"{m.group(1)}{x1 - d:.3f} {y1 - d:.3f} {x2 + d:.3f} {y2 + d:.3f}{m.group(6)}"


def first_obs_rect(lines, info, layer):
    for n, line in enumerate(lines):
        if info[n]["obs"] and info[n]["layer"] == layer and RECT.match(line):
            return n
    fail(f"no OBS RECT on layer {layer}")


def first_pin(pins, cond, what, name=None):
    """The first pin (in file order) meeting cond, named name if given."""
    for key, p in pins.items():
        if cond(p) and (name is None or key[1] == name):
            return key, p
    fail(f"no pin {name or ''} with {what}")


def damage(lines, kind, args):
    """Returns (new lines, description)."""
    info, pins = index(lines)
    out = list(lines)
    name = args[0] if args and (kind.startswith("dir-") or kind.startswith("use-")) else None
    if kind == "none":
        return out, "unchanged copy"
    swaps = {"dir-input": ("dir", "INPUT", "OUTPUT"), "dir-output": ("dir", "OUTPUT", "INOUT"),
             "use-signal": ("use", "SIGNAL", "CLOCK"), "use-power": ("use", "POWER", "GROUND"),
             "use-ground": ("use", "GROUND", "POWER")}
    if kind in swaps:
        attr, old, new = swaps[kind]
        key, p = first_pin(pins, lambda p: p[attr] == old, f"{attr.upper()} {old}", name)
        n = p[attr + "_line"]
        out[n] = out[n].replace(old, new)
        return out, f"{key[0]}/{key[1]}: '{lines[n].strip()}' -> '{out[n].strip()}'"
    if kind == "dir-supply":
        key, p = first_pin(pins, lambda p: p["use"] in ("POWER", "GROUND") and p["dir"] == "INOUT", "supply INOUT", name)
        n = p["dir_line"]
        out[n] = out[n].replace("INOUT", "INPUT")
        return out, f"{key[0]}/{key[1]}: '{lines[n].strip()}' -> '{out[n].strip()}'"
    if kind in ("dir-missing", "use-missing"):
        key, p = (first_pin(pins, lambda p: p["use"] == "SIGNAL" and p["dir_line"] is not None, "USE SIGNAL", name)
                  if kind == "dir-missing" else first_pin(pins, lambda p: p["use"] == "POWER", "USE POWER", name))
        n = p["dir_line" if kind == "dir-missing" else "use_line"]
        del out[n]
        return out, f"{key[0]}/{key[1]}: '{lines[n].strip()}' deleted"
    if kind == "pin-moved":
        key, p = first_pin(pins, lambda p: p["use"] == "SIGNAL" and p["rects"], "USE SIGNAL and a RECT")
        n = p["rects"][0][0]
        m = RECT.match(lines[n])
        x1, y1, x2, y2 = (float(v) for v in m.group(2, 3, 4, 5))
        out[n] = f"{m.group(1)}{x1 + 1:.3f} {y1:.3f} {x2 + 1:.3f} {y2:.3f}{m.group(6)}"
        return out, f"{key[0]}/{key[1]}: '{lines[n].strip()}' -> '{out[n].strip()}'"
    if kind == "obs-removed":
        s = next((n for n, l in enumerate(lines) if l.split() == ["OBS"]), None)
        if s is None:
            fail("no OBS block")
        e = next(n for n in range(s + 1, len(lines)) if lines[n].split() == ["END"])
        del out[s:e + 1]
        return out, f"{info[s]['macro']}: OBS block ({e - s + 1} lines) deleted"
    if kind in ("obs-shrink", "obs-grow"):
        if len(args) != 2:
            fail(f"{kind} needs LAYER NM")
        nm = float(args[1])
        n = first_obs_rect(lines, info, args[0])
        out[n] = rect_line(lines[n], (nm if kind == "obs-grow" else -nm) / 1000.0)
        return out, f"{info[n]['macro']} OBS {args[0]}: '{lines[n].strip()}' -> '{out[n].strip()}'"
    if kind == "obs-drop":
        if len(args) != 1:
            fail("obs-drop needs LAYER")
        n = first_obs_rect(lines, info, args[0])
        del out[n]
        return out, f"{info[n]['macro']} OBS {args[0]}: '{lines[n].strip()}' deleted"
    if kind == "obs-over-pin":
        key, p = first_pin(pins, lambda p: p["use"] == "SIGNAL" and p["rects"], "USE SIGNAL and a RECT")
        n, layer = p["rects"][0]
        s = next((k for k, l in enumerate(lines) if l.split() == ["OBS"] and info[k]["macro"] == key[0]), None)
        add = [f"      LAYER {layer} ;", lines[n]]
        if s is None:
            e = next(k for k, l in enumerate(lines) if l.split() == ["END", key[0]])
            out[e:e] = ["  OBS"] + add + ["  END"]
        else:
            out[s + 1:s + 1] = add
        return out, f"{key[0]}: OBS {layer} '{lines[n].strip()}' added over pin {key[1]}"
    fail(f"unknown kind {kind}")


def main():
    if len(sys.argv) < 4 or sys.argv[1] in ("-h", "--help"):
        print(__doc__)
        sys.exit(0 if len(sys.argv) > 1 and sys.argv[1] in ("-h", "--help") else 2)
    src, dst, kind, args = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    if not os.path.isfile(src):
        fail(f"missing {src}")
    lines = open(src).read().split("\n")
    out, what = damage(lines, kind, args)
    with open(dst + ".tmp", "w") as f:
        f.write("\n".join(out))
    os.replace(dst + ".tmp", dst)
    print(f"lef_damage: {kind} {' '.join(args)}: {what}")


if __name__ == "__main__":
    main()
