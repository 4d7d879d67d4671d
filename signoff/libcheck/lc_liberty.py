"""lc_liberty: Liberty reader/writer, units and Boolean expressions for the independent Liberty checker.

Own code (shares nothing with char/). A Liberty file is read into a tree of Group objects:
Group(kind, args, items) where items are Attr (simple `name : value ;` or complex `name (a, b) ;`)
and Group. The header comment (the first /* ... */ before `library`) is kept verbatim so that a
re-written copy keeps its @bench lines.
"""
import re

class LibError(Exception):
    """Malformed or unusable Liberty input (checker exit 2)."""


class Attr:
    """One attribute: simple (`name : value`) or complex (`name (v1, v2, ...)`); values are raw strings."""
    def __init__(self, name, values, complex_):
        self.name, self.values, self.complex = name, values, complex_

    @property
    def value(self):
        return self.values[0] if self.values else ""


class Group:
    """One Liberty group `kind (args) { items }`."""
    def __init__(self, kind, args):
        self.kind, self.args, self.items = kind, args, []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def groups(self, kind=None):
        return [g for g in self.items if isinstance(g, Group) and (kind is None or g.kind == kind)]

    def attrs(self, name):
        return [a for a in self.items if isinstance(a, Attr) and a.name == name]

    def attr(self, name, default=None):
        a = self.attrs(name)
        return a[0].value if a else default

    def set_attr(self, name, value):
        """Replace the first simple attribute `name` (the damage code uses this)."""
        for a in self.items:
            if isinstance(a, Attr) and a.name == name:
                a.values = [value]
                return True
        return False


# ---------------------------------------------------------------- tokenizer and parser
_TOKEN = re.compile(r'''
    (?P<ws>[ \t\r\n]+|\\\r?\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.|\\\r?\n)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^ \t\r\n(){}:;,"]+)
''', re.S | re.X)


def tokenize(text):
    """List of (kind, text, pos); comments are returned so the header can be found; whitespace dropped."""
    out, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibError(f"cannot tokenize at offset {pos}: {text[pos:pos+30]!r}")
        kind = m.lastgroup
        if kind != "ws":
            out.append((kind, m.group(kind), pos))
        pos = m.end()
    return out


def _unquote(s):
    if len(s) >= 2 and s[0] == '"' and s[-1] == '"':
        s = s[1:-1]
    return re.sub(r'\\\r?\n', '', s)


def _split_values(tok_values):
    """Complex-attribute values: each string token may itself be a comma list (`values ("1, 2", "3, 4")`)."""
    return [_unquote(t) for t in tok_values]


class _Parser:
    def __init__(self, toks):
        self.toks = [t for t in toks if t[0] != "comment"]
        self.i = 0

    def peek(self, k=0):
        j = self.i + k
        return self.toks[j] if j < len(self.toks) else ("eof", "", -1)

    def take(self, text=None):
        t = self.peek()
        if t[0] == "eof":
            raise LibError("unexpected end of file")
        if text is not None and t[1] != text:
            raise LibError(f"expected '{text}' at offset {t[2]}, found {t[1]!r}")
        self.i += 1
        return t

    def args(self):
        """`( a , b , ... )` -> list of raw strings (quoted ones unquoted)."""
        self.take("(")
        vals, cur = [], []
        while self.peek()[1] != ")":
            t = self.take()
            if t[1] == ",":
                vals.append(" ".join(cur)); cur = []
            else:
                cur.append(_unquote(t[1]) if t[0] == "string" else t[1])
        self.take(")")
        if cur or vals:
            vals.append(" ".join(cur))
        return vals

    def statement(self):
        name = self.take()
        if name[0] not in ("word",):
            raise LibError(f"expected a name at offset {name[2]}, found {name[1]!r}")
        nxt = self.peek()[1]
        if nxt == ":":
            self.take(":")
            parts = []
            while self.peek()[1] not in (";", "}") and self.peek()[0] != "eof":
                t = self.take()
                parts.append(_unquote(t[1]) if t[0] == "string" else t[1])
            if self.peek()[1] == ";":
                self.take(";")
            return Attr(name[1], [" ".join(parts)], False)
        if nxt == "(":
            args = self.args()
            if self.peek()[1] == "{":
                self.take("{")
                g = Group(name[1], args)
                while self.peek()[1] != "}":
                    g.items.append(self.statement())
                self.take("}")
                return g
            if self.peek()[1] == ";":
                self.take(";")
            return Attr(name[1], _split_values(args), True)
        raise LibError(f"expected ':' or '(' after {name[1]!r} at offset {name[2]}")


def parse(text):
    """Parse Liberty text -> (header_comment or '', library Group)."""
    toks = tokenize(text)
    header = ""
    for kind, t, _ in toks:
        if kind == "comment":
            header = t
            break
        if kind == "word":
            break
    p = _Parser(toks)
    lib = p.statement()
    if not isinstance(lib, Group) or lib.kind != "library":
        raise LibError("file does not start with a library group")
    if p.peek()[0] != "eof":
        raise LibError(f"text after the library group at offset {p.peek()[2]}")
    return header, lib


def read(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise LibError(f"cannot read {path}: {e}")
    return parse(text)


# ---------------------------------------------------------------- writer (used by the damage code)
def _fmt_attr(a, ind):
    if a.complex:
        if a.name == "values" and len(a.values) > 1:
            rows = [f'"{v}"' for v in a.values]
            sep = ", \\\n" + ind + "    "
            return f"{ind}{a.name} ({sep.join(rows)});"
        return f"{ind}{a.name} (" + ", ".join(_q(v) for v in a.values) + ");"
    return f"{ind}{a.name} : {_q_simple(a.name, a.value)};"


_BARE = re.compile(r'^[-+0-9.eE]+$|^[A-Za-z_][A-Za-z0-9_.]*$')
_QUOTED_SIMPLE = {"function", "when", "related_pin", "sdf_cond", "time_unit", "voltage_unit", "current_unit",
                  "leakage_power_unit", "pulling_resistance_unit", "related_pg_pin", "date", "revision", "comment"}


def _q_simple(name, v):
    if name in _QUOTED_SIMPLE and name not in ("related_pg_pin",):
        return f'"{v}"'
    return v if _BARE.match(v) else f'"{v}"'


def _q(v):
    return v if _BARE.match(v) else f'"{v}"'


def write_group(g, ind=""):
    lines = [f"{ind}{g.kind} (" + ", ".join(_q(a) for a in g.args) + ") {"]
    for it in g.items:
        if isinstance(it, Group):
            lines.extend(write_group(it, ind + "    "))
        else:
            lines.append(_fmt_attr(it, ind + "    "))
    lines.append(ind + "}")
    return lines


def write(header, lib):
    """Liberty text: header comment verbatim, then the tree."""
    return (header + "\n" if header else "") + "\n".join(write_group(lib)) + "\n"


# ---------------------------------------------------------------- numbers and units
def num(s, what="number"):
    try:
        return float(s)
    except (TypeError, ValueError):
        raise LibError(f"not a number for {what}: {s!r}")


def numlist(s, what="list"):
    return [num(x, what) for x in s.replace(",", " ").split()]


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text, base):
    """'1ns' with base 's' -> 1e-9; '10ps' -> 1e-11; None when the text does not parse."""
    m = re.fullmatch(r'\s*([0-9.eE+-]+)\s*([fpnumk]?)' + re.escape(base) + r'\s*', text or "", re.I)
    if not m:
        return None
    pre = m.group(2)
    pre = pre if pre in ("m",) else pre.lower()   # keep 'm' (milli); 'M' would be mega, not supported
    if pre not in _PREFIX:
        return None
    return float(m.group(1)) * _PREFIX[pre]


def cap_unit_scale(values):
    """capacitive_load_unit (1, pf) -> 1e-12 F; None when it does not parse."""
    if len(values) != 2:
        return None
    try:
        n = float(values[0])
    except ValueError:
        return None
    u = values[1].strip().lower()
    table = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
    return n * table[u] if u in table else None


# ---------------------------------------------------------------- Boolean expressions (Liberty syntax)
class ExprError(LibError):
    pass


def _expr_tokens(s):
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'^&*|+()]|\S", s)
    # implicit AND (a space between two operands) -> insert '&'
    out = []
    for t in toks:
        if out and _is_operand_end(out[-1]) and _is_operand_start(t):
            out.append("&")
        out.append(t)
    return out


def _is_operand_end(t):
    return t == ")" or t == "'" or re.match(r"[A-Za-z_01]", t) is not None


def _is_operand_start(t):
    return t == "(" or t == "!" or re.match(r"[A-Za-z_01]", t) is not None


class Expr:
    """Parsed Liberty Boolean expression; precedence NOT > XOR > AND > OR (Liberty reference)."""
    def __init__(self, text):
        self.text = text
        self.toks = _expr_tokens(text)
        self.i = 0
        if not self.toks:
            raise ExprError(f"empty expression {text!r}")
        self.tree = self._or()
        if self.i != len(self.toks):
            raise ExprError(f"trailing text in expression {text!r}")
        self.names = sorted(self._names(self.tree))

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self.i += 1
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() in ("&", "*"):
            self.i += 1
            node = ("and", node, self._xor())
        return node

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self.i += 1
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self.i += 1
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == "'":
            self.i += 1
            node = ("not", node)
        return node

    def _atom(self):
        t = self._peek()
        if t is None:
            raise ExprError(f"expression ends early: {self.text!r}")
        self.i += 1
        if t == "(":
            node = self._or()
            if self._peek() != ")":
                raise ExprError(f"missing ')' in {self.text!r}")
            self.i += 1
            return node
        if t in ("0", "1"):
            return ("const", int(t))
        if re.match(r"[A-Za-z_]", t):
            return ("var", t)
        raise ExprError(f"unexpected {t!r} in {self.text!r}")

    def _names(self, n):
        if n[0] == "var":
            return {n[1]}
        if n[0] == "const":
            return set()
        return set().union(*(self._names(c) for c in n[1:]))

    def eval(self, env):
        return self._ev(self.tree, env)

    def _ev(self, n, env):
        k = n[0]
        if k == "var":
            if n[1] not in env:
                raise ExprError(f"pin {n[1]!r} of {self.text!r} is not an input of the cell")
            return 1 if env[n[1]] else 0
        if k == "const":
            return n[1]
        if k == "not":
            return 1 - self._ev(n[1], env)
        a, b = self._ev(n[1], env), self._ev(n[2], env)
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
